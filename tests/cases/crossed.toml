# Crossed corners, run by make crossed outside CI and written up in doc/crossed_corners.md.
# Kept out of signoff/ because CI runs every configuration there. The cells, benches and rows are those of
# signoff/lane.toml, and benches/crossed.py chooses the benches and runs each at the corners below.
include = "signoff/lane.toml"

# each name starts with its process, because the benches choose their dcc, trim and launch settings by that prefix

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.71
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.71
temp = 110
res = "low"
cap = "low"

[[corner]]
name = "tt_rc_high"
process = "tt"
vdd = 1.8
temp = 27
res = "high"
cap = "high"

[[corner]]
name = "tt_rc_low"
process = "tt"
vdd = 1.8
temp = 27
res = "low"
cap = "low"
