Mirror ratio of the 1:4 NMOS reference mirror

* the input carries IS/4 of the ring; one output is held at the input's
* voltage, which gives the drawn ratio, and one at mid-supply
.param iin=2.25u
VDD vdd 0 {vdd}

Iin vdd inp {iin}
Vsense inp in 0
XDUT in out 0 mirror_n_ref
Eforce force 0 in 0 1
Vout force out 0

Iin2 vdd inp2 {iin}
Vsense2 inp2 in2 0
XMID in2 out2 0 mirror_n_ref
Emid mid 0 vdd 0 0.5
Vmid mid out2 0

.control
op
let ratio = i(vout) / i(vsense)
let ratio_err_pct = (ratio / 4 - 1) * 100
let ratio_mid_err_pct = (i(vmid) / i(vsense2) / 4 - 1) * 100
print ratio ratio_err_pct ratio_mid_err_pct
.endc
.end
