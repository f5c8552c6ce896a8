* amp: replica-bias amplifier open loop, from the gate of its input device to vbp
.option reltol=1e-4
.param vsup={vdd}

* SUPPLIES AND CONTROLS (ideal sources, bench only)
vdd vdd 0 {vsup}
vint vint 0 0.5
vprop vprop 0 0.5

* The replica's input gate is driven through its series source vlb, so the
* loop is closed for the operating point and open for the small signal.
xsys vint vprop vbp vbn_int vbn_prop vref vbias vdd vdd vdd vdd 0 bias_system

.control
set numdgt=10
alter @v.xsys.xrep.vlb[acmag] = 1
ac dec 40 10 100meg
wrdata amp.dat v(xsys.xrep.rna) v(vbp)
quit 0
.endc
.end
