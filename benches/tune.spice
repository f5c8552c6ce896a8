* tune: tuning lines of both VCOs, V_int from 0.45 to 0.55 V, then V_prop at 0.45 and 0.55 V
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
let k = 0
let f_previous = 0

* The estimate runs at V_int = 0.45 V, where f is highest.
alter vinta dc=0.45
alter vintb dc=0.45
.include $ROOT/benches/pair_estimate.ctl
if (running_a = 0) | (running_b = 0)
  echo "Error: a VCO stopped at V_int = 0.45 V, so it has no tuning line"
  quit 1
end

* TIME STEP
* 1/150 of the shortest estimated period less 3%, which covers the estimate's
* error. pair_point.ctl stops the deck if a period holds fewer than 150 steps.
let tmax = 1/(150*1.03*f_high)
let f_previous = f_low

* V_INT POINTS
* f falls as V_int rises, so each stop time holds 38 periods of the point before
* less 5%. The window needs 32 periods after the first edge that settles.
let k = 0
foreach vint 0.45 0.475 0.5 0.525 0.55
  let k = k + 1
  set index = "$&k"
  alter vinta dc=$vint
  alter vintb dc=$vint
  let tstop = 38/(0.95*f_previous)
  .include $ROOT/benches/pair_point.ctl
  let f_previous = min(f_a, f_b)
  let vint_{$index} = $vint
  let fint_a_{$index}_mhz = f_a/1e6
  let fint_b_{$index}_mhz = f_b/1e6
  print vint_{$index}
  print fint_a_{$index}_mhz
  print fint_b_{$index}_mhz
end

* V_PROP POINTS
alter vinta dc=0.5
alter vintb dc=0.5
let vprop_mid = 0.5
print vprop_mid
let k = 0
foreach vprop 0.45 0.55
  let k = k + 1
  set index = "$&k"
  alter vpropa dc=$vprop
  alter vpropb dc=$vprop
  let tstop = 38/(0.95*f_previous)
  .include $ROOT/benches/pair_point.ctl
  let vprop_{$index} = $vprop
  let fprop_a_{$index}_mhz = f_a/1e6
  let fprop_b_{$index}_mhz = f_b/1e6
  print vprop_{$index}
  print fprop_a_{$index}_mhz
  print fprop_b_{$index}_mhz
end
quit 0
.endc
.end
