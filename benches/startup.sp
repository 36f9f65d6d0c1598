Start-up from enable: the settle time at the code nearest 10.0 MHz, from the disabled state and again after 200 ns of EN low, and at codes 0 and 31 from the disabled state

.include $ROOT/benches/startup_drive.inc

.control
set num_threads=1
set label = startup

* EN high: IS over the codes, then codes 0 and 31 each from its own
* operating point, as the trim bench measures them
setplot const
let is_want = vector(32) * 0 + 1
.include $ROOT/benches/trim_sweep.inc
let want[0] = 1
let want[31] = 1
.include $ROOT/benches/trim_points.inc
let f_code0 = f_mhz_at[0] * 1e6
let f_code31 = f_mhz_at[31] * 1e6

* The code nearest 10.0 MHz, with f as IS^g between the measured ends; the
* lower code on a tie. It is measured the same way unless it is an end.
let g_ends = ln(f_code31 / f_code0) / ln(is_ua[31] / is_ua[0])
let pick = 0
let best = 1e99
let j = 0
while j < 32
  let f_j = f_code0 * (is_ua[j] / is_ua[0]) ^ g_ends
  if abs(f_j - 10e6) < best
    let best = abs(f_j - 10e6)
    let pick = j
  end
  let j = j + 1
end
echo "startup pick $&pick"
if pick > 0
  if pick < 31
    let want = 0 * want
    let want[pick] = 1
    .include $ROOT/benches/trim_points.inc
  end
end

echo "startup step_div_start $&step_div_start"

* The start at the code nearest 10.0 MHz from the disabled state, and again
* after 200 ns of EN low
let en_us = 0.1
let start_code = pick
let start_f = f_mhz_at[pick] * 1e6
let restart = 1
.include $ROOT/benches/startup_run.inc

* codes 0 and 31 from the disabled state
* Where the pick is an end, its first segment is already that end's start,
* so it is not run again and the post script reads the pick's in its place.
let restart = 0
foreach code_s 0 31
  let start_code = $code_s
  if start_code ne pick
    let start_f = f_mhz_at[start_code] * 1e6
    .include $ROOT/benches/startup_run.inc
  end
end
.endc
.end
