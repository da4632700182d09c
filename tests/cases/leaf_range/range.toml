kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.8
temp = 85

[[corner]]
name = "ff"
process = "ff"
vdd = 1.8
temp = -20

[library]
cells = ["pair_min", "pair_long", "pair_four", "mim_min", "mim_max"]
layout = "build/layout/{cell}.mag"
schematic = "cells/{cell}.spice"
