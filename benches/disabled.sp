Disabled state: EN dropped while OUT is high, then OUT and OUT_CORE, and the supply current with EN low and each floating ring node at mid-supply in turn

VDD vdd 0 {vdd}
VDDC vddc 0 {vdd < 3.15 ? 1.08 : (vdd > 3.45 ? 1.32 : 1.2)}

* EN as a fraction of VDD: high until Vdrop's time in us, then low (1 ns edge)
Vdrop drop 0 1e6
Vlow low 0 0
Blevel en_level 0 V = (1 - v(low)) * (1 - min(1, max(0, (time - v(drop) * 1u) / 1n)))
.include $ROOT/benches/ringosc_drive.inc

* The ring's nodes for the operating point: with EN high those that RING
* low gives them, so that the ring starts at once; with EN low the same, or
* one of N1 to N4 at mid-supply (node k of mid_node, 0 for none)
.param mid_node=0
.ic v(xosc.ring)=0 v(xosc.xring.n1)={mid_node == 1 ? vdd / 2 : vdd} v(xosc.xring.n2)={mid_node == 2 ? vdd / 2 : 0}
+ v(xosc.xring.n3)={mid_node == 3 ? vdd / 2 : vdd} v(xosc.xring.n4)={mid_node == 4 ? vdd / 2 : 0}

.csparam vdd_corner = {vdd}
.csparam vddc_corner = {vdd < 3.15 ? 1.08 : (vdd > 3.45 ? 1.32 : 1.2)}

.control
set num_threads=1
let vth = vdd_corner / 2
set vth_s = "$&vth"
let vthc = vddc_corner / 2
set vthc_s = "$&vthc"
echo "disabled supply $&vdd_corner vddc $&vddc_corner"

* 1. EN dropped while OUT is high. A first run at a coarse step places a
* rising edge of OUT after the ring has run 0.6 us, and the second, at the
* benches' step, drops EN a quarter period after it; OUT and OUT_CORE are
* then followed for 1 us.
.include $ROOT/benches/time_step.inc
alter vcode dc = 16
save v(out) v(core)
tran 1n 1.2u 0 1n
meas tran edge_a when v(out)=$vth_s rise=1 td=0.6u
meas tran edge_b when v(out)=$vth_s rise=2 td=0.6u
* vectors of the constants plot outlive the runs
setplot const
let period = tran1.edge_b - tran1.edge_a
let t_drop = tran1.edge_b + period / 4
let drop_us = t_drop * 1e6
set drop_s = "$&drop_us"
alter vdrop dc = $drop_s
destroy all
let tstep = period / (step_div * 1.01)
let tstop = t_drop + 1e-6
set tstep_s = "$&tstep"
set tstop_s = "$&tstop"
set t_drop_s = "$&t_drop"
tran $tstep_s $tstop_s 0 $tstep_s
meas tran out_at_drop find v(out) at=$t_drop_s
meas tran core_at_drop find v(core) at=$t_drop_s
* the last crossings below mid-supply after the drop, and the highest
* levels from two periods after it to the end
meas tran out_fall when v(out)=$vth_s fall=last
meas tran core_fall when v(core)=$vthc_s fall=last
let t_late = t_drop + 2 * period
set t_late_s = "$&t_late"
meas tran out_late max v(out) from=$t_late_s to=$tstop_s
meas tran core_late max v(core) from=$t_late_s to=$tstop_s
let period_ns = period * 1e9
let drop_ns = t_drop * 1e9
let out_fall_ns = out_fall * 1e9
let core_fall_ns = core_fall * 1e9
echo "disabled drop period_ns $&period_ns drop_ns $&drop_ns out_at_drop $&out_at_drop core_at_drop $&core_at_drop out_fall_ns $&out_fall_ns core_fall_ns $&core_fall_ns out_late $&out_late core_late $&core_late"
destroy all

* 2. EN low from the operating point, at codes 0 and 31, with the ring's
* nodes at their levels and then each of N1 to N4 at mid-supply; the
* current from VDD and VDDC together over 50 ns to 200 ns, while the
* floating nodes have moved by leakage alone
foreach code 0 31
  foreach node 0 1 2 3 4
    * reset reads the circuit again, so the sources are set after it
    alterparam mid_node = $node
    reset
    alter vlow dc = 1
    alter vcode dc = $code
    save i(vdd) i(vddc) v(xosc.xring.n1) v(xosc.xring.n2) v(xosc.xring.n3) v(xosc.xring.n4)
    tran 1n 200n 0 1n
    meas tran idd_avg avg i(vdd) from=50n to=200n
    meas tran iddc_avg avg i(vddc) from=50n to=200n
    let idd_point = -(idd_avg + iddc_avg) * 1e9
    let n1 = v(xosc.xring.n1)[length(time) - 1]
    let n2 = v(xosc.xring.n2)[length(time) - 1]
    let n3 = v(xosc.xring.n3)[length(time) - 1]
    let n4 = v(xosc.xring.n4)[length(time) - 1]
    echo "disabled off code $code mid $node idd_na $&idd_point n1 $&n1 n2 $&n2 n3 $&n3 n4 $&n4"
    destroy all
  end
end
.endc
.end
