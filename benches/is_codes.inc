* IS over the 32 codes: included in a .control block. Needs the csparams
* vdd_corner and scale. Gives is_ua (IS in uA by code), vsw0 (the replicas'
* swing at code 0) and count in the constants plot, and leaves code 0 set.

* vectors that outlive the transients' plots live in the constants
setplot const
let is_ua = vector(32) * 0
let vsw0 = 0
let count = 0

* IS against code, from the PMOS reference's drain current, each code at the
* operating point of a transient of one step. A DC sweep would have to solve
* the ring at its metastable point, where it stopped part way at some cold
* corners; the transient's operating point holds the ring's nodes.
while count < 32
  set code_s = "$&count"
  alter vcode dc = $code_s
  save @n.xosc.xring.xmrp.nsg13_hv_pmos[ids] v(xosc.xbias.cn) v(xosc.xbias.cp)
  tran 1n 1n
  let is_ua[count] = abs(@n.xosc.xring.xmrp.nsg13_hv_pmos[ids][0]) * scale * 1e6
  if count = 0
    let vsw0 = 2 * vdd_corner - v(xosc.xbias.cn)[0] - (vdd_corner - v(xosc.xbias.cp)[0])
  end
  destroy all
  let count = count + 1
end
alter vcode dc = 0
