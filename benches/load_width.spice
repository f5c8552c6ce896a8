* load_width: stage gain at balance and ring start-up against the width of the vbp load device
.lib @MODELS@ @PROCESS@
.include @CELL@
.temp @TEMP@
.option reltol=1e-4
.param vsup=@VDD@ wextra=@WEXTRA@

* CELL WITH A WIDER VBP DEVICE IN PARALLEL (GATE AT VDD: OFF)
.subckt widened inp inn outp outn vbp vbn_int vbn_prop vdd vss xgate
x0 inp inn outp outn vbp vbn_int vbn_prop vdd vss vco_delay_cell
xwp outp xgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wextra} l=1
xwn outn xgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wextra} l=1
.ends widened

* IDEAL BIAS (bench only)
vdd vdd 0 {vsup}
ibi vdd vbn_int 0.7u
ibp vdd vbn_prop 0.7u
xdi vbn_int vbn_int 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=2
xdp vbn_prop vbn_prop 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=2

* REPLICA WITH AN IDEAL LOOP ON VBP
xrep vdd 0 rp rn vbp vbn_int vbn_prop vdd 0 @XGATE@ widened
bamp vx 0 v = {vsup}/2*(1+tanh(200*(v(rn)-0.7*{vsup})))
rlp vx vbp 1meg
clp vbp 0 10p

* STAGE AT ITS BALANCED POINT
ecm cm 0 vol = '(v(outp)+v(outn))/2'
ep inp cm vd 0 0.5
en cm inn vd 0 0.5
vd vd 0 0
xs inp inn outp outn vbp vbn_int vbn_prop vdd 0 @XGATE@ widened

* RING OF FOUR WITH ONE CROSSING
x1 a4 b4 b1 a1 vbp vbn_int vbn_prop vdd 0 @XGATE@ widened
x2 a1 b1 a2 b2 vbp vbn_int vbn_prop vdd 0 @XGATE@ widened
x3 a2 b2 a3 b3 vbp vbn_int vbn_prop vdd 0 @XGATE@ widened
x4 a3 b3 a4 b4 vbp vbn_int vbn_prop vdd 0 @XGATE@ widened
.ic v(a1)=0.6 v(b1)=0.9

.control
set num_threads=1
dc vd -0.01 0.01 0.001
let vo = v(outp) - v(outn)
let slope = deriv(vo)
let a0 = slope[10]
let vbp_v = v(vbp)[10]
echo "a0 = $&a0"
echo "vbp_v = $&vbp_v"

* start from an imbalance on the first stage and compare the ring's swing 4 us apart
tran 0.5n 8u 0 0.5n
meas tran early_max max v(a1) from=3u to=4u
meas tran early_min min v(a1) from=3u to=4u
meas tran late_max max v(a1) from=7u to=8u
meas tran late_min min v(a1) from=7u to=8u
let ring_pp_v = late_max - late_min
let ring_growth = ring_pp_v / (early_max - early_min)
echo "ring_pp_v = $&ring_pp_v"
echo "ring_growth = $&ring_growth"
.endc
.end
