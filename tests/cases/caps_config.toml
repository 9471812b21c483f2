# benches of a configuration, one with its own cap
include = "signoff/other.limits.toml"

[[bench]]
name = "dc"
deck = "benches/dc.sp"
minutes = 25

[[spec]]
name = "row"
figure = "dc.value"
max = 1

[[bench]]
name = "comp"
deck = "benches/comp.sp"
