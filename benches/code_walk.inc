* The code nearest 10.0 MHz, as calibration finds it: included after
* trim_sweep.inc over all 32 codes, with the label set. From the code whose
* estimate lies nearest, it walks one code at a time, each from its own
* operating point, until two adjacent codes bracket 10.0 MHz or an end of the
* range is reached, and keeps the nearer of the two, the lower on a tie.
* With walk_idd 1 in the constants plot each point also gives the supply
* current of VDD and VDDC, and with walk_duty 1 a "label duty" line of
* duty_meas.inc. Gives pick in the constants plot and prints one "label
* point" line a code and "label pick C".

setplot const
let next = 0
let low = -1
let high = 32
let runs = 0
let pick = -1
delete all
save v(out)
if walk_idd = 1
  save i(vdd) i(vddc)
end
if walk_duty = 1
  save v(core)
end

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

while runs < 8
  .include $ROOT/benches/code_read.inc
  set walk_extra = ""
  if walk_idd = 1
    meas tran idd_avg avg i(vdd) from=$&freq_t1 to=$&freq_t2
    meas tran iddc_avg avg i(vddc) from=$&freq_t1 to=$&freq_t2
    let idd_point = -(idd_avg + iddc_avg) * 1e6
    set walk_extra = "idd_ua $&idd_point"
  end
  echo "$label point code $&code supply $&vdd_corner f_mhz $&freq_mhz fa_mhz $&freq_a_mhz fb_mhz $&freq_b_mhz step_ps $&step_ps period_ps $&period_ps $walk_extra"
  if walk_duty = 1
    .include $ROOT/benches/duty_meas.inc
    echo "$label duty code $&code out_pct $&duty_out_pct core_pct $&duty_core_pct"
  end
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

* The nearer of the bracketing codes, or the end where the range lies on one
* side. A walk that ran out short of both stays at -1, and nothing is read
* at it.
if high - low = 1
  if low < 0
    let pick = 0
  else
    if high > 31
      let pick = 31
    else
      let pick = low
      if f_mhz_at[high] - 10 < 10 - f_mhz_at[low]
        let pick = high
      end
    end
  end
end
echo "$label pick $&pick"
