# Test limits: a few rows of each kind, with the corners of the project
kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "test rows only"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 2.2
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "fast"
process = "ff"
vdd = 3.6
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[spec]]
name = "vout_typical"
figure = "dc.vout"
min = 1.764
max = 1.836
unit = "V"
corners = ["tt"]
reason = "typical corner alone"
about = "VOUT at the corner's VIN and 5 mA (E core, S pass device and divider)"

[[spec]]
name = "vout_corners"
figure = "dc.vout"
min = 1.746
max = 1.854
unit = "V"
about = "VOUT at the corner's VIN and 5 mA (E core, S pass device and divider)"

[[spec]]
name = "vout_high"
figure = "regulation.vout_max"
max = 1.836
unit = "V"
corners = ["tt", "slow", "fast"]
samples = 40
statistic = "3sigma"
reason = "every corner"
about = "highest VOUT, mean + 3 sigma of 40 samples (E core, S pass device and divider)"

[[spec]]
name = "vout_low"
figure = "regulation.vout_min"
min = 1.764
unit = "V"
corners = ["tt", "slow", "fast"]
samples = 40
statistic = "3sigma"
reason = "every corner"
about = "lowest VOUT, mean - 3 sigma of 40 samples (E core, S pass device and divider)"

[[spec]]
name = "dropout"
figure = "dropout.dropout_mv"
max = 300
unit = "mV"
corners = ["slow"]
at = {temp = [-40, 85]}
reason = "slow corner, cold and hot"
about = "VIN - VOUT at 5 mA (E core, S pass device and divider)"

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 45
unit = "deg"
at = {iload = [0, 5e-3]}
about = "loop-break probe, 0 and 5 mA (E)"

[[spec]]
name = "ground_current"
figure = "iq.ignd_ua"
max = 130
unit = "uA"
corners = ["tt"]
reason = "typical corner alone"
about = "VIN current at no load (S)"

[[spec]]
name = "load_undershoot"
figure = "load_step.undershoot_mv"
max = 300
unit = "mV"
stretch = true
about = "VOUT undershoot for a 0.1 to 5 mA step (E)"

[[spec]]
name = "model_icarus"
figure = "model.vout_error_icarus_mv"
max = 3
unit = "mV"
about = "model in Icarus against transistors (M)"
