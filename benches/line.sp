Line sensitivity: the code nearest 10.0 MHz at 27 C and 3.3 V, read at 3.0, 3.3 and 3.6 V at the corner's temperature with VDDC at 1.2 V

VDD vdd 0 {vdd}
VDDC vddc 0 1.2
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
setplot const
let supply_own = vdd_corner
let temp_own = $temp
echo "line corner supply $&supply_own temp $&temp_own"

* the code nearest 10.0 MHz at 27 C and 3.3 V
let walk_duty = 0
.include $ROOT/benches/cal_walk.inc

* the same code at each supply at the corner's temperature; at 27 C the
* 3.3 V reading is the walk's own
setplot const
let read_duty = 0
if pick >= 0
  foreach vdd_s 3.0 3.3 3.6
    setplot const
    let vdd_now = $vdd_s
    let shared = (abs(vdd_now - 3.3) lt 1e-6) * (abs(temp_own - 27) lt 1e-6)
    if shared = 0
      if vdd_now < 3.15
        set label = low
      else
        if vdd_now > 3.45
          set label = high
        else
          set label = mid
        end
      end
      alterparam vdd = $vdd_s
      reset
      echo "$label temp $temp"
      .include $ROOT/benches/fixed_point.inc
    end
  end
end
.endc
.end
