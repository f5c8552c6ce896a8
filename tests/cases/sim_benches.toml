name = "vco_pair"

[[cell]]
name = "vco_pair"
schematic = "build/vco_pair.spice"

[[bench]]
name = "freq"
deck = "benches/freq.spice"

[[bench]]
name = "tune"
deck = "benches/tune.spice"
post = "tclsh benches/tune_post.tcl"
minutes = 20

[[bench]]
name = "lab"
command = "tclsh benches/lab.tcl"
cell = "vco_pair"
