* Duty cycle of OUT and OUT_CORE over the 20 periods after settling, each
* from its own rising and falling crossings of its mid-supply: included
* after code_read.inc, with v(out) and v(core) saved and the csparam
* vddc_level set. Gives duty_out_pct and duty_core_pct.
let duty_vth = vddc_level / 2
set duty_core_vth = "$&duty_vth"
let duty_pct = vector(2) * 0
let duty_side = 0
while duty_side < 2
  if duty_side = 0
    set duty_node = out
    set duty_at = $freq_vth
  else
    set duty_node = core
    set duty_at = $duty_core_vth
  end

  * the high time of each period from its rising edge
  let duty_high = 0
  let duty_k = 1
  while duty_k <= 20
    set duty_k_s = "$&duty_k"
    unlet duty_rise duty_fall
    meas tran duty_rise when v($duty_node)=$duty_at rise=$duty_k_s td=$freq_settle
    set duty_rise_s = "$&duty_rise"
    meas tran duty_fall when v($duty_node)=$duty_at fall=1 td=$duty_rise_s
    let duty_high = duty_high + duty_fall - duty_rise
    let duty_k = duty_k + 1
  end
  unlet duty_first duty_last
  meas tran duty_first when v($duty_node)=$duty_at rise=1 td=$freq_settle
  meas tran duty_last when v($duty_node)=$duty_at rise=21 td=$freq_settle
  let duty_pct[duty_side] = 100 * duty_high / (duty_last - duty_first)
  let duty_side = duty_side + 1
end
let duty_out_pct = duty_pct[0]
let duty_core_pct = duty_pct[1]
