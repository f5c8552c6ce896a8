* vbp_error: vbp of the replica loop and of its preset floor, for the ring's error band
.option reltol=1e-4
.param vsup={vdd}
.include $ROOT/benches/bias_system.spice

* SUPPLIES
vddr vddr 0 {vsup}
vddi vddi 0 {vsup}
vddp vddp 0 {vsup}
vddl vddl 0 {vsup}

* CONTROLS (ideal sources, bench only)
vint vint 0 0.5
vprop vprop 0 0.5

xsys vint vprop vbp vbn_int vbn_prop vref vbias vddr vddi vddp vddl 0 bias_system

* OUTPUT STAGE SWITCH
* A 1 ohm short from the mirror's diode node to the replica's supply turns the
* output stage off, so vbp falls to the preset's floor in the same sample.
rstage xsys.xrep.pd vddr 1e12

.control
set num_threads=1
set numdgt=10

* VECTORS KEPT ACROSS RUNS
* ngspice keeps a vector from one analysis to the next only if it was made
* before the first one.
let k = 0
let vbp_mv = 0
let rep_err_mv = 0
let floor_mv = 0

foreach vin 0.45 0.5
  let k = k + 1
  alter vint dc=$vin
  alter vprop dc=$vin
  alter rstage 1e12
  op
  let vbp_mv = v(vbp)*1e3
  let rep_err_mv = (v(xsys.xrep.rn) - 0.7*v(vddr))*1e3
  alter rstage 1
  op
  let floor_mv = v(vbp)*1e3
  echo "vbp_mv_$&k = $&vbp_mv"
  echo "floor_mv_$&k = $&floor_mv"
  echo "rep_err_mv_$&k = $&rep_err_mv"
end
quit 0
.endc
.end
