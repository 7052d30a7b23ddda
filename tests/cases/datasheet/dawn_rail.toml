# Test configuration: the budget rows and a drawn core over the test limits
include = "tests/cases/datasheet/rail.limits.toml"

[library]
cells = ["ldo_core", "ldo_pass", "ldo_divider", "ldo_cout"]
schematic = "build/spice/{cell}.spice"
bench = "dc"
reason = "test"

[[cell]]
name = "ldo_core"
layout = "build/gds/ldo_core.gds"

[[bench]]
name = "dc"
deck = "benches/dc.sp"

[[bench]]
name = "regulation"
deck = "benches/regulation.sp"

[[bench]]
name = "dropout"
deck = "benches/dropout.sp"

[[bench]]
name = "loop"
deck = "benches/loop.sp"

[[bench]]
name = "iq"
deck = "benches/iq.sp"

[[bench]]
name = "load_step"
deck = "benches/load_step.sp"

[[bench]]
name = "divider"
deck = "benches/divider.sp"

[[bench]]
name = "layout_rules"
command = "$PYTHON_EXE scripts/layout_rules.py build/gds/ldo_core.gds ldo_core"
no_corners = "drawn geometry"

[[spec]]
name = "divider_ratio_error"
figure = "divider.ratio_error_pct"
min = -0.5
max = 0.5
unit = "%"
samples = 40
statistic = "3sigma"
reason = "budget term"
about = "fb/VOUT of ldo_divider alone against 2/3, mean +/- 3 sigma of 40 samples (S)"

[[spec]]
name = "loop_dc_gain"
figure = "loop.dc_gain_db"
min = 50
unit = "dB"
at = {iload = [0, 5e-3]}
reason = "budget term"
about = "loop gain at 0.1 Hz, 0 and 5 mA (E)"

[[spec]]
name = "line_regulation"
figure = "regulation.line_mv"
max = 5
unit = "mV"
reason = "budget term"
about = "largest VOUT change over VIN 2.5 to 3.6 V (E core, S pass device and divider)"

[[spec]]
name = "load_regulation"
figure = "regulation.load_mv"
max = 5
unit = "mV"
reason = "budget term"
about = "largest VOUT change from 0 to 5 mA (E core, S pass device and divider)"

[[spec]]
name = "vout_temperature"
figure = "dc.vout"
min = 1.764
max = 1.836
unit = "V"
corners = ["tt"]
at = {temp = [-40, 85]}
reason = "budget term"
about = "VOUT at 3.3 V and 5 mA, -40 and 85 C (E core, S pass device and divider)"

[[spec]]
name = "crossover"
figure = "loop.crossover_hz"
unit = "Hz"
stretch = true
about = "loop crossover, printed without a limit (E)"

[[spec]]
name = "latchup_distance"
figure = "layout_rules.lub_worst_um"
max = 20
unit = "um"
reason = "LU.b"
about = "largest distance from N+ to a substrate tie (drawn core)"
