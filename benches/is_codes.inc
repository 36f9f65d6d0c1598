* IS at the codes that is_want marks (1 to sweep, code 0 always): included in
* a .control block. Needs the csparams vdd_corner and scale and the vector
* is_want in the constants plot. Gives is_ua (IS in uA by code, 0 where not
* swept), vsw0 (the replicas' swing at code 0) and count (the codes swept) in
* the constants plot, and leaves code 0 set.

* vectors that outlive the transients' plots live in the constants
setplot const
let is_ua = vector(32) * 0
let vsw0 = 0
let count = 0
let is_code = 0
let is_want[0] = 1

* IS from the PMOS reference's drain current, each code at the operating
* point of a transient of one step. A DC sweep would have to solve the ring
* at its metastable point, where it stopped part way at some cold corners;
* the transient's operating point holds the ring's nodes.
while is_code < 32
  if is_want[is_code] = 1
    set code_s = "$&is_code"
    alter vcode dc = $code_s
    save @n.xosc.xring.xmrp.nsg13_hv_pmos[ids] v(xosc.xbias.cn) v(xosc.xbias.cp)
    tran 1n 1n
    let is_ua[is_code] = abs(@n.xosc.xring.xmrp.nsg13_hv_pmos[ids][0]) * scale * 1e6
    if is_code = 0
      let vsw0 = 2 * vdd_corner - v(xosc.xbias.cn)[0] - (vdd_corner - v(xosc.xbias.cp)[0])
    end
    destroy all
    let count = count + 1
  end
  let is_code = is_code + 1
end
alter vcode dc = 0
