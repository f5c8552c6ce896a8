* step: vbn_prop after a 50 mV step of the V_prop input of its converter
.option reltol=1e-4
.param vsup={vdd}

* SUPPLIES AND CONTROLS (ideal sources, bench only)
vdd vdd 0 {vsup}
vint vint 0 0.5
vprop vprop 0 pwl(0 0.5 @T_STEP@ 0.5 @T_RISE@ 0.55)

xsys vint vprop vbp vbn_int vbn_prop vref vbias vdd vdd vdd vdd 0 bias_system

.control
set numdgt=10
tran @T_PRINT@ @T_STOP@ 0 @T_MAX@
wrdata step.dat v(vbn_prop) v(vprop)
quit 0
.endc
.end
