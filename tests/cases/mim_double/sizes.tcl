# mim_unit at twice the nominal area, lengths in um
mim_unit {w 14.142 l 14.142}
