# Crossings test configuration
include = "tests/cases/crossings_run/corners.toml"

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 3.0
temp = 125
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {dvdd = 1.08}
