* freq: frequency, supply current and duty cycle of both VCOs at V_int = V_prop = 0.5 V
.option reltol=1e-4
.param vsup={vdd}

* SUPPLIES
vdda vdd_a 0 {vsup}
vddb vdd_b 0 {vsup}

* CONTROLS (ideal sources, bench only)
vinta vint_a 0 0.5
vpropa vprop_a 0 0.5
vintb vint_b 0 0.5
vpropb vprop_b 0 0.5

* PAIR
* Each output drives 10 fF, about the input of the phase detector's first gate.
xdut vdd_a vdd_b 0 vint_a vprop_a vint_b vprop_b out_a out_b vco_pair
cla out_a 0 10f
clb out_b 0 10f

* START-UP IMBALANCE
.ic v(xdut.xa.p1)={0.95*vsup} v(xdut.xa.n1)={0.75*vsup} v(xdut.xb.p1)={0.95*vsup} v(xdut.xb.n1)={0.75*vsup}

.control
set num_threads=1
set numdgt=10
save v(out_a) v(out_b) v(vdd_a) vdda#branch vddb#branch
let block = 8
let span = 16
let tolerance = 2e-4

.include $ROOT/benches/pair_estimate.ctl

* MEASURED RUN
* The time step is 1/150 of the shorter period less 3%, and the stop time
* holds 38 of the longer periods.
if (running_a = 1) | (running_b = 1)
  let tmax = 1/(150*1.03*f_high)
  let tstop = 38/f_low
  .include $ROOT/benches/pair_point.ctl
end

let f0_a_mhz = f_a/1e6
let f0_b_mhz = f_b/1e6
let idd_a_ua = idd_a*1e6
let idd_b_ua = idd_b*1e6
let window_a = window_a
let window_b = window_b
let duty_a_pct = duty_a
let duty_b_pct = duty_b
let steps_per_period = min(steps_a, steps_b)
print f0_a_mhz
print f0_b_mhz
print idd_a_ua
print idd_b_ua
print duty_a_pct
print duty_b_pct
print window_a
print window_b
print steps_per_period
quit 0
.endc
.end
