# Written for tests/acm.test: small.tcl with a charge step but no charges list of levels.
kit sky130A
window {0.3 30}
limits {gm 10.0 vg 0.010}
levels {1 10}
vds {0.1 1.0}
corners {
    tt_27 {process tt vdd 1.8 temp 27 res typ cap typ}
}
entries {
    {nfet_01v8 1 5 tt_27} {n 1.5 isq 2.5e-07 vt0 0.65 nb 1.2 nb_spread 1.3 gm_error -4.6 vg_error 4.5 points 61 n_linear 1.44 vt0_linear 0.626 isq_linear 1.6e-07 plateau_spread 3.7 gds_id {{1.4 0.03} {6.2 0.02}} gms_id {{23 22} {14 12}} charge {{1e-15 0 -8e-16 -3e-16 0 4e-16 -5e-16 0 6e-16} {1e-15 0 -8e-16 -3e-16 0 4e-16 -5e-16 0 6e-16}}}
}
