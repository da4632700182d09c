# busdrv's own design targets. The specification's limits, load, common
# mode and corners stay in signoff/busdrv.limits.toml. Currents in A,
# voltages in V, lengths and finger widths in um. Read as data, never
# evaluated.

# Goals with margin on the binding rows: gain in dB, gbw in Hz, pm in
# degrees, iq (the supply current) in A, psrr in dB, settle in s
goals {gain 83 gbw 10.5e6 pm 60 iq 110e-6 psrr 60 settle 400e-9}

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

# gm of the cascodes M7 and M8 over gm1. 2.6 keeps the branches at 14 units
# with the tail of 10 that the GBW goal asks for with CC2 at three units, so
# the supply stays under the 120 uA row on mismatch samples
folding {ratio 2.6}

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

# CC1 over CC2, the least CC2 in F, and the mim_unit plate in um. CC2 of
# three units, with the sense filter, holds the main loop's phase and gain
# margins; CC1 stays at two units, as more slows the falling edge
# (studies/classab, doc/classab.md)
compensation {ratio 0.67 least 0.6e-12}
mim {width 10 length 10}

# Class AB loop: crossover as a share of the selector diodes' pole, the
# network's zero as a share of the crossover, and the least phase margin.
# network gives RS in Ohm and CS in F as the classab bench chose them over
# the eleven corners (studies/classab); the estimate then only prints its
# margins, since it misses the bench (doc/classab.md)
classab {crossover {0.3 0.2 0.15 0.1 0.07} zero {0.25 0.125} margin 55 network {resistance 1210 capacitance 97.2e-12}}

# Sense filter: MSN's gate fed from Y and MSI's from X through an xhigh_po
# resistor of about resistance Ohm, with units mim units from each sense
# gate to VSS (design review S-1, doc/classab.md)
sense {resistance 20e3 units 1}
