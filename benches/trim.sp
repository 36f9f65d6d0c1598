Trim range and step: IS over all 32 codes in one DC sweep, then the frequency at codes 0 and 31 and at the two adjacent pairs with the largest current steps

* supplies, enable and the code's bits follow VDD, so that the deck can
* move the supply between transients
VDD vdd 0 {vdd}
BDDC vddc 0 V = v(vdd) < 3.15 ? 1.08 : (v(vdd) > 3.45 ? 1.32 : 1.2)
BEN en 0 V = v(vdd)
Vcode code 0 0
B4 t4 0 V = v(vdd) * (floor(v(code) / 16 + 1e-3) - 2 * floor(v(code) / 32 + 1e-3))
B3 t3 0 V = v(vdd) * (floor(v(code) / 8 + 1e-3) - 2 * floor(v(code) / 16 + 1e-3))
B2 t2 0 V = v(vdd) * (floor(v(code) / 4 + 1e-3) - 2 * floor(v(code) / 8 + 1e-3))
B1 t1 0 V = v(vdd) * (floor(v(code) / 2 + 1e-3) - 2 * floor(v(code) / 4 + 1e-3))
B0 t0 0 V = v(vdd) * (floor(v(code) + 1e-3) - 2 * floor(v(code) / 2 + 1e-3))

XOSC vdd 0 vddc en t4 t3 t2 t1 t0 out core ringosc
Cout out 0 50f
Ccore core 0 50f

* the node that drives the output stage held low for the operating point,
* so that the ring starts on its own edge and the others start at their levels
.ic v(xosc.ring)=0

.csparam vdd_corner = {vdd}
.csparam stages = {sz_stages}
.csparam scale = {sz_ref_scale}
.csparam g = {sz_g_max}
.csparam cn = {1.5e-15 * sz_cn_w * sz_cn_l + 4 * 40e-18 * sz_cn_w + 10e-15}

.control
set num_threads=1

* IS against code, from the PMOS reference's drain current
save @n.xosc.xring.xmrp.nsg13_hv_pmos[ids] v(xosc.xbias.cn) v(xosc.xbias.cp)
dc vcode 0 31 1
let is_dc = abs(@n.xosc.xring.xmrp.nsg13_hv_pmos[ids]) * scale * 1e6
let vsw_dc = 2 * vdd_corner - v(xosc.xbias.cn)[0] - (vdd_corner - v(xosc.xbias.cp)[0])

* vectors that outlive the transients' plots live in the constants
setplot const
let is_ua = dc1.is_dc
let vsw0 = dc1.vsw_dc
let count = length(is_ua)
let want = vector(32) * 0
let pair = -1
let best = 0
let at = -1
let j = 0
let f_est = 0
let f_zero = 0
let vth = 0
let supplies = vector(3)
let is_last = 0
let s = 0
let supply = 0
let code = 0
let tries = 0
echo "trim supply $&vdd_corner codes $&count"
echo "trim is_ua $&is_ua"

* the lower codes of the two adjacent pairs with the largest current steps
let step = is_ua[1,31] / is_ua[0,30]
let want[0] = 1
let want[31] = 1
foreach round 1 2
  let best = 0
  let at = -1
  let j = 0
  while j < 31
    if step[j] > best
      if j ne pair
        let best = step[j]
        let at = j
      end
    end
    let j = j + 1
  end
  let want[at] = 1
  let want[at + 1] = 1
  let pair = at
  echo "trim pair $&at"
end

* The first frequency is estimated from IS/(N*CN*VSW) and read from a short
* run at a tenth of the measurement's resolution, so that the measured run
* is no longer than it must be
let f_est = 1.45 * is_ua[0] * 1e-6 / (stages * cn * vsw0)
set freq_node = out
delete all
save v(out)
let vth = vdd_corner / 2
set freq_vth = "$&vth"
let tstep = 1 / (200 * f_est)
let tstop = 12 / f_est
set tstep_s = "$&tstep"
set tstop_s = "$&tstop"
tran $tstep_s $tstop_s 0 $tstep_s
meas tran pre_t1 when v(out)=$freq_vth rise=3
meas tran pre_t2 when v(out)=$freq_vth rise=6
let f_est = 3 / (pre_t2 - pre_t1)
destroy all

* Each point from its own operating point: codes in rising order at the
* corner's supply, then codes 0 and 31 at each other end of the supply range
let supplies[0] = vdd_corner
let supplies[1] = 3.0
let supplies[2] = 3.6
let is_last = is_ua[0]
while s < 3
  let supply = supplies[s]
  if s = 0 or abs(supply - vdd_corner) > 0.01
    set supply_v = "$&supply"
    alter vdd dc = $supply_v
    let vth = supply / 2
    set freq_vth = "$&vth"
    if s > 0
      let want = 0 * want
      let want[0] = 1
      let want[31] = 1
      let f_est = 1.03 * f_zero
      let is_last = is_ua[0]
    end
    let code = 0 * code
    while code < 32
      if want[code] = 1
        set code_v = "$&code"
        alter vcode dc = $code_v
        let f_est = f_est * (is_ua[code] / is_last) ^ g
        let is_last = is_ua[code]
        let tries = 0 * tries
        while tries < 2
          let tstep = 1 / (2000 * 1.01 * f_est)
          let settle = 4 / f_est
          let tstop = settle + 21.5 * 1.04 / f_est
          set tstep_s = "$&tstep"
          set tstop_s = "$&tstop"
          set freq_settle = "$&settle"
          destroy all
          tran $tstep_s $tstop_s 0 $tstep_s
          .include $ROOT/benches/freq_meas.inc
          let tries = tries + 1
          if freq_step > 1 / (2000 * freq_mhz * 1e6)
            let f_est = 1.02 * freq_mhz * 1e6
          else
            let tries = 2
          end
        end
        let step_ps = freq_step * 1e12
        let period_ps = 1e6 / freq_mhz
        echo "trim point code $&code supply $&supply f_mhz $&freq_mhz fa_mhz $&freq_a_mhz fb_mhz $&freq_b_mhz step_ps $&step_ps period_ps $&period_ps"
        let f_est = freq_mhz * 1e6
        if code = 0
          if s = 0
            let f_zero = f_est
          end
        end
        destroy all
      end
      let code = code + 1
    end
  end
  let s = s + 1
end
.endc
.end
