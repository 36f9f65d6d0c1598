* Stub oscillator: IS and the frequency follow (A + code)/(A + 31 - code)
.subckt ringosc VDD VSS VDDC EN TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] OUT OUT_CORE
Bcode code VSS V = 16 * u(v(TRIM[4]) - v(VDD) / 2) + 8 * u(v(TRIM[3]) - v(VDD) / 2)
+ + 4 * u(v(TRIM[2]) - v(VDD) / 2) + 2 * u(v(TRIM[1]) - v(VDD) / 2) + u(v(TRIM[0]) - v(VDD) / 2)

* ratio with deviations in % at up to two codes
Bratio ratio VSS V = ({stub_base} + v(code)) / ({stub_base} + 31 - v(code))
+ * (1 + {stub_dev_a / 100} * (abs(v(code) - {stub_code_a}) < 0.5)
+ + {stub_dev_b / 100} * (abs(v(code) - {stub_code_b}) < 0.5))

XBIAS VDD VSS bias_stub
XRING VDD VSS ratio ring_stub
RRING RING VSS 1meg

* The phase in cycles is the charge on 1 F. Its current is held at zero
* until the transient starts, so that the operating point finds it at zero.
* The ratio is kept off zero because pow has no slope there for g below 1.
Bfreq VSS phase I = {stub_f0} * pow(max(v(ratio), 0.5), {stub_g}) * (1 + {stub_line} * (v(VDD, VSS) - 3.3))
+ * (1 + {stub_tc} * (temper - 27)) * (time > 0)
Cphase phase VSS 1
Rphase phase VSS 1e12

* Square waves that start high and rise at each whole cycle less a quarter.
* An offset d keeps a wave high for acos(-d)/pi of the cycle.
BOUT OUT VSS V = v(VDD, VSS) / 2 * (1 + tanh(20 * (cos(2 * pi * v(phase)) + {stub_duty_out})))
BCORE OUT_CORE VSS V = v(VDDC, VSS) / 2 * (1 + tanh(20 * (cos(2 * pi * v(phase)) + {stub_duty_core})))

* supply currents: C V f from VDD and a constant draw from VDDC
Bidd VDD VSS I = {stub_cdyn} * v(VDD, VSS) * {stub_f0} * pow(max(v(ratio), 0.5), {stub_g})
+ * (1 + {stub_line} * (v(VDD, VSS) - 3.3))
Biddc VDDC VSS I = {stub_iddc}
.ends

.subckt bias_stub VDD VSS
VCN CN VSS 0.78
VCP VDD CP 0.87
.ends

* the reference PMOS as a diode, fed by the code's current
.subckt ring_stub VDD VSS RATIO
XMRP IREF IREF VDD VDD sg13_hv_pmos w=1u l=4u ng=1 m=1
BREF IREF VSS I = {stub_i0} * v(RATIO)
R1 N1 VSS 1meg
R2 N2 VSS 1meg
R3 N3 VSS 1meg
R4 N4 VSS 1meg
.ends
