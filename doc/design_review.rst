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
  the sizing (see the datasheet of the sizing).

The OTA netlist and layout, the capacitor array, the SC-CMFB, the block
layout, the benches, the other planted faults and the hand-over views are not
built yet. A test or run that belongs to one of them is marked "planned".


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
     - planned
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
       ``test_window_edge_cases``)
     - in place
   * - DR-2
     - V_X printed at the end of each integrator bench
     - planned
   * - DR-3
     - coefficient row, 40 samples at five corners
     - planned
   * - DR-3
     - hand check of Cs/(2Ci) from the extracted capacitors
     - planned
   * - DR-3
     - planted fault with the integrating capacitor array doubled, which must
       fail spec:coefficient
     - planned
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
     - offset row, 40 samples at five corners
     - planned
   * - DR-6
     - offset σ as a sizing constraint at every corner, 1.40 mV predicted at
       worst (``make size``)
     - in place
   * - DR-6
     - Pelgrom prediction beside the sampled σ at tt
     - planned
   * - DR-7
     - settling row at five corners
     - planned
   * - DR-7
     - sizing tests that C_L holds every output part and that N' starts from
       Vov/β (``test_load_counts_every_part``,
       ``test_settling_count_starts_from_overdrive``)
     - in place
   * - DR-7
     - predicted beside extracted settling error in the datasheet
     - planned
   * - DR-8
     - device tables at 125 °C, with gm/ID read at a fixed ID/W (pfet_01v8 at
       100 nA/µm and L = 1 µm gives 13.9 S/A at 125 °C against 16.9 S/A at
       27 °C); the lookup refuses a gm/ID that a table does not reach
     - in place
   * - DR-8
     - sizing at the 125 °C tables: the pair at 100 nA/µm with gm/ID and Vov
       read per corner (14.4 S/A and 139 mV at ss_1v62_125c in the sizing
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
(see the datasheet of the sizing). ``signoff/cp_integrator.toml`` includes the
locked limits, so all binding rows are listed, and each row stands as pending
until its bench is built.


2. Cases from a second reading
==============================

A second reading of the plan found four more cases. They were found by reading
only and have not been simulated. Each gives a rule for parts still to be
built. Table 3 lists the cases and their rules.

.. list-table:: Table 3. Cases from a second reading
   :header-rows: 1
   :widths: 7 43 35 15

   * - ID
     - Case
     - Rule
     - Status
   * - C-1
     - Benches that move the reference common mode with the input
       (V_ref,cm = 2·vin,cm − vcmi) hide a failing input common-mode range.
       With a fixed reference common mode in the application, V_X moves by
       twice the input common-mode change. For vcmi = 0.15 V and
       V_ref,cm = 0.35 V, V_X is 0.25 V at 0.20 V input common mode and
       0.05 V at 0.30 V. At 1.62 V and −40 °C the PMOS tail then keeps 0.17 V
       instead of 0.27 V.
     - The port table states one fixed reference common mode. The settling
       and coefficient benches run with it at 0.20 V and 0.30 V input common
       mode, starting from the resulting V_X. The OTA is sized for that range
       of V_X.
     - not built yet; listed as pending
   * - C-2
     - The .noise runs of the noise row use a DC operating point that the
       integrator never reaches. In the frozen Φ1 network neither Ci nor the
       SC-CMFB gives DC feedback, so V_X and the CMFB node are set by leakage
       and gmin and the outputs drift toward a rail. The OTA can then leave
       saturation and read low noise.
     - Noiseless DC-only bench elements hold V_X, the output common mode and
       the CMFB node at their values from the clocked transient. The noise
       bench fails when the branch currents of the OTA differ from those of
       the transient.
     - not built yet; listed as pending
   * - C-3
     - Full-scale reference drive enters the dead band of the switches. With
       vcmi = 0.15 V and 0.30 V input common mode, the bench setting gives
       V_ref,cm = 0.45 V, and ±0.2 V a side puts the reference pins at 0.25 V
       and 0.65 V. At 0.65 V the on-resistance exceeds 100 kΩ, which with
       0.5 pF of series capacitance is a 50 ns time constant. About 2 % is
       left unsettled after 191 ns against 0.05 %.
     - V_ref,cm is fixed at 0.30 V, so the reference drive stays within
       0.1 V to 0.5 V. The settling bench runs at both full-scale reference
       values, with the input chosen for the 150 mV step.
     - The drawn gate measures at most 6.8 kΩ at 0.65 V and 1.62 V, −40 °C
       (row tgate_ron_650mv), which gives 3.4 ns with 0.5 pF, so the case
       does not hold for it. The bench rule is kept and listed as pending.
   * - C-4
     - The specification gives no output swing, so dc_gain and settling are
       proved only near zero output.
     - A differential output swing is added to the specification. The worst
       dc_gain and settling error over zero output and both ends of the swing
       are reported, with the 0.4 pF next-stage load reset in Φ2 and
       reconnected in Φ1.
     - The ±0.3 V swing is in the specification file. The benches are not
       built yet and are listed as pending.

Note that with one fixed reference common mode V_X moves by 0.2 V over the
input common-mode range. The sizing now chooses V_ref,cm and vcmi together
(0.25 V and 0.17 V in the sizing report), so that V_X runs from 0.19 V to
−0.01 V, inside the OTA input range of −0.18 V to 0.25 V in the tolerance box
at 1.62 V. Every switched node lies between the junction floor of −0.07 V and
0.5 V, and the driven pins stay at or above ground. The reference pins sit at
0.05 V and 0.45 V, so the rule of C-3 that fixed V_ref,cm at 0.30 V is
replaced by the solve.
