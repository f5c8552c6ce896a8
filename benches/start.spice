* start: start-up of both VCOs from a supply ramp, controls from VDD/2 dividers
.option reltol=1e-4
.param vsup={vdd} ramp=1u

* SUPPLIES
* Both ramp from 0 V, so the DC solution holds every node at 0 V and nothing
* kicks the rings.
vdda vdd_a 0 pwl(0 0 {ramp} {vsup})
vddb vdd_b 0 pwl(0 0 {ramp} {vsup})

* CONTROL DIVIDERS (ideal resistors, bench only)
rinta_top vdd_a vint_a 1k
rinta_bot vint_a 0 1k
rpropa_top vdd_a vprop_a 1k
rpropa_bot vprop_a 0 1k
rintb_top vdd_b vint_b 1k
rintb_bot vint_b 0 1k
rpropb_top vdd_b vprop_b 1k
rpropb_bot vprop_b 0 1k

* PAIR
* Each output drives 10 fF, about the input of the phase detector's first gate.
xdut vdd_a vdd_b 0 vint_a vprop_a vint_b vprop_b out_a out_b vco_pair
cla out_a 0 10f
clb out_b 0 10f

.control
set num_threads=1
set numdgt=10
save v(out_a) v(out_b) v(vdd_a)
let k = 0
let count = 0

* STOP TIME
* VDD reaches 90% at 0.9 us, so a VCO that never starts reads 4.1 us, past the
* 2 us start-up rows. One that starts at 2 us still has 2.1 us, 14 periods at
* 7 MHz (the slowest expected at ss_cold), for its 8 settled periods.
let t_stop = 5e-6
print t_stop

* TIME STEP
* At ss_cold a 0.5 ns step moved the duty cycle by 0.02% and the start time of
* VCO a by 1.3 ns. The rings start from a balanced state, so the start time
* also depends on numerical noise (16 ns for VCO b between the two steps).
tran 1n $&t_stop 0 1n

let points = length(v(vdd_a))
let vdd_final = v(vdd_a)[points-1]
let level = 0.9*vdd_final
let half = vdd_final/2
meas tran vdd_reached when v(vdd_a)=$&level rise=1
let t_vdd90 = vdd_reached
print t_vdd90

* EDGES AT VDD/2
foreach vco a b
  let up = v(out_{$vco}) gt half
  let rises_{$vco} = floor(mean((up[1,points-1] - up[0,points-2]) gt 0.5)*(points-1) + 0.5)
  let falls_{$vco} = floor(mean((up[0,points-2] - up[1,points-1]) gt 0.5)*(points-1) + 0.5)
  let end_high_{$vco} = up[points-1]
  print rises_{$vco}
  print falls_{$vco}
  print end_high_{$vco}
  let count = rises_{$vco}
  let k = 0
  while k < count
    let k = k + 1
    set index = "$&k"
    meas tran edge when v(out_{$vco})=$&half rise=$&k
    let edge_rise_{$vco}_{$index} = edge
    print edge_rise_{$vco}_{$index}
  end
  let count = falls_{$vco}
  let k = 0
  while k < count
    let k = k + 1
    set index = "$&k"
    meas tran edge when v(out_{$vco})=$&half fall=$&k
    let edge_fall_{$vco}_{$index} = edge
    print edge_fall_{$vco}_{$index}
  end
end
quit 0
.endc
.end
