* ota_op  saturation margin of every OTA device at the V_X and swing ends
* ------------------------------------------------------------------
* ota_op.sp  VDS - Vdsat of every OTA device at the range ends
* ------------------------------------------------------------------
* The OTA sits at each end of the sizing's V_X range with the differential
* output servoed to each end of the +/-0.3 V swing. Each device's figure
* is the least of its four margins. The probes name the schematic's
* instances, so the deck runs only with --schematic.

Xdut inp inn outp outn cmfb cmref ibias vdd 0 ota

* supplies and bias
Vdd   vdd  0 {vdd}
Vdd_b vddb 0 {vdd}
Ibias vddb ibias dc 1u

* input common mode and differential servo
Vx     vx    0 dc 0.2
Vtgt   tgt   0 dc 0.3
Vbound bound 0 dc 0.2
Bservo vid   0 V = v(bound) * tanh(50 * (v(tgt) - v(outp, outn)))
Einp   inp   vx vid 0  0.5
Einn   inn   vx vid 0 -0.5

* output common-mode loop
Vcmo  vcmo 0 dc 0.84
Bcm   cmfb 0 V = v(vdd) / 2 * (1 + tanh(1000 * ((v(outp) + v(outn)) / 2 - v(vcmo))))

.control
* A loop left open still yields numbers, so every operating point is
* checked and a miss prints one loop open line in place of all figures.
set servo = vid
let loop_open = 0

set pfets = ( tail pairn pairp pcasn pcasp sourcen sourcep taildiode sourcediode pcasdiode ncasfeed replicafeed )
set nfets = ( sinkn sinkp sinkcontroln sinkcontrolp ncasn ncasp ref mirrortail mirrorsource mirrorpcas ncasdiode replicafixed replicacontrol )
foreach name $pfets $nfets
  let m_{$name} = vector(4) * 0
end

* port values of the sizing result (ports.vx_range)
let vx_ends = vector(2)
let vx_ends[0] = 0.2
let vx_ends[1] = 0
let targets = vector(2) * 0.6 - 0.3
let cmfb_at = vector(2) * 0
let cmref_at = vector(2) * 0
let control_cgg_ff = 0

* points 0 to 3 at the swing ends, 4 and 5 at each V_X end with the output at zero
let k = 0
while k < 6
  if k < 4
    let vx_index = floor(k / 2)
    let side = k - 2 * vx_index
    alter vx dc = vx_ends[vx_index]
    alter vtgt dc = targets[side]
  else
    alter vx dc = vx_ends[k - 4]
    alter vtgt dc = 0
  end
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

  if k < 4
    foreach name $pfets
      let m_{$name}[k] = abs(@m.xdut.x{$name}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.x{$name}.msky130_fd_pr__pfet_01v8[vdsat])
    end
    foreach name $nfets
      let m_{$name}[k] = abs(@m.xdut.x{$name}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.x{$name}.msky130_fd_pr__nfet_01v8[vdsat])
    end
  else
    let cmfb_at[k - 4] = vecmax(v(cmfb))
    let cmref_at[k - 4] = vecmax(v(cmref))
  end

  * gate capacitance on the control node, top of V_X, output at zero
  if k = 4
    let control_cgg_ff = (abs(@m.xdut.xsinkcontroln.msky130_fd_pr__nfet_01v8[cgg]) + abs(@m.xdut.xsinkcontrolp.msky130_fd_pr__nfet_01v8[cgg])) * 1e15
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
let cmfb_top_v = cmfb_at[0]
let cmfb_bottom_v = cmfb_at[1]
let cmref_top_v = cmref_at[0]
let cmref_bottom_v = cmref_at[1]
let cm_error_top_mv = (cmfb_at[0] - cmref_at[0]) * 1e3
let cm_error_bottom_mv = (cmfb_at[1] - cmref_at[1]) * 1e3
if loop_open = 0
  echo margin_least_mv = $&least
  echo cmfb_top_v = $&cmfb_top_v
  echo cmref_top_v = $&cmref_top_v
  echo cm_error_top_mv = $&cm_error_top_mv
  echo cmfb_bottom_v = $&cmfb_bottom_v
  echo cmref_bottom_v = $&cmref_bottom_v
  echo cm_error_bottom_mv = $&cm_error_bottom_mv
  echo control_cgg_ff = $&control_cgg_ff
end
.endc
.end
