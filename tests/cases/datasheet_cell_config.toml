kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 125

[[cell]]
name = "kumrel_passa"
schematic = "circuits/kumrel_passa.spice"
layout = "build/layout/kumrel_passa.mag"

[[bench]]
name = "passa"
deck = "tb/cells/passa.spice"

[[spec]]
name = "mirror_ratio"
about = "Mirror ratio"
figure = "passa.ratio"
min = 12.8
max = 19.2
