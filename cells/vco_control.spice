* vco_control: control converter, I = (vref - vin) / R copied into the tail diode on vbn

.subckt vco_control vin vref vbias vbn vdd vss

* SOURCE BIAS
xms vp vbias vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 nf=1
xmr vp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1

* CONVERTER
xmp x pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2
xr x vin vss sky130_fd_pr__res_high_po_0p35 l=210
xmc vbn pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1
xmn vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=2

* PASS GATE
xpd pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1
xfs pg vbias vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=4 nf=1

* AMPLIFIER, FOLDED FIRST STAGE
xm1 d1 x ta vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 nf=1
xm2 o1 vref ta vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 nf=1
xm5 ta vbias vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 nf=1
xm3 d1 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1
xm4 o1 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1
xm9 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 nf=1
xm10 o1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 nf=1

* OUTPUT STAGE
xm6 pd o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8 nf=1
xm8 pd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1
xm7 pg pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1

* COMPENSATION
xc x o1 x x sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1
xcn x pg x x sky130_fd_pr__pfet_01v8_lvt w=6 l=6 nf=1

.ends vco_control
