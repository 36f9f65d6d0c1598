Start-up from enable: the settle time from EN rising at codes 0 and 31 and at the code nearest 10.0 MHz, and again after EN has been low for 200 ns

VDD vdd 0 {vdd}
VDDC vddc 0 {vdd < 3.15 ? 1.08 : (vdd > 3.45 ? 1.32 : 1.2)}

* EN as a fraction of VDD: high while Vstart is negative, else low until
* Vstart's time in us and high from there; where Vdrop holds a later time in
* us, EN falls there and rises again 200 ns later. Edges take 1 ns, and the
* 200 ns lie between their midpoints.
Vstart start 0 -1
Vdrop drop 0 1e6
Blevel en_level 0 V = (v(start) < 0 ? 1 : min(1, max(0, (time - v(start) * 1u) / 1n))) * (1 - min(1, max(0, (time - v(drop) * 1u) / 1n)) + min(1, max(0, (time - v(drop) * 1u - 200n) / 1n)))
.include $ROOT/benches/ringosc_drive.inc
* A start begins from the operating point with EN low: the bias cell, the
* trim mirror and the references at their off rails, and the ring's nodes
* where a ring stopped by EN leaves them (RING held low)
.include $ROOT/benches/ringosc_ring_low.inc

.csparam vdd_corner = {vdd}
.csparam stages = {sz_stages}
.csparam scale = {sz_ref_scale}
.csparam g = {sz_g_max}
.csparam cn = {1.5e-15 * sz_cn_w * sz_cn_l + 4 * 40e-18 * sz_cn_w + 10e-15}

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
let f_pick = f_code0 * (is_ua[pick] / is_ua[0]) ^ g_ends
if pick > 0
  if pick < 31
    let want = 0 * want
    let want[pick] = 1
    let f_est = f_code0
    .include $ROOT/benches/trim_points.inc
    let f_pick = f_est
  end
end

* The starts: codes 0 and 31 from the disabled state, then the code nearest
* 10.0 MHz from the disabled state and again after 200 ns of EN low. A
* segment lasts 11 us, or 3.3 times the settle time that a first run
* estimates where that is longer, up to 30 us.
let seg_us = 11
let en_us = 0.1
let est_us = 0
let start_code = 0
let start_f = f_code0
let restart = 0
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
let seg_0 = seg_us

let seg_us = 11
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

* the code nearest 10.0 MHz settles between the ends, so its segments take
* the longer of theirs
let seg_us = max(seg_0, seg_us)
let start_code = pick
let start_f = f_pick
let restart = 1
.include $ROOT/benches/startup_run.inc
.endc
.end
