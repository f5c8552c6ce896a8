* A library without the subcircuit vco_buffer

.subckt vco_level_shifter in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 nf=1
xp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1
.ends vco_level_shifter
