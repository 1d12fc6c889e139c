include = "tests/cases/datasheet_limits.toml"
name = "kumrel"

[[cell]]
name = "kumrel_ota"
schematic = "circuits/kumrel_ota.spice"
layout = "build/layout/kumrel_ota.mag"

[[cell]]
name = "kumrel_buffer"
schematic = "circuits/kumrel_buffer.spice"
layout = "build/layout/kumrel_buffer.mag"

[[cell]]
name = "kumrel_passa"
schematic = "circuits/kumrel_passa.spice"
layout = "build/layout/kumrel_passa.mag"

[[cell]]
name = "kumrel_ladder"
schematic = "circuits/kumrel_ladder.spice"

[[cell]]
name = "kumrel_unit"
schematic = "circuits/kumrel_unit.spice"

[[bench]]
name = "droop"
deck = "tb/droop.spice"

[[bench]]
name = "loop"
deck = "tb/loop.spice"

[[bench]]
name = "psr"
deck = "tb/psr.spice"

[[bench]]
name = "ramp"
deck = "tb/ramp.spice"

[[bench]]
name = "unit"
deck = "tb/unit.spice"

[[spec]]
name = "unit_current"
about = "Unit current"
figure = "unit.iu_vin162_1200_ua"
min = 625
unit = "uA"
corners = ["ss_cold"]

[[spec]]
name = "ramp"
about = "Error on the ramp"
figure = "ramp.ramp_error_mv"
max = 36
unit = "mV"
