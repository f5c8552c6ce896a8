* ONE OPERATING POINT OF THE PAIR
* Runs from the DC solution with each ring held apart by .ic, and takes the
* frequency and supply current of both VCOs over a settled window. The window
* opens at the first rising edge of each buffered output where the two 8-period
* frequencies before it agree within 0.02%, and holds the next 16 periods. The
* duty cycle is the share of the first 8 of them that the output spends above
* VDD/2. A run whose windows do not open is repeated once at twice the stop time.
let attempt = 0
let opened_all = 0
while (opened_all = 0) & (attempt < 2)
  tran $&tmax $&tstop 0 $&tmax
  let half = v(vdd_a)[0]/2
  let opened_all = 1
  foreach vco a b
    if running_$vco = 1
      let up = v(out_$vco) gt half
      let points = length(up)
      let rises = mean((up[1,points-1] - up[0,points-2]) gt 0.5)*(points-1)
      let opened = 0
      let rise = 0
      while (opened = 0) & (rise + 2*block + span < rises)
        let rise = rise + 1
        let second = rise + block
        let third = second + block
        meas tran edge_one when v(out_$vco)=$&half rise=$&rise
        meas tran edge_two when v(out_$vco)=$&half rise=$&second
        meas tran edge_three when v(out_$vco)=$&half rise=$&third
        let f8_first = block/(edge_two - edge_one)
        let f8_second = block/(edge_three - edge_two)
        if (abs(f8_second - f8_first) <= tolerance*f8_first) & (abs(f8_second - f8_first) <= tolerance*f8_second)
          let opened = 1
          let t_last = edge_three
          let rise = third
        end
      end
      if opened = 0
        let opened_all = 0
      else
        let window_start = t_last
        let eighth = rise + block
        meas tran edge when v(out_$vco)=$&half rise=$&eighth
        let block_end = edge
        let rise = rise + span
        meas tran edge when v(out_$vco)=$&half rise=$&rise
        let window_end = edge
        let high = up
        meas tran high_$vco avg high from=$&window_start to=$&block_end
        let duty_$vco = 100*high_$vco
        let f_$vco = span/(window_end - window_start)
        meas tran current_$vco avg i(vdd$vco) from=$&window_start to=$&window_end
        let idd_$vco = -current_$vco
        let steps_$vco = 1/(f_$vco*tmax)
        let window_$vco = rise - span
      end
    end
  end
  let attempt = attempt + 1
  if opened_all = 0
    let tstop = 2*tstop
  end
end
if opened_all = 0
  echo "Error: no two successive 8-period frequencies of both VCOs agreed within 0.02% before the last 16 periods, at a stop time of $&tstop s"
  quit 1
end
if ((running_a = 1) & (steps_a < 150)) | ((running_b = 1) & (steps_b < 150))
  echo "Error: fewer than 150 time steps per period ($&steps_a, $&steps_b)"
  quit 1
end
