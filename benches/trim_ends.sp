Trim range at the ends of the supply range: the frequency at codes 0 and 31

* enable and the code's bits follow VDD
VDD vdd 0 {vdd}
VDDC vddc 0 {vdd < 3.15 ? 1.08 : (vdd > 3.45 ? 1.32 : 1.2)}
BEN en 0 V = v(vdd)
Vcode code 0 0
B4 t4 0 V = v(vdd) * (floor(v(code) / 16 + 1e-3) - 2 * floor(v(code) / 32 + 1e-3))
B3 t3 0 V = v(vdd) * (floor(v(code) / 8 + 1e-3) - 2 * floor(v(code) / 16 + 1e-3))
B2 t2 0 V = v(vdd) * (floor(v(code) / 4 + 1e-3) - 2 * floor(v(code) / 8 + 1e-3))
B1 t1 0 V = v(vdd) * (floor(v(code) / 2 + 1e-3) - 2 * floor(v(code) / 4 + 1e-3))
B0 t0 0 V = v(vdd) * (floor(v(code) + 1e-3) - 2 * floor(v(code) / 2 + 1e-3))

XOSC vdd 0 vddc en t4 t3 t2 t1 t0 out core ringosc
Cout out 0 50f
Ccore core 0 50f

* RING held low for the operating point, so that the ring starts at once on
* its own edge; N1 to N4 are held at the levels that RING low gives them (the
* operating point moves by 6 uV at most against RING alone, at tt, ss and ff),
* because with RING alone it does not converge at ff, -40 C and 3.0 V
.ic v(xosc.ring)=0 v(xosc.xring.n1)={vdd} v(xosc.xring.n2)=0 v(xosc.xring.n3)={vdd} v(xosc.xring.n4)=0

.csparam vdd_corner = {vdd}
.csparam stages = {sz_stages}
.csparam scale = {sz_ref_scale}
.csparam g = {sz_g_max}
.csparam cn = {1.5e-15 * sz_cn_w * sz_cn_l + 4 * 40e-18 * sz_cn_w + 10e-15}

.control
set num_threads=1
set label = ends
.include $ROOT/benches/trim_sweep.inc
let want[0] = 1
let want[31] = 1
.include $ROOT/benches/trim_points.inc
.endc
.end
