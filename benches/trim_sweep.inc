* IS at the codes that is_want marks, then a first frequency at code 0:
* included at the top of a .control block. Needs the csparams vdd_corner,
* stages, scale and cn, the variable label and is_want in the constants
* plot. Gives is_ua, f_ref (Hz at code 0) and f_mhz_at (MHz by code, filled
* in by code_read.inc) in the constants plot, with want and code for
* trim_points.inc. Prints the swept codes and their IS in code order.

.include $ROOT/benches/time_step.inc
.include $ROOT/benches/is_codes.inc
let want = vector(32) * 0
let f_mhz_at = vector(32) * 0
let f_ref = 0
let f_est = 0
let vth = 0
let code = 0
let tries = 0
let swept = vector(count) * 0
let j = 0
let k = 0
while j < 32
  if is_want[j] = 1
    let swept[k] = is_ua[j]
    let k = k + 1
  end
  let j = j + 1
end
echo "$label supply $&vdd_corner codes $&count"
echo "$label step_div $&step_div"
echo "$label is_ua $&swept"

* Code 0 from IS/(N*CN*VSW), then from a short run at a fifth of the
* measurement's resolution. Each code's step follows from this one reading
* and the code's own IS, so that a code reads alike whatever was read first.
let f_est = 1.45 * is_ua[0] * 1e-6 / (stages * cn * vsw0)
set freq_node = out
delete all
save v(out)
let vth = vdd_corner / 2
set freq_vth = "$&vth"
let tstep = 1 / (50 * f_est)
let tstop = 12 / f_est
set tstep_s = "$&tstep"
set tstop_s = "$&tstop"
tran $tstep_s $tstop_s 0 $tstep_s
meas tran pre_t1 when v(out)=$freq_vth rise=3
meas tran pre_t2 when v(out)=$freq_vth rise=6
let f_ref = 3 / (pre_t2 - pre_t1)
destroy all
