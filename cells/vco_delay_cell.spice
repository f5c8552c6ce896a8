* vco_delay_cell: differential delay stage of the VCO rings

.subckt vco_delay_cell inp inn outp outn vbp vbn_int vbn_prop vdd vss

* INPUT PAIR
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 nf=2
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 nf=2

* SYMMETRIC LOADS
xd1 outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1
xd2 outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1
xb1 outn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2
xb2 outp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2

* TAIL HALVES
xt1 tail vbn_int vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=2
xt2 tail vbn_prop vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=2

* LOAD CAPACITORS
xc1 vss outn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=3 nf=1
xc2 vss outp vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=3 nf=1

.ends vco_delay_cell
