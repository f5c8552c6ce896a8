* bias_op: converter and replica operating points at three control inputs
.option reltol=1e-4
.param vsup={vdd}
.include $ROOT/benches/bias_system.spice

* SUPPLIES
vdd vdd 0 {vsup}

* CONTROLS (ideal sources, bench only)
vint vint 0 0.5
vprop vprop 0 0.5

xsys vint vprop vbp vbn_int vbn_prop vref vbias vdd vdd vdd vdd 0 bias_system

.control
set numdgt=10
foreach vin 0.45 0.5 0.55
  alter vint dc=$vin
  alter vprop dc=$vin
  op
  let supply = v(vdd)
  let x_err_mv = (v(xsys.xci.x) - 0.8*supply)*1e3
  let rep_err_mv = (v(xsys.xrep.rn) - 0.7*supply)*1e3
  echo "x_err_mv = $&x_err_mv"
  echo "rep_err_mv = $&rep_err_mv"
end
quit 0
.endc
.end
