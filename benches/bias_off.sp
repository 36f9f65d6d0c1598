Bias cell and trim mirror with EN low: supply current and the mirror gates at their off rails

* the two cells on a supply of their own, at codes 0 and 31 in turn
VDD vdd 0 {vdd}
VEN en 0 0
Vcode code 0 0
Bt t 0 V = v(code) * v(vdd)
XBIAS vdd 0 en bias bias_res
Vin bias iin 0
XTRIM vdd 0 en t t t t t iin out trim_mirror

* the output at the PMOS reference's voltage, fed from the same supply
Vref vdd out 1.3

.control
foreach code 0 1
  alter vcode dc = $code
  op
  let idd_off_na = -i(vdd) * 1e9
  * distance of each mirror gate from the rail that holds it off
  let off_cn = abs(v(xbias.cn))
  let off_cp = abs(v(vdd) - v(xbias.cp))
  let off_fd = abs(v(vdd) - v(xbias.fd))
  let off_iin = abs(v(iin))
  let gate_off_mv = max(max(off_cn, off_cp), max(off_fd, off_iin)) * 1e3
  echo "idd_off_na = $&idd_off_na"
  echo "gate_off_mv = $&gate_off_mv"
end
.endc
.end
