kind = "analog"
kit = "sky130"

[[cell]]
name = "mim_unit"
layout = "build/layout/mim_unit.mag"
schematic = "mim_unit.spice"
