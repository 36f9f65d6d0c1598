Mirror ratio of the stacked 1:4 PMOS mirror

.param iin=1u
VDD vdd 0 {vdd}
Iin in 0 {iin}
XDUT in out vdd mirror_p_stack
Eforce force 0 in 0 1
Vout out force 0

.control
op
let ratio = i(vout) / 1e-6
let ratio_err_pct = (ratio / 4 - 1) * 100
print ratio
print ratio_err_pct
.endc
.end
