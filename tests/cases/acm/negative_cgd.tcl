# Written for tests/acm.test: small.tcl with cgd = -1e-16, a capacitance that is not positive.
kit sky130A
window {0.3 30}
limits {gm 10.0 vg 0.010}
levels {1 10}
vds {0.1 1.0}
corners {
    tt_27 {process tt vdd 1.8 temp 27 res typ cap typ}
}
entries {
    {nfet_01v8 1 5 tt_27} {n 1.5 isq 2.5e-07 vt0 0.65 nb 1.2 nb_spread 1.3 gm_error -4.6 vg_error 4.5 points 61 n_linear 1.44 vt0_linear 0.626 isq_linear 1.6e-07 plateau_spread 3.7 cgd -1e-16 cdb 1.2e-15 gds_id {{1.4 0.03} {6.2 0.02}} gms_id {{23 22} {14 12}}}
}
