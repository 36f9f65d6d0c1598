Start-up from enable at codes 0 and 31, whose trim gates settle to different voltages

.include $ROOT/benches/startup_drive.inc

.control
set num_threads=1
set label = startup

* EN high: IS over the codes, then codes 0 and 31 each from its own
* operating point, as the trim bench measures them
.include $ROOT/benches/trim_sweep.inc
let want[0] = 1
.include $ROOT/benches/trim_points.inc
let f_code0 = f_est
let want = 0 * want
let want[31] = 1
.include $ROOT/benches/trim_points.inc
let f_code31 = f_est

* The starts at codes 0 and 31 from the disabled state. A segment lasts 13
* us, or 3.3 times the settle time that a first run estimates where that is
* longer, up to 30 us.
let en_us = 0.1
let est_us = 0
let restart = 0
let seg_us = 13
let start_code = 0
let start_f = f_code0
let runs = 0
while runs < 2
  .include $ROOT/benches/startup_run.inc
  let runs = runs + 1
  if 3.3 * est_us > seg_us
    let seg_us = min(30, 3.3 * est_us + 0.5)
  else
    let runs = 2
  end
end

let seg_us = 13
let start_code = 31
let start_f = f_code31
let runs = 0
while runs < 2
  .include $ROOT/benches/startup_run.inc
  let runs = runs + 1
  if 3.3 * est_us > seg_us
    let seg_us = min(30, 3.3 * est_us + 0.5)
  else
    let runs = 2
  end
end
.endc
.end
