Mirror ratio of the 1:4 NMOS reference mirror

* the input carries IS/4 of the ring, the output is held at the input's voltage
.param iin=2.25u
VDD vdd 0 {vdd}
Iin vdd in {iin}
XDUT in out 0 mirror_n_ref
Eforce force 0 in 0 1
Vout force out 0

.control
op
let ratio = i(vout) / 2.25e-6
let ratio_err_pct = (ratio / 4 - 1) * 100
print ratio
print ratio_err_pct
.endc
.end
