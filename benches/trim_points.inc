* The frequency at every code that want marks, in rising order, each from its
* own operating point: included after trim_sweep.inc. Needs the csparam g.
* Prints one "label point" line a code.
let is_last = is_ua[0]
let code = 0 * code
while code < 32
  if want[code] = 1
    set code_v = "$&code"
    alter vcode dc = $code_v
    let f_est = f_est * (is_ua[code] / is_last) ^ g
    let is_last = is_ua[code]
    let tries = 0 * tries

    * The ring settles in a few periods but its bias nodes in about 0.1 us,
    * so the window opens after 4 periods or 0.4 us, whichever is later.
    * A run whose step came out too long runs again at its own step.
    while tries < 2
      let tstep = 1 / (2000 * 1.01 * f_est)
      let settle = max(4 / f_est, 0.4e-6)
      let tstop = settle + 21.5 * 1.04 / f_est
      set tstep_s = "$&tstep"
      set tstop_s = "$&tstop"
      set freq_settle = "$&settle"
      destroy all
      tran $tstep_s $tstop_s 0 $tstep_s
      .include $ROOT/benches/freq_meas.inc
      let tries = tries + 1
      if freq_step > 1 / (2000 * freq_mhz * 1e6)
        let f_est = 1.02 * freq_mhz * 1e6
      else
        let tries = 2
      end
    end
    let step_ps = freq_step * 1e12
    let period_ps = 1e6 / freq_mhz
    echo "$label point code $&code supply $&vdd_corner f_mhz $&freq_mhz fa_mhz $&freq_a_mhz fb_mhz $&freq_b_mhz step_ps $&step_ps period_ps $&period_ps"
    let f_est = freq_mhz * 1e6
    destroy all
  end
  let code = code + 1
end
