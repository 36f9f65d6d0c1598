Trim current against code: bias cell and trim mirror in one DC sweep of the code

* the code as one swept source, decoded into 3.3 V bits
VDD vdd 0 {vdd}
VEN en 0 {vdd}
Vcode code 0 0
B4 t4 0 V = {vdd} * (floor(v(code) / 16 + 1e-3) - 2 * floor(v(code) / 32 + 1e-3))
B3 t3 0 V = {vdd} * (floor(v(code) / 8 + 1e-3) - 2 * floor(v(code) / 16 + 1e-3))
B2 t2 0 V = {vdd} * (floor(v(code) / 4 + 1e-3) - 2 * floor(v(code) / 8 + 1e-3))
B1 t1 0 V = {vdd} * (floor(v(code) / 2 + 1e-3) - 2 * floor(v(code) / 4 + 1e-3))
B0 t0 0 V = {vdd} * (floor(v(code) + 1e-3) - 2 * floor(v(code) / 2 + 1e-3))

* summed copies into the trim input, the trim output into the ring's PMOS reference
XBIAS vdd 0 en bias bias_res
Vin bias iin 0
XTRIM vdd 0 en t4 t3 t2 t1 t0 iin out trim_mirror
XREF ref ref vdd vdd sg13_hv_pmos w={sz_ref_p_w * 1u} l={sz_starve_l * 1u} ng=1
Vout ref out 0
.nodeset v(iin)=0.75 v(ref)=2.0
.csparam base = {sz_trim_base}
.csparam copy = {sz_copy_ratio}
.csparam g = {sz_g_max}

.control
save i(vin) i(vout) v(code) @n.xbias.xr1n.nr1[ibody] @n.xbias.xr1p.nr1[ibody]
dc vcode 0 31 1
let top = 31
let code = v(code)
let count = length(code)
let order = vecmax(abs(code - vector(count)))
let expected = (base + code) / (base + top - code)
let ir = -(@n.xbias.xr1n.nr1[ibody] + @n.xbias.xr1p.nr1[ibody])
let ratio = i(vout) / i(vin)
let ratio_err = (ratio / expected - 1) * 100
let chain_err = (i(vout) / ir / (copy * expected) - 1) * 100
let copy_err = (i(vin) / ir / copy - 1) * 100

* relative steps of the trim output between adjacent codes
let step = (i(vout)[1,top] / i(vout)[0,top - 1] - 1) * 100
let fstep = ((1 + step / 100) ^ g - 1) * 100

* a sweep that stopped early or skipped a code gives no figure
if count = top + 1
  if order < 1e-6
    let ratio_err_pct = vecmax(ratio_err)
    let ratio_err_low_pct = vecmin(ratio_err)
    let chain_err_pct = vecmax(chain_err)
    let chain_err_low_pct = vecmin(chain_err)
    let copy_err_pct = mean(copy_err)
    let istep_min_pct = vecmin(step)
    let istep_max_pct = vecmax(step)
    let fstep_max_pct = vecmax(fstep)
    let is0_ua = i(vout)[0] * 1e6
    let is31_ua = i(vout)[top] * 1e6
    echo "ratio_err_pct = $&ratio_err_pct"
    echo "ratio_err_pct = $&ratio_err_low_pct"
    echo "chain_err_pct = $&chain_err_pct"
    echo "chain_err_pct = $&chain_err_low_pct"
    echo "copy_err_pct = $&copy_err_pct"
    echo "istep_min_pct = $&istep_min_pct"
    echo "istep_max_pct = $&istep_max_pct"
    echo "fstep_max_pct = $&fstep_max_pct"
    echo "is0_ua = $&is0_ua"
    echo "is31_ua = $&is31_ua"
  else
    echo "trim_dc: the swept codes are not 0 to 31 in order"
  end
else
  echo "trim_dc: the sweep holds $&count codes, not 32"
end
.endc
.end
