* vco_buffer: differential to CMOS buffer of one VCO
* The ring's outputs sit near VDD with a small swing, so the input pair has
* PMOS current sources as loads and works as a comparator: the side that
* carries more than its load's 0.75 of the tail pulls its drain down to the
* pair's common source, the other side rises to VDD. Each drain switches a
* PMOS current source of one tail half onto the output node o, the one
* directly and the other through an NMOS mirror, so o slews by the same
* current both ways between the rails. Two inverters square it.

.subckt vco_buffer inp inn out vbn_int vbn_prop vdd vss

* BIAS
xbn vp vbn_prop vss vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=2 nf=2
xbp vp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=2

* COMPARATOR
xt1 cs vbn_int vss vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=2 nf=2
xt2 cs vbn_prop vss vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=2 nf=2
xm1 a inp cs vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1
xm2 b inn cs vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1
xl1 a vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 nf=3
xl2 b vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 nf=3

* OUTPUT NODE, UP
xsu u a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1
xcu o vp u vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=4

* OUTPUT NODE, DOWN
xsd d b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1
xcd dn vp d vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=4
xnd dn dn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1
xno o dn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 nf=1

* INVERTERS
xi1n ob o vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 nf=1
xi1p ob o vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1
xi2n out ob vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 nf=1
xi2p out ob vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1

.ends vco_buffer
