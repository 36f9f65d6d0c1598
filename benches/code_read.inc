* The frequency at one code from its own operating point: included in a
* .control block after trim_sweep.inc, with code set. The step comes from the
* code's own estimate, f_ref scaled by IS^g, never from the code read before
* it, and a run whose step came out longer than step_div allows for the
* measured period runs again at that period's step. Fills in f_mhz_at and
* gives step_ps and period_ps; the transient's plot is left for the caller.
set code_v = "$&code"
alter vcode dc = $code_v
let f_est = f_ref * (is_ua[code] / is_ua[0]) ^ g
let tries = 0

* The ring settles in a few periods but its bias nodes in about 0.1 us,
* so the window opens after 4 periods or 0.4 us, whichever is later
while tries < 2
  let tstep = 1 / (step_div * 1.01 * f_est)
  let settle = max(4 / f_est, 0.4e-6)
  let tstop = settle + 21.5 * 1.04 / f_est
  set tstep_s = "$&tstep"
  set tstop_s = "$&tstop"
  set freq_settle = "$&settle"
  destroy all
  tran $tstep_s $tstop_s 0 $tstep_s
  .include $ROOT/benches/freq_meas.inc
  let tries = tries + 1
  if freq_step > 1 / (step_div * freq_mhz * 1e6)
    let f_est = 1.02 * freq_mhz * 1e6
  else
    let tries = 2
  end
end
let f_mhz_at[code] = freq_mhz
let step_ps = freq_step * 1e12
let period_ps = 1e6 / freq_mhz
