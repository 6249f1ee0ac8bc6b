=======================================
Design review of the CP integrator
=======================================

The first proof of icefloe-sizer is the front-end integrator of a sensor
delta-sigma modulator on SKY130 1.8 V devices. It is a fully differential
charge-pump integrator with k = 0.5, sampling at 2.56 MHz with an OSR of 128
for a 10 kHz band, and its integration phase T_INT is about 191 ns. The OTA is a
folded cascode with a PMOS input pair, and the switched nodes are held between
a floor set by the switch junctions and 0.5 V, below the dead band of the
transmission gates at mid-rail. The binding rows and the five corners are
those of the architecture of icefloe-sizer, Section 2.

The following parts are built in this release:

* the project skeleton,
* the laygo2 SKY130 technology,
* the cell ``tgate``, a transmission gate of nfet_01v8 2/0.15 µm and
  pfet_01v8 4/0.15 µm,
* the cell ``mim_unit``, one cap_mim_m3_1 unit of about 100 fF,
* the schematic netlists of both cells,
* the signoff configuration ``signoff/cp_integrator.toml``, which runs DRC, LVS
  and extraction on both cells,
* the specification file ``specs/cp_integrator.toml`` and its loader,
* the device tables of nfet_01v8 and pfet_01v8 at five corners, their lookup,
  and the threshold mismatch read from the kit (see the datasheet of the
  device characterisation),
* the sizing core, ``icefloe size``, with its report
  ``design/cp_integrator.sizing.md``, its tests and the two planted faults of
  the sizing (see the datasheet of the sizing),
* the schematic of the folded-cascode OTA, written from the sizing result,
  with each sink split into a fixed part on ``cmref`` and a controlled part
  on ``cmfb`` and the replica that makes ``cmref``, and its dc_gain, offset,
  ota_ac and ota_op testbenches, run on the schematic at five corners (see
  the datasheet of the OTA),
* the sizing of the common-mode path: vcmo, Cc, Cr, the four SC-CMFB
  switches and the predicted output common-mode error (see the datasheet of
  the sizing).

The release before this one added the OTA layout with its extracted rows, the schematic of
the whole integrator with its SC-CMFB cell and capacitor array, and its
settling, supply, cm_step, coefficient and pole testbenches (see the
datasheets of the OTA and of the integrator). The layouts of the capacitor
array, the SC-CMFB cell and the block, the noise testbench, the other planted
faults and the hand-over views are not built yet. A test or run that belongs to one
of them is marked "planned". This release adds the merged-finger extraction
of the OTA and the cuts of the clocked testbenches (Section 4).


1. Findings
===========

The design review of the architecture worked each finding on a concrete case
with short ngspice probes of the kit and hand calculations, and the plan was
changed for each one. Table 1 gives the failing case, the severity and the fix
of findings DR-1 to DR-11.

.. list-table:: Table 1. Failing cases and fixes
   :header-rows: 1
   :widths: 7 10 43 40

   * - ID
     - Severity
     - Failing case
     - Fix
   * - DR-1
     - high
     - With vcmi near 1.0 V and an NMOS input pair, a transmission gate of
       nfet 2/0.15 µm and pfet 4/0.15 µm measures 129 kΩ at 1.0 V in
       sf_1v62_m40c and 454 kΩ at 0.9 V in ss at 1.62 V and −40 °C, against
       330 Ω at 0 V. The Φ1 time constant of about 200 ns exceeds T_INT, and
       the Φ2 top-plate switch leaves about 7 % of the charge unsampled.
     - The OTA has a PMOS input pair with vcmi of 0.1 to 0.25 V, as in
       A Low-Power Delta-Sigma Modulator Using a Charge-Pump Integrator,
       Section VI.B. Switched nodes are held between 0.1 V and 0.5 V. The
       switch on-resistance at each corner and node voltage enters the
       settling prediction, and the switch junctions enter ε1 and ε2.
   * - DR-2
     - high
     - Charge balance sets the OTA input common mode to
       V_X = V_ref,cm + 2(vcmi − vin,cm), not to vcmi. With
       vcmi = vin,cm = 1.0 V and references centred at 0.81 V, V_X is 0.81 V
       and the tail enters triode at sf and −40 °C.
     - The specification gives the input common-mode range and the reference.
       The tool computes V_X at both ends of the range and checks the headroom
       there. Benches start at the equilibrium and print V_X. Case C-1 replaces
       the bench setting V_ref,cm = 2·vin,cm − vcmi with one fixed reference
       common mode.
   * - DR-3
     - high
     - Each cycle adds k·vin + (k/2)·Vos, so the measured k/0.5 is off by
       Vos/(2·vin). With σ(Vos) = 1.5 mV and vin = 20 mV the 3σ error is 11 %.
       The row then fails with exact capacitors, and the fault with Ci doubled
       cannot turn a passing row into a failing one.
     - The bench applies +vin and −vin of about 120 mV in one sample run, so
       both see the same mismatch, and k is taken from half the difference.
   * - DR-4
     - high
     - A record of 2,048 cycles has 1.25 kHz bins and 8 of them in band, so
       its rms scatters by about 18 %, and trnoise does not repeat in ngspice.
       A true 16 µV reads above 20 µV at one of five corners with p ≈ 0.3. The
       record sees 37 % of the 1/f power above 1 Hz, and five transients cost
       about 26 core-minutes.
     - The band of 1 Hz to 10 kHz is part of the specification. The row is
       computed from .noise of the frozen phase networks, with 1/OSR of the
       sampled noise in band and the OTA low-frequency noise weighted by γ_OS
       of Table II of the charge-pump paper. The trnoise transient is a
       recorded goal at tt, Welch-averaged over four segments. Case C-2 sets
       the operating point of the .noise runs.
   * - DR-5
     - high
     - An input pair of 9.2/1 µm at 4 µA gives 17.6 to 19.2 µVrms of 1/f noise
       at the input over the band, above its 16 µV allocation, and no value of
       Cs can recover it.
     - The W·L of the pair is a sizing variable with a 1/f share of 9 µVrms,
       and Cs is sized from the remainder of the budget.
   * - DR-6
     - medium-high
     - At L = 1 µm, with gm/ID of 20 S/A for the pair and 8 S/A for the loads,
       the offset σ is 1.57 mV from the pair, 3.3 mV from the PMOS sources and
       1.85 mV from the NMOS sinks. The total of 4.0 mV exceeds 2 mV, and
       L = 2 µm still gives 2.05 mV.
     - Offset σ is a sizing constraint at each corner with a 1.7 mV target,
       because a σ from 40 samples carries about ±11 %. The folding sources
       and sinks use long channels and low gm/ID.
   * - DR-7
     - medium
     - The SC-CMFB sensing capacitors (0.15 to 0.3 pF per side) load the
       outputs in Φ1 and raise C_L/β by 28 to 42 %. Linear settling starts
       from Vov/β, so N' is 8.2 to 8.6 instead of 7.6. A design sized without
       them settles to 0.1 to 0.5 % against 0.05 %.
     - C_L counts all capacitance on the outputs in Φ1, and
       N' = ln(Vov/(β·ε·V_o,step)) plus a margin at each corner. Case C-4
       extends the settling row to the ends of the output swing.
   * - DR-8
     - medium
     - At 125 °C the highest gm/ID of nfet_01v8 is about 20 S/A, reached below
       0.3 nA/µm, which needs W ≈ 13,000 µm at 4 µA. A pair sized for 20 S/A
       at 27 °C gives about 16 S/A at ss and 125 °C, and Vov is 125 mV instead
       of 80 mV.
     - The pair is sized at a fixed ID/W of 50 to 100 nA/µm. gm/ID and Vov are
       read from the table of each corner into equations 19 to 22 of the
       charge-pump paper (Section III.B).
   * - DR-9
     - medium-high
     - Model loading for 400 mismatch runs costs 24 core-minutes, the fault
       with Ci doubled repeats 200 of them, and five noise transients add 26
       core-minutes. With DRC, LVS, extraction, tables and installs, CI takes
       at least 56 minutes on two cores against a limit of 60.
     - The noise row comes from .noise. Benches are short (three cycles each
       way for the coefficient, one operating point for the offset, 25 cycles
       for settling). Comparator mismatch runs at tt only as a stretch row,
       while mismatch of the binding rows stays at five corners. Each issue
       reports its CI time, and the noise transient leaves CI first if a run
       passes 50 minutes.
   * - DR-10
     - low
     - OSR 64 with 2.56 MHz and 10 kHz is accepted, and Cs comes out wrong by
       a factor of 2. A failed ss sweep leaves four tables, and the maximum
       over them undersizes the current.
     - The tool rejects a sampling rate that differs from 2·OSR·bandwidth by
       more than 0.1 %. It stops when one of the five tables is missing or off
       the grid, and names the corner.
   * - DR-11
     - low
     - The lock reads supply.ota_ua and kickback.peak_mv, which no bench of
       the first plan printed.
     - A supply bench prints supply.ota_ua, and the kickback bench prints
       kickback.peak_mv (the architecture of icefloe-sizer, Section 6).

In Table 1, "the charge-pump paper" is A Low-Power Delta-Sigma Modulator Using
a Charge-Pump Integrator. The remaining planted faults of the architecture of
icefloe-sizer, Section 7, fail their named checks without a change to the
design, as worked in the design review of the architecture, Section 2.

Table 2 lists the test or run that covers each finding and its status in this
release.

.. list-table:: Table 2. Coverage of the findings
   :header-rows: 1
   :widths: 10 70 20

   * - ID
     - Test or run
     - Status
   * - DR-1
     - rows tgate_ron and tgate_ron_650mv on the extracted transmission gate,
       on-resistance over 0.1 V to 0.65 V at five corners and at 1.62 V and
       −40 °C for every process (recorded without a bound)
     - in place
   * - DR-1
     - switch tables of on-resistance, junction capacitance and junction
       current against node voltage at every corner, supply and temperature
       (``make tables``); composed for the leaf-cell gate they agree with
       tgate_ron_650mv to three digits
     - in place
   * - DR-1
     - settling and coefficient rows at sf_1v62_m40c
     - settling met on the schematic, 0.0090 % at sf_1v62_m40c with the
       next stage's switches sized from their peak on-resistance, and
       coefficient met, 1.0409 ± 0.0004 (3σ) there (commit ad16ae2)
   * - DR-1
     - slow-and-cold crossing run (ss, 1.62 V, −40 °C) outside CI
     - planned
   * - DR-1
     - sizing test that the predicted Φ1 pole uses the worst on-resistance
       (``test_switch_pole_uses_worst_node``, the path resistance at the
       highest reference pin and V_X against every other pair of ends)
     - in place
   * - DR-1
     - switch junctions in ε1 and ε2, and the window floor from the junction
       forward current at 125 °C (``icefloe size``)
     - in place
   * - DR-2
     - common-mode test of the V_X formula against the behavioural model, at
       both input common-mode ends with the chosen V_ref,cm and vcmi
       (``test_behaviour.py``, ``test_common_mode_against_behaviour``)
     - in place
   * - DR-2
     - headroom solve of V_ref,cm and vcmi with every switched node and V_X
       checked at both input common-mode ends (``test_windows_inside``,
       ``test_window_edge_cases``, ``test_vx_edges_two_millivolts_each_side``)
     - in place
   * - DR-2
     - dc_gain testbench at both ends of the V_X range (dc_gain/schematic,
       66.38 dB least at fs_1v98_125c)
     - in place on the schematic
   * - DR-2
     - V_X printed at the end of each integrator bench and held to the
       sizing's charge balance with switch junctions and switch charge
       (``icefloe/sizing/balance.py``, ``test_balance.py``)
     - in place on the schematic (settling, supply, cm_step); every run
       within the loop check, 8.7 mV of 22.1 mV at worst (commit ad16ae2)
   * - DR-3
     - coefficient row, 40 samples at five corners
     - met on the schematic, 1.0396 to 1.0433 with 3σ (commit ad16ae2)
   * - DR-3
     - hand check of Cs/(2Ci) from the extracted capacitors
     - from the schematic's unit counts, within 0.25 %
       (``test_coefficient_against_the_netlists_capacitors``); extracted
       capacitors planned
   * - DR-3
     - planted fault with the integrating capacitor array doubled, which must
       fail spec:coefficient
     - ci_doubled caught on the schematic outside CI; its entry waits for CI
       time (pending row release:fault:ci_doubled); the array's layout
       planned
   * - DR-4
     - noise row from .noise
     - planned
   * - DR-4
     - hand check of the noise method against kT/C of a plain RC sampler
     - planned
   * - DR-4
     - trnoise transient goal at tt beside the noise row in the datasheet
     - planned
   * - DR-5
     - sizing test that the 1/f share of 9 µVrms holds at 125 °C at every
       process (``test_flicker_share_at_hottest``)
     - in place
   * - DR-5
     - noise row
     - planned
   * - DR-6
     - offset row, 40 samples at five corners (offset_sigma on the extracted
       OTA, 1.49 to 1.52 mV; schematic 1.58 to 1.62 mV)
     - in place
   * - DR-6
     - offset σ as a sizing constraint at every corner, with the controlled
       sink parts counted, 1.49 mV predicted at worst (``make size``)
     - in place
   * - DR-6
     - Pelgrom prediction beside the sampled σ at tt, ratio 1.08 against a
       bound of 0.5 to 2 (``test_offset_sigma_against_pelgrom_at_tt``)
     - in place on the schematic
   * - DR-7
     - settling row at five corners
     - met on the schematic at every corner, 0.0414 % at worst at
       fs_1v98_125c (commit 20aae29)
   * - DR-7
     - sizing tests that C_L holds every output part and that N' starts from
       Vov/β (``test_load_counts_every_part``,
       ``test_settling_count_starts_from_overdrive``)
     - in place
   * - DR-7
     - predicted beside extracted settling error in the datasheet
     - schematic beside the prediction in the integrator datasheet; extracted
       block planned
   * - DR-8
     - device tables at 125 °C, with gm/ID read at a fixed ID/W (pfet_01v8 at
       100 nA/µm and L = 1 µm gives 13.9 S/A at 125 °C against 16.9 S/A at
       27 °C); the lookup refuses a gm/ID that a table does not reach
     - in place
   * - DR-8
     - sizing at the 125 °C tables: the pair at 100 nA/µm with gm/ID and Vov
       read per corner (14.2 S/A and 141 mV at ss_1v62_125c in the sizing
       report), and the 1/f and Cs tests at 125 °C
     - in place
   * - DR-9
     - CI time reported by each issue
     - planned
   * - DR-10
     - cases in ``tests/cases/spec`` for an inconsistent fs, OSR and
       bandwidth (OSR 64, and rates just inside and just outside 0.1 %), and
       table-set tests with a corner deleted, a garbled file and an axis off
       the grid, each refused with the corner named
     - in place
   * - DR-11
     - signoff run fails a binding row whose bench is missing
     - in place

The on-resistance rows of the drawn transmission gate give DR-1 its first
measured figures (see the datasheet of the leaf cells, Section 1.2). The
device tables and the checks of the specification file and the table set
cover the table side of DR-1, DR-8 and DR-10 (see the datasheet of the device
characterisation). The sizing covers its side of DR-1, DR-2 and DR-5 to DR-8
(see the datasheet of the sizing). The OTA schematic gives DR-2 and DR-6
their first simulated figures (see the datasheet of the OTA).
``signoff/cp_integrator.toml`` includes the locked limits, so all binding rows
are listed, and each row stands as pending until its bench and its extracted
cell are built.


2. Cases from a second reading and its review
=============================================

A second reading of the plan found four cases (C-1 to C-4), found by reading
only. The changed plan then went to one more reviewer, who worked its
arithmetic by hand and with short ngspice probes of the kit and found three
more faults (R2-1 to R2-3). Table 3 gives each case and the rule that the
plan took for it.

.. list-table:: Table 3. Cases from the second reading and its review
   :header-rows: 1
   :widths: 7 9 44 40

   * - ID
     - Severity
     - Case
     - Rule
   * - C-1
     - high
     - Benches that move the reference common mode with the input
       (V_ref,cm = 2·vin,cm − vcmi) hide a failing input common-mode range.
       With a fixed reference common mode in the application, V_X moves by
       twice the input common-mode change. For vcmi = 0.15 V and
       V_ref,cm = 0.35 V, V_X is 0.25 V at 0.20 V input common mode and
       0.05 V at 0.30 V.
     - One fixed V_ref,cm. Every integrator bench runs at both ends of the
       input common-mode range from that end's equilibrium V_X and prints V_X.
   * - C-2
     - high
     - The .noise runs of the noise row use a DC operating point that the
       integrator never reaches. In a frozen phase V_X, the output common mode
       and the CMFB node float toward a rail, and the row can read low on a
       noisy block.
     - A short clocked transient first. V_X, both outputs and the CMFB node
       are held at its end values, and the bench gives no figure when the
       supply current differs by more than 5 % or a hold carries more than
       1 % of the tail current.
   * - C-3
     - medium
     - Full-scale reference drive was never applied by a bench, so reference
       pins outside the switch window would pass the settling row at the
       reference common mode.
     - Settling at both full-scale reference values, with the input chosen to
       give the largest step.
   * - C-4
     - medium
     - With no output swing in the specification, gain and settling were
       proved only near zero output, and a cascode that leaves saturation at
       0.25 V differential passes every row.
     - A differential output swing of ±0.3 V in the specification. DC gain at
       zero and both swing ends, settling ending at each swing end with the
       switched next-stage load, and the saturation invariant at the swing
       ends.
   * - R2-1
     - high
     - A reference common mode fixed at 0.30 V forced vcmi = 0.20 V and V_X up
       to 0.30 V. pfet_01v8 at 100 nA/µm and 1.62 V has a VSG of 1.10 to
       1.22 V at sf and −40 °C, so the tolerance box left the PMOS tail no
       headroom. A nominal pin of 0.10 V also failed a plain floating-point
       window test.
     - V_ref,cm and vcmi are outputs of the headroom solve, with V_X,max near
       0.15 V. The window floor comes from the switch-junction forward current
       at 125 °C, edges are compared with a 1 mV tolerance, and in the box Vov
       is VGS − VT from the tables, not 2·ID/gm.
   * - R2-2
     - high
     - At the plan's own rates a clocked cycle costs 0.33 to 0.45 s, so the
       8,192-cycle noise transient passes signoff's 30-minute run limit, and
       the settling bench and the tail-halved fault add 17 to 23
       core-minutes.
     - The long noise transient never runs in CI, a 256-cycle short form
       does, and the budget is about 90 core-minutes. Every issue measures
       its CI time on two cores.
   * - R2-3
     - high
     - A 0.4 pF next-stage load whose near plate is reset to 0.30 V takes 140
       to 260 fC a side each Φ1 and drops the output common mode by about
       0.18 V, which the sizing left out.
     - The next stage is common-mode insensitive. Its differential charge,
       0.4 pF times the largest output a side (60 fC at 0.15 V), enters the
       slewing charge.

Table 4 gives the test or run that covers each case and its status in this
release.

.. list-table:: Table 4. Coverage of the cases
   :header-rows: 1
   :widths: 8 67 25

   * - ID
     - Test or run
     - Status
   * - C-1
     - windows invariant with one fixed V_ref,cm at both input common-mode
       ends (``test_windows_inside``, ``test_common_mode_against_behaviour``)
     - in place
   * - C-1
     - dc_gain at both ends of the V_X range that the fixed V_ref,cm gives
       (dc_gain/schematic)
     - in place on the schematic
   * - C-1
     - settling, coefficient, supply and noise benches at both input
       common-mode ends from their equilibrium V_X
     - settling, supply and coefficient in place on the schematic; noise
       planned
   * - C-2
     - noise bench with the held operating point and its consistency test
     - planned (pending row release:case:noise_operating_point)
   * - C-3
     - reference pins of both full-scale values inside the switch window
       (``test_windows_inside``)
     - in place
   * - C-3
     - settling bench at both full-scale reference values
     - in place on the schematic
   * - C-4
     - dc_gain at zero and at both ends of the ±0.3 V swing, least of six
       points (dc_gain/schematic, 66.38 dB least at fs_1v98_125c)
     - in place on the schematic
   * - C-4
     - saturation at both swing ends, in the sizing over the tolerance box
       (``test_saturated_everywhere``) and in simulation against the sizing at
       1.62 V (``test_saturation_against_sizing_at_lowest_supply``)
     - in place
   * - C-4
     - settling ending at each swing end with the switched next-stage load
     - in place on the schematic
   * - R2-1
     - headroom solve of V_ref,cm and vcmi (0.250 V and 0.175 V in the
       sizing report, V_X from 0.200 V to 0.000 V)
     - in place
   * - R2-1
     - window floor from the switch junction at 125 °C (−0.049 V in the
       sizing report) and the 1 mV tolerance
       (``test_window_tolerance_of_one_millivolt``)
     - in place
   * - R2-1
     - a case 2 mV inside and one 2 mV outside the V_X top, the switched-node
       floor and the 0.5 V ceiling at both input common-mode ends, the outside
       ones refused with the edge named
       (``test_vx_edges_two_millivolts_each_side``); the top and the driven
       floor of vcmi (``test_window_edge_cases``)
     - in place
   * - R2-1
     - tolerance box on VT and VGS − VT (``test_box_moves_overdrive_by_its_magnitude``)
     - in place
   * - R2-1
     - dc_gain at both ends of the V_X range (dc_gain/schematic)
     - in place on the schematic
   * - R2-2
     - CI time on two cores, reported by each issue
     - in place
   * - R2-3
     - next-stage charge in the slewing charge, against 0.4 pF × 0.15 V =
       60 fC (``test_next_stage_charge_by_hand``)
     - in place
   * - R2-3
     - settling bench with the switched next-stage load
     - in place on the schematic

The solve puts V_X,max at 0.20 V rather than the 0.15 V that the plan
estimated. The OTA input range in the tolerance box at 1.62 V reaches
0.246 V, so the PMOS tail stays saturated there, and the ota_op testbench at
1.62 V gives the tail 217 to 578 mV of margin over the five corners (see the
datasheet of the OTA). The reference pins sit at 0.05 V and 0.45 V, so the
rule of the first reading that fixed V_ref,cm at 0.30 V is replaced by the
solve.


3. Cases from the third review
==============================

Design review of the architecture, Section 3, set the sized OTA against the
integrator it goes into. It used short ngspice probes of the kit (operating
points at five corners, a clocked Φ1 deck with the OTA, the drawn
transmission gate at its node voltages), a folded-cascode OTA of another
project run through the dc_gain method beside an AC analysis, and the device
tables against direct operating points between grid lengths, and it found
R3-1 to R3-5. The review of the change that followed probed an example split
of the sink (fixed part 41/8 µm, controlled part 3.37/0.5 µm, replica
1/0.5 µm at 1 µA) and found R3-6 to R3-9. The plan was changed for each one
(the architecture of icefloe-sizer, Sections 3.1, 3.2, 4.1 and 6). Table 5
gives each case and its fix.

.. list-table:: Table 5. Cases from the third review and their fixes
   :header-rows: 1
   :widths: 7 9 44 40

   * - ID
     - Severity
     - Failing case
     - Fix
   * - R3-1
     - high
     - Each 20/8 µm sink has 0.90 to 0.96 pF of gate capacitance, so the
       control node carries 1.8 to 1.9 pF against 0.2 to 0.4 pF of CMFB
       capacitance, a sense divider of 0.10 to 0.18. With the OTA and a
       1.37 pF Φ1 load a common-mode kick decayed with 62 ns at tt and 75 ns
       at ss_1v62_125c, against 19 ns for the differential loop, and 6 to 9 %
       of it was left at the end of the 191 ns phase. Every OTA testbench
       closes the loop with an ideal element, so none of them showed it.
     - Each sink is split into a fixed part on a replica bias and a
       controlled part on the control node, and the sizing counts every gate
       on the control node. The common-mode time constant is recorded
       (R3-8). Cc and Cr count in C_L.
   * - R3-2
     - high
     - The loop settles at vcmo + V(control) − V(reference). The sinks need
       0.754 to 0.796 V on the control node over the five corners, and the
       cell offered only vbn1 (0.48 to 0.62 V) and vbn2 (0.97 to 1.14 V). A
       refresh against vbn1 puts the output common mode near 1.2 V, past the
       top of the window with the +0.15 V swing, and one against vbn2 puts it
       0.2 to 0.36 V low.
     - A replica bias is brought out as the OTA port ``cmref``, and the
       sizing predicts the output common-mode error from it at the corners,
       the crossings and the tolerance box. Its first form, a copy of the
       controlled part alone, did not track (R3-6).
   * - R3-3
     - high
     - vcmo = 0.91 V lay in the transmission-gate dead band. The drawn gate
       measured 205 kΩ at 0.91 V (peak 248 kΩ) at sf_1v62_m40c and a 455 kΩ
       peak at ss, 1.62 V, −40 °C, which gives 20 to 45 ns with one 99 fF
       unit against the plan's 19.5 ns. At the cold crossing with the output
       at a swing end the refresh capacitor still drew about 4.5 nA at the
       end of Φ1, about 0.1 % of output error, twice the settling row. The
       sizing had counted these switches as 5 fF of junction only.
     - vcmo is the lowest value that the output window allows, raised only
       as far as the DC gain needs. Every switch at the outputs, at vcmo and
       at the control node is sized from its peak on-resistance over its
       node's range at every corner and at the cold crossing, and its
       junctions count in C_L.
   * - R3-4
     - medium
     - On the other project's OTA the dc_gain method agreed with an AC
       analysis of the same point within 0.01 dB and with the stated 53.7 dB
       within 0.3 dB. With the output common mode set to an unreachable
       1.5 V the control node railed, the output common mode sat at 1.41 V,
       the servo input went to 168 mV and the output missed its target by
       24 mV, and the method still printed 7.7 to 31 dB without a flag. The
       deck's AC check runs inside the same loops, so it cannot catch a wrong
       operating point.
     - Each OTA testbench prints no figure when the output common mode
       misses vcmo by more than 1 mV, the control node is within 50 mV of a
       rail, the servo input reaches 90 % of its bound, or the output misses
       its target by more than 1 mV.
   * - R3-5
     - medium
     - At L = 0.6 µm, between the 0.5 and 0.75 µm grid lengths, and VSG
       0.93 V at tt and 27 °C, the table's ID/W of pfet_01v8 lay 15 to 16 %
       above a direct operating point, and 7 to 13 % at 125 °C. At
       L = 3 µm it lay 8 to 10 % above, and nfet_01v8 was off by up to
       4.5 %. gm/ID agreed within 1 % and grid points agreed exactly. The
       sizing used grid lengths only, so no figure of the OTA was affected.
     - The drain current is interpolated in log between grid lengths and
       gate voltages, and the sizing keeps grid lengths or checks an
       off-grid device against a direct operating point.
   * - R3-6
     - high
     - In the example the long fixed part on ``cmref`` and the short replica
       drift apart over the corners. The output common-mode error was
       −8.4 mV at fs_1v98_125c, +18.1 mV at sf_1v62_m40c and +44.5 mV at ff
       and 125 °C. At ss, 1.62 V, −40 °C the fixed part alone drew 16.67 µA
       against the 16.5 µA needed, so the loop could not close. With vcmo
       1 mV above the window edge the low swing end at fs_1v98_125c lay
       7.4 mV outside.
     - The replica is a scaled copy of the whole sink, both parts with their
       gates tied, fed a scaled copy of the sink current. vcmo sits at the
       window edge plus the worst predicted error over the corners, the
       crossings and 3σ.
   * - R3-7
     - high
     - The output common-mode error is −ΔVT(replica)·(1 + gm_f/gm_c), which is
       3.2·ΔVT in the example. A 1/0.5 µm replica has a σ(VT) of 4.8 mV, so
       σ_CM is about 15 mV, and a fixed 5 mV loop check would void about 75 %
       of the 40 coefficient samples.
     - The replica's W·L keeps its part of σ_CM at or below 1 mV. The
       integrator benches' common-mode check allows four times the predicted
       σ plus 2 mV.
   * - R3-8
     - high
     - The example's controlled part adds
       √2·(3.4/√1.69)·(73.7/131) = 2.1 mV at the input, so σ is about 2.5 mV
       against the 2 mV row and the 1.7 mV target. The split still missed
       the time-constant bound (21 ns against 19 ns), and a larger gm_c to
       meet it worsens the offset.
     - The controlled part, Cc and Cr are sized together under the offset
       target and the output window, with the common-mode residual at the
       end of Φ1 after the largest disturbance of a cycle counted. The time
       constant is recorded, not bounded.
   * - R3-9
     - high
     - The control node touches only capacitors, gates and open switches.
       ngspice leaves it at VDD/2 (0.81 to 0.99 V over the corners), where
       the example's controlled part draws 17 to 113 µA against 4 µA and the
       outputs start near ground. A charge error of about 0.9 V on Cc needs
       8 cycles to reach 5 mV at ρ = 0.5 and 18 at ρ = 0.75, against benches
       of 9 and 12 cycles.
     - The integrator benches set initial conditions on the control node,
       both outputs and V_X at the predicted values, and run the settle-in
       cycles that the sizing prints before they measure.

Table 6 gives the test or run that covers each case and its status in this
release. The figures are those of commit ad7dbca (see the datasheets of the
sizing and of the OTA).

.. list-table:: Table 6. Coverage of the cases from the third review
   :header-rows: 1
   :widths: 8 67 25

   * - ID
     - Test or run
     - Status
   * - R3-1
     - sense divider of the chosen split at least 0.5 at tt, with both
       controlled gates and the top plates of Cc and Cr
       (``test_commonmode.py``, ``test_sense_divider_of_the_choice``)
     - in place
   * - R3-1
     - gate capacitance of both controlled parts from the ota_op testbench
       against the sizing at tt within 10 %, 368.7 fF against 368.8 fF
       (``test_ota_benches.py``,
       ``test_control_node_gates_against_sizing_at_tt``)
     - in place on the schematic
   * - R3-1
     - cm_step bench on the integrator at five corners, recorded (τ of 20.3
       to 30.7 ns, 0.79 to 0.83 of the prediction,
       ``test_cm_step_tau_against_sizing_at_tt``)
     - in place on the schematic
   * - R3-1
     - settling row with the block's own SC-CMFB
     - in place on the schematic, unmet (pending row
       cp_integrator:spec:settling_error/schematic)
   * - R3-2
     - V(cmfb) − V(cmref) from the ota_op testbench against the sizing at
       both V_X ends at tt within 3 mV, and V(cmref) within 20 mV
       (``test_ota_benches.py``,
       ``test_common_mode_error_against_sizing_at_tt``)
     - in place on the schematic
   * - R3-2
     - both swing ends with the predicted error, 2 mV inside and 2 mV past
       each cascode edge, and the chosen vcmo inside the window
       (``test_sizing.py``, ``test_output_window_with_the_common_mode_error``)
     - in place
   * - R3-2
     - V_X and the output common mode printed by every integrator bench and
       held within 5 mV of the prediction
     - in place on the schematic, held within four times the predicted σ
       plus 2 mV (11.0 to 11.2 mV); V_X misses it at the 0.30 V end at
       ff_1v98_m40c and fs_1v98_125c (pending rows of settling and supply)
   * - R3-2
     - output common mode with the drawn cells against the prediction with
       the drawn SC-CMFB's plate gain
       (``test_output_common_mode_against_the_plate_gain``), OTA gain there
       (row dc_gain_in_block)
     - in place: within 5.3 mV; 66.57 dB least
   * - R3-3
     - vcmo of 0.760 V, the window's lowest 0.720 V raised until the
       predicted gain reaches 66 dB at every corner (``make size``)
     - in place
   * - R3-3
     - each SC-CMFB switch against its peak on-resistance at every corner and
       the cold crossing, within 5 % of the phase, with one finger fewer past
       it (``test_commonmode.py``, ``test_switch_sized_from_its_peak``), and
       the pair in series 1 % inside and outside a tenth of the phase
       (``test_switch_pair_time_constant_edge``)
     - in place
   * - R3-3
     - settling row at sf_1v62_m40c
     - in place on the schematic, 0.0958 % against 0.05 % (pending row
       cp_integrator:spec:settling_error/schematic)
   * - R3-3
     - slow-and-cold crossing: row settling_error_slow_cold, the from_end step
       with the reference at +0.2 V on the drawn cells (crossing_settling)
     - in place, 0.0232 % (commit cc1d4be); other rows and crossings
       planned (pending row release:run:crossings)
   * - R3-4
     - copies of all four OTA decks with vcmo at 2.2 V print no figure and
       one loop-open line (``test_ota_benches.py``,
       ``test_common_mode_out_of_reach_prints_no_figure``), the dc_gain and
       offset_sigma rows then fail
       (``test_common_mode_out_of_reach_fails_the_row``), a copy of ota_op
       with a servo bound of 10 µV prints no figure
       (``test_short_servo_bound_prints_no_figure``), and every deck checks
       every operating point with one text
       (``test_loop_check_is_one_text_in_every_deck``)
     - in place
   * - R3-4
     - the committed decks, with every loop closed, print every figure
       (``test_committed_decks_print_every_figure``)
     - in place
   * - R3-5
     - 20 off-grid points of nfet_01v8 and pfet_01v8 at 27 and 125 °C against
       direct operating points, ID/W within 2 % and gm/ID within 1 %
       (``test_table_points.py``, ``test_off_grid_current``,
       ``test_off_grid_gm_id``)
     - in place, with 6 points that miss 2 % in ID/W (2.1 to 3.9 %) and one
       that misses 1 % in gm/ID (1.3 %) as strict xfails (pending row
       release:case:table_off_grid_length)
   * - R3-6
     - a fixed part of four times its fingers, which alone draws more than
       the sink needs, refused because the loop cannot close
       (``test_commonmode.py``,
       ``test_fixed_part_alone_past_the_need_is_refused``)
     - in place
   * - R3-6
     - error rows at the five corners, both crossings and the four box
       corners, at both V_X ends
       (``test_error_rows_cover_corners_crossings_and_box``)
     - in place
   * - R3-6
     - output common mode printed by every integrator bench against the
       prediction
     - in place on the schematic
   * - R3-7
     - replica σ bound at 0.998, 1.000 and 1.002 mV
       (``test_commonmode.py``, ``test_replica_sigma_bound``), and the
       replica's σ by hand (``test_replica_sigma_by_hand``), 0.93 mV in the
       sizing report
     - in place
   * - R3-7
     - coefficient row, 40 samples at five corners, none void
     - none void on the schematic after the bias chains entered the sizing's
       σ (commit ad16ae2); 27 of 200 were void before
   * - R3-8
     - offset target edge at 1.698 and 1.702 mV with the controlled part
       named (``test_commonmode.py``, ``test_offset_target_edge``), and one
       1/0.5 µm controlled finger alone past the target
       (``test_small_controlled_part_alone_breaks_the_offset``)
     - in place
   * - R3-8
     - offset row with the split sinks, 40 samples at five corners
       (offset_sigma on the extracted OTA, 1.49 to 1.52 mV)
     - in place
   * - R3-9
     - settle-in cycles by hand, 7 at ρ = 0.5 from 9 mV, 6 from 6.4 mV, 16 at
       ρ = 0.75 and none from 0.05 mV (``test_commonmode.py``,
       ``test_settle_in_cycles_by_hand``), 7 cycles in the sizing report
     - in place
   * - R3-9
     - initial conditions and settle-in cycles in the integrator benches,
       with a copy started without them that must print no figure
     - in place on the schematic: a copy of the settling testbench without
       the initial conditions and with one cycle before the measured one ends
       with V_X at 0.83 V and prints no figure
       (``test_bench_without_its_start_prints_no_figure``)

The sizing covers its side of R3-1 to R3-3 and R3-6 to R3-9, and the OTA
testbenches give R3-1, R3-2 and R3-8 their first simulated figures. The
tables still interpolate gm_w linearly between grid lengths, where it runs
high, and every length that the sizing uses is a grid length. Every case
that needs the SC-CMFB in a circuit waits for the integrator, because the
OTA testbenches close the common-mode loop with an ideal element.


4. Cases from the fourth review
===============================

Design review of the architecture, Section 4, read the plan against the
figures of the integrator's schematic, the sizing report and a clean-clone CI
run on eight and two cores, and found R4-1 to R4-5. The review of the change
that followed found R4-6 to R4-10. The plan was changed for each one (the
architecture of icefloe-sizer, Sections 3.2, 4.5, 6, 7 and 8). Table 7 gives
each case and its fix.

.. list-table:: Table 7. Cases from the fourth review and their fixes
   :header-rows: 1
   :widths: 7 9 44 40

   * - ID
     - Severity
     - Failing case
     - Fix
   * - R4-1
     - high
     - The supply row read up to 57.9 µA against 60 µA on the schematic, and
       the extracted OTA drew 1.4 % more. The replica at half the sink's
       fingers draws 9 µA for 0.93 mV of common-mode σ, beside 5 mV from the
       bias chains, and the sizing predicted no supply current.
     - The replica's σ is a share of the common-mode budget, and the sizing
       predicts the supply branch by branch at every corner and holds the
       worst to 51 µA.
   * - R4-2
     - high
     - The ci_doubled fault's rerun of 200 coefficient samples put CI on two
       cores near 65 minutes, so its entry waited in the pending list.
     - The coefficient testbench is cut to the cycles that its
       offset-cancelled difference needs, the sizing runs once in CI, and the
       entry returns.
   * - R4-3
     - medium
     - The pole testbench leaks 160 ppm a cycle at tt against 51 ppm from
       Table II of the charge-pump paper at 73.8 dB, and the cause is not
       traced.
     - Copies of the pole testbench that change one thing each trace it, and
       the prediction counts the cause.
   * - R4-4
     - medium
     - 72 table points between grid lengths gave ID/W up to 5.17 % off a
       direct operating point after the log(ID) interpolation.
     - Off-grid lengths stay out of the sizing until the table meets 2 %.
   * - R4-5
     - medium
     - The schematic's MIM has no plate parasitic, so k/0.5 reads 1.040 to
       1.043 where the sizing predicts 1.005 for the drawn array.
     - The sizing prints k for bare capacitors, and the capacitor array's
       extraction measures the plate parasitics against the sizing's.
   * - R4-6
     - high
     - The first form of the R4-2 change raised the CI limit that the
       specification sets at 60 minutes.
     - The limit stays at 60 minutes with a mark of 50 on two cores.
   * - R4-7
     - high
     - Magic extracts every finger as a device (420 against 25 in the OTA),
       and the simulation cost follows the instance count, so the block's
       rows and faults on its extraction would pass the CI limit by
       themselves.
     - The block is signed off on the project's merged-finger extraction,
       whose cost factor is measured on one coefficient sample before the
       block is drawn.
   * - R4-8
     - medium
     - A copy of the pole trace ran the OTA testbenches' common-mode loop in
       a clocked transient, where it oscillates.
     - That loop runs behind a low-pass of about 10 T and counts only when its
       loop check holds.
   * - R4-9
     - medium
     - Cs/(2Ci) leaves out ε1 and ε2 and would fail a correct drawn block,
       and the coefficient's finite-gain error cannot catch a factor of 2 in
       the gain.
     - The coefficient is compared with equations 23 and 24 on the extracted
       capacitances, and the gain with an AC analysis and the traced pole.
   * - R4-10
     - medium
     - A fault build that remakes only the patched cell's GDS never reaches
       the extracted block.
     - Each fault's build remakes every netlist and GDS from the patched cell
       up to the block.

Table 8 gives the test or run that covers each case and its status in this
release.

.. list-table:: Table 8. Coverage of the cases from the fourth review
   :header-rows: 1
   :widths: 8 67 25

   * - ID
     - Test or run
     - Status
   * - R4-1
     - supply predicted branch by branch and held to 51 µA
       (``icefloe/sizing/supply.py``, ``tests/test_supply.py``), the branch
       sum against the supply testbench at tt and fs_1v98_125c within 3 %
       (``test_supply_branch_sum_against_the_testbench``), the supply row at
       five corners on the schematic and the dc_gain testbench's supply on
       the merged-finger extraction
     - in place (commit ab127d0): 41.91 to 47.47 µA on the schematic, 48.20 µA
       extracted at fs_1v98_125c (``signoff run --only drc,lvs,pex,spec``);
       the block's extraction waits for its layout
   * - R4-2
     - ci_doubled entry in ``signoff/cp_integrator.toml``, caught in CI
       (coefficient/schematic 0.5196 to 0.5212); coefficient testbench at 3
       settle-in cycles and one cycle each way
       (``test_settle_in_cut_keeps_the_coefficient``,
       ``test_one_cycle_each_way_keeps_the_coefficient``); sizing once in CI
       (``test_committed_report_is_current`` reads the build's result)
     - in place (commit 15603d6)
   * - R4-3
     - copies of the pole testbench that trace the leak
       (``tests/test_pole_trace.py``); the copy with the virtual-ground switch
       alone ideal reads the formula
     - traced to the virtual-ground switch's charge; the sizing has no model
       of it, so the Table II cross-check stays a strict xfail
       (``test_pole_against_table_two_at_tt``, a listed miss)
   * - R4-4
     - off-grid table points as strict xfails
     - in place (pending row release:case:table_off_grid_length)
   * - R4-5
     - k/0.5 of the schematic's bare units printed beside the drawn array's
       prediction, and held within 0.5 % of the coefficient testbench at tt
       (``test_coefficient_against_the_schematic_prediction``); cap_array
       extraction against the sizing's plate fractions
       (``tests/test_plate_fractions.py``)
     - measured on the drawn array: bottom 6.71 %, top 5.32 % against 7 %
       and 1.75 %; the sizing refuses the design with the measured top
       fraction (supply), so it keeps the plan's, a listed miss (pending row
       release:case:plate_fractions); the extracted rows wait for the block
   * - R4-6
     - CI on two cores within 50 minutes: 2156 s on commit 15603d6,
       2510 s on commit d861ece and 2701 s on commit 76e4657, with the
       capacitor array and the SC-CMFB cell drawn (``taskset -c 0,1``, clean
       clone, empty HOME)
     - in place
   * - R4-7
     - merged-finger extraction of the OTA (``layout/merge.py``,
       ``make extracted``), the OTA's rows signed off on it, gain and supply
       against Magic's at tt and fs_1v98_125c
       (``test_gain_and_supply_against_magic``), one coefficient sample timed
       on the three netlists (``make block-cost``, factor 1.17)
     - in place for the OTA; the offset σ against Magic's is a listed miss
       (pending row release:case:merged_offset_sigma); the block waits for
       its layout
   * - R4-8
     - loop check of the pole copies (``test_bench_common_mode_loop_copy``)
     - in place; that copy's loop does not hold, so it does not count (a
       strict xfail)
   * - R4-9
     - coefficient against equations 23 and 24 on the extracted capacitors,
       gain against an AC analysis (``test_dc_gain_against_ac_at_tt``) and
       against the gain the traced pole implies
       (``test_implied_gain_against_dc_gain_at_tt``)
     - gain in place; k/0.5 from equations 23 and 24 on the extracted array
       reads 1.0131 (1.0081 with the P-to-N wiring counted twice) against the
       prediction's 1.0053 at tt
       (``test_extracted_coefficient_beside_the_prediction``)
   * - R4-10
     - tail_halved build remakes the OTA's netlist, GDS and both extractions;
       ci_doubled build remakes the array, SC-CMFB and block netlists
     - in place up to the cells drawn so far
