* ota_ac  open-loop AC response of the OTA under the integration-phase load
* ------------------------------------------------------------------
* ota_ac.sp  OTA unity-gain frequency and phase margin
* ------------------------------------------------------------------
* Each output carries the integration-phase load C_L of the sizing at tt
* as a grounded capacitor, and the loop gain is the open-loop gain times
* the feedback factor beta of the same phase. The servo and the bench
* common-mode loop set the operating point with the output at zero; the
* ratio vod/vid is the OTA's own gain whatever the servo adds.

Xdut inp inn outp outn cmfb cmref ibias vdd 0 ota

* supplies and bias
Vdd   vdd  0 {vdd}
Vdd_b vddb 0 {vdd}
Ibias vddb ibias dc 1u

* input common mode at the top of V_X, differential servo and stimulus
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

* integration-phase load of the sizing at tt (predictions.tt.load_pf)
Cloadp outp 0 1.532p
Cloadn outn 0 1.532p

.control
* A loop left open still yields numbers, so every operating point is
* checked and a miss prints one loop open line in place of all figures.
set servo = vids
let loop_open = 0

* feedback factor of the sizing at tt (predictions.tt.beta)
let beta = 0.7098

* operating point that the ac analysis solves again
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
  ac dec 100 1k 1g
  let gain = v(outp, outn) / v(vid)
  let gain_db = db(gain)
  let loop_db = db(beta * gain)
  let loop_phase = 180 / pi * cph(gain)
  meas ac ugf_hz when gain_db = 0
  meas ac loop_ugf_hz when loop_db = 0
  meas ac loop_phase_deg find loop_phase when loop_db = 0
  let ugf_mhz = ugf_hz / 1e6
  let loop_ugf_mhz = loop_ugf_hz / 1e6
  let phase_margin_deg = 180 + loop_phase_deg
  echo ugf_mhz = $&ugf_mhz
  echo loop_ugf_mhz = $&loop_ugf_mhz
  echo phase_margin_deg = $&phase_margin_deg
end
.endc
.end
