MIM capacitance of the cap_array samples against the kit's model

* each top plate is ramped from 0 to vdd in 1 us with its bottom plate and
* the other group grounded, so C is the charge over the voltage it took;
* the prediction is area * cap_carea + perimeter * 40 aF/um, where
* cap_carea is the corner's area density from the kit's cap library
Vdens dens 0 {cap_carea * 1e15}

Vmin min 0 pwl(0 0 1u {vdd})
XMIN min 0 cap_min
Vnode node 0 pwl(0 0 1u {vdd})
XNODE node 0 cap_node
Va a 0 pwl(0 0 1u {vdd})
XA a 0 0 cap_1p
Vb b 0 pwl(0 0 1u {vdd})
XB 0 b 0 cap_1p

.control
tran 1n 1u
meas tran density find v(dens) at=0.5u
meas tran dv find v(node) at=0.8u
meas tran v0 find v(node) at=0.2u
let volts = dv - v0
meas tran qmin integ i(vmin) from=0.2u to=0.8u
meas tran qnode integ i(vnode) from=0.2u to=0.8u
meas tran qa integ i(va) from=0.2u to=0.8u
meas tran qb integ i(vb) from=0.2u to=0.8u

* one unit in fF, then the samples: cap_min 1.14 x 1.145 um, cap_node
* 5 x 5 um, each group of cap_1p eight units of 6.4 x 6.4 um
let c_min_ff = -qmin / volts * 1e15
let c_node_ff = -qnode / volts * 1e15
let c_a_ff = -qa / volts * 1e15
let c_b_ff = -qb / volts * 1e15
let pred_min_ff = 1.14 * 1.145 * density + 2 * (1.14 + 1.145) * 0.04
let pred_node_ff = 5 * 5 * density + 2 * (5 + 5) * 0.04
let pred_group_ff = 8 * (6.4 * 6.4 * density + 2 * (6.4 + 6.4) * 0.04)
let min_err_pct = (c_min_ff / pred_min_ff - 1) * 100
let node_err_pct = (c_node_ff / pred_node_ff - 1) * 100
let a_err_pct = (c_a_ff / pred_group_ff - 1) * 100
let b_err_pct = (c_b_ff / pred_group_ff - 1) * 100
print density c_min_ff pred_min_ff c_node_ff pred_node_ff c_a_ff c_b_ff pred_group_ff
print min_err_pct node_err_pct a_err_pct b_err_pct
.endc
.end
