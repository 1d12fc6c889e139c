kind = "models"
kit = "sky130"

[models]
no_liberty = "test case"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = { vref = 1.3, ibias = 10e-6 }

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"
params = { vref = 1.3, ibias = 10e-6 }

[[spec]]
name = "droop"
about = "Droop after the step"
figure = "droop.droop_mv"
max = 300
unit = "mV"
at = { vdd = 1.62, phase = [0, 0.25] }

[[spec]]
name = "phase_margin"
about = "Phase margin"
figure = "loop.pm_deg"
min = 50
unit = "deg"

[[spec]]
name = "psr_stretch"
about = "PSR at 1 MHz (stretch)"
figure = "psr.psr_db"
min = 12
unit = "dB"
stretch = true

[[spec]]
name = "model_droop"
about = "Model droop"
figure = "model.droop_mv"
max = 300
unit = "mV"
corners = ["tt"]

[[goal]]
figure = "model_droop_error"
value = "abs(spec.model_droop - spec.droop) / spec.droop"
max = 0.15
