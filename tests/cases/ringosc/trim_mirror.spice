* Stub trim mirror: IOUT = I(IIN) (A + code)/(A + 31 - code), A = sz_trim_base
.subckt trim_mirror VDD VSS EN TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] IIN IOUT
Bcode code VSS V = 16 * u(v(TRIM[4]) - v(VDD) / 2) + 8 * u(v(TRIM[3]) - v(VDD) / 2)
+ + 4 * u(v(TRIM[2]) - v(VDD) / 2) + 2 * u(v(TRIM[1]) - v(VDD) / 2) + u(v(TRIM[0]) - v(VDD) / 2)

* deviations in % at up to two codes
Bdev dev VSS V = 1 + {stub_dev_a / 100} * (abs(v(code) - {stub_code_a}) < 0.5)
+ + {stub_dev_b / 100} * (abs(v(code) - {stub_code_b}) < 0.5)

Vsense IIN VSS 0.75
Bout IOUT VSS I = i(Vsense) * ({sz_trim_base} + v(code)) / ({sz_trim_base} + 31 - v(code)) * v(dev)
.ends
