Resistor arrays: value against sheet resistance and corner, and matched halves

* 1 V across each group, its far end held at ground through an ammeter
VA1 r1n 0 1
XR1N r1n r1n_lo 0 res_r1n
VR1N r1n_lo 0 0

VA2 par 0 1
XPAR par par_lo 0 res_par
VPAR par_lo 0 0

VA4 min 0 1
XMIN min min_lo 0 res_min
VMIN min_lo 0 0

VA5 high 0 1
XHIGH high high_lo 0 res_rhigh
VHIGH high_lo 0 0

VA3 half 0 1
XHALF half half_a half half_b 0 res_halves
VHA half_a 0 0
VHB half_b 0 0

* the corner's temperature and rppd sheet resistance, as node voltages
Btemp temp 0 V=temper
Brsh rsh 0 V=rsh_rppd
Brhigh rshhigh 0 V=rsh_rhigh

.control
op
let dt = v(temp) - 27
let body = v(rsh) / 260 * (1 + 170e-6 * dt + 0.4e-6 * dt * dt)
let ends = 1 - 950e-6 * dt
let high = v(rshhigh) / 1360 * (1 - 2300e-6 * dt + 2.1e-6 * dt * dt)
let high_ends = 1 - 2300e-6 * dt + 2.1e-6 * dt * dt

* expected group values: rppd squares on a 0.512 um effective width with
* 35 ohm um at each contacted end, rhigh on 0.08 um less with 80 ohm um,
* as the arrays were sized
let r1n_expected = 48 * (260 * 51.005 / 0.512 * body + 140 * ends)
let par_expected = (260 * 2.0 / 1.012 * body + 70 * ends) / 4
let min_expected = 260 * 0.5 / 0.512 * body + 140 * ends
let rhigh_expected = 1360 * 0.5 / 0.42 * high + 320 * high_ends
let half_expected = 24 * (260 * 51.005 / 0.512 * body + 140 * ends)

let r1n_ohm = 1 / i(vr1n)
let par_ohm = 1 / i(vpar)
let min_ohm = 1 / i(vmin)
let rhigh_ohm = 1 / i(vhigh)
let half_a_ohm = 1 / i(vha)
let half_b_ohm = 1 / i(vhb)

let r1n_err_pct = (r1n_ohm / r1n_expected - 1) * 100
let par_err_pct = (par_ohm / par_expected - 1) * 100
let min_err_pct = (min_ohm / min_expected - 1) * 100
let rhigh_err_pct = (rhigh_ohm / rhigh_expected - 1) * 100
let half_a_err_pct = (half_a_ohm / half_expected - 1) * 100
let half_b_err_pct = (half_b_ohm / half_expected - 1) * 100
let halves_mismatch_pct = (half_a_ohm / half_b_ohm - 1) * 100
print r1n_ohm par_ohm min_ohm rhigh_ohm half_a_ohm half_b_ohm
print r1n_err_pct par_err_pct min_err_pct rhigh_err_pct half_a_err_pct half_b_err_pct halves_mismatch_pct
.endc
.end
