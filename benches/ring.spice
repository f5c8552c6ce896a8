* ring: four vco_delay_cell stages with one crossing, tails at the sized current, vbp from an ideal replica loop through a stepped offset
.option reltol=1e-4
.param vsup={vdd} swing=0.3

* SUPPLIES
vring vdd 0 {vsup}
vbias vddb 0 {vsup}

* TAIL BIAS (ideal sources, bench only)
* ring_bias.spice, written by alsize size, holds the sized half tail current
* ring_ihalf and ring_tail, a diode-connected copy of the sized tail half.
.include $ROOT/build/netlist/ring_bias.spice
ibi vddb vbn_int {ring_ihalf}
ibp vddb vbn_prop {ring_ihalf}
xdi vbn_int 0 ring_tail
xdp vbn_prop 0 ring_tail

* REPLICA LOOP ON VBP
* The amplifier output is limited to the rails and low-passed, because a bare
* high-gain source oscillates numerically in this loop.
xrep vddb 0 rp rn vbp vbn_int vbn_prop vddb 0 vco_delay_cell
bamp amp 0 v = {vsup}/2*(1+tanh(200*(v(rn)-(1-swing)*{vsup})))
rlp amp vbp 1meg
clp vbp 0 10p

* ERROR BAND (bench only)
* d is four times the largest standard deviation of the replica loop's vbp
* under mismatch, 8.91 mV at tt with both controls at 0.5 V, from signoff sim
* signoff/bias_study.toml vbp_error --schematic --samples 20 at tt and sf_cold.
.param band_offset=36m band_sign=0
vband vbp_ring vbp {band_sign*band_offset}

* RING
x1 p1 n1 p2 n2 vbp_ring vbn_int vbn_prop vdd 0 vco_delay_cell
x2 p2 n2 p3 n3 vbp_ring vbn_int vbn_prop vdd 0 vco_delay_cell
x3 p3 n3 p4 n4 vbp_ring vbn_int vbn_prop vdd 0 vco_delay_cell
x4 p4 n4 n1 p1 vbp_ring vbn_int vbn_prop vdd 0 vco_delay_cell

* STAGE AT ITS BALANCED POINT
xbal cm cm cm cm vbp vbn_int vbn_prop vddb 0 vco_delay_cell
ep gain_inp cm vin 0 0.5
en cm gain_inn vin 0 0.5
vin vin 0 dc 0 ac 1
xgain gain_inp gain_inn gain_outp gain_outn vbp vbn_int vbn_prop vddb 0 vco_delay_cell

* START-UP IMBALANCE
.ic v(p1)={0.9*vsup} v(n1)={0.7*vsup}

.control
set num_threads=1
set numdgt=10

* VECTORS KEPT ACROSS RUNS
* ngspice keeps a vector from one analysis to the next only if it was made
* before the first one.
let nominal_swing = 0
let band_low_swing_v = 0
let band_high_swing_v = 0
let band_low_offset_mv = 0
let band_high_offset_mv = 0

* RING TRANSIENT
* The stop time holds 64 periods at 4 MHz. Everything after it is counted in
* periods, and the time step limit is checked against the measured period.
let tmax = 0.4e-9
let tstop = 64/4e6
tran 0.2n $&tstop 0 $&tmax
let block = 8
let span = 16
let tolerance = 2e-4
let up = v(p1) gt v(n1)
let points = length(up)
let rises = mean((up[1,points-1] - up[0,points-2]) gt 0.5)*(points-1)

* SETTLING WINDOW
let opened = 0
let rise = 1
meas tran edge when v(p1)=v(n1) rise=1
let t_last = edge
let rise = rise + block
meas tran edge when v(p1)=v(n1) rise=$&rise
let f8_first = block/(edge - t_last)
let t_last = edge
while (opened = 0) & (rise + block + span < rises)
  let rise = rise + block
  meas tran edge when v(p1)=v(n1) rise=$&rise
  let f8_second = block/(edge - t_last)
  let t_last = edge
  if (abs(f8_second - f8_first) <= tolerance*f8_first) & (abs(f8_second - f8_first) <= tolerance*f8_second)
    let opened = 1
  else
    let f8_first = f8_second
  end
end
if opened = 0
  echo "Error: ring: no two successive 8-period frequencies agreed within 0.02% before the last 16 periods of the $&rises simulated"
  quit 1
end

* FIGURES OVER THE WINDOW
let window_start = t_last
let rise = rise + span
meas tran edge when v(p1)=v(n1) rise=$&rise
let window_end = edge
let window_rise = rise - span
let f_mhz = span/(window_end - window_start)/1e6
let steps_per_period = 1/(f_mhz*1e6*tmax)
let f8_first_mhz = f8_first/1e6
let f8_second_mhz = f8_second/1e6
meas tran output_pp pp v(p2) from=$&window_start to=$&window_end
meas tran ring_current avg i(vring) from=$&window_start to=$&window_end
meas tran vbp_mean avg v(vbp) from=$&window_start to=$&window_end
let swing_v = output_pp
let nominal_swing = output_pp
let idd_ring_ua = -ring_current*1e6
let vbp_v = vbp_mean

print f_mhz
print swing_v
print idd_ring_ua
print vbp_v
print f8_first_mhz
print f8_second_mhz
print window_rise
print steps_per_period

* STAGE GAIN
ac lin 1 1k 1k
let a0 = real(v(gain_outp) - v(gain_outn))
print a0

* ERROR BAND RUNS
* Each offset runs 3 us and the swing is taken over the last 1 us, by which a
* ring that stops has decayed to a few mV. The 1 ns step limit keeps these
* runs short, and at sf_cold it moved the swing by less than 0.1% against 0.4 ns.
alterparam band_sign=-1
reset
tran 0.2n 3u 0 1n
meas tran band_pp pp v(p2) from=2u to=3u
let band_low_swing_v = band_pp
let band_low_offset_mv = mean(v(vbp_ring) - v(vbp))*1e3
alterparam band_sign=1
reset
tran 0.2n 3u 0 1n
meas tran band_pp pp v(p2) from=2u to=3u
let band_high_swing_v = band_pp
let band_high_offset_mv = mean(v(vbp_ring) - v(vbp))*1e3
let band_low_ratio = band_low_swing_v/nominal_swing
let band_high_ratio = band_high_swing_v/nominal_swing
let band_ratio = band_low_ratio
if band_high_ratio lt band_low_ratio
  let band_ratio = band_high_ratio
end
print band_low_offset_mv
print band_high_offset_mv
print band_low_swing_v
print band_high_swing_v
print band_low_ratio
print band_high_ratio
print band_ratio
quit 0
.endc
.end
