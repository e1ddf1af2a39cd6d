# Crossed corners
# The locked corners pair slow with cold and fast with hot. These crossings of the specification's ranges
# run each block's shortest bench once, by `make crossed`, outside CI.

include = "signoff/column.toml"

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 85
res = "high"
cap = "high"
params = {vprog = 4.75}

[[corner]]
name = "ff_hot_low"
process = "ff"
vdd = 1.62
temp = 85
res = "low"
cap = "low"
params = {vprog = 4.75}

[[corner]]
name = "ff_cold_low"
process = "ff"
vdd = 1.62
temp = -40
res = "low"
cap = "low"
params = {vprog = 4.75}

[[corner]]
name = "ff_hot_slow_passives"
process = "ff"
vdd = 1.98
temp = 85
res = "high"
cap = "high"
params = {vprog = 5.25}

[[corner]]
name = "ss_cold_fast_passives"
process = "ss"
vdd = 1.62
temp = -40
res = "low"
cap = "low"
params = {vprog = 4.75}

[[corner]]
name = "ff_cold_slow_passives"
process = "ff"
vdd = 1.62
temp = -40
res = "high"
cap = "high"
params = {vprog = 4.75}
