# ----------------------------------------------------------------------------
# signoff.toml  drc and lvs of the narrow_probe test cell
# ----------------------------------------------------------------------------

kind = "cells"
kit  = "ihp-sg13g2"
name = "narrow_probe"

# the test draws the GDS and writes the LEF into a folder of its own
[vars]
out = "build/narrow_probe"

[library]
cells     = ["narrow_probe"]
layout    = "$out/{cell}.gds"
schematic = "tests/cases/layout/narrow_probe/{cell}.cdl"
lef       = ["$out/{cell}.lef", "lef/ExsDoubleSite.lef"]
joined    = ["VSS"]

[[cell]]
name  = "narrow_probe"
ports = "A Y B Z VDD VSS"
