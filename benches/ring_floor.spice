* ring_floor: vbp floor of the replica's preset diode for each vbp load of the ring's load study
.option reltol=1e-4
.param vsup={vdd}

* SUPPLY AND TAIL BIAS (ideal sources, bench only)
vdd vdd 0 {vsup}
.include $ROOT/build/netlist/ring_bias.spice
ibi vdd vbn_int {ring_ihalf}
ibp vdd vbn_prop {ring_ihalf}
xdi vbn_int 0 ring_tail
xdp vbn_prop 0 ring_tail

* PRESETS
* Each preset is one finger of a vbp load, diode-connected, and carries the
* current of two sinks of the tail half's W and L in one finger, as
* vco_replica_bias does with its amplifier's output stage off.
@PRESETS@

.control
set num_threads=1
set numdgt=10
op
@FIGURES@
quit 0
.endc
.end
