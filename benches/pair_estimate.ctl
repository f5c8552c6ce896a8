* VECTORS KEPT ACROSS RUNS
* ngspice keeps a vector from one analysis to the next only if it was made
* before the first one.
let f_low = 1e12
let f_high = 0
let tmax = 0
let tstop = 0
let attempt = 0
let opened_all = 0
let f_a = 0
let f_b = 0
let idd_a = 0
let idd_b = 0
let steps_a = 0
let steps_b = 0
let window_a = 0
let window_b = 0
let duty_a = 0
let duty_b = 0
let running_a = 0
let running_b = 0

* FREQUENCY ESTIMATE
* A short, coarse run gives the period that sets the time step and the stop
* time of the measured runs. A VCO with fewer than four rising edges in it has
* stopped: its frequency is 0 and its current the mean of the run's last 0.5 us.
tran 1.5n 1.5u 0 1.5n
let half = v(vdd_a)[0]/2
foreach vco a b
  let up = v(out_$vco) gt half
  let points = length(up)
  let rises = mean((up[1,points-1] - up[0,points-2]) gt 0.5)*(points-1)
  if rises < 4
    let running_$vco = 0
    let f_$vco = 0
    meas tran current_$vco avg i(vdd$vco) from=1u to=1.5u
    let idd_$vco = -current_$vco
  else
    let running_$vco = 1
    let last = rises - 1
    meas tran edge_first when v(out_$vco)=$&half rise=2
    meas tran edge_last when v(out_$vco)=$&half rise=$&last
    let f_estimate = (last - 2)/(edge_last - edge_first)
    if f_estimate < f_low
      let f_low = f_estimate
    end
    if f_estimate > f_high
      let f_high = f_estimate
    end
  end
end
