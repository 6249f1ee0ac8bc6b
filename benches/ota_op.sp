* ota_op  saturation margin of every OTA device at the V_X and swing ends
* ------------------------------------------------------------------
* ota_op.sp  VDS - Vdsat of every OTA device at the range ends
* ------------------------------------------------------------------
* The OTA sits at each end of the sizing's V_X range with the differential
* output servoed to each end of the +/-0.3 V swing. Each device's figure
* is the least of its four margins. The probes name the schematic's
* instances, so the deck runs only with --schematic.

Xdut inp inn outp outn cmfb ibias vdd 0 ota

* supplies and bias
Vdd   vdd  0 {vdd}
Vdd_b vddb 0 {vdd}
Ibias vddb ibias dc 1u

* input common mode and differential servo
Vx     vx    0 dc 0.19
Vtgt   tgt   0 dc 0.3
Vbound bound 0 dc 0.2
Bservo vid   0 V = v(bound) * tanh(50 * (v(tgt) - v(outp, outn)))
Einp   inp   vx vid 0  0.5
Einn   inn   vx vid 0 -0.5

* output common-mode loop
Vcmo  vcmo 0 dc 0.91
Bcm   cmfb 0 V = v(vdd) / 2 * (1 + tanh(1000 * ((v(outp) + v(outn)) / 2 - v(vcmo))))

.control
* A loop left open still yields numbers, so every operating point is
* checked and a miss prints one loop open line in place of all figures.
set servo = vid
let loop_open = 0

set pfets = ( tail pairn pairp pcasn pcasp sourcen sourcep taildiode sourcediode pcasdiode ncasfeed )
set nfets = ( sinkn sinkp ncasn ncasp ref mirrortail mirrorsource mirrorpcas ncasdiode )
foreach name $pfets $nfets
  let m_{$name} = vector(4) * 0
end

* port values of the sizing result (ports.vx_range)
let vx_ends = vector(2)
let vx_ends[0] = 0.19
let vx_ends[1] = -0.01
let targets = vector(2) * 0.6 - 0.3
let k = 0
while k < 4
  let vx_index = floor(k / 2)
  let side = k - 2 * vx_index
  alter vx dc = vx_ends[vx_index]
  alter vtgt dc = targets[side]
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

  foreach name $pfets
    let m_{$name}[k] = abs(@m.xdut.x{$name}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.x{$name}.msky130_fd_pr__pfet_01v8[vdsat])
  end
  foreach name $nfets
    let m_{$name}[k] = abs(@m.xdut.x{$name}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.x{$name}.msky130_fd_pr__nfet_01v8[vdsat])
  end
  let k = k + 1
end

let least = 1e3
foreach name $pfets $nfets
  let margin = vecmin(m_{$name}) * 1e3
  if margin < least
    let least = margin
  end
  if loop_open = 0
    echo margin_{$name}_mv = $&margin
  end
end
if loop_open = 0
  echo margin_least_mv = $&least
end
.endc
.end
