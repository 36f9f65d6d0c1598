* The operating point of a running oscillator's transient: needs the param vdd.
* RING held low for the operating point, so that the ring starts at once on
* its own edge; N1 to N4 are held at the levels that RING low gives them (the
* operating point moves by 6 uV at most against RING alone, at tt, ss and ff),
* because with RING alone it does not converge at ff, -40 C and 3.0 V
.ic v(xosc.ring)=0 v(xosc.xring.n1)={vdd} v(xosc.xring.n2)=0 v(xosc.xring.n3)={vdd} v(xosc.xring.n4)=0
