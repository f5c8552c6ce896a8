* vco_replica_bias: replica half-cell and amplifier that set vbp, with the divider and bias of one VCO

.subckt vco_replica_bias vbp vbn_int vbn_prop vref vbias vdd vss

* DIVIDER (0.8 VDD on vref, 0.7 VDD on vlow)
xd1 vdd dv1 vss sky130_fd_pr__res_xhigh_po_0p35 l=50
xd2 dv1 vref vss sky130_fd_pr__res_xhigh_po_0p35 l=50
xd3 vref vlow vss sky130_fd_pr__res_xhigh_po_0p35 l=50
xd4 vlow dv4 vss sky130_fd_pr__res_xhigh_po_0p35 l=50
xd5 dv4 dv5 vss sky130_fd_pr__res_xhigh_po_0p35 l=50
xd6 dv5 dv6 vss sky130_fd_pr__res_xhigh_po_0p35 l=50
xd7 dv6 dv7 vss sky130_fd_pr__res_xhigh_po_0p35 l=50
xd8 dv7 dv8 vss sky130_fd_pr__res_xhigh_po_0p35 l=50
xd9 dv8 dv9 vss sky130_fd_pr__res_xhigh_po_0p35 l=50
xd10 dv9 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=50

* BIAS
xrb vdd vbias vss sky130_fd_pr__res_xhigh_po_0p35 l=200
xmb vbias vbias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1
xms vp vbias vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 nf=1
xmr vp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1

* REPLICA HALF-CELL
xrd rn rn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1
xrl rn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2
xri rn vdd rt vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 nf=2
xrt1 rt vbn_int vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=2
xrt2 rt vbn_prop vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=2

* AMPLIFIER, FOLDED FIRST STAGE
xm1 d1 rn ta vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=5 nf=1
xm2 o1 vlow ta vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=5 nf=1
xm5 ta vbias vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 nf=1
xm3 d1 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1
xm4 o1 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1
xm9 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 nf=1
xm10 o1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 nf=1

* OUTPUT STAGE
xm6 pd o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=8 nf=1
xm8 pd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1
xm7 vbp pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1

* PRESET
xpre vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1
xf1 vbp vbn_int vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1
xf2 vbp vbn_prop vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1

* COMPENSATION
xc rn o1 rn rn sky130_fd_pr__pfet_01v8_lvt w=8 l=12 nf=1
xcn rn vbp rn rn sky130_fd_pr__pfet_01v8_lvt w=6 l=6 nf=1

.ends vco_replica_bias
