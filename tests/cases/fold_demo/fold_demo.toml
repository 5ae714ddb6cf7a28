# The test cell behind tests/cases/fold_demo.spice. From the project root: mkdir -p build/fold_demo, draw it with
# Magic (tests/cases/fold_demo/fold_demo.tcl), then signoff extract tests/cases/fold_demo/fold_demo.toml fold_demo.
kind = "analog"
kit = "sky130"

[library]
cells = ["fold_demo"]
layout = "build/fold_demo/{cell}.gds"
schematic = "tests/cases/fold_demo/{cell}.spice"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = 0
res = "high"
cap = "high"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 70
res = "low"
cap = "low"
