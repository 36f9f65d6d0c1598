Resistor arrays: value against sheet resistance and corner, and matched halves

* 1 V across each group, its far end held at ground through an ammeter
VA1 r1n 0 1
XR1N r1n r1n_lo 0 res_r1n
VR1N r1n_lo 0 0

VA2 par 0 1
XPAR par par_lo 0 res_par
VPAR par_lo 0 0

VA3 half 0 1
XHALF half half_a half half_b 0 res_halves
VHA half_a 0 0
VHB half_b 0 0

* the corner's temperature and rppd sheet resistance, as node voltages
Btemp temp 0 V=temper
Brsh rsh 0 V=rsh_rppd

.control
op
let dt = v(temp) - 27
let body = v(rsh) / 260 * (1 + 170e-6 * dt + 0.4e-6 * dt * dt)
let ends = 1 - 950e-6 * dt

* expected group values: squares on a 0.512 um effective width, and
* 35 ohm um at each contacted end, as the arrays were sized
let r1n_expected = 48 * (260 * 51.005 / 0.512 * body + 140 * ends)
let par_expected = (260 * 2.0 / 1.012 * body + 70 * ends) / 4
let half_expected = 24 * (260 * 51.005 / 0.512 * body + 140 * ends)

let r1n_ohm = 1 / i(vr1n)
let par_ohm = 1 / i(vpar)
let half_a_ohm = 1 / i(vha)
let half_b_ohm = 1 / i(vhb)

let r1n_err_pct = (r1n_ohm / r1n_expected - 1) * 100
let par_err_pct = (par_ohm / par_expected - 1) * 100
let half_a_err_pct = (half_a_ohm / half_expected - 1) * 100
let half_b_err_pct = (half_b_ohm / half_expected - 1) * 100
let halves_mismatch_pct = (half_a_ohm / half_b_ohm - 1) * 100
print r1n_ohm par_ohm half_a_ohm half_b_ohm
print r1n_err_pct par_err_pct half_a_err_pct half_b_err_pct halves_mismatch_pct
.endc
.end
