=============================================
Fully differential CP integrator, schematic
=============================================

The integrator is the charge-pump integrator of A Low-Power Delta-Sigma
Modulator Using a Charge-Pump Integrator, Section II and Fig. 1(b) (the
charge-pump paper below), drawn fully differential. On each side two
sampling capacitors Cs1 and Cs2 of Cs/2 sample the input in Φ2 and are
switched in series between the reference pin and the virtual ground in Φ1,
so that the charge Cs·(vin − Vref)/2 moves into the integrating capacitor
Ci = Cs/(2k) with k = 0.5. The OTA is the folded cascode of the OTA
datasheet, and the SC-CMFB is its own cell ``cmfb``. Every capacitor is a
count of ``mim_unit`` instances and every switch a count of ``tgate``
instances, so the block holds no ideal element, resistor or typed size.

``icefloe netlist --sizing build/size/cp_integrator.json`` writes
``build/netlist/cap_array.spice``, ``cmfb.spice`` and ``cp_integrator.spice``
from the templates in ``icefloe/templates``. The command refuses a sizing
result with a missing capacitor count, a garbled switch size or any kit but
sky130, and names the key. The block is not drawn yet, so every figure on
this page is taken on the schematic of the block and of every cell in it,
the OTA included.

The unit counts and sizes below are those of the sizing of commit 3fb8f3a
(``make size``). The simulated figures come from ``signoff run`` in
``make test`` on a clean clone of the same commit, which runs each testbench
at the five corners. ``signoff sim signoff/cp_integrator.toml BENCH
--schematic`` runs one of them while designing.


1. Circuit
==========

1.1 Ports
---------

Table 1 lists the ports of ``cp_integrator`` in the order of the subcircuit.

.. list-table:: Table 1. Ports
   :header-rows: 1
   :widths: 35 12 53

   * - Port
     - Direction
     - Description
   * - vinp, vinn
     - in
     - differential input
   * - vrefp, vrefn
     - in
     - reference drive, V_ref,cm ± 0.2 V in Φ1
   * - voutp, voutn
     - out
     - integrator output
   * - phi1, phi1b, phi2, phi2b, phi1a, phi1ab, phi2a, phi2ab
     - in
     - non-overlapping clocks, the advanced phases and every complement
   * - vcmi
     - in
     - common mode of the sampling plates
   * - vcmo
     - in
     - output common-mode reference of the SC-CMFB
   * - ibias
     - in
     - 1 µA into the OTA bias
   * - vcmfb
     - out
     - CMFB control node, for observation, open in use
   * - vdd, vss
     - supply
     - 1.8 V and ground

1.2 Switched network
--------------------

Table 2 gives the switches of the p side. The n side is the same with
vinn, vrefn and its own nodes. Each switch is two ``tgate`` units in
parallel, the size that the sizing gives every signal switch (nfet 4 µm and
pfet 8 µm at L = 0.15 µm). The virtual ground xp of the p side is the OTA's
inn, and Ci of the p side joins it to voutp, so that voutp − voutn rises
by k·(vin − vref/2) each cycle, where vin and vref are the differential
input and reference pin voltages.

.. list-table:: Table 2. Signal switches of one side
   :header-rows: 1
   :widths: 18 32 15 35

   * - Instance
     - Between
     - Phase
     - Role
   * - XSINP1
     - vinp, a1p (Cs1 bottom plate)
     - Φ2
     - samples the input on Cs1
   * - XSREFP
     - vrefp, a1p
     - Φ1
     - applies the reference to the series string
   * - XSCM1P
     - vcmi, s1p (Cs1 top plate)
     - Φ2a
     - bottom-plate sampling of Cs1
   * - XSSERP
     - s1p, s2p
     - Φ1
     - joins Cs1 and Cs2 in series
   * - XSINP2
     - vinp, s2p (Cs2 bottom plate)
     - Φ2
     - samples the input on Cs2
   * - XSCM2P
     - vcmi, x2p (Cs2 top plate)
     - Φ2a
     - bottom-plate sampling of Cs2
   * - XSXP
     - x2p, xp (virtual ground)
     - Φ1a
     - charge transfer into Ci

The bottom plate of Cs2 faces the series node, as the sizing chose, and the
bottom plate of Ci faces the output. Table 3 gives the unit counts of the
cells, each unit a ``mim_unit`` of 6.9 × 6.9 µm (99.4 fF at tt).

.. list-table:: Table 3. Capacitors and switches (make size, commit 3fb8f3a)
   :header-rows: 1
   :widths: 30 20 50

   * - Part
     - Count
     - Cell
   * - Cs1, Cs2, each side
     - 12 units each
     - cap_array
   * - Ci, each side
     - 23 units
     - cap_array
   * - signal switches
     - 14 switches of 2 units
     - cp_integrator
   * - Cc and Cr, each side
     - 1 unit each
     - cmfb
   * - SC-CMFB switches: output, control, reference
     - 6 units each, both sides
     - cmfb
   * - SC-CMFB switch to vcmo
     - 1 unit, both sides
     - cmfb

The SC-CMFB joins each output to vcmfb by Cc at all times. In Φ2 each Cr is
charged between vcmo and the OTA's cmref, and in Φ1 it is put in parallel
with Cc, so the loop settles with vcmfb near cmref and the output common
mode near vcmo.


2. Testbenches
==============

2.1 Clocks and load
-------------------

Every integrator testbench takes its clocks from ``icefloe/clocked.py``,
which writes them as PWL sources. The period is 390.625 ns (2.56 MHz). Each
phase is high for T/2 − 4 ns, 2 ns inside each end of its half period, so
4 ns separate the two phases at each edge and T_INT is 191.3 ns. The
advanced phases rise with their phase and fall 1 ns before it, and every
edge takes 0.2 ns. The schedule starts inside a Φ2, so that every sampling
plate has a DC path at the operating point. ``tests/test_clocked.py`` reads
the rendered waveforms back and checks the non-overlap, the advanced edges
and the complements.

The next stage is the common-mode-insensitive stage of the architecture,
``benches/integrator/next_stage.sp``: 0.4 pF a side with its far plate at
vcmi, near plates shorted to each other in Φ2 and switched onto the outputs
in Φ1, each switch two ``tgate`` units. The reference drive is V_ref,cm ±
0.2 V, with V_ref,cm = 0.25 V and vcmi = 0.175 V from the sizing.

2.2 Start and loop check
------------------------

The control node floats at the operating point, so each run starts with
initial conditions on both virtual grounds, both outputs, vcmfb and the
next-stage plates at the sizing's predicted values. V_X is V_ref,cm +
2·(vcmi − vin,cm), 0.200 V at an input common mode of 0.20 V and 0.000 V at
0.30 V. The run then takes the sizing's seven settle-in cycles before the
cycle it measures. At the end of the measured Φ1 the bench reads V_X and the
output common mode, and prints no figure (one "loop open" line in its place)
when either lies further from the prediction than four times the predicted
σ of the output common-mode error plus 2 mV, 10.98 mV at tt. A copy of the
settling testbench started without the initial conditions and with one cycle
before the measured one ends with V_X at 0.83 V and the output common mode
at 0.33 V, and prints no figure
(``test_bench_without_its_start_prints_no_figure``).

2.3 Settling
------------

The settling testbench (``benches/integrator/run.py settling``, row
settling_error) runs twelve cases at each corner: both input common-mode
ends, both reference signs, and three output starts. With the reference at
+0.2 V the input is 0.05 V, the largest step of 150 mV below the reference,
so the output steps by −75 mV, and the other sign mirrors it. The output
starts at zero, at the end of the ±0.3 V swing that the step leaves, and
75 mV inside the other end, so that the step ends there. An input whose step
ends at the swing end it starts from would lie outside the full scale.

The error is the difference at the end of Φ1 between the normal timing and a
run whose last Φ1 is held for 20 T, over the step. Both are the same circuit
until the normal end of Φ1, so one run with the held phase gives both values.
The bench also records the output 100 ns after the normal end (``late_pct``)
and the drift of the held output over the rest of the hold.

2.4 Supply and common-mode step
-------------------------------

The supply testbench (row supply_current) runs the settle-in cycles and then
four cycles of normal operation at each input common-mode end, with zero
input and the reference sign turned every cycle, so the output steps by
∓0.1 V about zero. The figure is the mean current from the block's vdd over
the last four cycles, and the greater end is the row's figure. The
next-stage switches run from a supply of their own, and ibias from another.

The cm_step testbench (recorded rows cm_step_residual and cm_step_tau) runs
at the 0.20 V end with zero net charge twice, once plain and once with
15 fC driven into each output by a 1 ns bench current pulse 1 ns after Φ1
rises. The kick is the difference of the output common mode of the two runs
1 ns after the pulse, the residual that difference at the end of Φ1 as a
fraction of the kick, and the time constant comes from the difference 5 ns
and 35 ns after the pulse.


3. Figures
==========

3.1 Settling
------------

Table 5 gives the error of every case at every corner, from ``signoff
run`` in ``make test`` on a clean clone of commit 3fb8f3a. Where a case
printed no figure, its V_X missed the loop check (Section 3.3).

.. list-table:: Table 5. Settling error of each case (%), schematic (commit 3fb8f3a)
   :header-rows: 1
   :widths: 25 15 15 15 15 15

   * - Case
     - tt
     - ss_1v62_125c
     - ff_1v98_m40c
     - sf_1v62_m40c
     - fs_1v98_125c
   * - cm020_pos_zero
     - 0.0281
     - 0.0232
     - 0.0745
     - 0.0150
     - 0.0694
   * - cm020_pos_from_end
     - 0.0272
     - 0.0181
     - 0.0740
     - 0.0116
     - 0.0676
   * - cm020_pos_to_end
     - 0.0285
     - 0.0311
     - 0.0740
     - 0.0880
     - 0.0728
   * - cm020_neg_zero
     - 0.0280
     - 0.0234
     - 0.0746
     - 0.0149
     - 0.0695
   * - cm020_neg_from_end
     - 0.0272
     - 0.0181
     - 0.0740
     - 0.0116
     - 0.0676
   * - cm020_neg_to_end
     - 0.0285
     - 0.0311
     - 0.0753
     - 0.0945
     - 0.0715
   * - cm030_pos_zero
     - 0.0407
     - 0.0363
     - no figure
     - 0.0186
     - no figure
   * - cm030_pos_from_end
     - 0.0402
     - 0.0311
     - no figure
     - 0.0155
     - no figure
   * - cm030_pos_to_end
     - 0.0415
     - 0.0441
     - no figure
     - 0.0894
     - no figure
   * - cm030_neg_zero
     - 0.0408
     - 0.0364
     - no figure
     - 0.0186
     - no figure
   * - cm030_neg_from_end
     - 0.0402
     - 0.0311
     - no figure
     - 0.0155
     - no figure
   * - cm030_neg_to_end
     - 0.0415
     - 0.0428
     - no figure
     - 0.0958
     - no figure

Table 6 sets the worst case of each corner beside the sizing's prediction,
with the two recorded figures that tell the error apart. The late figure is
the change of the output from the normal end of Φ1 to 100 ns later, which
shows how far the loop had still to settle. The drift is the slope of the
held output over the rest of its 20 T.

.. list-table:: Table 6. Settling error against the prediction, schematic (commit 3fb8f3a)
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - Predicted (%)
     - Worst of 12 cases (%)
     - Late, greatest (%)
     - Drift of the held output, greatest (µV/µs)
     - Step (mV)
   * - tt
     - 0.0013
     - 0.0415
     - 0.0013
     - 4.02
     - 77.1 to 77.2
   * - ss_1v62_125c
     - 0.0261
     - 0.0441
     - 0.0155
     - 2.85
     - 77.2 to 77.3
   * - ff_1v98_m40c
     - 0.0000
     - no figure (0.0753 over the 0.20 V end)
     - 0.0013
     - 7.39
     - 77.0 to 77.1
   * - sf_1v62_m40c
     - 0.0002
     - 0.0958
     - 0.0997
     - 1.84
     - 77.2 to 77.3
   * - fs_1v98_125c
     - 0.0067
     - no figure (0.0728 over the 0.20 V end)
     - 0.0039
     - 6.87
     - 76.9 to 77.0

The row of 0.05 % is met at tt and ss_1v62_125c and missed at the other
three corners, for two different reasons.

At ff_1v98_m40c and fs_1v98_125c, and for most of the figure at tt, the
loop has settled long before the end of Φ1: the late figure is at most
0.004 %. The error is the drift of the held reference. Once settled, the
held output moves steadily by 1.8 to 7.4 µV/µs, and a probe of the ff case
found the series nodes of the two sides drifting apart at the same time. The
drift grows with the supply (1.84 and 2.85 µV/µs at 1.62 V, 4.02 at 1.8 V,
6.87 and 7.39 at 1.98 V) and not with temperature, which points at leakage
of the switches that are off at the series nodes during Φ1. Over the 20 T of
the hold it reaches 0.07 % of the step, while over one phase of normal
operation it is below 0.002 %. A run with ngspice's gmin lowered from 1e-12
to 1e-15 cut the drift by only 20 %, so it is not the simulator's shunt.

At sf_1v62_m40c the cases whose step ends at a swing end (to_end) settle
slowly. Their late figure equals their error, 0.088 to 0.100 %, so the
loop itself has not settled at the end of Φ1 there. The other cases of that
corner stay below 0.019 %. The sizing predicts 0.0002 % at sf_1v62_m40c,
which leaves out whatever slows the loop at the swing end at −40 °C and
1.62 V. It was not traced further.

Every step is 76.9 to 77.3 mV against the 75 mV of k = 0.5. The sizing
makes Ci 23 units rather than the 24 of Cs/(2k), to offset the plate
parasitics of the drawn array (ε1 and ε2 of the charge-pump paper, Section
IV.A), and predicts k/0.5 of 1.003 to 1.005 with them. The kit's
cap_mim_m3_1 model holds only the capacitance between its plates, so the
schematic has no plate parasitic and its steps are about 3 % larger. The
coefficient testbench measures k.

3.2 Supply current
------------------

Table 7 gives the supply figures, from the same run.

.. list-table:: Table 7. Supply current, schematic (commit 3fb8f3a)
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Predicted (µA)
     - At 0.20 V input (µA)
     - At 0.30 V input (µA)
     - OTA DC supply, dc_gain (µA)
   * - tt
     - 53.0
     - 54.78
     - 54.90
     - 54.91
   * - ss_1v62_125c
     - 53.0
     - 55.14
     - 55.26
     - 55.26
   * - ff_1v98_m40c
     - 53.0
     - 55.16
     - no figure
     - 55.30
   * - sf_1v62_m40c
     - 53.0
     - 51.04
     - 51.24
     - 51.26
   * - fs_1v98_125c
     - 53.0
     - 57.85
     - no figure
     - 57.95

At each V_X end that printed a figure the clocked current lies within
0.3 % of the OTA's DC supply of the dc_gain testbench at the same end (54.79
and 55.18 µA at the 0.20 V end at tt and ff_1v98_m40c, for example), and
``test_supply_against_dc_gain_at_tt`` holds the two within 5 % at tt. The
switches draw no mean current of note from vdd. The row of 60 µA is met at
the three corners with a figure. The DC figures are those of the OTA
datasheet, Table 5, on the schematic.

3.3 V_X and the output common mode
----------------------------------

Every run ends with V_X above the charge-balance value: by 1.9 to 8.0 mV at
the 0.20 V input end and by 7.8 to 15.1 mV at the 0.30 V end, with the
largest offsets at the 1.98 V corners. The output common mode ends 2.5 to
6.7 mV above vcmo. The loop check allows 11.0 to 11.2 mV, so the runs of
the 0.30 V end at ff_1v98_m40c and fs_1v98_125c print no figure. The sizing's
V_X is the ideal charge balance, without the plate parasitics of the series
node and without the channel charge of the switches at the sampling plates,
and the offset grows with the supply as that charge does. A first-order
estimate of both effects, with the plate parasitics of the drawn array, was
worked and did not match the simulated offsets, and the schematic carries
no plate parasitic at all, so the sizing's prediction is unchanged. The
extracted block will add the plate parasitics, which move V_X again. Seven settle-in cycles
take V_X 73 % of the way (0.83 of the error is left each cycle) from its
initial condition, so the settled offset is about 1.4 times the printed one.

3.4 Common-mode step
--------------------

Table 8 gives the cm_step figures beside the sizing's prediction, from the
same run.

.. list-table:: Table 8. Common-mode step, schematic (commit 3fb8f3a)
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - Kick (mV)
     - τ, simulated (ns)
     - τ, predicted (ns)
     - Residual, simulated (%)
     - Residual, predicted (%)
   * - tt
     - 12.95
     - 24.6
     - 30.0
     - 0.113
     - 0.170
   * - ss_1v62_125c
     - 12.27
     - 30.7
     - 38.7
     - 0.338
     - 0.712
   * - ff_1v98_m40c
     - 14.03
     - 20.3
     - 24.5
     - 0.038
     - 0.041
   * - sf_1v62_m40c
     - 13.95
     - 21.1
     - 25.6
     - 0.046
     - 0.056
   * - fs_1v98_125c
     - 13.79
     - 30.5
     - 37.0
     - 0.361
     - 0.571

The simulated common-mode time constant is 0.79 to 0.83 times the
prediction at every corner, and ``test_cm_step_tau_against_sizing_at_tt``
holds it within a factor of 1.5 at tt. The prediction is therefore
conservative, and the residual lies below it at every corner.


4. Planted fault
================

The fault tail_halved (``tests/faults/tail_halved.patch``) halves the tail's
finger count where the sizing result is handed to the netlist and the layout,
and signoff's [[fault]] entry expects the settling row to fail. With the
tail halved, every case at every corner prints no figure, because the output
common mode ends 53 to 88 mV below the prediction. The settling row fails on
the clean schematic as well, so signoff cannot count the fault as caught,
and ``cp_integrator:faults:tail_halved`` stands in ``signoff/pending``.


5. Not run and limits
=====================

* Every figure is taken on the schematic of the block. The capacitor array,
  the SC-CMFB cell and the block are not drawn, and the rows on the
  extracted block stand in ``signoff/pending``.
* The slewing fraction that the sizing prints (0.052 at tt) is not compared
  with a slewing time read from the settling testbench's output slope. That
  cross-check is not written.
* The settling error of a step that ends at the swing end it starts from is
  not run, because its input would lie outside the full scale (Section 2.3).
* The sizing's V_X leaves out the offset of Section 3.3, which voids the
  settling and supply figures of the 0.30 V end at the two 1.98 V corners.
* The crossings of the corner table are not run on the integrator.
