Mirror ratio of the 1:4 NMOS reference mirror and of the trim-unit mirror

* the reference's input carries IS/4 of the ring, the trim mirror's each
* of its four input stacks 30 nA; each mirror has one output held at the
* input's voltage, which gives the drawn ratio, and one at mid-supply
.param iin=2.25u
.param iunit=30n
VDD vdd 0 {vdd}
Emid mid 0 vdd 0 0.5

Iin vdd inp {iin}
Vsense inp in 0
XDUT in out 0 mirror_n_ref
Eforce force 0 in 0 1
Vout force out 0

Iin2 vdd inp2 {iin}
Vsense2 inp2 in2 0
XMID in2 out2 0 mirror_n_ref
Vmid mid out2 0

Itrim vdd tinp {4 * iunit}
Vtsense tinp tin 0
XTRIM tin tout 0 mirror_n_trim
Etforce tforce 0 tin 0 1
Vtout tforce tout 0

Itrim2 vdd tinp2 {4 * iunit}
Vtsense2 tinp2 tin2 0
XTMID tin2 tout2 0 mirror_n_trim
Vtmid mid tout2 0

.control
op
let ratio = i(vout) / i(vsense)
let ratio_err_pct = (ratio / 4 - 1) * 100
let ratio_mid_err_pct = (i(vmid) / i(vsense2) / 4 - 1) * 100
let trim_ratio_err_pct = (i(vtout) / i(vtsense) / 4 - 1) * 100
let trim_ratio_mid_err_pct = (i(vtmid) / i(vtsense2) / 4 - 1) * 100
print ratio ratio_err_pct ratio_mid_err_pct trim_ratio_err_pct trim_ratio_mid_err_pct
.endc
.end
