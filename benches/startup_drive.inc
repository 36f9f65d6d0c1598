* The whole oscillator for the start-up benches, with EN under the control
* of Vstart and Vdrop; needs the param vdd

VDD vdd 0 {vdd}
VDDC vddc 0 {vdd < 3.15 ? 1.08 : (vdd > 3.45 ? 1.32 : 1.2)}

* EN as a fraction of VDD: high while Vstart is negative, else low until
* Vstart's time in us and high from there; where Vdrop holds a later time in
* us, EN falls there and rises again 200 ns later. Edges take 1 ns, and the
* 200 ns lie between their midpoints.
Vstart start 0 -1
Vdrop drop 0 1e6
Blevel en_level 0 V = (v(start) < 0 ? 1 : min(1, max(0, (time - v(start) * 1u) / 1n))) * (1 - min(1, max(0, (time - v(drop) * 1u) / 1n)) + min(1, max(0, (time - v(drop) * 1u - 200n) / 1n)))
.include $ROOT/benches/ringosc_drive.inc
* A start begins from the operating point with EN low: the bias cell, the
* trim mirror and the references at their off rails, and the ring's nodes
* where a ring stopped by EN leaves them (RING held low)
.include $ROOT/benches/ringosc_ring_low.inc

.csparam vdd_corner = {vdd}
.csparam stages = {sz_stages}
.csparam scale = {sz_ref_scale}
.csparam g = {sz_g_max}
.csparam cn = {1.5e-15 * sz_cn_w * sz_cn_l + 4 * 40e-18 * sz_cn_w + 10e-15}
