# Test configuration: the implementation's part.
include = "signoff/lna.limits.toml"

[library]
cells = ["lna_core"]
schematic = "cells/{cell}.spice"

[[bench]]
name = "ac"
deck = "benches/ac.sp"
