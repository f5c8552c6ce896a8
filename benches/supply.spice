* supply: frequency difference of the pair at VDD = 0.9 and 1.1 V, controls from VDD/2 dividers
.option reltol=1e-4
.param vsup={vdd}

* SUPPLIES
vdda vdd_a 0 {vsup}
vddb vdd_b 0 {vsup}

* CONTROL DIVIDERS (ideal resistors, bench only)
* About 1.1 uA flows out of each control input, which lifts a 1 kohm over 1 kohm
* divider by about 0.55 mV.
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

* START-UP IMBALANCE
.ic v(xdut.xa.p1)={0.95*vsup} v(xdut.xa.n1)={0.75*vsup} v(xdut.xb.p1)={0.95*vsup} v(xdut.xb.n1)={0.75*vsup}

.control
set num_threads=1
set numdgt=10
save v(out_a) v(out_b) v(vdd_a) v(vint_a) v(vint_b) vdda#branch vddb#branch
let block = 8
let span = 16
let tolerance = 2e-4
let rtop = 1000
let rbottom = 1000
let vdd_own = 0
let tstop_kvco = 0
let f_previous = 0
let k = 0

.include $ROOT/benches/pair_estimate.ctl
if (running_a = 0) | (running_b = 0)
  echo "Error: a VCO stopped at the corner's own supply with the controls at VDD/2"
  quit 1
end
let vdd_own = v(vdd_a)[0]

* TIME STEP
* The points reach about 15% above the estimated frequency (V_int at 0.45 V, or
* VDD at 1.1 V at a 0.9 V corner), so the step is 1/150 of the estimated
* period less 25%. pair_point.ctl stops the deck if a point gets fewer steps.
let tmax = 1/(150*1.25*f_high)

* KVCO POINTS
* Kvco only scales psr, so each V_int point is a short run of 20 periods at 80%
* of the estimated frequency. The frequency is taken over rising edges 4 to 12,
* where 8-period frequencies of the full window already agree within 0.02%.
let rbottom = rtop*0.5/(vdd_own - 0.5)
alter rpropa_bot = $&rbottom
alter rpropb_bot = $&rbottom
let tstop_kvco = 20/(0.8*f_low)
let k = 0
foreach vint 0.45 0.55
  let k = k + 1
  set index = "$&k"
  let rbottom = rtop*$vint/(vdd_own - $vint)
  alter rinta_bot = $&rbottom
  alter rintb_bot = $&rbottom
  tran $&tmax $&tstop_kvco 0 $&tmax
  let half = v(vdd_a)[0]/2
  foreach vco a b
    let up = v(out_{$vco}) gt half
    let points = length(up)
    let rises = mean((up[1,points-1] - up[0,points-2]) gt 0.5)*(points-1)
    if rises < 12
      let fint_{$vco}_{$index}_hz = 0
      meas tran vint_reached avg v(vint_{$vco}) from=0 to=$&tstop_kvco
    else
      meas tran edge_four when v(out_{$vco})=$&half rise=4
      meas tran edge_twelve when v(out_{$vco})=$&half rise=12
      let fint_{$vco}_{$index}_hz = 8/(edge_twelve - edge_four)
      meas tran vint_reached avg v(vint_{$vco}) from=$&edge_four to=$&edge_twelve
    end
    let vint_{$vco}_{$index} = vint_reached
    print vint_{$vco}_{$index}
    print fint_{$vco}_{$index}_hz
  end
end

* SUPPLY POINTS
* Back to VDD/2 dividers on both controls of each VCO
alter rinta_bot = 1000
alter rintb_bot = 1000
alter rpropa_bot = 1000
alter rpropb_bot = 1000

* The 0.9 V point is the slowest at corners above 0.9 V, so its stop time holds
* 40 estimated periods less 15%, and the 1.1 V points 40 periods of the 0.9 V
* point less 5%.
alter vdda dc=0.9
alter vddb dc=0.9
let tstop = 40/(0.85*f_low)
.include $ROOT/benches/pair_point.ctl
let vdd_low = v(vdd_a)[0]
let fsup_a_low_hz = f_a
let fsup_b_low_hz = f_b
print vdd_low
print fsup_a_low_hz
print fsup_b_low_hz
let f_previous = min(f_a, f_b)

alter vdda dc=1.1
alter vddb dc=1.1
let tstop = 40/(0.95*f_previous)
.include $ROOT/benches/pair_point.ctl
let vdd_high = v(vdd_a)[0]
let fsup_a_high_hz = f_a
let fsup_b_high_hz = f_b
print vdd_high
print fsup_a_high_hz
print fsup_b_high_hz

* RESOLUTION
* The 1.1 V point again at half the time step
let tmax = tmax/2
.include $ROOT/benches/pair_point.ctl
let fsup_a_half_hz = f_a
let fsup_b_half_hz = f_b
print fsup_a_half_hz
print fsup_b_half_hz
quit 0
.endc
.end
