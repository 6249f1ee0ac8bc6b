* offset  input offset voltage of the OTA
* ------------------------------------------------------------------
* offset.sp  OTA input offset with the output servoed to zero
* ------------------------------------------------------------------
* The servo drives the differential input until the differential output
* is zero. The offset is the input it needed, with its sign turned so
* that it reads as a source in series with inp.

Xdut inp inn outp outn cmfb cmref ibias vdd 0 ota

* supplies and bias
Vdd   vdd  0 {vdd}
Vdd_b vddb 0 {vdd}
Ibias vddb ibias dc 1u

* input common mode at the middle of the sizing's V_X range, and servo
Vx     vx    0 dc 0.1
Vtgt   tgt   0 dc 0
Vbound bound 0 dc 0.2
Bservo vid   0 V = v(bound) * tanh(500 * (v(tgt) - v(outp, outn)))
Einp   inp   vx vid 0  0.5
Einn   inn   vx vid 0 -0.5

* output common-mode loop
Vcmo  vcmo 0 dc 0.84
Bcm   cmfb 0 V = v(vdd) / 2 * (1 + tanh(1000 * ((v(outp) + v(outn)) / 2 - v(vcmo))))

.options reltol=1e-6 vntol=1e-9 abstol=1e-14

.control
* A loop left open still yields numbers, so every operating point is
* checked and a miss prints one loop open line in place of all figures.
set servo = vid
let loop_open = 0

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
  let vos_mv = -v(vid) * 1e3
  let vod_mv = (v(outp) - v(outn)) * 1e3
  echo vos_mv = $&vos_mv
  echo vod_mv = $&vod_mv
end
.endc
.end
