* ring_cap: capacitance of one vco_delay_cell output at its balanced point, loaded by the next stage
.option reltol=1e-4
.param vsup={vdd} swing=0.3

* SUPPLY AND TAIL BIAS (ideal sources, bench only)
vdd vdd 0 {vsup}
.include $ROOT/build/netlist/ring_bias.spice
ibi vdd vbn_int {ring_ihalf}
ibp vdd vbn_prop {ring_ihalf}
xdi vbn_int 0 ring_tail
xdp vbn_prop 0 ring_tail

* REPLICA LOOP ON VBP
xrep vdd 0 rp rn vbp vbn_int vbn_prop vdd 0 vco_delay_cell
bamp amp 0 v = {vsup}/2*(1+tanh(200*(v(rn)-(1-swing)*{vsup})))
rlp amp vbp 1meg
clp vbp 0 10p

* STAGE UNDER TEST AND ITS LOADS
* The stage's inputs sit at the balanced level of a cell with all four
* signal pins tied, and the next stage drives a third one as in the ring.
xbal cm cm cm cm vbp vbn_int vbn_prop vdd 0 vco_delay_cell
xdut cm cm outp outn vbp vbn_int vbn_prop vdd 0 vco_delay_cell
xnext outp outn nextp nextn vbp vbn_int vbn_prop vdd 0 vco_delay_cell
xlast nextp nextn lastp lastn vbp vbn_int vbn_prop vdd 0 vco_delay_cell
iinj outn outp dc 0 ac 1

.control
set num_threads=1
set numdgt=10

* DEVICE CAPACITANCES AT THE OPERATING POINT
* The op-point cgg, cdd, cgd and cdg of this model leave out the gate overlap
* capacitances, so cgso, cgdo and cgbo are added wherever the far terminal is
* not on the output node.
op
let input_drain = @m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[cdd] + @m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[capbd]
let input_drain = input_drain + @m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[cgdo]
let diode = @m.xdut.xd2.msky130_fd_pr__pfet_01v8_lvt[cgg] + @m.xdut.xd2.msky130_fd_pr__pfet_01v8_lvt[cgd]
let diode = diode + @m.xdut.xd2.msky130_fd_pr__pfet_01v8_lvt[cdg] + @m.xdut.xd2.msky130_fd_pr__pfet_01v8_lvt[cdd]
let diode = diode + @m.xdut.xd2.msky130_fd_pr__pfet_01v8_lvt[capbd] + @m.xdut.xd2.msky130_fd_pr__pfet_01v8_lvt[cgso]
let diode = diode + @m.xdut.xd2.msky130_fd_pr__pfet_01v8_lvt[cgbo]
let load = @m.xdut.xb2.msky130_fd_pr__pfet_01v8_lvt[cdd] + @m.xdut.xb2.msky130_fd_pr__pfet_01v8_lvt[capbd]
let load = load + @m.xdut.xb2.msky130_fd_pr__pfet_01v8_lvt[cgdo]
let capacitor = @m.xdut.xc2.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xdut.xc2.msky130_fd_pr__nfet_01v8_lvt[cgso]
let capacitor = capacitor + @m.xdut.xc2.msky130_fd_pr__nfet_01v8_lvt[cgdo] + @m.xdut.xc2.msky130_fd_pr__nfet_01v8_lvt[cgbo]
let next_gate = @m.xnext.xm1.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xnext.xm1.msky130_fd_pr__nfet_01v8_lvt[cgso]
let next_gate = next_gate + @m.xnext.xm1.msky130_fd_pr__nfet_01v8_lvt[cgdo] + @m.xnext.xm1.msky130_fd_pr__nfet_01v8_lvt[cgbo]
let c_input_drain_ff = input_drain*1e15
let c_diode_ff = diode*1e15
let c_load_ff = load*1e15
let c_capacitor_ff = capacitor*1e15
let c_next_gate_ff = next_gate*1e15
let c_devices_ff = c_input_drain_ff + c_diode_ff + c_load_ff + c_capacitor_ff + c_next_gate_ff
let balanced_v = v(outp)
print c_input_drain_ff
print c_diode_ff
print c_load_ff
print c_capacitor_ff
print c_next_gate_ff
print c_devices_ff
print balanced_v

* DIFFERENTIAL INJECTION
* Each output carries the whole injected current at half the differential
* voltage, so the node admittance is twice the differential one.
ac lin 1 @FREQ@ @FREQ@
let node_admittance = 2/(v(outp) - v(outn))
let c_ac_ff = imag(node_admittance)/(2*pi*real(frequency))*1e15
let g_ac_us = real(node_admittance)*1e6
let probe_mhz = real(frequency)/1e6
print c_ac_ff
print g_ac_us
print probe_mhz
quit 0
.endc
.end
