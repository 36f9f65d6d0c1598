* The whole oscillator with EN and the code's bits on VDD, the code set by
* Vcode, 50 fF on both outputs; needs the nodes vdd and vddc and the param vdd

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
