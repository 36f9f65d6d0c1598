Time step convergence: code 0, the lowest frequency, read at the benches' step and again at a thousandth of its period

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
set label = conv
setplot const
let is_want = vector(32) * 0
.include $ROOT/benches/trim_sweep.inc
let want[0] = 1
.include $ROOT/benches/trim_points.inc

set label = conv_fine
setplot const
let step_div = step_div_fine
echo "conv_fine step_div $&step_div"
.include $ROOT/benches/trim_points.inc
.endc
.end
