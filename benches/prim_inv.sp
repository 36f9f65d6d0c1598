Slewing current of the ring's starved inverter into 60 fF

* starving gates from diodes of the starving devices' fingers at IS
.param is=9u
VDD vdd 0 {vdd}
Ibn vdd vbn {is}
XBN1 vbn vbn 0 0 sg13_hv_nmos w=0.5u l=2u ng=1
XBN2 vbn vbn 0 0 sg13_hv_nmos w=0.5u l=2u ng=1
Ibp vbp 0 {is}
XBP1 vbp vbp vdd vdd sg13_hv_pmos w=1u l=2u ng=1
XBP2 vbp vbp vdd vdd sg13_hv_pmos w=1u l=2u ng=1

* starving currents with the output held at mid-supply
XP inlow outp vbn vbp vdd 0 inv_ring
Vinlow inlow 0 0
Vp mid outp 0
XN inhigh outn vbn vbp vdd 0 inv_ring
Vinhigh inhigh 0 {vdd}
Vn mid outn 0
Emid mid 0 vdd 0 0.5

* slewing into the load, timed over 0.6 V around mid-supply
XT in out vbn vbp vdd 0 inv_ring
Vin in 0 pulse({vdd} 0 20n 0.1n 0.1n 80n 200n)
Cload out 0 60f

.control
tran 0.02n 200n
meas tran ip find i(vp) at=10n
meas tran in find i(vn) at=10n
meas tran mid find v(mid) at=10n
let lo = mid - 0.3
let hi = mid + 0.3
meas tran tr1 when v(out)=$&lo rise=1
meas tran tr2 when v(out)=$&hi rise=1
meas tran tf1 when v(out)=$&hi fall=1
meas tran tf2 when v(out)=$&lo fall=1
let slope_rise = 0.6 / (tr2 - tr1)
let slope_fall = -0.6 / (tf2 - tf1)
let ip_ua = -ip * 1e6
let in_ua = in * 1e6
let slew_rise_ua = 60e-15 * slope_rise * 1e6
let slew_fall_ua = -60e-15 * slope_fall * 1e6
let slew_err_rise_pct = (slew_rise_ua / ip_ua - 1) * 100
let slew_err_fall_pct = (slew_fall_ua / in_ua - 1) * 100
print ip_ua in_ua
print slew_err_rise_pct slew_err_fall_pct
.endc
.end
