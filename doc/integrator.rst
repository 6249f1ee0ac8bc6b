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
sky130, and names the key. The block is not drawn yet. Every figure on this
page is taken on the schematic of the block and of every cell in it, the OTA
included, except those of the block_gain and crossing_settling testbenches
(Sections 2.7 and 2.8) and those that Sections 3.10, 3.11 and 5 name as
taken with the drawn cells' extractions in the block's schematic.

The unit counts and sizes below are those of the sizing of commit ad16ae2
(``make size``). The simulated figures of Sections 3.1 to 3.5 come from
``signoff run`` in ``make test`` on a clean clone of the same commit
(``.ci/run``, empty HOME, ``taskset -c 2-7``), which runs each testbench at
the five corners. The sizing of commit ab127d0 resized the OTA, which keeps
the capacitor and switch counts of Table 3, and the current sizing keeps
that OTA and moves vcmo to 0.840 V and the vcmo switch to 3 units. Section
3.10 gives the rows of the current sizing. ``signoff sim signoff/cp_integrator.toml BENCH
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
vinn, vrefn and its own nodes. The Φ1 switches (reference, series and
virtual ground) are two ``tgate`` units in parallel (nfet 4 µm and pfet
8 µm at L = 0.15 µm), which keeps their pole well above the OTA's. The Φ2
switches (input and vcmi) are one unit each. The sizing takes the fewest
units whose peak on-resistance over the input range settles half of Cs ten
times finer than the settling row within the phase, and one unit does it
in 2.5 ns against 19.3 ns. They are kept small because in a held Φ1 the
series node floats between their off terminals, and their off-state
leakage, mostly gate-induced drain leakage of the pfet held at vdd, moves
it (Section 3.1). The virtual ground xp of the p side is the OTA's inn, and
Ci of the p side joins it to voutp, so that voutp − voutn rises by
k·(vin − vref/2) each cycle, where vin and vref are the differential input
and reference pin voltages.

.. list-table:: Table 2. Signal switches of one side
   :header-rows: 1
   :widths: 18 30 10 10 32

   * - Instance
     - Between
     - Phase
     - Units
     - Role
   * - XSINP1
     - vinp, a1p (Cs1 bottom plate)
     - Φ2
     - 1
     - samples the input on Cs1
   * - XSREFP
     - vrefp, a1p
     - Φ1
     - 2
     - applies the reference to the series string
   * - XSCM1P
     - vcmi, s1p (Cs1 top plate)
     - Φ2a
     - 1
     - bottom-plate sampling of Cs1
   * - XSSERP
     - s1p, s2p
     - Φ1
     - 2
     - joins Cs1 and Cs2 in series
   * - XSINP2
     - vinp, s2p (Cs2 bottom plate)
     - Φ2
     - 1
     - samples the input on Cs2
   * - XSCM2P
     - vcmi, x2p (Cs2 top plate)
     - Φ2a
     - 1
     - bottom-plate sampling of Cs2
   * - XSXP
     - x2p, xp (virtual ground)
     - Φ1a
     - 2
     - charge transfer into Ci

Each ``tgate`` unit is an nfet of 2 µm and a pfet of 4 µm, two fingers
each, without end dummies (cell datasheet). The bottom plate of Cs2 faces
the series node, as the sizing chose, and the bottom plate of Ci faces the
output. Table 3 gives the unit counts of the cells, each unit a
``mim_unit`` of 6.9 × 6.9 µm (99.4 fF at tt).

.. list-table:: Table 3. Capacitors and switches (make size, commit ad16ae2)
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
   * - Φ1 switches
     - 6 switches of 2 units
     - cp_integrator
   * - Φ2 switches
     - 8 switches of 1 unit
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
``benches/integrator/next_stage.sp.j2``: 0.4 pF a side with its far plate
at vcmi, near plates shorted to each other in Φ2 and switched onto the
outputs in Φ1. The outputs sit in the transmission gate's dead band, so
the sizing sizes these switches as it sizes the SC-CMFB's, from the peak
on-resistance over the output range at every corner and at the slow-and-cold
crossing, here within a tenth of the phase. Each load switch is 11 units
(18.1 ns on 0.4 pF at its 45 kΩ peak at ss, 1.62 V, −40 °C) and the reset
switch 6 units (the two plates in series). The testbench writes the file
with these counts into each run folder. The reference drive is V_ref,cm ±
0.2 V, with V_ref,cm = 0.25 V and vcmi = 0.175 V from the sizing.

2.2 Start and loop check
------------------------

The control node floats at the operating point, so each run starts with
initial conditions on both virtual grounds, both outputs, vcmfb and the
next-stage plates at the sizing's predicted values. The settling, supply and
coefficient testbenches then take three settle-in cycles before the cycle
they measure, and the cm_step, pole and block_gain testbenches the sizing's
count, eleven in the current sizing (Section 2.6). At the end of
the measured Φ1 the bench reads V_X and the output common mode, and prints
no figure (one "loop open" line in its place) when either lies further from
the prediction than four times the predicted σ of the output common-mode
error plus 2 mV, 41.0 to 41.6 mV in the current sizing. A copy of the settling testbench started
without the initial conditions and with one cycle before the measured one
prints no figure (``test_bench_without_its_start_prints_no_figure``).

The predicted V_X is the sizing's charge balance of the cycle
(``icefloe/sizing/balance.py``). With bare capacitors it is V_ref,cm +
2·(vcmi − vin,cm), 0.200 V at an input common mode of 0.20 V and 0.000 V
at 0.30 V. Two parts move it. The junctions of the switches on the
sampling plate and on the series node carry charge between their Φ2 and Φ1
voltages. The virtual-ground and series switches close over floating nodes
and leave half of their gates' charge behind on the sampling plate, and the
Φ2 switches leave half of theirs as they open. The gate charge is the
integral of cgs + cgd of the device tables over the gate's swing. The model
takes the mean of the two sides at full-scale reference, because the OTA
holds both virtual grounds at one V_X. It leaves out the MIM plate
parasitics, which the schematic's cap_mim_m3_1 does not carry and the drawn
array will add. ``tests/test_balance.py`` holds the closed form to a
cycle-by-cycle charge model of the same network and to a hand value of the
switch charge.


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

The supply testbench (row supply_current) runs three settle-in cycles and then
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


2.5 Coefficient and pole
------------------------

The coefficient testbench (``benches/integrator/run.py coefficient``, row
coefficient) runs at each input common-mode end with the reference at its
common mode, so that only the input moves charge. After three settle-in
cycles with zero input it applies +120 mV of differential input for one
cycle and then −120 mV for one more, in one run. The output moves by
k·vin + d and then by −k·vin + d, where d is the drift a cycle of the OTA
offset, so k is the difference over 2·vin and the offset cancels. The
figure is k/0.5 of the end further from 1, and the row takes it with 40
fixed-seed mismatch samples at each corner and judges the mean ± 3σ against
0.95 to 1.05. k needs about 0.1 %, so this testbench runs at reltol 3e-4
with a 50 ns step limit. The solver's error then no longer averages over
three steps each way, which is why reltol is tighter than the 1e-3 of the
three-cycle form.

The pole testbench (``benches/integrator/run.py pole``) feeds no row and
runs only for a cross-check. At the 0.20 V end it holds the output at
+0.2 V with zero input for ten cycles, carries it to about −0.2 V in four
cycles, and holds it there for ten more. A leak of (1 − p) of the output a
cycle moves the two levels in opposite directions and a constant drift moves
them alike, so 1 − p is the difference of the two moves over ten times the
difference of the levels.

2.6 Settle-in and step count
----------------------------

The sizing prints the settle-in cycles that bring the refresh error on Cc
from its largest predicted start down to 0.1 mV at ρ = 0.5: eight from
17.5 mV in the sizing of commit 15603d6, on which Table 4 was taken, and
eleven from 121.2 mV in the current sizing, whose start counts the plate gain
of the drawn SC-CMFB. The settling, supply and coefficient testbenches start
at the predicted point and take three. What is left after three cycles is
an eighth of the prediction's own error, about 2 mV of common mode on the
schematic, which is common to both runs of the settling error, to the
mean current and to both directions of the coefficient, so their figures
move by far less than a tenth of each row's margin. The coefficient testbench
also takes k from one cycle each way instead of three, since the
offset-cancelled difference of a noiseless transient needs no averaging.
Table 4 gives the figures before and after each cut at three corners,
from runs of the testbenches of commit 15603d6 with the cycle counts and
reltol set by hand (outside CI, nominal, no mismatch). The reference column
runs the coefficient testbench with eight settle-in cycles, three cycles
each way and reltol 1e-4.

.. list-table:: Table 4. Figures before and after the cuts, schematic (testbenches of commit 15603d6)
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure and cut
     - tt
     - ss_1v62_125c
     - fs_1v98_125c
     - Tenth of margin at tt
   * - k/0.5 at 0.20 V, 8 settle-in, 3 cycles, 1e-3
     - 1.04025
     - 1.04180
     - 1.04025
     -
   * - k/0.5 at 0.20 V, 3 settle-in, 3 cycles, 1e-3
     - 1.04026
     - 1.04181
     - 1.04025
     -
   * - k/0.5 at 0.20 V, 3 settle-in, 1 cycle, 3e-4 (now)
     - 1.04045
     - 1.04171
     - 1.04042
     - 0.00097
   * - k/0.5 at 0.20 V, 3 settle-in, 1 cycle, 1e-3 (not used)
     - 1.03970
     - 1.04280
     - 1.03984
     -
   * - k/0.5 at 0.20 V, reference
     - 1.04096
     - 1.04140
     - 1.04062
     -
   * - Settling error (%), 8 settle-in
     - 0.01290
     - 0.02836
     - 0.04136
     - 0.0037
   * - Settling error (%), 3 settle-in (now)
     - 0.01419
     - 0.02707
     - 0.04136
     -
   * - Supply (µA), 8 settle-in
     - 54.897
     -
     - 57.936
     - 0.51
   * - Supply (µA), 3 settle-in (now)
     - 54.896
     -
     - 57.935
     -

The 0.30 V end moves alike (at most 0.006 % for the settle-in cut of the
coefficient). The settle-in cut moves k by at most 0.001 % at tt, and
``test_settle_in_cut_keeps_the_coefficient`` holds it within 0.01 % at both
ends. One cycle each way at reltol 3e-4 moves k by 0.02 % at most against
three cycles at 1e-3, and lies within 0.06 % of the reference, closer than
the three-cycle form at 1e-3 (up to 0.07 %). At reltol 1e-3 one cycle each
way would miss the reference by up to 0.13 % at ss_1v62_125c, which is why
reltol was tightened with the cut.
``test_one_cycle_each_way_keeps_the_coefficient``,
``test_settle_in_cut_keeps_the_settling_error`` and
``test_settle_in_cut_keeps_the_supply`` hold each figure at tt within a tenth
of its distance to the nearer bound of its row, against the testbench before
the cut. The cuts take the coefficient testbench from 14 to 5 cycles, the
settling cases from 9 clocked cycles to 4 before their hold, and the supply
testbench from 12 to 7 cycles (Section 3.7).

2.7 OTA gain in the block
-------------------------

The block_gain testbench (``benches/integrator/run.py block_gain``, row
dc_gain_in_block) takes the OTA's gain where the block's own loops put its
outputs. It puts the drawn cells' extractions in place of their schematics
in the block's netlist: the merged-finger OTA and SC-CMFB, Magic's
extraction of the capacitor array and the merged-finger transmission gate,
each named in its command line and each checked for the schematic's name
and ports. The MIM unit enters through the array and the SC-CMFB. At each
input common-mode end the block then runs the cm_step testbench's plain
run, zero net charge from the predicted start, for the sizing's settle-in
cycles and one more, and reads V_X and the output common mode at the end of
Φ1 with the loop check of Section 2.2. The dc_gain testbench of the OTA
datasheet then runs on the extracted OTA with its output common mode at the
lower of the two ends' values and its two V_X levels at those of the block.
The figure is the least gain at the ±0.3 V swing ends, and the row holds it
to 60 dB at the five corners. With the output common mode and V_X at the
sizing's vcmo and V_X ends, the generated deck is the dc_gain testbench
itself (``test_gain_deck_at_the_benchs_own_point_is_the_dc_gain_bench``).

2.8 Settling at the slow-and-cold crossing
------------------------------------------

The crossing_settling testbench (``benches/integrator/run.py
crossing_settling``, row settling_error_slow_cold) runs the settling
testbench's from_end case with the reference at +0.2 V at both input
common-mode ends: the output steps from +0.3 V to +0.225 V with a
differential input of +50 mV. It builds the block as the block_gain
testbench does, with the drawn cells' extractions in their schematics'
place. The row holds it to the settling row's 0.05 % at ss_1v62_125c taken
to −40 °C by signoff's ``at``, which is the slow-and-cold crossing of the
corner table: ss transistors and high passives at 1.62 V and −40 °C.

The testbench starts 12 cycles ahead of the step from the sizing's predicted
point at that crossing, with V_X from the ss_1v62_125c charge balance, since
the sizing works V_X out at the sign-off corners only. The block's own
offset walks the output by about 3.3 mV a cycle over those cycles, so a first
run finds where the step starts and a second run starts that much lower; a
step that leaves more than 2 mV from +0.3 V prints no figure, as does a run
that misses the loop check of Section 2.2. The last Φ1 is held for 1.2 µs
more. A line fitted to the held output over 0.4 to 1.2 µs after the normal
end of Φ1, carried back to that end, gives the settled value without the
leakage drift, and the error is the normal output's distance from it over
the step. The largest time step is 2 ns: at the settling testbench's 20 ns
the case read 0.066 % where 2 ns, and 5 ns at reltol 1e-6, agree on 0.054 %
(the design of commit 551ffa2).


3. Figures
==========

3.1 Settling
------------

Table 5 gives the error of every case at every corner, from ``signoff
run`` in ``make test`` on a clean clone of commit ad16ae2.

.. list-table:: Table 5. Settling error of each case (%), schematic (commit ad16ae2)
   :header-rows: 1
   :widths: 25 15 15 15 15 15

   * - Case
     - tt
     - ss_1v62_125c
     - ff_1v98_m40c
     - sf_1v62_m40c
     - fs_1v98_125c
   * - cm020_pos_zero
     - 0.0089
     - 0.0144
     - 0.0204
     - 0.0052
     - 0.0210
   * - cm020_pos_from_end
     - 0.0090
     - 0.0090
     - 0.0206
     - 0.0051
     - 0.0181
   * - cm020_pos_to_end
     - 0.0103
     - 0.0219
     - 0.0194
     - 0.0077
     - 0.0233
   * - cm020_neg_zero
     - 0.0092
     - 0.0144
     - 0.0204
     - 0.0052
     - 0.0210
   * - cm020_neg_from_end
     - 0.0090
     - 0.0090
     - 0.0193
     - 0.0051
     - 0.0194
   * - cm020_neg_to_end
     - 0.0103
     - 0.0232
     - 0.0206
     - 0.0077
     - 0.0233
   * - cm030_pos_zero
     - 0.0121
     - 0.0198
     - 0.0308
     - 0.0061
     - 0.0388
   * - cm030_pos_from_end
     - 0.0116
     - 0.0142
     - 0.0310
     - 0.0064
     - 0.0362
   * - cm030_pos_to_end
     - 0.0129
     - 0.0271
     - 0.0310
     - 0.0090
     - 0.0414
   * - cm030_neg_zero
     - 0.0121
     - 0.0197
     - 0.0308
     - 0.0059
     - 0.0389
   * - cm030_neg_from_end
     - 0.0116
     - 0.0142
     - 0.0310
     - 0.0064
     - 0.0362
   * - cm030_neg_to_end
     - 0.0129
     - 0.0284
     - 0.0310
     - 0.0077
     - 0.0414

Table 6 sets the worst case of each corner beside the sizing's prediction,
with the two recorded figures that tell the error apart. The late figure is
the change of the output from the normal end of Φ1 to 100 ns later, which
shows how far the loop had still to settle. The drift is the slope of the
held output over the rest of its 20 T.

.. list-table:: Table 6. Settling error against the prediction, schematic (commit ad16ae2)
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - Predicted (%)
     - Worst of 12 cases (%)
     - Late, greatest (%)
     - Drift of the held output, greatest (µV/µs)
     - Step (mV)
   * - tt
     - 0.0016
     - 0.0129
     - 0.0013
     - 1.18
     - 77.5 to 77.6
   * - ss_1v62_125c
     - 0.0294
     - 0.0284
     - 0.0180
     - 1.17
     - 77.6 to 77.7
   * - ff_1v98_m40c
     - 0.0000
     - 0.0310
     - 0.0013
     - 3.11
     - 77.5 to 77.6
   * - sf_1v62_m40c
     - 0.0002
     - 0.0090
     - 0.0026
     - 0.65
     - 77.5 to 77.7
   * - fs_1v98_125c
     - 0.0077
     - 0.0414
     - 0.0039
     - 3.76
     - 77.4 to 77.5

The row of 0.05 % is met at every corner. The worst case is 0.0414 % at
fs_1v98_125c, 0.009 % inside the limit. Except at ss_1v62_125c the loop
has settled long before the end of Φ1 (late figure at most 0.005 %), and
most of the figure is the drift of the held reference over its 20 T: 3.68
µV/µs over 7.7 µs is 0.037 % of the step at fs_1v98_125c. The drift is the
off-state leakage of the switches at the series nodes, mostly gate-induced
drain leakage of their pfets with the gate at vdd and the node near 0 V. It
grows with the supply and differs between the sides because their series
nodes sit at different voltages. Over one phase of normal operation it is
below 0.002 % of the step.

On the schematic of commit 3fb8f3a the row was missed at three corners.
Three changes of this release closed it:

* The ``tgate`` lost its end dummies. Two of its four dummies were pfets
  with the gate at vdd on terminal a, and at ff_1v98_m40c they made about
  half of the drift. With the fewer Φ2 units below, their removal also cut
  the settling row from 971 to 288 core-seconds.
* The Φ2 switches became one unit each (Section 1.2), which halved the
  remaining leakage at the series node.
* The next stage's switches were two units, 227 kΩ at their peak at
  sf_1v62_m40c, so the 0.4 pF plates charged with a time constant of about
  50 ns and the to_end cases there ended 0.09 to 0.10 % short. They are now
  sized from their peak on-resistance (Section 2.1), and the late figure at
  sf_1v62_m40c fell from 0.0997 % to 0.0026 %.

Every step is 77.4 to 77.7 mV against the 75 mV of k = 0.5. The sizing
makes Ci 23 units rather than the 24 of Cs/(2k), to offset the plate
parasitics of the drawn array (ε1 and ε2 of the charge-pump paper, Section
IV.A), and predicts k/0.5 of 1.005 with them. The kit's cap_mim_m3_1 model
holds only the capacitance between its plates, so the schematic has no plate
parasitic and its steps are about 3 % larger. The coefficient testbench
measures k.

3.2 Supply current
------------------

Table 7 gives the supply figures, from the same run.

.. list-table:: Table 7. Supply current, schematic (commit ad16ae2)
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
     - 55.15
     - 55.27
     - 55.30
   * - sf_1v62_m40c
     - 53.0
     - 51.03
     - 51.24
     - 51.26
   * - fs_1v98_125c
     - 53.0
     - 57.85
     - 57.94
     - 57.95

The row of 60 µA is met at every corner, with 57.94 µA at fs_1v98_125c. At
each corner the clocked current lies within 0.2 % of the OTA's DC supply of
the dc_gain testbench at the 0.30 V end (the figures of the OTA datasheet,
Table 5, on the schematic), and ``test_supply_against_dc_gain_at_tt`` holds
the two within 5 % at tt. The switches draw no mean current of note from
vdd.

3.3 V_X and the output common mode
----------------------------------

Table 8 sets the V_X that each run of the settling testbench ends with
beside the sizing's prediction and its two parts, from the same run. The
last column is the greatest distance of the twelve cases from the
prediction against what the loop check allows.

.. list-table:: Table 8. V_X against the sizing's charge balance, schematic (commit ad16ae2)
   :header-rows: 1
   :widths: 16 10 10 12 12 12 16 12

   * - Corner
     - Input CM (V)
     - Ideal (mV)
     - Junctions (mV)
     - Switch charge (mV)
     - Predicted (mV)
     - Settling runs (mV)
     - Distance (mV)
   * - tt
     - 0.20
     - 200.0
     - -0.79
     - +2.46
     - 201.67
     - 206.49 to 206.65
     - 5.0 of 22.2
   * - tt
     - 0.30
     - 0.0
     - +3.68
     - +3.53
     - 7.21
     - 10.63 to 10.77
     - 3.6 of 22.2
   * - ss_1v62_125c
     - 0.20
     - 200.0
     - -0.81
     - +1.81
     - 201.00
     - 203.70 to 203.74
     - 2.7 of 22.6
   * - ss_1v62_125c
     - 0.30
     - 0.0
     - +3.80
     - +2.85
     - 6.65
     - 7.53 to 7.59
     - 0.9 of 22.6
   * - ff_1v98_m40c
     - 0.20
     - 200.0
     - -0.75
     - +3.26
     - 202.51
     - 210.67 to 211.17
     - 8.7 of 22.1
   * - ff_1v98_m40c
     - 0.30
     - 0.0
     - +3.52
     - +4.42
     - 7.94
     - 15.18 to 15.70
     - 7.8 of 22.1
   * - sf_1v62_m40c
     - 0.20
     - 200.0
     - -0.67
     - +1.79
     - 201.12
     - 204.58 to 204.81
     - 3.7 of 22.1
   * - sf_1v62_m40c
     - 0.30
     - 0.0
     - +3.10
     - +2.74
     - 5.84
     - 8.21 to 8.52
     - 2.7 of 22.1
   * - fs_1v98_125c
     - 0.20
     - 200.0
     - -0.93
     - +3.17
     - 202.24
     - 207.57 to 207.63
     - 5.4 of 22.5
   * - fs_1v98_125c
     - 0.30
     - 0.0
     - +4.38
     - +4.60
     - 8.98
     - 12.45 to 12.54
     - 3.6 of 22.5

Every run passes the loop check. The closest is ff_1v98_m40c, 8.7 mV from
the prediction against 22.1 mV. Two parts make up the distance. A probe of
the zero cases with 40 cycles of normal operation instead of 7 (the netlists
of commit 20aae29, run outside CI) ended with V_X 0.2 to 4.5 mV above the
prediction, so the model leaves out 0.2 to 4.5 mV. The largest misses are
at the 1.98 V corners, where the gate-induced leakage of the off pfets is
largest, which points at that leakage. The model has no leakage term. The
rest is the start of the run. It begins inside a Φ2 with the outputs at
their Φ1 common mode, while in Φ2 the switch charge of the SC-CMFB's
control switches lifts the output common mode by about 80 mV (a probe of
one cycle at ff_1v98_m40c, outside CI). V_X follows it and returns at about
0.85 of the error a cycle, so after the settle-in it is still about 5 mV
above its settled value there.

The output common mode ends a few millivolts above the prediction, 7.7 mV at
ff_1v98_m40c in the settling runs. The sizing's prediction of the output
common-mode error leaves out the charge of the SC-CMFB switches. The loop
check's σ is the sizing's σ of the output common-mode error from mismatch,
5.0 to 5.1 mV, which Table 11 sets beside the coefficient testbench's
samples.

3.4 Common-mode step
--------------------

Table 9 gives the cm_step figures beside the sizing's prediction, from the
same run.

.. list-table:: Table 9. Common-mode step, schematic (commit ad16ae2)
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - Kick (mV)
     - τ, simulated (ns)
     - τ, predicted (ns)
     - Residual, simulated (%)
     - Residual, predicted (%)
   * - tt
     - 12.71
     - 22.8
     - 30.4
     - 0.075
     - 0.185
   * - ss_1v62_125c
     - 11.92
     - 28.5
     - 39.3
     - 0.236
     - 0.765
   * - ff_1v98_m40c
     - 13.73
     - 18.8
     - 24.9
     - 0.024
     - 0.045
   * - sf_1v62_m40c
     - 12.05
     - 18.9
     - 25.9
     - 0.031
     - 0.062
   * - fs_1v98_125c
     - 13.24
     - 29.0
     - 37.6
     - 0.274
     - 0.616

The simulated common-mode time constant is 0.73 to 0.77 times the
prediction at every corner, and ``test_cm_step_tau_against_sizing_at_tt``
holds it within a factor of 1.5 at tt. The prediction is therefore
conservative, and the residual lies below it at every corner.

3.5 Coefficient
---------------

Table 10 gives k/0.5 of the coefficient testbench at each corner over its 40
fixed-seed mismatch samples, with the worse end of each sample, beside the
sizing's prediction, from the same run. No sample printed no figure.

.. list-table:: Table 10. Coefficient k/0.5, schematic (commit ad16ae2)
   :header-rows: 1
   :widths: 20 16 12 16 16 20

   * - Corner
     - Predicted
     - Samples
     - Mean
     - σ (%)
     - Mean ± 3σ
   * - tt
     - 1.0052
     - 40
     - 1.04043
     - 0.0130
     - 1.04004 to 1.04082
   * - ss_1v62_125c
     - 1.0048
     - 40
     - 1.04201
     - 0.0420
     - 1.04075 to 1.04327
   * - ff_1v98_m40c
     - 1.0053
     - 40
     - 1.04015
     - 0.0197
     - 1.03956 to 1.04074
   * - sf_1v62_m40c
     - 1.0056
     - 40
     - 1.04094
     - 0.0128
     - 1.04056 to 1.04133
   * - fs_1v98_125c
     - 1.0045
     - 40
     - 1.04046
     - 0.0275
     - 1.03964 to 1.04129

The row of 0.95 to 1.05 with 3σ is met at every corner, at worst 1.0433 at
ss_1v62_125c. The mean lies 3.5 % above the sizing's prediction because the
sizing makes Ci 23 units to offset the plate parasitics of the drawn array,
which the schematic lacks (Section 3.1). Cs/(2Ci) of the rendered netlist is
24/46 units, k/0.5 = 1.0435, and the testbench's nominal run at tt gives
1.0404, 0.3 % below it, the part of ε1 that the switch junctions make
(``test_coefficient_against_the_netlists_capacitors``, within 1 %). The
sizing's ε1 and ε2 at tt, 3.64 % and 4.77 %, count the plate parasitics as
well. A copy of the block with 5 % more Ci, one extra MIM plate a side,
moves the nominal tt figure from 1.0404 to 0.9907, down by 4.78 % against
1 − 1/1.05 = 4.76 % (``test_larger_ci_moves_the_coefficient_by_its_ratio``,
within 0.5 point, run in the working tree of the same commit). The σ is
0.013 to 0.042 %. At reltol 3e-4 (commit b7bb6e0, whose CI run was stopped
after its spec rows) it was 0.012 to 0.024 %, so part of it is the solver's
tolerance. Either way it is far inside the row.

Table 11 sets the sizing's σ of the output common-mode error beside the σ of
the output common mode over the same samples (both ends), and the mean's
distance from the prediction.

.. list-table:: Table 11. Output common mode over the coefficient samples, schematic (commit ad16ae2)
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Predicted σ (mV)
     - Sampled σ (mV)
     - Mean − prediction (mV)
   * - tt
     - 5.04
     - 5.31
     - +4.1
   * - ss_1v62_125c
     - 5.14
     - 5.55
     - +2.8
   * - ff_1v98_m40c
     - 5.02
     - 5.37
     - +5.4
   * - sf_1v62_m40c
     - 5.03
     - 5.05
     - +5.9
   * - fs_1v98_125c
     - 5.13
     - 5.91
     - +3.0

The sampled σ is 1.00 to 1.15 times the prediction. Until commit b7bb6e0
the sizing left out the bias diodes and their mirrors and predicted 2.25 mV
at tt. The loop check then allowed 11 mV, and 27 of 200 samples of a
coefficient run on the sizing of commit 20aae29 (outside CI) printed no
figure.

3.6 Finite-gain pole
--------------------

The pole testbench at tt holds the output near +0.2 V and −0.2 V with zero
input and reads the leak 1 − p a cycle from both levels. The charge balance
of the virtual ground gives 1 − p = C_ser/(Ci·A) for the CP integrator, with
C_ser the series value of Cs1 and Cs2. A parasitic capacitance at the
virtual ground cancels between the phases, since the node returns to the
same voltage. The testbench leaks about three times as much.

Section 3.9 traces the excess.

3.7 Rows after the cuts
-----------------------

Sections 3.1 to 3.6 give the figures of commit ad16ae2, before the cuts of
Section 2.6. Table 12 gives the row figures of the CI run of commit 15603d6,
with the cuts, on a clean clone with an empty HOME (``taskset -c 2-7``). Every
row is met on the schematic at every corner, and no coefficient sample
printed no figure.

.. list-table:: Table 12. Row figures with the cuts, schematic (CI of commit 15603d6)
   :header-rows: 1
   :widths: 20 20 20 40

   * - Corner
     - Settling error, worst (%)
     - Supply, greater end (µA)
     - k/0.5, mean ± 3σ of 40 samples
   * - tt
     - 0.0142
     - 54.90
     - 1.04023 to 1.04111
   * - ss_1v62_125c
     - 0.0271
     - 55.26
     - 1.04079 to 1.04278
   * - ff_1v98_m40c
     - 0.0310
     - 55.27
     - 1.03994 to 1.04146
   * - sf_1v62_m40c
     - 0.0077
     - 51.24
     - 1.04063 to 1.04144
   * - fs_1v98_125c
     - 0.0414
     - 57.93
     - 1.04003 to 1.04101

3.8 Cost
--------

Table 13 gives the core-seconds of each row and fault from the run folders
of the CI run of commit 15603d6 on two cores (``taskset -c 0,1``, clean
clone, empty HOME), summed by ``benches/integrator/cost.py rows``. Each run
counts from the first file that it wrote to its last, so the start of a
command bench's Python, about 0.3 s a run, is left out. The whole run took
2156 s: the tables 198 s, the sizing 189 s, pytest 411 s (1017 passed, 11
strict xfails), the spec check 590 s and the faults 736 s. The two row faults
ran side by side, one core each, and each reran its row's runs one at a time,
so ci_doubled set the length of the fault check (729 s from its build to its
last run).

.. list-table:: Table 13. Core-seconds of the rows and faults (CI of commit 15603d6, two cores)
   :header-rows: 1
   :widths: 30 15 20 35

   * - Row or fault
     - Runs
     - Core-seconds
     - Before the cuts (commit ad16ae2)
   * - settling
     - 5
     - 182
     - 349
   * - supply
     - 5
     - 45
     - 78
   * - cm_step
     - 5
     - 65
     - 54
   * - coefficient
     - 200
     - 705
     - 1119
   * - offset (merged OTA)
     - 200
     - 79
     -
   * - dc_gain, ota_ac, tgate_ron
     - 20
     - 14
     -
   * - tail_halved, its settling rerun
     - 5
     - 211
     - 425
   * - ci_doubled, its coefficient rerun
     - 200
     - 675
     - about 1119, outside CI

Table 14 gives one coefficient sample at tt, both input common-mode ends,
on the block's schematic with the OTA as its schematic, as Magic's
extraction and as the merged extraction, from ``make block-cost`` on commit
6f76206 on an idle machine. Each time is the least core time of three runs of
one ngspice thread.

.. list-table:: Table 14. One coefficient sample at tt by OTA netlist (make block-cost, commit 6f76206)
   :header-rows: 1
   :widths: 30 15 20 15 20

   * - OTA netlist
     - Instances
     - Core-seconds
     - Factor
     - k/0.5
   * - schematic
     - 25
     - 2.90
     - 1.00
     - 1.040490
   * - Magic's extraction
     - 420
     - 8.38
     - 2.89
     - 1.040410
   * - merged extraction
     - 71
     - 3.40
     - 1.17
     - 1.040410

The merged OTA costs 1.17 times the schematic, against 2.89 for Magic's
netlist, and gives Magic's k. The architecture's budget takes this factor
for the block on its merged extraction. With it, the settling, supply and
coefficient rows (932 core-seconds) grow by about 160 core-seconds, 80 s on
two cores, and the ci_doubled rerun, which sets the fault check, by about
125 s, so the same CI would take about 2360 s, 39 minutes, on two cores. That
projection leaves out what the drawn block adds: DRC, LVS and Magic's
extraction of the block and of the series-node fault's copy, and the fault
builds that remake the block's GDS and extraction. They are not measured yet.
The row and fault figures above it are within the plan's mark of 50 minutes,
so no further bench was cut.

The CI run of commit d861ece, with the resized OTA, took 2510 s, 42 minutes,
on two cores (``taskset -c 0,1``, clean clone, empty HOME). The tables took
201 s, the sizing about 285 s (189 s before, because the sizing report now
weighs every exact replica), pytest 538 s (411 s before, with the copies of
the pole testbench), the spec rows 604 s and the faults 849 s. The rows of
that run took 720 core-seconds for the coefficient, 182 for settling, 48 for
supply and 69 for cm_step (``benches/integrator/cost.py rows``).

3.9 Finite-gain pole traced
---------------------------

The leak was traced with copies of the testbench, each with one change, in
``tests/test_pole_trace.py``. A is the gain between the two held levels,
6/(1/A(−L) + 4/A(0) + 1/A(+L)) from a copy of the dc_gain testbench with its
targets at ±0.2 V at the top of V_X, where the pole testbench sits. Table 15
gives each copy's leak on the sizing of commit ab127d0 (A = 5462, 74.7 dB),
from the run of ``tests/test_pole_trace.py`` on that commit, beside the
formula's 47.8 ppm. The copies on the sizing of commit a73395e are in the
third column (formula 53.8 ppm), and those on the sizing of commit 76368a6,
with vcmo at 0.83 V, in the last (formula 47.2 ppm), from ``make test`` on
that commit. Every copy's loop check holds but the fourth's.

.. list-table:: Table 15. Leak a cycle of the pole testbench copies at tt (ppm)
   :header-rows: 1
   :widths: 46 18 18 18

   * - Copy
     - Leak (ab127d0)
     - Leak (a73395e)
     - Leak (vcmo 0.83 V)
   * - testbench as it is
     - 150.8
     - 160.2
     - 164.3
   * - OTA replaced by a linear transconductor with the same gain
     - 91.7
     - 98.9
     - 95.3
   * - no next-stage load
     - 78.3
     - 83.3
     - 86.2
   * - SC-CMFB replaced by the OTA testbenches' loop behind a 10 T low-pass
     - none
     - none
     - none
   * - every switch ideal (1 kΩ a tgate unit)
     - 31.2
     - 50.6
     - 59.7
   * - virtual-ground switch alone ideal
     - 47.8
     - 54.5
     - 46.8
   * - next-stage switches alone ideal
     - 59.1
     - 64.6
     - 61.7

The copy with the virtual-ground switch alone ideal reads the formula to
within 0.1 ppm, so that switch names the cause. A copy that reads the output
at each phase end puts the formula's share in phase 1 and the rest between
the end of phase 1 and the end of phase 2, while the virtual ground is open.
When the switch opens, its channel charge divides between the virtual
ground and the series node by the impedances on either side, and these
depend on the held level, because the next-stage switches at the outputs
sit in the transmission-gate dead band. The charge left on the virtual
ground then grows with the output, which looks like a leak. Doubling that
switch to 4 units gave 360 ppm in a hand run outside the tests.

The sizing has no model of how that charge divides, so its pole prediction
is still Table II at the predicted gain, and the cross-check against the
testbench (``test_pole_against_table_two_at_tt``) stays a strict xfail
whose reason names the cause and these figures. On the current sizing the
copy with every switch ideal reads 26 % above the formula, within the 30 %
of ``test_ideal_switches_close_the_gap``, and the copy with the next-stage
switches alone ideal 31 % above it, just past
(``test_ideal_load_switches_close_the_gap``, a strict xfail). The part that
the other switches add to or take off the leak moves with the output common
mode and is not traced. The copy with the bench loop on the control node
does not count, because that loop did not hold the output common mode (it
ended at 0.533 V against 0.752 V predicted): the output node integrates the
sink current and the low-pass adds a second pole under the loop's
crossover (``test_bench_common_mode_loop_copy``, a strict xfail).

The DC gain that the pole implies, A = C_ser/(Ci·(1 − p)) from the copy with
the ideal virtual-ground switch, is compared with the dc_gain testbench at tt
within 30 % (``test_implied_gain_against_dc_gain_at_tt``). The testbench as
it is would imply a gain about three times too low.

3.10 Rows of the current sizing
-------------------------------

The sizing of commit ab127d0 resized the OTA for its supply current (the OTA
datasheet, Sections 1.3 and 3.2): the replica at an eighth of the sink, top
sources of 9.6 µA and the pcas diode at 1 µA. The current sizing keeps that
OTA and takes the drawn SC-CMFB's plate gain, which puts vcmo at 0.840 V and
the vcmo switch at 3 units (the CP integrator sizing report, Section 6).
Table 16 gives the rows on the block's schematic at the five corners, from
``signoff run`` in ``make test`` on commit cc1d4be, with the testbench cuts
of Section 2.6. Every row is met, and no coefficient sample printed no
figure.

.. list-table:: Table 16. Rows of the current sizing, schematic (commit cc1d4be)
   :header-rows: 1
   :widths: 16 14 14 14 22 20

   * - Corner
     - Settling error, worst (%)
     - Supply, predicted (µA)
     - Supply, testbench (µA)
     - k/0.5, mean ± 3σ of 40 samples
     - cm_step residual (%), τ (ns)
   * - tt
     - 0.0168
     - 45.08
     - 44.95
     - 1.04033 to 1.04122
     - 0.051, 24.4
   * - ss_1v62_125c
     - 0.0258
     - 45.13
     - 45.27
     - 1.04080 to 1.04288
     - 0.269, 30.6
   * - ff_1v98_m40c
     - 0.0336
     - 45.77
     - 45.23
     - 1.04000 to 1.04131
     - −0.009, 20.1
   * - sf_1v62_m40c
     - 0.0142
     - 41.07
     - 41.90
     - 1.04064 to 1.04139
     - −0.008, 20.6
   * - fs_1v98_125c
     - 0.0414
     - 48.30
     - 47.47
     - 1.03998 to 1.04106
     - 0.306, 30.8

The settling error is worst at fs_1v98_125c, 0.0414 %, 17 % inside the row.
The supply current is 47.47 µA at worst, 20.9 % below the row and 6.9 %
below the 51 µA that the sizing holds. The sizing predicts k/0.5 = 1.0399 at
tt for the schematic's bare units, equations 23 and 24 of the charge-pump
paper with the switch junctions alone, against a mean of 1.04077 over the 40
samples, within 0.1 % (``test_coefficient_against_the_schematic_prediction``
holds 0.5 %). Its prediction for the drawn array, with the MIM plate
parasitics, is 1.0053.

The replica's control-node error reaches the outputs through the SC-CMFB's
plate gain. The top plate of each Cr swings between the control node in
Φ1 and cmref in Φ2, and everything on it swings with it: the junctions of
the control and reference switches and the plate's wiring to every other
net. In the steady state the output common mode therefore settles at
vcmo + (1 + C_T/Cr)·(V(cmfb) − V(cmref)), with the wiring between the two
plates counted in Cr. The sizing takes the wiring from the drawn cell's
extraction (``specs/refresh.toml``, 34.86 fF on the top plate and 6.28 fF
between the plates, the cells datasheet, Section 4.2), with the top plate's
share of the control and reference switches' junctions, 65.4 % of their
drain and source area in the drawn cell, and the gain at its worst corner,
1.789, for the output window, the DC gain and the start and loop check of
every integrator testbench.

Table 17 gives the output common mode at the greater input common mode
beside the prediction, with the drawn cells' extractions in the block's
schematic (the block_gain testbench) and with every cell as its schematic
(the supply testbench's nominal run), and the OTA's least gain at the swing
ends about the first, from the same run.

.. list-table:: Table 17. Output common mode against the sizing, and the gain there (commit cc1d4be)
   :header-rows: 1
   :widths: 18 16 18 16 16

   * - Corner
     - Predicted (V)
     - Drawn cells (V)
     - Schematic (V)
     - Gain at the swing ends, drawn cells (dB)
   * - tt
     - 0.7771
     - 0.7798
     - 0.7980
     - 73.98
   * - ss_1v62_125c
     - 0.7530
     - 0.7560
     - 0.7781
     - 66.96
   * - ff_1v98_m40c
     - 0.7981
     - 0.8014
     - 0.8167
     - 73.96
   * - sf_1v62_m40c
     - 0.7919
     - 0.7973
     - 0.8132
     - 72.25
   * - fs_1v98_125c
     - 0.7642
     - 0.7591
     - 0.7795
     - 66.57

With the drawn cells the output common mode lies −5.1 to +5.3 mV from the
prediction, and ``test_output_common_mode_against_the_plate_gain`` holds it
within 8 mV at tt and fs_1v98_125c. The schematic cell, without the drawn
wiring and junction split, settles 15.3 to 25.1 mV above it, inside the
loop check of 45.3 to 46.0 mV. The row dc_gain_in_block is met at every
corner, least at fs_1v98_125c with 66.57 dB, and both swing ends lie inside
the output window of 0.559 to 1.258 V there, the lower one 50 mV above the
NMOS cascode edge against 31 mV of predicted 3σ.


3.11 Settling at the slow-and-cold crossing
-------------------------------------------

Table 18 gives the crossing_settling testbench (Section 2.8) at ss, 1.62 V,
−40 °C with high passives, from ``signoff run`` in ``make test`` on commit
cc1d4be (8 cores). The row settling_error_slow_cold is met at both input
common-mode ends, with the worse at 0.0232 %, 54 % inside the row; signoff
holds it pending with the block's other rows until the block is drawn, and
``test_slow_cold_crossing_holds_the_settling_row`` holds it to the row in
CI. The control node sits on strap b of the SC-CMFB's control switch, where
phi1b outweighs phi1 on it (the cells datasheet, Section 4.1).

.. list-table:: Table 18. From_end step with the reference at +0.2 V at the slow-and-cold crossing, drawn cells (commit cc1d4be)
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Input common mode
     - Start (V)
     - Step (mV)
     - Output common mode (V)
     - V_X (V)
     - Error (%)
   * - 0.20 V
     - 0.3000
     - −72.40
     - 0.7603
     - 0.1988
     - 0.0232
   * - 0.30 V
     - 0.3000
     - −72.39
     - 0.7616
     - 0.0256
     - 0.0207

The same method on the to_end cases, which the settling row lists as
misses on the drawn cells (Section 5), reads 0.112 % with the reference at
+0.2 V and 0.090 % at −0.2 V at ss_1v62_125c, and 0.035 % with the reference
at +0.2 V at fs_1v98_125c, the worse input common-mode end each (runs
outside CI on commit cc1d4be).


4. Planted faults
=================

The fault tail_halved (``tests/faults/tail_halved.patch``) halves the tail's
finger count where the sizing result is handed to the netlist and the
layout, and signoff's [[fault]] entry expects the settling row to fail.
signoff reports it caught by the item settling_error/schematic. With the
tail halved every case at every corner prints no figure, because the output
common mode ends 38 to 74 mV below the prediction and the loop check opened
(commit 20aae29, with a check of 11 mV). The fault is therefore caught
through the common-mode path before the settling error itself is read.

The fault ci_doubled (``tests/faults/ci_doubled.patch``) doubles the Ci unit
count where the sizing result is handed to the netlist, and its build
rewrites the netlists of cap_array, cmfb and cp_integrator. Its entry is back
in ``signoff/cp_integrator.toml``, and in the CI runs of commit 15603d6
signoff reported both row faults caught. Under ci_doubled the item
coefficient/schematic failed with mean ± 3σ of 0.5196 to 0.5212 over the
corners (two-core run), half the clean figure, and no sample printed no
figure. The tail_halved build now also rewrites the
OTA's Magic and merged extractions (``make extract-ota``).

5. Not run and limits
=====================

* The two-core CI time was measured on commit 15603d6, whose merger wrote
  summed W with nf. Commit 6f76206 changes the merged form to the kit's
  multipliers and was run in CI on eight cores only.
* Sections 3.1 to 3.6 keep the per-case figures of commit ad16ae2, before
  the cuts. Table 12 gives the row figures after them.
* The block is not drawn, and the rows on the extracted block stand in
  ``signoff/pending``. With the extractions of the drawn capacitor array,
  SC-CMFB, OTA and transmission gate in the block's schematic, cases of the
  settling testbench already fail the settling row at ss_1v62_125c at the
  0.30 V input common mode, with 0.055 to 0.076 %, and at fs_1v98_125c at
  both ends, with 0.052 to 0.126 %, in runs of the settling testbench on the
  block_gain testbench's netlist outside CI on commit cc1d4be; the worst case
  reads 0.0419 % at tt, 0.0495 % at ff_1v98_m40c and 0.0359 % at
  sf_1v62_m40c. At fs_1v98_125c, 0.103 % of the 0.122 % of the to_end case
  with the reference at +0.2 V at the 0.30 V end is the drift of the held
  run. The V_X prediction leaves out the
  plate parasitics that the drawn array adds, and it must take them before
  the testbenches run on the extracted block.
* The slewing fraction that the sizing prints (0.052 at tt, 9.8 ns of
  T_INT) is compared with the time the settling testbench's output holds
  within 10 % of its peak slope at tt, read from a copy of the testbench
  that writes its output (``test_slewing_fraction_against_the_settling_bench_at_tt``).
  The output holds it for 2.75 ns, 0.28 of the prediction, so the 30 %
  cross-check misses. It stands as a strict xfail, a listed miss. The
  output opens Φ1 with a jump of about 78 mV against the step and then
  falls at up to 9.9 mV/ns, a slope that decays from its peak rather than
  holding, so the split of the sizing into slewing and linear settling does
  not describe the schematic's start of Φ1.
* A step outward from a swing end is not run, because its input would lie
  outside the full scale (Section 2.3).
* The V_X model leaves out switch leakage (Section 3.3).
* The finite-gain pole of the testbench misses Table II by about three
  (Section 3.6), a listed miss. The excess is traced to the charge of the
  virtual-ground switch (Section 3.9), which the sizing does not model, and
  the part that the other switches add to or take off the leak is not
  traced.
* With the drawn cells' extractions the output common mode lies −5.1 to
  +5.3 mV from the sizing's prediction with the drawn SC-CMFB's plate gain
  (Section 3.10), lower at fs_1v98_125c than at the other corners, and that
  part is not traced. The schematic cell settles 15.3 to 25.1 mV above the
  prediction.
* Sections 3.1 to 3.7 keep the figures of the sizing before commit ab127d0,
  with the replica at half the sink and vcmo at 0.76 V. Section 3.10 gives
  the rows of the current sizing.
* The coefficient, settling and supply rows are taken on the schematic
  only. The extracted block, with its plate parasitics, will move k by
  about −3.6 % and V_X by more than the switch parts of the balance.
* Of the crossings of the corner table only the slow-and-cold one is run on
  the integrator, for the settling row's from_end case with the reference at
  +0.2 V (Section 3.11). The fast-and-hot crossing at 1.62 V and the
  crossings of passives against transistors are not run, and no other row
  or case is run at the slow-and-cold crossing.
