* loop: loop gain of the converter and replica loops, opened at each amplifier's input
.option reltol=1e-4
.param vsup={vdd}

* SUPPLIES AND CONTROLS (ideal sources, bench only)
vdd vdd 0 {vsup}
vint vint 0 0.5
vprop vprop 0 0.5

* Each cell is opened at two places, the gate of its input device xm1 (series
* source vlb, shunt source ilb) and the gate of its common-source stage xm6
* (vlo, ilo). Every source starts with no AC, and the control block gives one
* of them 1 V or 1 A at a time.
xsys vint vprop vbp vbn_int vbn_prop vref vbias vdd vdd vdd vdd 0 bias_system

.control
set numdgt=10
op
let x_v = v(xsys.xci.x)
let rn_v = v(xsys.xrep.rn)
echo "x_v = $&x_v"
echo "rn_v = $&rn_v"
* CONVERTER INPUT VOLTAGE
alter @v.xsys.xci.vlb[acmag] = 1
ac dec 40 10 100meg
wrdata loop_converter_input_voltage v(xsys.xci.xa) v(xsys.xci.x) i(v.xsys.xci.vlb)
alter @v.xsys.xci.vlb[acmag] = 0

* CONVERTER INPUT CURRENT
alter @i.xsys.xci.ilb[acmag] = 1
ac dec 40 10 100meg
wrdata loop_converter_input_current v(xsys.xci.xa) v(xsys.xci.x) i(v.xsys.xci.vlb)
alter @i.xsys.xci.ilb[acmag] = 0

* CONVERTER OUTPUT VOLTAGE
alter @v.xsys.xci.vlo[acmag] = 1
ac dec 40 10 100meg
wrdata loop_converter_output_voltage v(xsys.xci.o1a) v(xsys.xci.o1) i(v.xsys.xci.vlo)
alter @v.xsys.xci.vlo[acmag] = 0

* CONVERTER OUTPUT CURRENT
alter @i.xsys.xci.ilo[acmag] = 1
ac dec 40 10 100meg
wrdata loop_converter_output_current v(xsys.xci.o1a) v(xsys.xci.o1) i(v.xsys.xci.vlo)
alter @i.xsys.xci.ilo[acmag] = 0

* REPLICA INPUT VOLTAGE
alter @v.xsys.xrep.vlb[acmag] = 1
ac dec 40 10 100meg
wrdata loop_replica_input_voltage v(xsys.xrep.rna) v(xsys.xrep.rn) i(v.xsys.xrep.vlb)
alter @v.xsys.xrep.vlb[acmag] = 0

* REPLICA INPUT CURRENT
alter @i.xsys.xrep.ilb[acmag] = 1
ac dec 40 10 100meg
wrdata loop_replica_input_current v(xsys.xrep.rna) v(xsys.xrep.rn) i(v.xsys.xrep.vlb)
alter @i.xsys.xrep.ilb[acmag] = 0

* REPLICA OUTPUT VOLTAGE
alter @v.xsys.xrep.vlo[acmag] = 1
ac dec 40 10 100meg
wrdata loop_replica_output_voltage v(xsys.xrep.o1a) v(xsys.xrep.o1) i(v.xsys.xrep.vlo)
alter @v.xsys.xrep.vlo[acmag] = 0

* REPLICA OUTPUT CURRENT
alter @i.xsys.xrep.ilo[acmag] = 1
ac dec 40 10 100meg
wrdata loop_replica_output_current v(xsys.xrep.o1a) v(xsys.xrep.o1) i(v.xsys.xrep.vlo)
alter @i.xsys.xrep.ilo[acmag] = 0
quit 0
.endc
.end
