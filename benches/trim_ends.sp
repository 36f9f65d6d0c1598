Trim range at the ends of the supply range: the frequency at codes 0 and 31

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
set label = ends
echo "ends temp $temp"
setplot const
let is_want = vector(32) * 0
let is_want[31] = 1
.include $ROOT/benches/trim_sweep.inc
let want[0] = 1
let want[31] = 1
.include $ROOT/benches/trim_points.inc
.endc
.end
