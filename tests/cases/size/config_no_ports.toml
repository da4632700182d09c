[[cell]]
name = "busdrv"
layout = "build/layout/busdrv.mag"
schematic = "cells/busdrv.spice"
