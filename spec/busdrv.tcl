# busdrv's own design targets. The specification's limits, load, common
# mode and corners stay in signoff/busdrv.limits.toml. Currents in A,
# voltages in V, lengths and finger widths in um. Read as data, never
# evaluated.

# Goals with margin on the binding rows: gain in dB, gbw in Hz, pm in
# degrees, iq (the supply current) in A, psrr in dB, settle in s
goals {gain 83 gbw 12e6 pm 60 iq 110e-6 psrr 60 settle 400e-9}

# Reference current sourced into IBIAS by the readout's bias generator
bias {reference 5e-6}

# Bias mirror unit and the nfet unit's level at tt_27; the pfet units carry
# the nfet unit's current
mirror {level 3 length 2 width 3}

# Design gain of the cascode generators, the gain that checks saturation,
# the VDS margin above it, and the highest design gain the sizing may reach
cascode {gain 1000 check 20 margin 0.03 most 1e6}

# Input pair: pair_unit's finger length, width and count, and its level
pair {length 1 width 5 fingers 2 level 1.5}

# gm of the cascodes M7 and M8 over gm1
folding {ratio 3}

# The settling bench: output step, error band and feedback factor
settle {step 1.0 error 1e-3 feedback 0.5}

# Output stage at rest: MN over its sense is sense, MP over MD is mirror
output {
    quiescent 35e-6
    sense 8
    mirror 8
    nfet {length 0.5 width 5}
    pfet {length 0.5 width 5}
}

# Unit of the selector's pfet diodes and stacks
selector {length 0.5 width 5}

# CC1 over CC2, the least CC2 in F, and the mim_unit plate in um
compensation {ratio 1.0 least 0.4e-12}
mim {width 10 length 10}

# Class AB loop: crossover as a share of the selector diodes' pole, the
# network's zero as a share of the crossover, and the least phase margin
classab {crossover {0.3 0.2 0.15 0.1 0.07} zero {0.25 0.125} margin 55}
