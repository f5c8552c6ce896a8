* res_tc: res_xhigh_po and res_high_po, W = 0.35 um, L = 50 um, at the card's tnom and at both ends of the range
.lib @MODELS@ tt

* 1 UA INTO EACH DEVICE, BODY TERMINAL ON GROUND
ixhigh 0 nxhigh dc 1u
xxhigh nxhigh 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=50
ihigh 0 nhigh dc 1u
xhigh nhigh 0 0 sky130_fd_pr__res_high_po w=0.35 l=50

.control
set num_threads=1
set numdgt=10

* TNOM OF EACH CARD
option temp=@XHIGH_PO_TNOM@
op
let xhigh_po_tnom_ohm = v(nxhigh)/1u
print xhigh_po_tnom_ohm

option temp=@HIGH_PO_TNOM@
op
let high_po_tnom_ohm = v(nhigh)/1u
print high_po_tnom_ohm

* COLD AND HOT
option temp=@COLD@
op
let xhigh_po_cold_ohm = v(nxhigh)/1u
let high_po_cold_ohm = v(nhigh)/1u
print xhigh_po_cold_ohm
print high_po_cold_ohm

option temp=@HOT@
op
let xhigh_po_hot_ohm = v(nxhigh)/1u
let high_po_hot_ohm = v(nhigh)/1u
print xhigh_po_hot_ohm
print high_po_hot_ohm
quit 0
.endc
.end
