==========================================
Folded-cascode OTA of the CP integrator
==========================================

The OTA of the CP integrator is a fully differential folded cascode with a
PMOS input pair, as in A Low-Power Delta-Sigma Modulator Using a Charge-Pump
Integrator, Section VI.B (the charge-pump paper below). A PMOS tail feeds the
pair, whose drains fold into NMOS sinks. NMOS cascodes carry the folded
current up to the outputs, and PMOS cascodes over PMOS current sources load
them from vdd. Each sink is split into a long fixed part, whose gate is the
port ``cmref``, and a shorter controlled part, whose gate is the port
``cmfb``. The SC-CMFB drives ``cmfb`` in the integrator, and a testbench loop
drives it here. ``cmref`` is made inside the cell by a diode-connected
replica of both sink parts, so the common-mode loop settles with ``cmfb``
near ``cmref`` at every corner. The cell makes every bias voltage from the
1 µA that enters ``ibias``. No resistor, ideal source or controlled source
is part of the cell.

``icefloe netlist --sizing build/size/cp_integrator.json`` writes the
schematic ``build/netlist/ota.spice`` from the template
``icefloe/templates/ota.sp.j2``. Every width, length and finger count comes
from the sizing result, and the command refuses a result with a missing
device, a garbled or off-grid size, a size below the kit's minimum, a width
that is not its finger count times its finger width, or any kit but sky130.
``make layout`` draws the cell from the same result (Section 4), and
signoff holds the dc_gain and offset_sigma rows to its extracted netlist.

The sizes in Section 1 and the supply current of Section 3.2 are those of
the sizing of commit ab127d0 (``make size``), as the CP integrator sizing
report and ``build/size/cp_integrator.json`` hold them, and Section 4.5
gives the rows of ``signoff run --only drc,lvs,pex,spec`` on that commit,
which simulates the dc_gain and offset testbenches on the merged-finger
extraction of the redrawn cell. Sections 3.1 and 3.3 to 3.6 and the layout
of Section 4 keep the figures of the earlier sizing of commit ad7dbca, with
the replica at half the sink and vcmo at 0.76 V. Their schematic figures
come from ``signoff sim signoff/cp_integrator.toml BENCH --schematic``, one
bench at a time: dc_gain, offset with ``--samples 40``, ota_ac, and ota_op
once at each corner's own supply and once with ``--at vdd=1.62``. They were
taken on commit ad7dbca, and the dc_gain, offset and ota_ac runs repeated on
commit e68ec8a gave the same figures to the digits printed. signoff sim
prints the first figures of an ota_op corner and cuts the rest of its line.
The rest were read from the run log of each corner. Their extracted figures
are those of ``signoff run`` in ``make test`` on commit e68ec8a, on Magic's
extraction of the drawn cell.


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
     - differential output, inp rising drives outp up
   * - cmfb
     - in
     - gate of both controlled sink parts, driven by the common-mode loop
   * - cmref
     - out
     - gate and drain of the sink replica, the reference bias of the SC-CMFB
       and the gate of both fixed sink parts
   * - ibias
     - in
     - 1 µA reference current, sunk by a diode-connected nfet
   * - vdd, vss
     - supply
     - 1.8 V and ground

1.2 Devices
-----------

Each role is one kit device of the given finger count, and the roles of
count 2 are placed once a side. Table 2 lists them as sized (the CP
integrator sizing report, Section 4). The currents are the design currents
at tt, and the split of each sink between its parts is the one the tables
give at tt.

.. list-table:: Table 2. Devices (make size, commit ab127d0)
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
     - 96/1
     - 48
     - 16
     - vbp0
   * - pair
     - pfet
     - 2
     - 80/0.75
     - 20
     - 8
     - inp, inn (body at the tail node)
   * - sink
     - nfet
     - 2
     - 8/8
     - 2
     - 6.18
     - cmref
   * - sink_control
     - nfet
     - 2
     - 8/4
     - 2
     - 11.42
     - cmfb
   * - ncas
     - nfet
     - 2
     - 12/2
     - 3
     - 9.6
     - vbn2
   * - pcas
     - pfet
     - 2
     - 64/0.5
     - 16
     - 9.6
     - vbp2
   * - source
     - pfet
     - 2
     - 48/2
     - 48
     - 9.6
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
     - 11/1
     - 11
     - 1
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
     - 1/2
     - 1
     - 1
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
   * - replica_fixed
     - nfet
     - 1
     - 1/8
     - 1
     - 0.77
     - cmref (diode)
   * - replica_control
     - nfet
     - 1
     - 1/4
     - 1
     - 1.43
     - cmref (diode)
   * - replica_feed
     - pfet
     - 1
     - 11/2
     - 11
     - 2.2
     - vbp1

The cascode gates come from narrow diodes of one 1 µm finger. Each takes the
least multiple of the reference current that raises its gate by the drop it
must give, and then the shortest length. The pcas diode gives its 187 mV at
1 µA with L = 2 µm. The ncas diode needs 296 mV, which 1 and 2 µA do not give
even at L = 8 µm, so it runs at 3 µA.
vbn2 sets the folding nodes at VGS(ncas_diode) − VGS(ncas), and vbp2 sets the
source drains at vdd − VSG(pcas_diode) + VSG(pcas). The sizing predicts the
drain voltages from this structure, so the saturation margins of Section 3.4
are predicted and simulated on the same bias.

1.3 Common-mode reference
-------------------------

Each sink carries the source current and half the tail, 17.6 µA at the
design point. Its fixed part (8/8 µm) has its gate on ``cmref`` and its
controlled part (8/4 µm) has its gate on ``cmfb``. The replica holds one
finger of 1/8 µm and one of 1/4 µm, an eighth of each part's width at its
own length, with gates and drains tied to ``cmref``. Its feed is a pfet on
vbp1 of 11 fingers of the vbp1 diode's geometry, so it carries 2.2 µA, an
eighth of the sink's design current. The tail is an even multiple of the
reference current, and each top source takes the fewest fingers of the
vbp1 diode that carry 0.6 of the tail (48 fingers, 9.6 µA), so that the
feed, a whole number of those fingers, carries exactly the scaled sink
current.

The replica's scale is the sizing's choice (the CP integrator sizing report,
Section 6). Of the exact replicas of the sink, it takes the one of least feed
current that keeps both outputs in the output window with the whole
common-mode error's 3σ and holds the predicted DC gain at every corner. The
replica at half the sink, with fingers as wide as the sink's, fed 9 µA
(before this change) and held its share of the common-mode σ to 0.93 mV,
while the bias chains gave about 5 mV. The replica at an eighth feeds
2.2 µA. Its 1 µm fingers sit at another threshold than the sink's 4 µm
fingers, so the control-node error V(cmfb) − V(cmref) is −20 to −49 mV over
the corners, crossings and the tolerance box, and its share of the σ is
2.2 mV, 6.1 mV in all. The sizing reads the narrow fingers at their own
width in the tables, so the error is predicted. The SC-CMFB takes it to the
outputs with the plate gain 1 + C_T/Cr = 1.789 of the drawn cell, whose
top-plate wiring the sizing takes from the cell's extraction (the CP
integrator datasheet, Section 3.10). The outputs therefore settle 42 to
88 mV below vcmo at the five corners, and vcmo is 0.840 V, the lowest value at which the predicted
gain holds 66 dB at every corner with the outputs where the SC-CMFB settles
them. The low swing end then stays inside the NMOS cascode edge with 3σ.

With the output common mode at vcmo, the SC-CMFB refreshes its capacitors
between vcmo and ``cmref``, so the output common mode settles at
vcmo + V(cmfb) − V(cmref). The difference V(cmfb) − V(cmref) is therefore the
output common-mode error of the loop. It is zero when the sink carries what
the replica predicts, and it moves with the currents that the mirrors
actually deliver and with mismatch. Section 3.5 gives its prediction beside
simulation.


2. Testbenches
==============

The four decks in ``benches/`` drive the inputs at inp = V_X + vid/2 and
inn = V_X − vid/2 and feed both supplies from the corner's vdd, with ibias
from its own supply so that the supply current is the OTA's alone. A loop on
``cmfb`` holds the output common mode at vcmo = 0.840 V, and a servo sets vid
until the differential output reaches its target. In the integrator the
SC-CMFB settles the outputs below vcmo (Section 1.3), and the block_gain
testbench of the CP integrator datasheet takes the gain there. Both loops are bounded by
tanh, because an unbounded common-mode source let the first operating point
settle with cmfb at several hundred volts. V_X, vcmo, the swing, C_L and β
are the sizing result's, and a test holds the decks' values equal to it.

Every operating point of every deck is checked before a figure is printed.
The deck prints no figure, and one line that begins with "loop open", when
one of its points fails any of these checks:

* the output common mode misses vcmo by more than 1 mV,
* cmfb lies within 50 mV of a rail,
* the servo input reaches 90 % of its bound, or
* the differential output misses its target by more than 1 mV.

A missing figure fails the dc_gain and offset_sigma rows. ota_ac feeds only
the recorded rows ota_loop_ugf and ota_phase_margin, and ota_op feeds no row,
so ``signoff run`` does not fail on their missing figures. The pytest suite
checks that each committed deck prints every figure
(``test_committed_decks_print_every_figure``).

.. list-table:: Table 3. Testbenches
   :header-rows: 1
   :widths: 12 48 40

   * - Deck
     - Method
     - Figures
   * - dc_gain
     - V_X at 0.20 V and 0.00 V, the ends of the sizing's range, and the
       differential output at −0.3, 0 and +0.3 V (case C-4). The gain at each
       of the six points is the slope between two servo points 10 mV either
       side of the target, in one ngspice control loop. The supply current is
       taken at both V_X ends with the output at zero. An AC analysis at the
       top of V_X with the output at zero gives vod/vid at 1 Hz.
     - ``gain_db`` (least of six), the six gains, ``supply_ua`` (greater
       end), both ends, ``ac_gain_db``
   * - offset
     - V_X at 0.10 V, the middle of the range, output servoed to zero. The
       offset is the input that the servo needed, with its sign turned. The
       offset_sigma row runs it with 40 fixed-seed samples at each corner.
     - ``vos_mv``, and the servo's residual ``vod_mv``
   * - ota_ac
     - V_X at the top of the range, output at zero, each output loaded by the
       integration-phase load of the sizing at tt (C_L = 1.534 pF). An AC
       analysis gives the open-loop gain A = vod/vid, and the loop gain is
       β·A with the sizing's β at tt (0.710).
     - ``ugf_mhz`` of A, ``loop_ugf_mhz`` and ``phase_margin_deg`` of β·A
   * - ota_op
     - V_X at both ends of the range, output at each end of the ±0.3 V swing.
       Each device's figure is the least of its four VDS − Vdsat margins.
       Two more points at both V_X ends with the output at zero give
       V(cmfb), V(cmref) and their difference, and the gate capacitance of
       both controlled parts at the top of V_X. The probes name the
       schematic's instances, so this deck is run with
       ``signoff sim --schematic`` and no row uses it.
     - ``margin_INSTANCE_mv``, ``margin_least_mv``, ``cmfb_top_v``,
       ``cmref_top_v``, ``cm_error_top_mv`` and the same at the bottom,
       ``control_cgg_ff``


3. Figures
==========

3.1 Predictions beside simulation
---------------------------------

Table 4 sets the tool's predictions beside the figures that the testbenches
measured on the schematic and on the extracted cell. The predicted DC gain is the least of the same six
points, from the device tables at the drain voltages of the bias structure.
The predicted offset σ is Pelgrom's law over the pair, the sources and both
sink parts, each weighted by its gm relative to the pair.

.. list-table:: Table 4. DC gain and offset at the five corners, schematic (commit ad7dbca) and extracted (commit e68ec8a)
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Gain, predicted (dB)
     - Gain, schematic (dB)
     - Gain, extracted (dB)
     - σ(Vos), predicted (mV)
     - σ(Vos), schematic, 40 samples (mV)
     - σ(Vos), extracted, 40 samples (mV)
   * - tt
     - 72.0
     - 72.94
     - 72.93
     - 1.49
     - 1.62
     - 1.52
   * - ss_1v62_125c
     - 66.1
     - 66.78
     - 66.92
     - 1.48
     - 1.61
     - 1.52
   * - ff_1v98_m40c
     - 71.3
     - 72.92
     - 73.03
     - 1.48
     - 1.58
     - 1.49
   * - sf_1v62_m40c
     - 71.7
     - 72.20
     - 72.31
     - 1.46
     - 1.60
     - 1.51
   * - fs_1v98_125c
     - 66.9
     - 66.38
     - 66.03
     - 1.49
     - 1.60
     - 1.51

Every corner meets the 60 dB gain row and the 2 mV offset row on the
schematic. The least gain lies at an end of the swing at every corner. At
ss_1v62_125c and fs_1v98_125c it lies 5.3 and 5.8 dB below the gain at zero
output (72.06 and 72.19 dB), because the NMOS cascode of the lower output
keeps only 57 to 60 mV of margin there at 125 °C. The prediction lies 0.5 to
1.7 dB below the simulation at four corners and 0.5 dB above it at
fs_1v98_125c. The sizing raises vcmo until every predicted gain reaches
66 dB, which leaves 6 dB for that gap (Section 3.5).

The sampled σ lies 7 to 10 % above the prediction at every corner, which is
within the ±11 % that 40 samples carry. The 40 seeds are the same at every
corner, so the five sampled σ share their draws and are not five
independent estimates.

The extracted cell meets both rows at every corner. Its least gain is
66.03 dB at fs_1v98_125c, 6.03 dB above the row, and its greatest σ is
1.52 mV at ss_1v62_125c, 0.48 mV inside the row. The extracted gain lies
within 0.35 dB of the schematic's at every corner. The extracted σ lies 5 to
6 % below the schematic's. The extraction holds every finger as a device of
its own, so the same seeds draw a different set of device deviations, and
the two columns differ within the spread of 40 samples. Without mismatch the
extracted offset is 18 nV at tt and 4.1 µV at ss_1v62_125c
(``signoff sim signoff/cp_integrator.toml offset --samples 0`` on commit e68ec8a),
so the layout adds no systematic offset of note.

3.2 Supply current
------------------

The sizing predicts the DC current from vdd branch by branch at every
sign-off corner: the tail, both top sources, the replica's feed, the tail
and source diodes, the pcas diode and the ncas feed. Each branch is read from
the tables at its own operating point, with the reference current as each
nfet mirror delivers it at its drain voltage and each pfet mirror at its own
drain voltage, at both ends of V_X. The greatest corner is held to 51 µA,
85 % of the 60 µA row, because the simulated current ran 3 to 9 % above the
design point before this change and the extraction added 1.4 %. The sizing
refuses a design past it and names the corner.

The replica at half the sink fed 9 µA for 0.93 mV of common-mode σ, and the
pcas diode ran at 3 µA. The sizing now takes the replica of least feed that
fits the output window with the whole error's 3σ (Section 1.3), the least
multiple of the reference for each cascode diode, and top sources of 0.6 of
the tail in fingers of the vbp1 diode rather than in whole microamperes.
Table 5 sets the currents before and after the change side by side. Before
are the design point and the supply testbench of the CI run of commit
15603d6. After are the branch sum of the sizing and the supply testbench of
``signoff run --only spec`` on the sizing of this change, both at the V_X
end of the greater current, and the dc_gain testbench's supply on the
merged-finger extraction of the redrawn cell in the same run.

.. list-table:: Table 5. Supply current before and after the change (µA)
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Before, design point
     - Before, supply testbench
     - After, predicted
     - After, supply testbench
     - After, predicted / testbench
     - After, extracted
   * - tt
     - 53.0
     - 54.90
     - 45.08
     - 44.95
     - 1.003
     - 44.97
   * - ss_1v62_125c
     - 53.0
     - 55.26
     - 45.13
     - 45.28
     - 0.997
     - 45.04
   * - ff_1v98_m40c
     - 53.0
     - 55.27
     - 45.77
     - 45.24
     - 1.012
     - 45.63
   * - sf_1v62_m40c
     - 53.0
     - 51.24
     - 41.07
     - 41.91
     - 0.980
     - 40.94
   * - fs_1v98_125c
     - 53.0
     - 57.93
     - 48.30
     - 47.47
     - 1.017
     - 48.20

The design point fell from 53.0 to 43.4 µA: 6.8 µA from the replica's feed,
2 µA from the pcas diode and 0.8 µA from the top sources. The worst corner is
fs_1v98_125c before and after, where the nfet mirrors deliver about 11 % more
than the reference because they sit about 0.5 V higher in VDS than the
reference diode. The branch sum lies within 2.0 % of the supply testbench at
every corner, high at fs_1v98_125c and low at sf_1v62_m40c.
``test_supply_branch_sum_against_the_testbench`` holds it within 3 % at tt and
fs_1v98_125c in CI. The worst on the schematic, 47.47 µA, is 6.9 % below the
51 µA of the sizing and 20.9 % below the row. The extracted cell draws 1.5 %
more at fs_1v98_125c, 48.20 µA.

3.3 Cross-checks
----------------

Five figures of the testbenches are held against a second simulation or
the sizing by tests in ``tests/test_ota_benches.py``, each run on the
schematic at tt. Table 6 gives the figures of the runs of this page with the
bound that each test applies.

.. list-table:: Table 6. Cross-checks at tt
   :header-rows: 1
   :widths: 34 22 22 22

   * - Check
     - Simulated
     - Second figure
     - Bound
   * - DC gain of the servo against the AC gain at the same operating point
       (V_X 0.20 V, output at zero)
     - 73.814 dB
     - 73.815 dB
     - within 1 dB
   * - Offset σ of 40 samples against the Pelgrom prediction
     - 1.617 mV
     - 1.494 mV (ratio 1.08)
     - ratio 0.5 to 2
   * - Loop unity-gain frequency against β·gm/(2π·C_L) from the sizing
       (Section 3.6)
     - 10.29 MHz
     - 10.41 MHz
     - within 10 %
   * - V(cmfb) − V(cmref) at V_X 0.20 V and 0.00 V against the sizing's
       points
     - 1.23 mV, 1.81 mV
     - 0.70 mV, 1.27 mV
     - within 3 mV, V(cmref) within 20 mV
   * - Gate capacitance of both controlled parts against the sizing
     - 368.7 fF
     - 368.8 fF
     - within 10 %

3.4 Saturation
--------------

Table 7 gives the least VDS − Vdsat of each main role at 1.62 V, both ends
of V_X and both swing ends, as the sizing predicts it (``corner_margins_mv`` of
the sizing result, at each corner's process and temperature) and as the
ota_op testbench simulates it with ``--at vdd=1.62``. Both numbers are in mV,
predicted first.

.. list-table:: Table 7. Least saturation margin at 1.62 V (mV, predicted / simulated)
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Corner
     - tail
     - pair
     - sink
     - sink_control
     - ncas
     - pcas
     - source
   * - tt
     - 372 / 373
     - 596 / 597
     - 93 / 93
     - 101 / 99
     - 193 / 194
     - 443 / 448
     - 85 / 80
   * - ss_1v62_125c
     - 521 / 516
     - 307 / 321
     - 134 / 121
     - 149 / 132
     - 53 / 60
     - 368 / 381
     - 120 / 104
   * - ff_1v98_m40c
     - 273 / 277
     - 796 / 787
     - 63 / 72
     - 67 / 77
     - 294 / 289
     - 499 / 500
     - 58 / 61
   * - sf_1v62_m40c
     - 211 / 217
     - 848 / 838
     - 70 / 78
     - 75 / 82
     - 285 / 280
     - 492 / 494
     - 63 / 63
   * - fs_1v98_125c
     - 584 / 577
     - 260 / 275
     - 122 / 111
     - 136 / 122
     - 68 / 74
     - 376 / 388
     - 115 / 101

Every device is saturated in simulation where the sizing calls it saturated,
at every corner. The bias devices keep at least 260 mV in simulation, the
replica's two diodes at least 488 mV and its feed at least 713 mV. The
largest gap between prediction and simulation over all 25 instances is
17.4 mV (the controlled sink parts at ss_1v62_125c, where the prediction is
the higher). The test fails on a device in triode or on a gap of 25 mV or
more. The least margin of all is the NMOS cascode's at the low swing end at
ss_1v62_125c.

3.5 Common-mode path
--------------------

The sizing chose the common-mode path of Table 8 (the CP integrator sizing
report, Section 6). The method is described in the datasheet of the sizing,
Section 2.

.. list-table:: Table 8. Common-mode path as sized
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - output common mode vcmo
     - 0.760 V
   * - lowest vcmo of the output window
     - 0.720 V
   * - output window (NMOS to PMOS cascode edge)
     - 0.557 to 1.278 V
   * - predicted error, downward and upward, 3σ included
     - 7.84 mV and 8.97 mV
   * - residual of one cycle's switch charge at the end of Φ1
     - 0.039 mV
   * - σ of the error from mismatch, over every condition
     - 2.25 to 2.29 mV
   * - part of that σ from the replica
     - 0.93 mV
   * - fixed part, each side
     - 8/8 µm, 2 fingers, 6.32 µA at tt
   * - controlled part, each side
     - 8/4 µm, 2 fingers, 11.68 µA at tt
   * - replica
     - 4/8 µm and 4/4 µm, one finger each, half of a sink
   * - replica feed
     - 45/2 µm pfet on vbp1, 9 µA
   * - Cc and Cr, each side
     - 1 unit each (99.4 fF)
   * - ρ = Cc/(Cc + Cr)
     - 0.50
   * - settle-in cycles to 0.1 mV from 8.97 mV
     - 7
   * - SC-CMFB load on each output at tt (both plates and switch junctions)
     - 0.243 pF

Table 9 gives the four SC-CMFB switches, each a transmission gate of nfet
2 µm and pfet 4 µm fingers at L = 0.15 µm. Each is sized from its peak
on-resistance over its node's range at every corner and at ss, 1.62 V,
−40 °C, so that its time constant on Cr (at the high capacitor corner) stays
within 5 % of the 191.3 ns phase (9.57 ns). Two switches in series charge Cr
in 12.39 ns in Φ2 and 18.34 ns in Φ1, within a tenth of the phase
(19.13 ns).

.. list-table:: Table 9. SC-CMFB switches (make size, commit ad7dbca)
   :header-rows: 1
   :widths: 14 10 16 20 14 14 12

   * - Switch
     - Fingers
     - nfet / pfet W (µm)
     - Node range (V)
     - Peak (kΩ)
     - Peak at
     - τ on Cr (ns)
   * - output
     - 6
     - 12 / 24
     - 0.602 to 0.919
     - 83.0
     - ss, 1.62 V, −40 °C
     - 9.19
   * - vcmo
     - 1
     - 2 / 4
     - 0.760
     - 28.7
     - ss, 1.62 V, −40 °C
     - 3.18
   * - control
     - 6
     - 12 / 24
     - 0.559 to 0.958
     - 82.5
     - ss, 1.62 V, −40 °C
     - 9.15
   * - reference
     - 6
     - 12 / 24
     - 0.566 to 0.950
     - 83.2
     - ss, 1.62 V, −40 °C
     - 9.22

The SC-CMFB is not built yet, so the testbenches hold the output common mode
at vcmo with their ideal loop, and V(cmfb) − V(cmref) at the point that loop
finds is the error that the SC-CMFB would leave. Table 10 sets the sizing's
prediction beside the ota_op testbench at each corner's own supply, at both
V_X ends with the output at zero. The prediction is the point of the sizing
result (``common_mode.points``) at the same corner and V_X end.

.. list-table:: Table 10. Control voltage and output common-mode error (predicted / simulated)
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - V(cmref) (V)
     - V(cmfb) at V_X 0.20 V (V)
     - Error at V_X 0.20 V (mV)
     - V(cmfb) at V_X 0.00 V (V)
     - Error at V_X 0.00 V (mV)
     - Error 3σ, predicted (mV)
   * - tt
     - 0.7654 / 0.7651
     - 0.7661 / 0.7663
     - 0.70 / 1.23
     - 0.7667 / 0.7669
     - 1.27 / 1.81
     - 6.74
   * - ss_1v62_125c
     - 0.7601 / 0.7606
     - 0.7609 / 0.7614
     - 0.85 / 0.83
     - 0.7616 / 0.7621
     - 1.54 / 1.52
     - 6.82
   * - ff_1v98_m40c
     - 0.7690 / 0.7679
     - 0.7698 / 0.7700
     - 0.86 / 2.04
     - 0.7703 / 0.7704
     - 1.32 / 2.53
     - 6.81
   * - sf_1v62_m40c
     - 0.7477 / 0.7499
     - 0.7476 / 0.7520
     - −0.13 / 2.09
     - 0.7484 / 0.7528
     - 0.68 / 2.94
     - 6.79
   * - fs_1v98_125c
     - 0.7799 / 0.7775
     - 0.7815 / 0.7780
     - 1.59 / 0.58
     - 0.7820 / 0.7785
     - 2.10 / 1.08
     - 6.87

V(cmref) lies within 2.5 mV of its prediction at every corner. The simulated
error lies between 1.0 mV below (fs_1v98_125c) and 2.3 mV above
(sf_1v62_m40c) the prediction, well inside the predicted 3σ, and its largest
value, 2.94 mV, is far below the 8.97 mV upward span that the window keeps.
The error is larger at the bottom of V_X at every corner, by 0.5 to 0.9 mV,
because the tail current grows with its VSD there. The ota_op run with
``--at vdd=1.62`` puts the tt, ff and fs points at another supply than the
sizing's points, so it is not compared with them. It gives V(cmref) of
0.7606, 0.7592 and 0.7691 V and errors of 0.41 to 2.31 mV there, and the
same figures as Table 10 at ss_1v62_125c and sf_1v62_m40c, whose own supply
is 1.62 V. The sizing also predicts the error at ss, 1.62 V, −40 °C,
ff, 1.62 V, 125 °C and the four corners of the tolerance box (−1.11 to
+1.86 mV), which no testbench runs.

Table 11 gives the predicted capacitance of the control node and the time
constants of Φ1. The control node carries the gates of both controlled parts,
the top plates of Cc and Cr and the junctions of the control-side switches.
The gate capacitance is simulated by ota_op at the top of V_X with the output
at zero. The sense divider is the share of the node that the sensing
capacitors hold. The time constants are recorded and not bounded.

.. list-table:: Table 11. Control node and time constants of Φ1
   :header-rows: 1
   :widths: 18 14 20 14 17 17

   * - Corner
     - Control node, predicted (pF)
     - Controlled gates, predicted / simulated (fF)
     - Sense divider
     - Common-mode τ (ns)
     - Differential τ (ns)
   * - tt
     - 0.406
     - 368.8 / 368.7
     - 0.495
     - 30.0
     - 15.3
   * - ss_1v62_125c
     - 0.414
     - 371.9 / 357.0
     - 0.517
     - 38.7
     - 19.8
   * - ff_1v98_m40c
     - 0.403
     - 371.0 / 383.2
     - 0.468
     - 24.5
     - 11.8
   * - sf_1v62_m40c
     - 0.409
     - 371.2 / 382.5
     - 0.520
     - 25.6
     - 13.0
   * - fs_1v98_125c
     - 0.408
     - 371.3 / 357.8
     - 0.464
     - 37.0
     - 17.3

The choice of the split held the sense divider at 0.5 or more at tt,
counting the gates and the top plates alone. The control-side switches,
sized afterwards, add their junctions and bring it to 0.495 at tt. The
simulated gate capacitance lies within 0.1 % of the prediction at tt and
within 4 % at the other corners. The first OTA, with whole 20/8 µm sinks on
``cmfb``, put 1.8 to 1.9 pF on the control node (Design review of the
architecture, Section 3). The split brings that to about 0.41 pF, and the
common-mode time constant to at most 38.7 ns, which leaves 0.7 % of a
common-mode kick at the end of the phase.

3.6 Loop bandwidth
------------------

Table 12 gives the unity-gain frequency of the loop gain β·A and its phase
margin under the integration-phase load, from the ota_ac testbench (rows
ota_loop_ugf and ota_phase_margin, recorded without a bound). The hand value
is β·gm/(2π·C_L), with gm of one pair device from the sizing's gm/ID at the
corner and half the 16 µA tail. The testbench keeps the load and β of tt at
every corner, so the hand value does too.

.. list-table:: Table 12. Loop bandwidth and phase margin, schematic (commit ad7dbca) and extracted (commit e68ec8a)
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - gm of the pair (µS)
     - β·gm/(2π·C_L) (MHz)
     - Loop unity gain, schematic (MHz)
     - Phase margin, schematic (°)
     - Loop unity gain, extracted (MHz)
     - Phase margin, extracted (°)
   * - tt
     - 139.5
     - 10.41
     - 10.29
     - 84.3
     - 9.85
     - 79.8
   * - ss_1v62_125c
     - 113.8
     - 8.48
     - 8.54
     - 84.8
     - 8.10
     - 80.2
   * - ff_1v98_m40c
     - 172.1
     - 12.84
     - 12.96
     - 83.4
     - 12.53
     - 78.6
   * - sf_1v62_m40c
     - 176.6
     - 13.17
     - 11.93
     - 83.5
     - 11.10
     - 79.0
   * - fs_1v98_125c
     - 114.8
     - 8.56
     - 8.99
     - 84.7
     - 8.75
     - 80.0

Table 12 was made with the load of the sizing of those commits, C_L =
1.513 pF and β = 0.709. The sizing now counts the next stage's larger load
switches in C_L (1.534 pF, β = 0.710 at tt), so the testbench runs 1.4 %
more load and about 1.4 % less loop bandwidth. The table was not rerun.

The schematic's loop bandwidth lies within 10 % of the hand value at every
corner, 9.4 % below it at sf_1v62_m40c, and
``test_loop_bandwidth_against_hand_at_tt`` holds it there at tt. The gm that
the sizing's settling prediction rests on is therefore the gm of the
schematic. With 83 to 85° of phase margin the loop settles as the single
pole that the settling prediction assumes. The phase margin leaves out the
switch pole, which the settling prediction adds on its own.

The extracted cell loses 3 to 7 % of loop bandwidth (9.85 MHz at tt, 4.3 %
below the schematic) and 4.5 to 4.8° of phase margin to its wiring, which
loads the outputs and the folding nodes. Its 78.6 to 80.2° of margin still
leave a single dominant pole.


4. Layout
=========

4.1 Floorplan
-------------

``make layout`` draws the OTA with ``python -m layout`` from the sizing
result that the schematic is written from, so the two hold the same devices.
The cell is a stack of 20 rows of fingers, each over its own body tap, between
two channels of vertical met3 trunks. Every source and drain column runs down
on met1 to a horizontal met2 track of its net, and every gate strap up to a
gate track. Each track is carried on met2 to its net's trunk, the left half
of the signal path (inp, foldn, srcn, outn) to the left channel and the
right half to the right channel, at the same distance from the rows. The
vdd strap lies left of the left channel and the vss strap right of the
right one, and the rail of each row runs out to its strap on met1.

Figure 1 shows the floorplan, drawn from ``build/gds/ota.gds`` by
``python -m layout.picture`` on commit e68ec8a. The cell measures
63.440 × 87.915 µm, 5577.3 µm² (``ota.area_um2`` of ``signoff run`` on the
same commit).

.. figure:: figures/ota_floorplan.png
   :width: 90 %

   Figure 1. OTA floorplan (python -m layout.picture, commit e68ec8a)

Table 13 lists the rows from the bottom up. Each island of fingers has a
shorted dummy at both ends except the two diodes of one finger, which sit
between the islands of their rows. Devices in one island share its dummies.

.. list-table:: Table 13. Rows of the OTA layout, bottom up
   :header-rows: 1
   :widths: 16 12 44 28

   * - Row
     - Body
     - Devices, arrangement
     - Finger W × L (µm)
   * - bias0, bias1
     - vss
     - XREF, XMIRRORTAIL, XMIRRORSOURCE and XMIRRORPCAS interdigitated over two rows, 66 fingers
     - 1 × 1
   * - replica
     - vss
     - XREPLICAFIXED, XREPLICACONTROL, XNCASDIODE, one finger each
     - 4 × 8, 4 × 4, 1 × 8
   * - sink
     - vss
     - XSINKN and XSINKP, N P P N
     - 4 × 8
   * - control
     - vss
     - XSINKCONTROLN and XSINKCONTROLP, N P P N
     - 4 × 4
   * - cascode
     - vss
     - XNCASN left, XNCASP right, three fingers each
     - 4 × 2
   * - pair0, pair1
     - tail
     - XPAIRN (A) and XPAIRP (B) as a cross-quad, ten fingers a side in each row, A B B A A B … in pair0 and the mirror order in pair1
     - 4 × 0.75
   * - tail0, tail1
     - vdd
     - XTAIL and XTAILDIODE interdigitated, 51 fingers
     - 2 × 1
   * - pcas
     - vdd
     - XPCASN left, XPCASDIODE, XPCASP right, 17 fingers each side
     - 4 × 0.5, 1 × 0.75
   * - source0 to source8
     - vdd
     - XSOURCEN and XSOURCEP with XREPLICAFEED, XNCASFEED and XSOURCEDIODE interdigitated over nine rows, 165 fingers
     - 1 × 2

The input pair sits in its own nwell on the tail net, between the nwell of
the PMOS rows above and the NMOS rows below. ``python -m layout.checks.centroid``
finds the pair's fingers by their gate nets and reads the centroid of each
side at 32.120, 39.790 µm for inp and for inn, equal to the 5 nm grid, with
a dummy at both ends of both rows. ``tests/test_ota_layout.py`` holds the
drawn cell to that, and ``tests/test_centroid.py`` fails the check on small
layouts that it draws with the order broken or a dummy left out.

4.2 Wiring of the two halves
----------------------------

Where the two halves of a pair lie in separate islands of one row (the
cascode and pcas rows), they share one met2 track that is cut in the middle,
each half running out from its own end. Where the halves are interdigitated,
they take two tracks, and rows alternate the order of the two. The two pair
rows give inp the lower gate track in pair0 and inn the lower one in pair1.

Table 14 gives the wiring capacitance of each net, the sum of every
extracted capacitance that names it, from ``make wiring`` on commit e68ec8a
(Magic's extraction by ``signoff extract``, read by ``python -m
layout.wiring``). The sum over all nets, each capacitance counted once, is
1316.6 fF, which is the ``ota.wiring_fF`` of ``signoff run``.

.. list-table:: Table 14. Wiring capacitance of the two halves, extracted (commit e68ec8a)
   :header-rows: 1
   :widths: 25 25 25 25

   * - Pair
     - Left half (fF)
     - Right half (fF)
     - Difference (%)
   * - outn, outp
     - 26.77
     - 25.68
     - 4.1
   * - inp, inn
     - 37.53
     - 37.97
     - 1.2
   * - foldn, foldp
     - 76.05
     - 67.91
     - 10.7
   * - srcn, srcp
     - 150.11
     - 147.85
     - 1.5

The outputs and the inputs meet the 5 % that ``make wiring`` holds them to,
the outputs with 0.9 points to spare. The folding nodes differ by 10.7 %.
They are not held to a bound. Their extra 8 fF on foldn is mostly coupling
to cmref and vss, which the sink and control rows give foldn and foldp in
unequal shares. The fold nodes set the non-dominant pole, which the ota_ac
figures of Table 12 include.

4.3 Sign-off of the cell
------------------------

``signoff run`` on commit e68ec8a finds no violation in the OTA on KLayout's
and Magic's SKY130 decks, and its LVS matches 25 devices and 9 ports with
their sizes. The extraction holds 420 devices, 46 of them shorted dummies, and
1316.6 fF of wiring capacitance without resistors.

4.4 Merged-finger extraction
----------------------------

Magic's extraction keeps every finger as an instance of its own, 420 in
all, and a clocked simulation costs in proportion to the instance count. The
rows of the OTA are therefore signed off on its merged-finger extraction,
``build/extracted/ota_merged.spice``, which ``make extracted`` writes with
``python -m layout.merge`` from Magic's netlist and which the OTA's
``extracted`` setting names. The merger writes one instance for each set of
parallel fingers with the same model, size, gate, bulk and drain-source
pair. The instance keeps the finger's own width and length and carries the
kit's multipliers, ``m`` for the current and ``mult`` for the mismatch term,
both set to the finger count. Its areas and perimeters are the mean over the
set, with those of a finger drawn the other way round swapped onto the right
net, so that the whole junction stays on each net. The 46 shorted dummies and
all 116 capacitors are kept as Magic gives them, so the merged OTA holds 71
instances. signoff checks that the merged netlist matches the schematic (25
devices and 9 ports) and holds at least half of Magic's capacitance. It holds
all of it, 1316.6 fF.

The first form of the merger wrote the schematic's form, the summed width
with nf. The kit scales each corner's shift of VT with the instance's w (a
factor 0.028·7/w + 0.972 for pfet_01v8), so that form took the shift of one
wide device, where Magic's netlist takes it finger by finger. At fs_1v98_125c
it drew 57.944 µA against 58.780 µA for Magic's netlist, 1.4 % less, and at
sf_1v62_m40c 2.3 % more (``signoff sim`` of dc_gain at every corner, outside
CI). The multiplied form gives Magic's figures at every corner to the digits
printed. The schematic, which carries total W with nf, keeps that difference
against the layout.

Table 15 sets the merged extraction beside Magic's, from ``signoff sim`` of
the dc_gain testbench at every corner and of the offset testbench with 40
samples at tt on the netlists of commit 6f76206. The Magic column comes from
a copy of the configuration without the ``extracted`` setting, as
``tests/test_merged_ota.py`` runs it. The times are the wall times of each
``signoff sim`` at tt on eight cores.

.. list-table:: Table 15. Merged-finger and Magic's extraction (commit 6f76206)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Merged
     - Magic's
     - Difference
   * - Instances
     - 71
     - 420
     -
   * - DC gain at tt, ss, ff, sf, fs (dB)
     - 72.933, 66.921, 73.032, 72.305, 66.032
     - the same
     - below 0.001 dB
   * - DC supply at tt, ss, ff, sf, fs (µA)
     - 54.911, 54.949, 55.761, 50.119, 58.780
     - the same
     - below 0.001 µA
   * - σ(Vos) at tt, 40 samples (mV)
     - 1.483
     - 1.522
     - −2.6 %
   * - dc_gain run at tt (s)
     - 5.8
     - 20.2
     -
   * - offset run at tt, 40 samples (s)
     - 5.5
     - 14.0
     -

``test_gain_and_supply_against_magic`` holds the gain within 0.1 dB and the
supply within 0.5 % at tt and at fs_1v98_125c. The σ misses the 2 % of
``test_offset_sigma_against_magic``, a strict xfail and a listed miss. The
kit's mismatch term scales with 1/√(w·l·mult), so a merged instance and its
fingers in parallel have the same σ of VT, but the fixed seeds draw one
deviation for each of 71 instances in one netlist and for each of 420 in the
other. Two sets of 40 samples then differ by their sampling spread, which
for a σ taken from 40 samples is about ±11 %.

4.5 Redrawn cell
----------------

``make layout`` redraws the cell from the sizing of commit ab127d0, with
the replica of 1/8 and 1/4 µm, top sources of 48 fingers, pcas cascodes of
16 fingers and the pcas diode at L = 2 µm. It passes signoff's drc, lvs and
pex, and its area is 5150.1 µm² against 5577.3 µm² before. The input pair
keeps its common-centroid row. Table 16 gives the OTA's rows on the
merged-finger extraction at the five corners, from
``signoff run --only drc,lvs,pex,spec`` on commit ab127d0, beside the
sizing's predictions.

.. list-table:: Table 16. Rows of the redrawn cell, merged-finger extraction (commit ab127d0)
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - DC gain, predicted (dB)
     - DC gain, least of six (dB)
     - Offset σ, predicted (mV)
     - Offset σ, 40 samples (mV)
     - Supply at the greater V_X end (µA)
   * - tt
     - 73.6
     - 74.18
     - 1.48
     - 1.542
     - 44.97
   * - ss_1v62_125c
     - 70.1
     - 70.57
     - 1.47
     - 1.543
     - 45.04
   * - ff_1v98_m40c
     - 72.3
     - 73.95
     - 1.47
     - 1.511
     - 45.63
   * - sf_1v62_m40c
     - 72.1
     - 72.25
     - 1.45
     - 1.530
     - 40.94
   * - fs_1v98_125c
     - 70.6
     - 70.37
     - 1.48
     - 1.530
     - 48.20

The least gain is 70.37 dB at fs_1v98_125c, 10.4 dB above the row and
4.3 dB more than the earlier sizing's 66.03 dB. The sizing's prediction at
that corner rose from 66.9 to 70.6 dB with vcmo, from 0.76 to 0.80 V. The
greatest offset σ is
1.543 mV at ss_1v62_125c, 0.46 mV inside the row.

The current sizing keeps this cell and puts vcmo at 0.840 V (Section 1.3).
With its testbenches at 0.840 V the least gain of six is 74.45, 72.21, 74.07,
72.25 and 72.47 dB at tt, ss_1v62_125c, ff_1v98_m40c, sf_1v62_m40c and
fs_1v98_125c against predictions of 73.9, 71.8, 72.4, 72.1 and 72.2 dB, and
the offset σ is that of Table 16 to the digits given, from ``signoff run``
in ``make test`` on commit cc1d4be. The gain where the block's SC-CMFB puts
the outputs, 42 to 88 mV below vcmo, is the row dc_gain_in_block of the CP
integrator datasheet, Section 3.10, 66.57 dB at least.

5. Not run and limits
=====================

* The extraction holds wiring capacitance only, without wire resistance.
  The ota_op testbench runs on the schematic only, so the saturation margins
  of Section 3.4 are not taken on the extracted cell.
* The SC-CMFB is sized but not built, and no integrator exists yet. The loop
  on ``cmfb`` in every testbench is an ideal bench element, so the SC-CMFB's
  own error, its switch charge and its loading of the outputs are not part of
  these figures. The cm_step testbench, the settle-in of 7 cycles and the
  common-mode and differential time constants are not simulated.
* The supply row of 60 µA is measured by the integrator's clocked supply
  testbench, which is not built yet.
* The testbenches run at the five corners at their nominal thresholds. The
  crossings (ss at 1.62 V and −40 °C, ff at 1.62 V and 125 °C) and the
  tolerance box enter only the sizing's prediction of the output common-mode
  error and of the saturation margins. The third crossing, passives against
  transistors, moves no DC error and is not evaluated separately.
* The offset testbench runs at one operating point, the middle of V_X. The
  offset at the ends of V_X is not simulated.
* The loop bandwidth is taken with a grounded capacitor for the
  integration-phase load and a fixed β. The switched network, the slew rate
  and the settling itself are measured by the integrator's settling
  testbench.
