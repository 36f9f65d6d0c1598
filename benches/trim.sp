Trim range and step: IS over all 32 codes, then the frequency at codes 0 and 31 and at the two adjacent pairs with the largest current steps

VDD vdd 0 {vdd}
VDDC vddc 0 {vdd < 3.15 ? 1.08 : (vdd > 3.45 ? 1.32 : 1.2)}
Ven en_level 0 1
.include $ROOT/benches/ringosc_drive.inc
.include $ROOT/benches/ringosc_ring_low.inc

.csparam vdd_corner = {vdd}
.csparam stages = {sz_stages}
.csparam scale = {sz_ref_scale}
.csparam g = {sz_g_max}
.csparam cn = {1.5e-15 * sz_cn_w * sz_cn_l + 4 * 40e-18 * sz_cn_w + 10e-15}

.control
set num_threads=1
set label = trim
.include $ROOT/benches/trim_sweep.inc

* the lower codes of the two adjacent pairs with the largest current steps
let step = is_ua[1,31] / is_ua[0,30]
let want[0] = 1
let want[31] = 1
let pair = -1
let best = 0
let at = -1
let j = 0
foreach round 1 2
  let best = 0
  let at = -1
  let j = 0
  while j < 31
    if step[j] > best
      if j ne pair
        let best = step[j]
        let at = j
      end
    end
    let j = j + 1
  end
  let want[at] = 1
  let want[at + 1] = 1
  let pair = at
  echo "trim pair $&at"
end

.include $ROOT/benches/trim_points.inc
.endc
.end
