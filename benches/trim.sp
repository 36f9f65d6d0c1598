Trim range and step: the frequency at codes 0 and 31, and at the corner's own temperature at the two adjacent pairs with the largest current steps of IS over all 32 codes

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

* The step pairs, and the sweep over all codes that picks them, are read
* only at the corner's own temperature; the corners pair 3.0 V with -40 C,
* 3.3 V with 27 C and 3.6 V with 125 C. Elsewhere codes 0 and 31 suffice.
setplot const
let temp_own = -40 * (vdd_corner lt 3.15) + 27 * (vdd_corner ge 3.15) * (vdd_corner le 3.45) + 125 * (vdd_corner gt 3.45)
let temp_run = $temp
let own = abs(temp_run - temp_own) lt 0.5
echo "trim temp $&temp_run own $&own"
let is_want = vector(32) * 0 + own
let is_want[31] = 1
.include $ROOT/benches/trim_sweep.inc
let want[0] = 1
let want[31] = 1

* the lower codes of the two adjacent pairs with the largest current steps
if own = 1
  let step = is_ua[1,31] / is_ua[0,30]
  let pair = -1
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
end

.include $ROOT/benches/trim_points.inc
.endc
.end
