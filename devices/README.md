# devices

The ACM parameter table of nfet_01v8 and pfet_01v8, sky130_acm.tcl, is written here by `gorvik extract` and committed with a first line that names its generator. It is not built yet (pending row gorvik:size:extract).
