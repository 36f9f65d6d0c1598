* The whole oscillator with EN and the code's bits on VDD, the code set by
* Vcode, 50 fF on both outputs; needs the nodes vdd, vddc and en_level (EN
* as a fraction of VDD: 1 for enabled)

BEN en 0 V = v(vdd) * v(en_level)
Vcode code 0 0
B4 t4 0 V = v(vdd) * (floor(v(code) / 16 + 1e-3) - 2 * floor(v(code) / 32 + 1e-3))
B3 t3 0 V = v(vdd) * (floor(v(code) / 8 + 1e-3) - 2 * floor(v(code) / 16 + 1e-3))
B2 t2 0 V = v(vdd) * (floor(v(code) / 4 + 1e-3) - 2 * floor(v(code) / 8 + 1e-3))
B1 t1 0 V = v(vdd) * (floor(v(code) / 2 + 1e-3) - 2 * floor(v(code) / 4 + 1e-3))
B0 t0 0 V = v(vdd) * (floor(v(code) + 1e-3) - 2 * floor(v(code) / 2 + 1e-3))

XOSC vdd 0 vddc en t4 t3 t2 t1 t0 out core ringosc
Cout out 0 50f
Ccore core 0 50f
