* osc: does one VCO oscillate at V_int = V_prop = 0.45 and 0.55 V, each at VDD = 0.9 and 1.1 V
.option reltol=1e-4
.param vsup={vdd} vctl=0.5

* SUPPLY
vdd vdd 0 {vsup}

* CONTROLS (ideal sources, bench only)
vint vint 0 {vctl}
vprop vprop 0 {vctl}

* ONE VCO
* Its output drives 10 fF, about the input of the phase detector's first gate.
xdut vint vprop out vdd 0 vco_core
cl out 0 10f

* START-UP IMBALANCE
* The first cell's inputs start 0.2 VDD apart, about a running ring's swing, so
* no point waits on numerical noise. reset evaluates the values again at each VDD.
.ic v(xdut.p1)={0.95*vsup} v(xdut.n1)={0.75*vsup}

.control
set num_threads=1
set numdgt=10
save v(xdut.p1) v(xdut.n1) v(out) v(vdd)

* WINDOWS
* A running ring has settled from the imbalance by 0.4 us. Each window holds a
* period down to 2.5 MHz (the slowest nominal point is 2.94 MHz, ff_hot_low at
* 0.9 V and 0.55 V). A step of at most 4 ns reads the frequency about 0.4% low
* at 9.4 MHz and costs about 12 s of one core for the four points.
let t_stop = 1.2e-6
let t_early = 0.4e-6
let t_late = 0.8e-6
let t_max = 4e-9
print t_stop
print t_early
print t_late

* CRITERION
* benches/osc_post.tcl judges each point from the figures printed here. A point
* runs when, over the late window, the swing of p1 - n1 is at least 0.1 VDD
* (running rings swing 0.21 to 0.25 VDD at tt, ss_cold and sf_cold, and 0.5 to
* 0.55 VDD at ff_hot_low) and at least 1/1.2 of its swing over the early window
* (rings that run read at most 1.08, and a slow one still settling 1.11), and the
* buffered output rises and falls at VDD/2 and rises at least twice from the
* early window on. A point that stops prints its figures too, with f at 0.

* VECTORS KEPT ACROSS RUNS
* ngspice keeps a vector from one analysis to the next only if it was made
* before the first one.
let half = 0
let points = 0
let count = 0
let before = 0
let first = 0
let last = 0
let hi = 0
let lo = 0
let swing_mv = 0
let swing_early_mv = 0
let rises_late = 0
let falls_late = 0
let f_mhz = 0

foreach vpoint 0.9 1.1
  foreach cpoint 0.45 0.55
    alterparam vsup=$vpoint
    alterparam vctl=$cpoint
    reset
    tran 1n $&t_stop 0 $&t_max
    if $vpoint = 0.9
      set vtag = "090"
    else
      set vtag = "110"
    end
    if $cpoint = 0.45
      set ctag = "045"
    else
      set ctag = "055"
    end
    set point = "vdd{$vtag}_ctl{$ctag}"

    * Ring swing in each window
    let late = time ge t_late
    let early = (time ge t_early) & (time lt t_late)
    let ring = v(xdut.p1) - v(xdut.n1)
    let hi = vecmax(ring*late - 10*(1 - late))
    let lo = vecmin(ring*late + 10*(1 - late))
    let swing_mv = 1000*(hi - lo)
    let hi = vecmax(ring*early - 10*(1 - early))
    let lo = vecmin(ring*early + 10*(1 - early))
    let swing_early_mv = 1000*(hi - lo)

    * Output edges at VDD/2
    let half = v(vdd)[0]/2
    let up = v(out) gt half
    let points = length(up)
    let turned = up[1,points-1] - up[0,points-2]
    let inside = late[1,points-1]
    let rises_late = floor(mean((turned gt 0.5)*inside)*(points - 1) + 0.5)
    let falls_late = floor(mean((turned lt -0.5)*inside)*(points - 1) + 0.5)
    let settled = time[1,points-1] ge t_early
    let count = floor(mean((turned gt 0.5)*settled)*(points - 1) + 0.5)

    * Frequency from the early window on
    let f_mhz = 0
    if count >= 2
      let before = floor(mean((turned gt 0.5)*(1 - settled))*(points - 1) + 0.5)
      let first = before + 1
      let last = before + count
      meas tran edge_first when v(out)=$&half rise=$&first
      meas tran edge_last when v(out)=$&half rise=$&last
      let f_mhz = (count - 1)/(edge_last - edge_first)/1e6
    end

    * Figures of the point
    let supply_{$point}_v = v(vdd)[0]
    let f_{$point}_mhz = f_mhz
    let swing_{$point}_mv = swing_mv
    let swing_early_{$point}_mv = swing_early_mv
    let rises_{$point} = rises_late
    let falls_{$point} = falls_late
    print supply_{$point}_v
    print f_{$point}_mhz
    print swing_{$point}_mv
    print swing_early_{$point}_mv
    print rises_{$point}
    print falls_{$point}
  end
end
quit 0
.endc
.end
