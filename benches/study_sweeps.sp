Drift and line at codes 0, 16 and 31, outside CI: each code at -40, 27 and 125 C at the point's supply, and at 3.0, 3.3 and 3.6 V at its temperature with VDDC at 1.2 V

VDD vdd 0 {vdd}
VDDC vddc 0 {vddc_fixed > 0 ? vddc_fixed : (vdd < 3.15 ? 1.08 : (vdd > 3.45 ? 1.32 : 1.2))}
Ven en_level 0 1
.param vddc_fixed = 0
.include $ROOT/benches/ringosc_drive.inc
.include $ROOT/benches/ringosc_ring_low.inc

.csparam vdd_corner = {vdd}
.csparam stages = {sz_stages}
.csparam scale = {sz_ref_scale}
.csparam g = {sz_g_max}
.csparam cn = {1.5e-15 * sz_cn_w * sz_cn_l + 4 * 40e-18 * sz_cn_w + 10e-15}

.control
set num_threads=1
setplot const
let supply_own = vdd_corner
let temp_own = $temp
set supply_own_s = "$&supply_own"
set temp_own_s = "$&temp_own"
echo "sweeps corner supply $&supply_own temp $&temp_own"
let read_duty = 0

foreach code_s 0 16 31
  * temperatures at the point's supply
  alterparam vddc_fixed = 0
  alterparam vdd = $supply_own_s
  reset
  foreach temp_s -40 27 125
    setplot const
    let pick = $code_s
    set label = c{$code_s}t{$temp_s}
    option temp = $temp_s
    echo "$label temp $temp"
    .include $ROOT/benches/fixed_point.inc
  end

  * supplies at the point's temperature
  foreach vdd_s 3.0 3.3 3.6
    setplot const
    let pick = $code_s
    set label = c{$code_s}v{$vdd_s}
    alterparam vddc_fixed = 1.2
    alterparam vdd = $vdd_s
    reset
    echo "$label temp $temp"
    .include $ROOT/benches/fixed_point.inc
  end
end
.endc
.end
