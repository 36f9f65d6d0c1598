* IS over all 32 codes, then a first frequency: included at
* the top of a .control block. Needs the csparams vdd_corner, stages, scale
* and cn, and the variable label. Gives is_ua and f_est (Hz, of code 0) in
* the constants plot, with want, code, is_last and tries for trim_points.inc.

.include $ROOT/benches/is_codes.inc
let want = vector(32) * 0
let f_est = 0
let vth = 0
let is_last = 0
let code = 0
let tries = 0
echo "$label supply $&vdd_corner codes $&count"
echo "$label is_ua $&is_ua"

* The first frequency is estimated from IS/(N*CN*VSW) and read from a short
* run at a tenth of the measurement's resolution, so that the measured runs
* are no longer than they must be
let f_est = 1.45 * is_ua[0] * 1e-6 / (stages * cn * vsw0)
set freq_node = out
delete all
save v(out)
let vth = vdd_corner / 2
set freq_vth = "$&vth"
let tstep = 1 / (200 * f_est)
let tstop = 12 / f_est
set tstep_s = "$&tstep"
set tstop_s = "$&tstop"
tran $tstep_s $tstop_s 0 $tstep_s
meas tran pre_t1 when v(out)=$freq_vth rise=3
meas tran pre_t2 when v(out)=$freq_vth rise=6
let f_est = 3 / (pre_t2 - pre_t1)
destroy all
