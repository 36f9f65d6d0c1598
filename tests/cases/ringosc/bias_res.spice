* Stub bias cell: set CN and CP, forced rppd currents, a set copy at IOUT
.subckt bias_res VDD VSS EN IOUT
VCN CN VSS {stub_cn}
VCP VDD CP {stub_vsg}
XR1N RNT CN VSS rppd w=0.5u l={sz_r1_l * 1u} m=1 b=0
XR1P CP RPB VSS rppd w=0.5u l={sz_r1_l * 1u} m=1 b=0

* one drift with supply and temperature for every current
Bdrift drift VSS V = 1 + {stub_line} * (v(VDD, VSS) - 3.3)
+ + {stub_tc1} * (temper - 27) + {stub_tc2} * (temper - 27) * (temper - 27)
BN VSS RNT I = {stub_in} * v(drift)
BP RPB VDD I = {stub_ip} * v(drift)
BOUT VDD IOUT I = {sz_copy_ratio * (1 + stub_copy_err / 100) * (stub_in + stub_ip)} * v(drift)
.ends
