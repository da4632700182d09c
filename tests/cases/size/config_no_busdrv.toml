[[cell]]
name = "pair_unit"
schematic = "cells/leaf/pair_unit.spice"
ports = "D1 D2 G1 G2 S B"
