pair_unit {w 5.0 l 1.0 fingers 2
mim_unit {w 10 l 10}
