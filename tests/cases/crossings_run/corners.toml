# Corners of the crossings test configuration
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = {dvdd = 1.2}

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 3.0
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {dvdd = 1.08}

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 3.6
temp = 125
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {dvdd = 1.32}
