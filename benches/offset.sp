* offset  input offset voltage of the OTA
* ------------------------------------------------------------------
* offset.sp  OTA input offset with the output servoed to zero
* ------------------------------------------------------------------
* The servo drives the differential input until the differential output
* is zero. The offset is the input it needed, with its sign turned so
* that it reads as a source in series with inp.

Xdut inp inn outp outn cmfb ibias vdd 0 ota

* supplies and bias
Vdd   vdd  0 {vdd}
Vdd_b vddb 0 {vdd}
Ibias vddb ibias dc 1u

* input common mode at the middle of the sizing's V_X range, and servo
Vx     vx  0 dc 0.09
Bservo vid 0 V = 0.2 * tanh(500 * (0 - v(outp, outn)))
Einp   inp vx vid 0  0.5
Einn   inn vx vid 0 -0.5

* output common-mode loop
Vcmo  vcmo 0 dc 0.91
Bcm   cmfb 0 V = v(vdd) / 2 * (1 + tanh(1000 * ((v(outp) + v(outn)) / 2 - v(vcmo))))

.options reltol=1e-6 vntol=1e-9 abstol=1e-14

.control
op
let vos_mv = -v(vid) * 1e3
let vod_mv = (v(outp) - v(outn)) * 1e3
echo vos_mv = $&vos_mv
echo vod_mv = $&vod_mv
.endc
.end
