Supply current at the code nearest 10.0 MHz, calibrated at the bench's own supply, VDD and VDDC together with 50 fF on OUT and OUT_CORE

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
set label = current

* the whole curve, from which the first code to measure is estimated
setplot const
let is_want = vector(32) * 0 + 1
.include $ROOT/benches/trim_sweep.inc
setplot const
let walk_idd = 1
let walk_duty = 0
.include $ROOT/benches/code_walk.inc
.endc
.end
