# Test configuration: a crossing corner of its own.
include = "signoff/lna.toml"
name = "lna_crossings"

[[corner]]
name = "ss_lowrc_cold"
process = "ss"
vdd = 1.71
temp = -20
res = "low"
cap = "low"
