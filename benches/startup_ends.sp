Start-up from enable at codes 0 and 31, whose trim gates settle to different voltages

.include $ROOT/benches/startup_drive.inc

.control
set num_threads=1
set label = startup

* EN high: codes 0 and 31 each from its own operating point, as the trim
* bench measures them
setplot const
let is_want = vector(32) * 0
let is_want[31] = 1
.include $ROOT/benches/trim_sweep.inc
let want[0] = 1
let want[31] = 1
.include $ROOT/benches/trim_points.inc

echo "startup step_div_start $&step_div_start"

* the starts at codes 0 and 31 from the disabled state
let en_us = 0.1
let restart = 0
let start_code = 0
let start_f = 0
foreach code_s 0 31
  let start_code = $code_s
  let start_f = f_mhz_at[start_code] * 1e6
  .include $ROOT/benches/startup_run.inc
end
.endc
.end
