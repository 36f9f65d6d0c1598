* The frequency at every code that want marks, in rising order, each from
* its own operating point: included after trim_sweep.inc. Needs the csparam
* g. Prints one "label point" line a code.
let code = 0 * code
while code < 32
  if want[code] = 1
    .include $ROOT/benches/code_read.inc
    echo "$label point code $&code supply $&vdd_corner f_mhz $&freq_mhz fa_mhz $&freq_a_mhz fb_mhz $&freq_b_mhz step_ps $&step_ps period_ps $&period_ps"
    destroy all
  end
  let code = code + 1
end
