# Two crossings over the test rows
include = "tests/cases/crossings/project.toml"

[[corner]]
name = "ss_bcs"
process = "ss"
vdd = 2.2
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "ff_wcs"
process = "ff"
vdd = 3.6
temp = 85
res = "wcs"
cap = "wcs"
hbt = "bcs"
