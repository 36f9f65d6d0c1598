* One start of the startup bench: included in its .control block. Needs
* start_code, start_f (Hz, the code's steady frequency), en_us and restart
* (1 for a second segment after 200 ns of EN low) in the constants plot, and
* the csparam vdd_corner. Prints a start line for each segment.

* Every segment lasts 15 us, three times the 5 us limit, so that any start
* the row passes also passes the post script's three-times rule
setplot const
let seg_us = 15
set code_v = "$&start_code"
alter vcode dc = $code_v
set start_v = "$&en_us"
alter vstart dc = $start_v
let drop_us = 1e6
if restart = 1
  let drop_us = en_us + seg_us
end
set drop_v = "$&drop_us"
alter vdrop dc = $drop_v
let tstep = 1 / (step_div_start * 1.01 * start_f)
let tstop = (en_us + seg_us + restart * (0.2 + seg_us)) * 1e-6
set tstep_s = "$&tstep"
set tstop_s = "$&tstop"
let vth = vdd_corner / 2
set vth_s = "$&vth"
destroy all
delete all
save v(out) v(xosc.isum) v(xosc.xbias.pb)
option reltol=$reltol_start
tran $tstep_s $tstop_s 0 $tstep_s
option reltol=$reltol_read

let seg = 0
while seg <= restart
  * the segment from EN rising to EN falling or the end of the run
  let seg_a = (en_us + seg * (seg_us + 0.2)) * 1e-6
  let seg_b = seg_a + seg_us * 1e-6
  set seg_a_s = "$&seg_a"
  let t_all = time
  let v_all = v(out)
  let n_all = length(t_all)
  let t_hi = t_all[1,n_all-1]
  let t_lo = t_all[0,n_all-2]
  let inside = (t_hi gt seg_a) * (t_hi le seg_b)
  let up = (v_all[1,n_all-1] gt vth) * (v_all[0,n_all-2] le vth) * inside
  let n_rise = floor(mean(up) * (n_all - 1) + 0.5)
  let step_ps = vecmax((t_hi - t_lo) * inside) * 1e12

  * every rising crossing of OUT in the segment but the last, interpolated
  let rises_us = vector(n_rise - 1) * 0
  let k = 1
  while k < n_rise
    set k_s = "$&k"
    * a meas that fails keeps the old vector, so it is removed first
    unlet rise_t
    meas tran rise_t when v(out)=$vth_s rise=$k_s td=$seg_a_s
    let rises_us[k - 1] = rise_t * 1e6
    let k = k + 1
  end

  * the pulse ends where its gate rises through mid-supply; the trim gate
  * there against the segment's end, in mV
  unlet pulse_t gate_pulse gate_end
  meas tran pulse_t when v(xosc.xbias.pb)=$vth_s rise=1 td=$seg_a_s
  set pulse_s = "$&pulse_t"
  meas tran gate_pulse find v(xosc.isum) at=$pulse_s
  let gate_end = v(xosc.isum)[n_all - 1]
  if seg = 0
    if restart = 1
      set seg_b_s = "$&seg_b"
      meas tran gate_end find v(xosc.isum) at=$seg_b_s
    end
  end
  let gate_mv = (gate_pulse - gate_end) * 1e3
  let pulse_us = (pulse_t - seg_a) * 1e6

  if seg = 1
    set after = restart
  else
    set after = disabled
  end
  let seg_a_us = seg_a * 1e6
  let seg_b_us = seg_b * 1e6
  echo "startup start code $&start_code supply $&vdd_corner after $after en_us $&seg_a_us end_us $&seg_b_us step_ps $&step_ps pulse_us $&pulse_us gate_mv $&gate_mv rises $&rises_us"
  let seg = seg + 1
end
destroy all
