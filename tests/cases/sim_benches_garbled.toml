[[bench]]
name = "freq"
deck = "benches/freq.spice
