# Rows for the crossing table's tests
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[spec]]
name = "vout_typical"
figure = "dc.vout"
min = 1.764
max = 1.836
unit = "V"
corners = ["tt"]
about = "VOUT at 5 mA"

[[spec]]
name = "vout_corners"
figure = "dc.vout"
min = 1.746
max = 1.854
unit = "V"
about = "VOUT at 5 mA, every corner"

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 45
unit = "deg"
at = {iload = [0, 5e-3]}
about = "loop-break probe, 0 and 5 mA"

[[spec]]
name = "load_undershoot"
figure = "load_step.undershoot_mv"
max = 300
unit = "mV"
stretch = true
about = "VOUT undershoot for a 0.1 to 5 mA step"

[[spec]]
name = "model_icarus"
figure = "model.vout_error_icarus_mv"
max = 3
unit = "mV"
about = "model in Icarus against transistors"
