* bias_dc: converter and replica operating points over the control input, and the branch currents
.option reltol=1e-4
.param vsup={vdd}

* SUPPLIES
vddr vddr 0 {vsup}
vddi vddi 0 {vsup}
vddp vddp 0 {vsup}
vddl vddl 0 {vsup}
vddf vddf 0 {vsup}

* CONTROLS (ideal sources, bench only)
vint vint 0 0.5
vprop vprop 0 0.5

xsys vint vprop vbp vbn_int vbn_prop vref vbias vddr vddi vddp vddl 0 bias_system

* OUTPUT FLOORS
* Copies without the output stage's trim source, on the same bias and control
* lines, give the lowest level each output can be driven to.
xfc vint vref vbias fl_vbn vddf 0 vco_control_floor
xfr fl_vbp vbn_int vbn_prop fl_vref fl_vbias vddf 0 vco_replica_bias_floor

.control
set numdgt=10
let k = 0
foreach vin 0.45 0.475 0.5 0.525 0.55
  let k = k + 1
  alter vint dc=$vin
  op
  let supply = v(vddr)
  let x_v = v(xsys.xci.x)
  let x_err_mv = (x_v - 0.8*supply)*1e3
  let rep_err_mv = (v(xsys.xrep.rn) - 0.7*supply)*1e3
  let pg_v = v(xsys.xci.pg)
  let pg_floor_v = v(xfc.pg)
  let vbp_v = v(vbp)
  let vbp_floor_v = v(fl_vbp)
  let tail_ua = @m.xsys.xl1.xt1.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
  echo "x_v_$&k = $&x_v"
  echo "x_err_mv_$&k = $&x_err_mv"
  echo "rep_err_mv_$&k = $&rep_err_mv"
  echo "pg_v_$&k = $&pg_v"
  echo "pg_floor_v_$&k = $&pg_floor_v"
  echo "vbp_v_$&k = $&vbp_v"
  echo "vbp_floor_v_$&k = $&vbp_floor_v"
  echo "tail_ua_$&k = $&tail_ua"
  if k = 3
    let replica_ua = -i(vddr)*1e6
    let converter_int_ua = -i(vddi)*1e6
    let converter_prop_ua = -i(vddp)*1e6
    let cells_ua = -i(vddl)*1e6
    let converter_ta_v = v(xsys.xci.ta)
    let replica_ta_v = v(xsys.xrep.ta)
    let converter_d1_room_v = v(xsys.xci.d1) - v(xsys.xci.ta)
    let converter_o1_room_v = v(xsys.xci.o1) - v(xsys.xci.ta)
    let replica_d1_room_v = v(xsys.xrep.d1) - v(xsys.xrep.ta)
    let replica_o1_room_v = v(xsys.xrep.o1) - v(xsys.xrep.ta)
    let half_cell_ua = (@m.xsys.xrep.xrd.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xsys.xrep.xrl.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
    let pass_copy_int_ua = (@m.xsys.xci.xmp.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xsys.xci.xmc.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
    let pass_copy_prop_ua = (@m.xsys.xcp.xmp.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xsys.xcp.xmc.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
    echo "replica_ua = $&replica_ua"
    echo "converter_int_ua = $&converter_int_ua"
    echo "converter_prop_ua = $&converter_prop_ua"
    echo "cells_ua = $&cells_ua"
    echo "converter_ta_v = $&converter_ta_v"
    echo "replica_ta_v = $&replica_ta_v"
    echo "converter_d1_room_v = $&converter_d1_room_v"
    echo "converter_o1_room_v = $&converter_o1_room_v"
    echo "replica_d1_room_v = $&replica_d1_room_v"
    echo "replica_o1_room_v = $&replica_o1_room_v"
    echo "half_cell_ua = $&half_cell_ua"
    echo "pass_copy_int_ua = $&pass_copy_int_ua"
    echo "pass_copy_prop_ua = $&pass_copy_prop_ua"
  end
end
quit 0
.endc
.end
