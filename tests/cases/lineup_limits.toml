kind = "models"

# synthetic corners for the line-up's reader
[[corner]]
name = "tt"
process = "tt"
vdd = 0.76
temp = 27
params = {vdrv = 0.65, vbias = 3.3}

[[corner]]
name = "slow_hot"
process = "ss"
res = "wcs"
cap = "wcs"
hbt = "wcs"
vdd = 0.72   # low supply
temp = 85
params = {vdrv = 0.62, vbias = 3.0}

[[corner]]
name = "no_vdrv"
process = "tt"
vdd = 0.76
temp = 27
params = {vbias = 3.3}

[[spec]]
name = "psat"
figure = "psat.psat_dbm"
min = 8
