include = "tests/cases/crossings.limits.toml"
name = "crossings-case"

[[corner]]
name = "ss_bcs_hot"
process = "ss"
vdd = 1.08
temp = 125
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "ff_wcs_cold"
process = "ff"
vdd = 1.08
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"
