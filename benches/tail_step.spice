* tail_step: tail-half current of a delay cell after a step of the vbn_prop line
.lib @MODELS@ tt
.include @CELL@
.temp 27
.option reltol=1e-4

* IDEAL BIAS (bench only)
vdd vdd 0 1.0
vbp vbp 0 0.47
ibi vdd vbn_int 0.7u
xdi vbn_int vbn_int 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=2

* TWO PREPARED LEVELS, FOR 0.7 UA AND 0.8 UA, SWITCHED ONTO THE LINE THROUGH 20 KOHM
ilo vdd lo 0.7u
xlo lo lo 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=2
ihi vdd hi 0.8u
xhi hi hi 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=2
vsel sel 0 pulse(0 1 100n 1n 1n 400n 1u)
bsw sw 0 v = v(sel) > 0.5 ? v(hi) : v(lo)
rsw sw line 20k

* FIVE CELLS ON THE LINE, AS IN ONE VCO WITH ITS REPLICA
xc1 vdd 0 o1p o1n vbp vbn_int line vdd 0 vco_delay_cell
xc2 vdd 0 o2p o2n vbp vbn_int line vdd 0 vco_delay_cell
xc3 vdd 0 o3p o3n vbp vbn_int line vdd 0 vco_delay_cell
xc4 vdd 0 o4p o4n vbp vbn_int line vdd 0 vco_delay_cell
xc5 vdd 0 o5p o5n vbp vbn_int line vdd 0 vco_delay_cell

.control
set num_threads=1
save @m.xc1.xt2.msky130_fd_pr__nfet_01v8_lvt[id] line sw
tran 0.1n 500n 0 0.1n
let tail = @m.xc1.xt2.msky130_fd_pr__nfet_01v8_lvt[id]
meas tran tail_before find tail at=99n
meas tran tail_after find tail at=499n
let target = tail_before + 0.99*(tail_after - tail_before)
meas tran t_cross when tail=target rise=1 from=100n
let t_settle_ns = (t_cross - 100n)*1e9
echo "t_settle_ns = $&t_settle_ns"
.endc
.end
