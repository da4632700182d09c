# busdrv's own design targets. The specification's limits stay in
# signoff/busdrv.limits.toml. Currents in A, voltages in V, lengths and
# finger widths in um. Read as data, never evaluated.

# Load of the specification's conditions, returned to the common-mode level
load {resistance 10e3 return 0.9}

# Current density of the bias mirrors (fitted level at tt_27) and their unit
mirror {level 3 length 1 width 1}

# Design gain of the cascode generators and the gain that checks saturation
cascode {gain 1000 check 20}

# Output stage at rest: MN over its sense is sense, MP over MD is mirror
output {
    quiescent 35e-6
    sense 16
    mirror 8
    nfet {length 0.5 width 5}
    pfet {length 0.5 width 5}
}

# Unit of the selector's pfet diodes and stacks and of its nfet diode SEL
selector {length 1 width 5}
