gm over ID of the mirror inputs at their bench currents, for the mismatch hand check

.lib cornerMOShv.lib mos_tt
.include ../../xschem/primitives/mirror_n_ref.spice
.include ../../xschem/primitives/mirror_n_trim.spice
.include ../../xschem/primitives/mirror_p_stack.spice
.temp 27
.param step=1
VDD vdd 0 3.3

* outputs held at the input's voltage from a copy, as in the ratio benches
Iref vdd ref {2.25u * step}
XREF ref refout 0 mirror_n_ref
Eref reff 0 ref 0 1
Vref reff refout 0

Itrim vdd trim {120n * step}
XTRIM trim trimout 0 mirror_n_trim
Etrim trimf 0 trim 0 1
Vtrim trimf trimout 0

Ip pin 0 {1u * step}
XP pin pout vdd mirror_p_stack
Ep pf 0 pin 0 1
Vp pout pf 0

.control
op
alterparam step=1.01
reset
op
* a 1 % step of the input current over the step of the gate voltage
let gm_id_ref = ln(1.01) / (op2.v(ref) - op1.v(ref))
let gm_id_trim = ln(1.01) / (op2.v(trim) - op1.v(trim))
let gm_id_p = ln(1.01) / (op1.v(pin) - op2.v(pin))
print op1.v(ref) op1.v(trim) op1.v(pin)
print gm_id_ref gm_id_trim gm_id_p
.endc
.end
