* Stub trim mirror with EN low: output leakage doubled at code 31
.subckt trim_mirror VDD VSS EN TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] IIN IOUT
VIIN IIN VSS {stub_off_iin}
Bleak IOUT VSS I = {stub_off_out_leak} * (1 + v(TRIM[0]) / v(VDD))
.ends
