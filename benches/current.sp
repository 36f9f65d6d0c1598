Supply current at the code nearest 10.0 MHz, calibrated at the bench's own supply, VDD and VDDC together with 50 fF on OUT and OUT_CORE

VDD vdd 0 {vdd}
VDDC vddc 0 1.2
Ven en_level 0 1
.include $ROOT/benches/ringosc_drive.inc
.include $ROOT/benches/ringosc_ring_low.inc

.csparam vdd_bench = {vdd}
.csparam vdd_corner = {vdd}
.csparam stages = {sz_stages}
.csparam scale = {sz_ref_scale}
.csparam g = {sz_g_max}
.csparam cn = {1.5e-15 * sz_cn_w * sz_cn_l + 4 * 40e-18 * sz_cn_w + 10e-15}

.control
set num_threads=1
set label = current

* the whole curve, from which the first code to measure is estimated
setplot const
let is_want = vector(32) * 0 + 1
.include $ROOT/benches/trim_sweep.inc
let next = 0
let low = -1
let high = 32
let runs = 0
delete all
save v(out) i(vdd) i(vddc)

* the first code is the one whose estimate lies nearest 10.0 MHz
let j = 0
let best = 1e99
while j < 32
  let f_j = f_ref * (is_ua[j] / is_ua[0]) ^ g
  if abs(f_j - 10e6) < best
    let best = abs(f_j - 10e6)
    let code = j
  end
  let j = j + 1
end

* Walk from there until two adjacent codes bracket 10.0 MHz, or an end of
* the range is reached; each code from its own operating point
while runs < 8
  .include $ROOT/benches/code_read.inc
  meas tran idd_avg avg i(vdd) from=$&freq_t1 to=$&freq_t2
  meas tran iddc_avg avg i(vddc) from=$&freq_t1 to=$&freq_t2
  let idd_point = -(idd_avg + iddc_avg) * 1e6
  echo "current point code $&code supply $&vdd_bench f_mhz $&freq_mhz fa_mhz $&freq_a_mhz fb_mhz $&freq_b_mhz step_ps $&step_ps period_ps $&period_ps idd_ua $&idd_point"
  let runs = runs + 1
  if freq_mhz < 10
    let low = code
  else
    let high = code
  end
  let next = -1
  if high - low > 1
    if freq_mhz < 10
      let next = code + 1
    else
      let next = code - 1
    end
  end
  if next < 0 or next > 31
    let runs = 8
  else
    let code = next
  end
  destroy all
end
.endc
.end
