# Test configuration of the drawn core
kind = "analog"
kit = "ihp-sg13g2"

[library]
cells = ["ldo_core"]
layout = "build/gds/{cell}.gds"
schematic = "build/spice/{cell}.spice"

[[bench]]
name = "core_gm"
deck = "benches/core_gm.sp"

[[spec]]
name = "core_gm1"
figure = "core_gm.gm1_us"
min = 80
max = 160
unit = "uS"
about = "first-stage transconductance of the extracted core alone (E)"

[[spec]]
name = "core_offset"
figure = "core_gm.offset_mv"
min = -8
max = 8
unit = "mV"
corners = ["tt", "slow"]
samples = 40
statistic = "3sigma"
reason = "budget term"
about = "fb that nulls the gate current, less VREF, mean +/- 3 sigma of 40 samples (E)"
