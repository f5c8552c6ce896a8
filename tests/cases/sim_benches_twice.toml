[[bench]]
name = "freq"
deck = "benches/freq.spice"

[[bench]]
name = "freq"
deck = "benches/tune.spice"
