Replica current IN + IP against (2 VDD - VGS(M2N) - VSG(M2P)) / R1, with its drift and line

VDD vdd 0 {vdd}
Ven en vdd 0
XBIAS vdd 0 en bias bias_res
Vin bias iin 0
XTRIM vdd 0 en en en 0 0 0 iin out trim_mirror
XREF ref ref vdd vdd sg13_hv_pmos w={sz_ref_p_w * 1u} l={sz_starve_l * 1u} ng=1
Vout ref out 0
.nodeset v(iin)=0.75 v(ref)=2.0

* the temperature and the rppd sheet resistance, as node voltages
Btemp temp 0 V=temper
Brsh rsh 0 V=rsh_rppd
.csparam rlen = {sz_r1_l}

.control
* at the corner: the simulated sum and the hand formula with the
* simulated VGS and VSG, R1 from its squares, contact ends and the kit's
* temperature coefficients
op
let dt = v(temp) - 27
let body = v(rsh) / 260 * (1 + 170e-6 * dt + 0.4e-6 * dt * dt)
let ends = 1 - 950e-6 * dt
let r1 = 260 * rlen / 0.512 * body + 140 * ends
let ir = -(@n.xbias.xr1n.nr1[ibody] + @n.xbias.xr1p.nr1[ibody])
let vgs_v = v(xbias.cn)
let vsg_v = v(vdd) - v(xbias.cp)
let hand = (2 * v(vdd) - vgs_v - vsg_v) / r1
let ir_ua = ir * 1e6
let ir_err_pct = (ir / hand - 1) * 100
let r1_mohm = r1 / 1e6
echo "ir_ua = $&ir_ua"
echo "ir_err_pct = $&ir_err_pct"
echo "r1_mohm = $&r1_mohm"
echo "vgs_v = $&vgs_v"
echo "vsg_v = $&vsg_v"
let corner_temp = v(temp)
set corner_temp = "$&corner_temp"

* temperature at the corner's supply, then supply at its temperature;
* values cross plots as variables
foreach point -40 27 125
  set temp = $point
  op
  let ir = -(@n.xbias.xr1n.nr1[ibody] + @n.xbias.xr1p.nr1[ibody])
  set ir_at_$point = "$&ir"
end
set temp = $corner_temp
foreach supply 3.0 3.3 3.6
  alter vdd dc = $supply
  op
  let ir = -(@n.xbias.xr1n.nr1[ibody] + @n.xbias.xr1p.nr1[ibody])
  set ir_at_$supply = "$&ir"
end

let ir_cold_pct = ($ir_at_-40 / $ir_at_27 - 1) * 100
let ir_hot_pct = ($ir_at_125 / $ir_at_27 - 1) * 100
let ir_line_pct_per_v = ($ir_at_3.6 - $ir_at_3.0) / $ir_at_3.3 / 0.6 * 100
echo "ir_cold_pct = $&ir_cold_pct"
echo "ir_hot_pct = $&ir_hot_pct"
echo "ir_line_pct_per_v = $&ir_line_pct_per_v"
.endc
.end
