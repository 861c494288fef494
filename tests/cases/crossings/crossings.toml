include = "tests/cases/crossings/rows.toml"

[[corner]]
name = "cold"
process = "ss"
vdd = 1.32
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vref = 1.32}

[[corner]]
name = "hot"
process = "ff"
vdd = 1.08
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {vref = 1.08}
