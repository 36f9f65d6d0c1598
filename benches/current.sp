Supply current at the code nearest 10.0 MHz, calibrated at the bench's own supply, VDD and VDDC together with 50 fF on OUT and OUT_CORE

VDD vdd 0 {vdd}
VDDC vddc 0 1.2
Ven en_level 0 1
.include $ROOT/benches/ringosc_drive.inc
.include $ROOT/benches/ringosc_ring_low.inc

.csparam vdd_bench = {vdd}
.csparam vdd_corner = {vdd}
.csparam scale = {sz_ref_scale}
.csparam g = {sz_g_max}

.control
set num_threads=1

.include $ROOT/benches/is_codes.inc
let f_est = 0
let code = 16
let next = 0
let low = -1
let high = 32
let f_low = 0
let f_high = 0
let tries = 0
let runs = 0
* a code whose reference carried no current is not counted, so that the post
* script fails the sweep
let count = count * (vecmin(is_ua) gt 0)
echo "current supply $&vdd_bench codes $&count"

set freq_node = out
let vth = vdd_bench / 2
set freq_vth = "$&vth"
delete all
save v(out) i(vdd) i(vddc)

* a short run at a tenth of the resolution places code 16, and IS^g from
* there gives the first code to measure
alter vcode dc = 16
tran 0.5n 1.5u 0 0.5n
meas tran pre_t1 when v(out)=$freq_vth rise=3
meas tran pre_t2 when v(out)=$freq_vth rise=8
let f_est = 5 / (pre_t2 - pre_t1)
destroy all
let j = 0
let best = 1e9
while j < 32
  let f_j = f_est * (is_ua[j] / is_ua[16]) ^ g
  if abs(f_j - 10e6) < best
    let best = abs(f_j - 10e6)
    let code = j
  end
  let j = j + 1
end
if code > 16
  let f_est = f_est * (is_ua[code] / is_ua[16]) ^ g
else
  let f_est = f_est * is_ua[code] / is_ua[16]
end

* Walk from there until two adjacent codes bracket 10.0 MHz, or an end of
* the range is reached; each code from its own operating point
while runs < 8
  set code_v = "$&code"
  alter vcode dc = $code_v
  let tries = 0
  while tries < 2
    let tstep = 1 / (2000 * 1.01 * f_est)
    let settle = max(4 / f_est, 0.4e-6)
    let tstop = settle + 21.5 * 1.04 / f_est
    set tstep_s = "$&tstep"
    set tstop_s = "$&tstop"
    set freq_settle = "$&settle"
    destroy all
    tran $tstep_s $tstop_s 0 $tstep_s
    .include $ROOT/benches/freq_meas.inc
    let tries = tries + 1
    if freq_step > 1 / (2000 * freq_mhz * 1e6)
      let f_est = 1.02 * freq_mhz * 1e6
    else
      let tries = 2
    end
  end
  meas tran idd_avg avg i(vdd) from=$&freq_t1 to=$&freq_t2
  meas tran iddc_avg avg i(vddc) from=$&freq_t1 to=$&freq_t2
  let idd_point = -(idd_avg + iddc_avg) * 1e6
  let step_ps = freq_step * 1e12
  let period_ps = 1e6 / freq_mhz
  echo "current point code $&code supply $&vdd_bench f_mhz $&freq_mhz fa_mhz $&freq_a_mhz fb_mhz $&freq_b_mhz step_ps $&step_ps period_ps $&period_ps idd_ua $&idd_point"
  let runs = runs + 1
  if freq_mhz < 10
    let low = code
    let f_low = freq_mhz
  else
    let high = code
    let f_high = freq_mhz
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
    * downwards f falls less than IS^g with g above 1, so IS alone estimates it
    if next > code
      let f_est = freq_mhz * 1e6 * (is_ua[next] / is_ua[code]) ^ g
    else
      let f_est = freq_mhz * 1e6 * is_ua[next] / is_ua[code]
    end
    let code = next
  end
  destroy all
end
.endc
.end
