* dc_gain  open-loop DC gain and supply current of the OTA
* ------------------------------------------------------------------
* dc_gain.sp  OTA DC gain at both V_X ends and three outputs
* ------------------------------------------------------------------
* A servo drives the differential input from the output error, so each
* operating point has the differential output at its target. The gain at
* a target is the slope between two servo points 10 mV either side of
* it. A bench loop on cmfb holds the output common mode at vcmo. Both
* loops are bounded by tanh, because an unbounded source let the first
* operating point settle with cmfb at several hundred volts.

Xdut inp inn outp outn cmfb cmref ibias vdd 0 ota

* supplies and bias
Vdd   vdd  0 {vdd}
Vdd_b vddb 0 {vdd}
Ibias vddb ibias dc 1u

* input common mode and differential servo
Vx     vx    0 dc 0.2
Vtgt   tgt   0 dc 0
Vbound bound 0 dc 0.2
Bservo vids  0 V = v(bound) * tanh(50 * (v(tgt) - v(outp, outn)))
Vstim  vid   vids dc 0 ac 1
Einp   inp   vx vid 0  0.5
Einn   inn   vx vid 0 -0.5

* output common-mode loop
Vcmo  vcmo 0 dc 0.84
Bcm   cmfb 0 V = v(vdd) / 2 * (1 + tanh(1000 * ((v(outp) + v(outn)) / 2 - v(vcmo))))

* the 20 mV step moves the input by only about 4 uV, so the solution
* tolerances are tightened well below it
.options reltol=1e-6 vntol=1e-9 abstol=1e-14

.control
* A loop left open still yields numbers, so every operating point is
* checked and a miss prints one loop open line in place of all figures.
set servo = vids
let loop_open = 0

* port values of the sizing result (ports.vx_range)
let vx_ends = vector(2)
let vx_ends[0] = 0.2
let vx_ends[1] = 0
let targets = vector(3) - 1
let targets = targets * 0.3
let step = 0.01

let gains = vector(6) * 0
let supply = vector(2) * 0
let point = 0
let vx_index = 0
while vx_index < 2
  alter vx dc = vx_ends[vx_index]
  let t = 0
  while t < 3
    * two servo points across the target, one plot
    let low = targets[t] - step
    let high = targets[t] + step
    let width = high - low
    dc vtgt $&low $&high $&width

    * loop check
    let point_vx = vecmax(v(vx))
    let point_target = (vecmax(v(tgt)) + vecmin(v(tgt))) / 2
    let vcmo_level = vecmax(v(vcmo))
    let cm_miss = vecmax(abs((v(outp) + v(outn)) / 2 - v(vcmo)))
    let cmfb_room = vecmin(v(vdd) / 2 - abs(v(cmfb) - v(vdd) / 2))
    let servo_input = vecmax(abs(v($servo)))
    let servo_bound = vecmax(v(bound))
    let output_miss = vecmax(abs(v(outp, outn) - v(tgt)))
    if loop_open = 0 & cm_miss > 1e-3
      echo loop open: output common mode misses vcmo $&vcmo_level V by $&cm_miss V at vx $&point_vx V and target $&point_target V
      let loop_open = 1
    end
    if loop_open = 0 & cmfb_room <= 0.05
      echo loop open: cmfb sits $&cmfb_room V from a rail at vx $&point_vx V and target $&point_target V
      let loop_open = 1
    end
    if loop_open = 0 & servo_input >= 0.9 * servo_bound
      echo loop open: servo input $&servo_input V reaches 90 % of its bound $&servo_bound V at vx $&point_vx V and target $&point_target V
      let loop_open = 1
    end
    if loop_open = 0 & output_miss > 1e-3
      echo loop open: differential output misses its target by $&output_miss V at vx $&point_vx V and target $&point_target V
      let loop_open = 1
    end

    if loop_open = 0
      let vod = v(outp) - v(outn)
      let gains[point] = (vod[1] - vod[0]) / (v(vid)[1] - v(vid)[0])
    end
    let point = point + 1
    let t = t + 1
  end

  * supply current with the output at zero
  alter vtgt dc = 0
  op

  * loop check
  let point_vx = vecmax(v(vx))
  let point_target = (vecmax(v(tgt)) + vecmin(v(tgt))) / 2
  let vcmo_level = vecmax(v(vcmo))
  let cm_miss = vecmax(abs((v(outp) + v(outn)) / 2 - v(vcmo)))
  let cmfb_room = vecmin(v(vdd) / 2 - abs(v(cmfb) - v(vdd) / 2))
  let servo_input = vecmax(abs(v($servo)))
  let servo_bound = vecmax(v(bound))
  let output_miss = vecmax(abs(v(outp, outn) - v(tgt)))
  if loop_open = 0 & cm_miss > 1e-3
    echo loop open: output common mode misses vcmo $&vcmo_level V by $&cm_miss V at vx $&point_vx V and target $&point_target V
    let loop_open = 1
  end
  if loop_open = 0 & cmfb_room <= 0.05
    echo loop open: cmfb sits $&cmfb_room V from a rail at vx $&point_vx V and target $&point_target V
    let loop_open = 1
  end
  if loop_open = 0 & servo_input >= 0.9 * servo_bound
    echo loop open: servo input $&servo_input V reaches 90 % of its bound $&servo_bound V at vx $&point_vx V and target $&point_target V
    let loop_open = 1
  end
  if loop_open = 0 & output_miss > 1e-3
    echo loop open: differential output misses its target by $&output_miss V at vx $&point_vx V and target $&point_target V
    let loop_open = 1
  end

  let supply[vx_index] = -i(vdd) * 1e6
  let vx_index = vx_index + 1
end

* small-signal gain at the top of V_X with the output at zero, after a
* check of the operating point that the ac analysis solves again
alter vx dc = vx_ends[0]
alter vtgt dc = 0
op

* loop check
let point_vx = vecmax(v(vx))
let point_target = (vecmax(v(tgt)) + vecmin(v(tgt))) / 2
let vcmo_level = vecmax(v(vcmo))
let cm_miss = vecmax(abs((v(outp) + v(outn)) / 2 - v(vcmo)))
let cmfb_room = vecmin(v(vdd) / 2 - abs(v(cmfb) - v(vdd) / 2))
let servo_input = vecmax(abs(v($servo)))
let servo_bound = vecmax(v(bound))
let output_miss = vecmax(abs(v(outp, outn) - v(tgt)))
if loop_open = 0 & cm_miss > 1e-3
  echo loop open: output common mode misses vcmo $&vcmo_level V by $&cm_miss V at vx $&point_vx V and target $&point_target V
  let loop_open = 1
end
if loop_open = 0 & cmfb_room <= 0.05
  echo loop open: cmfb sits $&cmfb_room V from a rail at vx $&point_vx V and target $&point_target V
  let loop_open = 1
end
if loop_open = 0 & servo_input >= 0.9 * servo_bound
  echo loop open: servo input $&servo_input V reaches 90 % of its bound $&servo_bound V at vx $&point_vx V and target $&point_target V
  let loop_open = 1
end
if loop_open = 0 & output_miss > 1e-3
  echo loop open: differential output misses its target by $&output_miss V at vx $&point_vx V and target $&point_target V
  let loop_open = 1
end

if loop_open = 0
  ac dec 1 1 10
  let ac_gain = mag(v(outp, outn) / v(vid))
  let ac_gain_db = 20 * log10(ac_gain[0])
end

if loop_open = 0
  let gain_db = 20 * log10(vecmin(gains))
  let gain_top_low_db     = 20 * log10(gains[0])
  let gain_top_zero_db    = 20 * log10(gains[1])
  let gain_top_high_db    = 20 * log10(gains[2])
  let gain_bottom_low_db  = 20 * log10(gains[3])
  let gain_bottom_zero_db = 20 * log10(gains[4])
  let gain_bottom_high_db = 20 * log10(gains[5])
  let supply_ua        = vecmax(supply)
  let supply_top_ua    = supply[0]
  let supply_bottom_ua = supply[1]
  echo gain_db = $&gain_db
  echo gain_top_low_db = $&gain_top_low_db
  echo gain_top_zero_db = $&gain_top_zero_db
  echo gain_top_high_db = $&gain_top_high_db
  echo gain_bottom_low_db = $&gain_bottom_low_db
  echo gain_bottom_zero_db = $&gain_bottom_zero_db
  echo gain_bottom_high_db = $&gain_bottom_high_db
  echo supply_ua = $&supply_ua
  echo supply_top_ua = $&supply_top_ua
  echo supply_bottom_ua = $&supply_bottom_ua
  echo ac_gain_db = $&ac_gain_db
end
.endc
.end
