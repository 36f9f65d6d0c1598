* The fixed code pick at the present temperature and supply, from its own
* operating point and from IS at codes 0 and pick with a short run at code 0,
* as the trim_ends bench reads its ends: included with the label set, after
* pick is found. With read_duty 1 it also prints the duty line of
* duty_meas.inc.
setplot const
let is_want = vector(32) * 0
let is_want[pick] = 1
.include $ROOT/benches/trim_sweep.inc
if read_duty = 1
  save v(core)
end
let code = pick
.include $ROOT/benches/code_read.inc
echo "$label point code $&code supply $&vdd_corner f_mhz $&freq_mhz fa_mhz $&freq_a_mhz fb_mhz $&freq_b_mhz step_ps $&step_ps period_ps $&period_ps"
if read_duty = 1
  .include $ROOT/benches/duty_meas.inc
  echo "$label duty code $&code out_pct $&duty_out_pct core_pct $&duty_core_pct"
end
destroy all
