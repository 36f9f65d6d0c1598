Mirror ratio of the stacked 1:4 PMOS mirror

* one output is held at the input's voltage, which gives the drawn ratio,
* and one at mid-supply
.param iin=1u
VDD vdd 0 {vdd}

Vsense in inp 0
Iin inp 0 {iin}
XDUT in out vdd mirror_p_stack
Eforce force 0 in 0 1
Vout out force 0

Vsense2 in2 inp2 0
Iin2 inp2 0 {iin}
XMID in2 out2 vdd mirror_p_stack
Emid mid 0 vdd 0 0.5
Vmid out2 mid 0

.control
op
let ratio = i(vout) / i(vsense)
let ratio_err_pct = (ratio / 4 - 1) * 100
let ratio_mid_err_pct = (i(vmid) / i(vsense2) / 4 - 1) * 100
print ratio ratio_err_pct ratio_mid_err_pct
.endc
.end
