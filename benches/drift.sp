Drift over temperature: the code nearest 10.0 MHz at 27 C and 3.3 V, read at -40, 27 and 125 C at the corner's supply, with the duty cycle at OUT and OUT_CORE at each

VDD vdd 0 {vdd}
VDDC vddc 0 {vdd < 3.15 ? 1.08 : (vdd > 3.45 ? 1.32 : 1.2)}
Ven en_level 0 1
.include $ROOT/benches/ringosc_drive.inc
.include $ROOT/benches/ringosc_ring_low.inc

.csparam vdd_corner = {vdd}
.csparam vddc_level = {vdd < 3.15 ? 1.08 : (vdd > 3.45 ? 1.32 : 1.2)}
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
echo "drift corner supply $&supply_own temp $&temp_own"

* the code nearest 10.0 MHz at 27 C and 3.3 V
let walk_duty = 1
.include $ROOT/benches/cal_walk.inc

* the same code at each temperature at the corner's supply; at 3.3 V the
* 27 C reading is the walk's own
alterparam vdd = $supply_own_s
reset
setplot const
let read_duty = 1
if pick >= 0
  foreach temp_s -40 27 125
    setplot const
    let temp_now = $temp_s
    let shared = (abs(temp_now - 27) lt 1e-6) * (abs(supply_own - 3.3) lt 1e-6)
    if shared = 0
      if temp_now < 0
        set label = cold
      else
        if temp_now > 100
          set label = hot
        else
          set label = room
        end
      end
      option temp = $temp_s
      echo "$label temp $temp"
      .include $ROOT/benches/fixed_point.inc
    end
  end
end
.endc
.end
