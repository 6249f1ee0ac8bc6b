==========================================
Folded-cascode OTA of the CP integrator
==========================================

The OTA of the CP integrator is a fully differential folded cascode with a
PMOS input pair, as in A Low-Power Delta-Sigma Modulator Using a Charge-Pump
Integrator, Section VI.B (the charge-pump paper below). A PMOS tail feeds the
pair, whose drains fold into NMOS sinks. NMOS cascodes carry the folded
current up to the outputs, and PMOS cascodes over PMOS current sources load
them from vdd. The gates of both sinks are the port ``cmfb``, which the
SC-CMFB drives in the integrator and a testbench loop drives here. The cell
makes every bias voltage from the 1 µA that enters ``ibias``. No resistor,
ideal source or controlled source is part of the cell.

``icefloe netlist --sizing build/size/cp_integrator.json`` writes the
schematic ``build/netlist/ota.spice`` from the template
``icefloe/templates/ota.sp.j2``. Every width, length and finger count comes
from the sizing result, and the command refuses a result with a missing
device, a garbled or off-grid size, a size below the kit's minimum, a width
that is not its finger count times its finger width, or any kit but sky130.
The layout is not drawn yet, so every figure on this page is taken on the
schematic.

The sizes and predictions below come from ``make size`` on commit c8a1b55.
The signoff figures come from ``signoff run signoff/cp_integrator.toml`` on
the same commit, which simulates the schematic (the items dc_gain/schematic
and offset_sigma/schematic, and the recorded rows ota_supply_dc,
ota_loop_ugf and ota_phase_margin). The saturation margins come from
``signoff sim signoff/cp_integrator.toml ota_op --schematic --at vdd=1.62``
on that commit.


1. Circuit
==========

1.1 Ports
---------

The cell has the ports below, in the order of its subcircuit line.

.. list-table:: Table 1. Ports
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Description
   * - inp, inn
     - in
     - differential input, common mode V_X
   * - outp, outn
     - out
     - differential output; inp rising drives outp up
   * - cmfb
     - in
     - gate of both NMOS sinks, driven by the common-mode loop
   * - ibias
     - in
     - 1 µA reference current, sunk by a diode-connected nfet
   * - vdd, vss
     - supply
     - 1.8 V and ground

1.2 Devices
-----------

Each role is one kit device of the given finger count, and the roles of
count 2 are placed once a side. Table 2 lists them as sized.

.. list-table:: Table 2. Devices (make size, commit c8a1b55)
   :header-rows: 1
   :widths: 18 8 8 14 10 10 32

   * - Role
     - Type
     - Count
     - W/L (µm)
     - Fingers
     - I (µA)
     - Gate
   * - tail
     - pfet
     - 1
     - 90/1
     - 45
     - 15
     - vbp0
   * - pair
     - pfet
     - 2
     - 80/0.75
     - 20
     - 7.5
     - inp, inn (body at the tail node)
   * - sink
     - nfet
     - 2
     - 20/8
     - 5
     - 16.5
     - cmfb
   * - ncas
     - nfet
     - 2
     - 12/2
     - 3
     - 9
     - vbn2
   * - pcas
     - pfet
     - 2
     - 60/0.5
     - 15
     - 9
     - vbp2
   * - source
     - pfet
     - 2
     - 45/2
     - 45
     - 9
     - vbp1
   * - ref
     - nfet
     - 1
     - 11/1
     - 11
     - 1
     - ibias (diode)
   * - mirror_tail, mirror_source
     - nfet
     - 1 each
     - 11/1
     - 11
     - 1
     - ibias
   * - mirror_pcas
     - nfet
     - 1
     - 33/1
     - 33
     - 3
     - ibias
   * - tail_diode
     - pfet
     - 1
     - 6/1
     - 3
     - 1
     - vbp0 (diode)
   * - source_diode
     - pfet
     - 1
     - 5/2
     - 5
     - 1
     - vbp1 (diode)
   * - pcas_diode
     - pfet
     - 1
     - 1/0.75
     - 1
     - 3
     - vbp2 (diode)
   * - ncas_feed
     - pfet
     - 1
     - 15/2
     - 15
     - 3
     - vbp1
   * - ncas_diode
     - nfet
     - 1
     - 1/8
     - 1
     - 3
     - vbn2 (diode)

The cascode gates come from narrow diodes at three times the branch current.
vbn2 sets the folding nodes at VGS(ncas_diode) − VGS(ncas), and vbp2 sets the
source drains at vdd − VSG(pcas_diode) + VSG(pcas). The sizing predicts the
drain voltages from this structure, so the saturation margins of Section 3.3
are predicted and simulated on the same bias.


2. Testbenches
==============

The four decks in ``benches/`` drive the inputs at inp = V_X + vid/2 and
inn = V_X − vid/2 and feed both supplies from the corner's vdd, with ibias
from its own supply so that the supply current is the OTA's alone. A loop on
``cmfb`` holds the output common mode at vcmo = 0.91 V within 0.3 mV, and a
servo sets vid until the differential output reaches its target. Both loops
are bounded by tanh, because an unbounded common-mode source let the first
operating point settle with cmfb at several hundred volts. V_X, vcmo and the
swing are the sizing result's, and a test holds the decks' values equal to it.

.. list-table:: Table 3. Testbenches
   :header-rows: 1
   :widths: 12 48 40

   * - Deck
     - Method
     - Figures
   * - dc_gain
     - V_X at 0.19 V and −0.01 V, the ends of the sizing's range, and the
       differential output at −0.3, 0 and +0.3 V (case C-4). The gain at each
       of the six points is the slope between two servo points 10 mV either
       side of the target, in one ngspice control loop. The supply current is
       taken at both V_X ends with the output at zero. An AC analysis at the
       top of V_X with the output at zero gives vod/vid at 1 Hz.
     - ``gain_db`` (least of six), the six gains, ``supply_ua`` (greater
       end), both ends, ``ac_gain_db``
   * - offset
     - V_X at 0.09 V, the middle of the range, output servoed to zero. The
       offset is the input that the servo needed, with its sign turned. The
       offset_sigma row runs it with 40 fixed-seed samples at each corner.
     - ``vos_mv``, and the servo's residual ``vod_mv``
   * - ota_ac
     - V_X at the top of the range, output at zero, each output loaded by the
       integration-phase load of the sizing at tt (C_L = 1.409 pF). An AC
       analysis gives the open-loop gain A = vod/vid, and the loop gain is
       β·A with the sizing's β at tt (0.706).
     - ``ugf_mhz`` of A, ``loop_ugf_mhz`` and ``phase_margin_deg`` of β·A
   * - ota_op
     - V_X at both ends of the range, output at each end of the ±0.3 V swing.
       Each device's figure is the least of its four VDS − Vdsat margins.
       The probes name the schematic's instances, so this deck is run with
       ``signoff sim --schematic`` and no row uses it.
     - ``margin_INSTANCE_mv``, ``margin_least_mv``


3. Figures
==========

3.1 Predictions beside signoff
------------------------------

Table 4 sets the tool's predictions beside the figures that signoff measured
on the schematic. The predicted DC gain is the least of the same six points,
from the device tables at the drain voltages of the bias structure. The
predicted offset σ is Pelgrom's law over every device, each weighted by its
gm relative to the pair. The predicted supply current is the sum of the
design currents of the tail, both sources and the four pfet bias branches.

.. list-table:: Table 4. OTA figures at the five corners, schematic
   :header-rows: 1
   :widths: 20 10 10 10 10 10 15 15

   * - Corner
     - Gain, predicted (dB)
     - Gain, signoff (dB)
     - σ(Vos), predicted (mV)
     - σ(Vos), 40 samples (mV)
     - Supply, predicted (µA)
     - Supply at V_X 0.19 V (µA)
     - Supply at V_X −0.01 V (µA)
   * - tt
     - 73.5
     - 74.6
     - 1.40
     - 1.54
     - 41.0
     - 42.29
     - 42.40
   * - ss_1v62_125c
     - 72.3
     - 73.4
     - 1.39
     - 1.54
     - 41.0
     - 42.59
     - 42.70
   * - ff_1v98_m40c
     - 72.8
     - 74.1
     - 1.39
     - 1.51
     - 41.0
     - 42.56
     - 42.67
   * - sf_1v62_m40c
     - 72.7
     - 73.0
     - 1.37
     - 1.53
     - 41.0
     - 39.31
     - 39.49
   * - fs_1v98_125c
     - 72.9
     - 74.2
     - 1.40
     - 1.53
     - 41.0
     - 44.74
     - 44.82

Every corner meets the 60 dB gain row and the 2 mV offset row on the
schematic. The least gain lies at an end of the swing at every corner, 0.1 to
1.5 dB below the gain at zero output. The predicted gain is 0.3 to 1.3 dB
below the simulated one. The supply current exceeds the design sum by up to
9 % (fs_1v98_125c) and falls below it at sf_1v62_m40c. The mirrors sit at a
larger VDS than the reference diode, and the prediction leaves that out. The 60 µA limit of the
integrator's supply row is measured on its own clocked testbench later.

The 40 seeds are the same at every corner, so the five sampled σ share their
draws and differ by only 2 %. They are not five independent estimates.

3.2 Cross-checks
----------------

Three figures that signoff reports are checked by a second simulation or a
hand calculation in ``tests/test_ota_benches.py``, each run on the schematic.

.. list-table:: Table 5. Cross-checks at tt
   :header-rows: 1
   :widths: 30 25 25 20

   * - Check
     - First figure
     - Second figure
     - Bound
   * - DC gain of the servo against the AC gain at the same operating point
       (V_X 0.19 V, output at zero)
     - 74.976 dB
     - 74.976 dB
     - within 1 dB
   * - Offset σ of 40 samples against the Pelgrom prediction
     - 1.542 mV
     - 1.399 mV (ratio 1.10)
     - ratio 0.5 to 2
   * - Loop unity-gain frequency against β·gm/(2π·C_L) from the sizing
       (Section 3.4)
     - 10.36 MHz
     - 10.45 MHz
     - within 10 %

The sampled σ lies 10 % above the prediction, which is within the ±11 % that
40 samples carry. The same ratio holds at the other corners (1.09 to 1.11).

3.3 Saturation
--------------

Table 6 gives the least VDS − Vdsat of each main role at 1.62 V, both ends
of V_X and both swing ends, as the sizing predicts it (``corner_margins_mv`` of
the sizing result, at each corner's process and temperature) and as the
ota_op testbench simulates it. Both numbers are in mV, predicted first.

.. list-table:: Table 6. Least saturation margin at 1.62 V (mV, predicted / simulated)
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - tail
     - pair
     - sink
     - ncas
     - pcas
     - source
   * - tt
     - 386 / 386
     - 578 / 577
     - 95 / 95
     - 342 / 343
     - 293 / 300
     - 84 / 78
   * - ss_1v62_125c
     - 536 / 531
     - 287 / 300
     - 136 / 122
     - 201 / 209
     - 219 / 233
     - 118 / 101
   * - ff_1v98_m40c
     - 286 / 289
     - 779 / 770
     - 64 / 75
     - 443 / 438
     - 350 / 351
     - 58 / 59
   * - sf_1v62_m40c
     - 224 / 230
     - 831 / 820
     - 72 / 80
     - 434 / 429
     - 343 / 345
     - 62 / 61
   * - fs_1v98_125c
     - 599 / 592
     - 239 / 254
     - 124 / 112
     - 216 / 223
     - 227 / 240
     - 114 / 99

Every device is saturated in simulation where the sizing calls it saturated,
at every corner, and the bias devices keep at least 260 mV in simulation. The
largest gap between prediction and simulation over all 20 instances is 17 mV
(the sources at ss_1v62_125c, where the prediction is the higher). The test fails on a device in triode or on a gap
of 25 mV or more. The pair has its least margin at the bottom of V_X and the
tail at the top.


3.4 Loop bandwidth
------------------

Table 7 gives the unity-gain frequency of the loop gain β·A and its phase
margin under the integration-phase load, from the ota_ac testbench (rows
ota_loop_ugf and ota_phase_margin, recorded without a bound). The hand value
is β·gm/(2π·C_L), with gm of one pair device from the sizing's gm/ID at the
corner and half the 15 µA tail. The testbench keeps the load and β of tt at
every corner, so the hand value does too.

.. list-table:: Table 7. Loop bandwidth and phase margin, schematic
   :header-rows: 1
   :widths: 25 20 20 20 15

   * - Corner
     - gm of the pair (µS)
     - β·gm/(2π·C_L) (MHz)
     - Loop unity gain, simulated (MHz)
     - Phase margin (°)
   * - tt
     - 131.0
     - 10.45
     - 10.36
     - 83.4
   * - ss_1v62_125c
     - 107.7
     - 8.58
     - 8.63
     - 84.1
   * - ff_1v98_m40c
     - 163.3
     - 13.02
     - 13.06
     - 82.1
   * - sf_1v62_m40c
     - 165.7
     - 13.21
     - 12.02
     - 82.3
   * - fs_1v98_125c
     - 107.6
     - 8.58
     - 9.08
     - 84.0

The simulated loop bandwidth lies within 10 % of the hand value at every
corner, and ``test_loop_bandwidth_against_hand_at_tt`` holds it there at tt,
so the gm that the sizing's settling prediction rests on is the gm of the
drawn schematic. With 82 to 84° of phase margin the loop settles as the
single pole that the settling prediction assumes. The phase margin leaves out
the switch pole, which the settling prediction adds on its own.


4. Not run and limits
=====================

* Every figure here is taken on the schematic. The extracted cell waits for
  the layout, and its rows stand in ``signoff/pending``.
* The ota_op testbench runs at the nominal threshold of each corner. The
  tolerance box, which moves VT and VGS − VT, is the sizing's own check and is
  not simulated.
* The offset testbench runs at one operating point, the middle of V_X. The
  offset at the ends of V_X is not simulated.
* The loop bandwidth is taken with a grounded capacitor for the
  integration-phase load and a fixed β. The switched network, the slew rate
  and the settling itself are measured by the integrator's settling
  testbench.
* The cmfb loop of the testbenches is a bench element, so the SC-CMFB's own
  error and its loading of the outputs are not part of these figures.
