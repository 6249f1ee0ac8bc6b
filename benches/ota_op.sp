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
Vx     vx   0 dc 0.19
Vtgt   tgt  0 dc 0.3
Bservo vid  0 V = 0.2 * tanh(50 * (v(tgt) - v(outp, outn)))
Einp   inp  vx vid 0  0.5
Einn   inn  vx vid 0 -0.5

* output common-mode loop
Vcmo  vcmo 0 dc 0.91
Bcm   cmfb 0 V = v(vdd) / 2 * (1 + tanh(1000 * ((v(outp) + v(outn)) / 2 - v(vcmo))))

.control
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
  echo margin_{$name}_mv = $&margin
end
echo margin_least_mv = $&least
.endc
.end
