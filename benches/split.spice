* split: supply current of one VCO's blocks, each block on its own supply pin
.option reltol=1e-4
.param vsup={vdd}

* SUPPLIES
* The five pins carry the same voltage; apart they show what each block draws.
vring vddl 0 {vsup}
vrep vddr 0 {vsup}
vconi vddi 0 {vsup}
vconp vddp 0 {vsup}
vbuf vddo 0 {vsup}

* CONTROLS (ideal sources, bench only)
vint vint 0 0.5
vprop vprop 0 0.5

* ONE VCO
* vco_core with its blocks on their own supplies
xrep vbp vbn_int vbn_prop vref vbias vddr 0 vco_replica_bias
xci vint vref vbias vbn_int vddi 0 vco_control
xcp vprop vref vbias vbn_prop vddp 0 vco_control
x1 p1 n1 p2 n2 vbp vbn_int vbn_prop vddl 0 vco_delay_cell
x2 p2 n2 p3 n3 vbp vbn_int vbn_prop vddl 0 vco_delay_cell
x3 p3 n3 p4 n4 vbp vbn_int vbn_prop vddl 0 vco_delay_cell
x4 p4 n4 n1 p1 vbp vbn_int vbn_prop vddl 0 vco_delay_cell
xbuf p1 n1 out vbn_int vbn_prop vddo 0 vco_buffer
cl out 0 10f

* START-UP IMBALANCE
.ic v(p1)={0.95*vsup} v(n1)={0.75*vsup}

.control
set num_threads=1
set numdgt=10
save v(out) v(vddl) vring#branch vrep#branch vconi#branch vconp#branch vbuf#branch
tran 0.4n 4u 0 0.4n
let half = v(vddl)[0]/2
meas tran start when v(out)=$&half rise=10
meas tran stop when v(out)=$&half rise=26
meas tran ring_current avg i(vring) from=$&start to=$&stop
meas tran replica_current avg i(vrep) from=$&start to=$&stop
meas tran int_current avg i(vconi) from=$&start to=$&stop
meas tran prop_current avg i(vconp) from=$&start to=$&stop
meas tran buffer_current avg i(vbuf) from=$&start to=$&stop
let f_mhz = 16/(stop - start)/1e6
let ring_ua = -ring_current*1e6
let replica_ua = -replica_current*1e6
let converters_ua = -(int_current + prop_current)*1e6
let buffer_ua = -buffer_current*1e6
let total_ua = ring_ua + replica_ua + converters_ua + buffer_ua
print f_mhz
print ring_ua
print replica_ua
print converters_ua
print buffer_ua
print total_ua
quit 0
.endc
.end
