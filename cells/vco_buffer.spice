* vco_buffer: differential to CMOS buffer of one VCO
* The ring's outputs sit near VDD with a small swing, where a PMOS diode in
* series with an NMOS pair has no room, so the pair is folded: PMOS sources
* feed its drains, and an NMOS mirror takes what the pair leaves. b swings
* between the pair's common source and VDD, a restorer takes it to the rails,
* and one inverter drives the output.

.subckt vco_buffer inp inn out vbn_int vbn_prop vdd vss

* BIAS
xbn vp vbn_prop vss vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=2 nf=2
xbp vp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=2

* COMPARATOR, FOLDED
* Each PMOS source carries more than the whole tail, and what the pair leaves
* of it flows into the NMOS mirror, so b moves with the difference of the
* pair's currents and has no dead zone that a ratio of sources would set.
xt1 cs vbn_int vss vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=2 nf=2
xt2 cs vbn_prop vss vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=2 nf=2
xm1 a inp cs vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1
xm2 b inn cs vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1
xl1 a vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 nf=4
xl2 b vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 nf=4
xn1 a a vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1
xn2 b a vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1

* RESTORER
* b falls only to the pair's common source, where a PMOS gate would stay near
* threshold at sf, -40 C, so b turns on a weak NMOS against a PMOS source of
* one tail half instead, and c swings from ground to near VDD.
xrc c b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 nf=1
xsc c vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=2

* OUTPUT
xon out c vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 nf=1
xop out c vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1

.ends vco_buffer
