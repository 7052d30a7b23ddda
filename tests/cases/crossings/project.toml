# Benches and cells for the crossing table's tests
include = "tests/cases/crossings/limits.toml"

[library]
cells = ["ldo_bias", "ldo_erramp", "ldo_pass"]

[[bench]]
name = "dc"
deck = "benches/dc.sp"

[[bench]]
name = "loop"
deck = "benches/loop.sp"

[[bench]]
name = "load_step"
deck = "benches/load_step.sp"

[[spec]]
name = "gm_ratio"
figure = "loop.gm_ratio"
max = 1
at = {iload = 0}
about = "Gm1*C2/(Cc*gm2), no load"
