==============================
Sizing of the CP integrator
==============================

``icefloe size`` turns the specification and the device tables into a sized
CP integrator: capacitor unit counts, the transmission gates, every device of
the folded-cascode OTA and its bias, the reference and sampling common modes,
and the figures it predicts at the five sign-off corners. The same code sizes
the conventional integrator for the same specification, so the two tail
currents can be compared. ``make size`` writes ``build/size/cp_integrator.json``
for the flow and the report ``design/cp_integrator.sizing.md`` beside it.

The figures on this page come from the run of ``make size`` that wrote the
committed report on the commit that adds this page, on the tables of
``make tables`` (ngspice 45, sky130A). Equation and table numbers are those
of A Low-Power Delta-Sigma Modulator Using a Charge-Pump Integrator, called
the charge-pump paper below.


1. Method
=========

1.1 Order of the steps
----------------------

The sizing is a fixed-point loop. Each pass builds the OTA devices for the
present tail current and lengths, then takes these steps in order:

#. The folding sources and the sinks are lengthened until their offset parts
   fit their shares of the 1.7 mV target at every corner.
#. The input pair, at a fixed 100 nA/µm, is lengthened until its 1/f noise
   at the integrator input fits 45 % of the noise target (9 µVrms of 20) and
   its offset part fits its share. When a load holds the largest 1/f part,
   that load is lengthened first.
#. Cs is the least whole number of units for which kT/C of both phases and
   the sampled OTA noise fit what the 1/f part leaves of 80 % of the target,
   at 125 °C, every process and the low capacitor corner.
#. Ci is the unit count that brings the input-path coefficient
   k(1 − ε1) nearest 0.5, and Cs grows while the error left by whole units
   exceeds 2 %. The input path is the one the coefficient row measures. The
   reference path keeps k(1 − ε2), 1.1 % below the input path in this run,
   which moves the modulator's full scale by that much.
#. The headroom solve chooses V_ref,cm and vcmi on a 5 mV grid, so that the
   least margin over every switched-node window and the OTA input range is
   largest (Section 1.3).
#. The tail current is the greatest requirement over the five corners,
   rounded up to a whole multiple of the 1 µA reference, and the switches
   grow by a finger while their pole exceeds a tenth of the OTA's.

Every device is a whole number of fingers of one of the table's finger widths
(1, 2 or 4 µm). The tables characterise a single finger, and with the kit's
ngspice set-up (ngbehavior=hsa, which signoff and the tool both use) a device
of nf fingers carries exactly nf times a finger's current, which
``test_fingers.py`` checks. The loop ends when a pass changes nothing. It is run with each plate of Cs2
facing the series node, and the orientation with the smaller current is kept.
A specification that no pass can meet stops the command with the failing
constraint named, and nothing is written.

1.2 Current
-----------

C_L and β come from the capacitor network of the integration phase. The CP
input network is Cs1 in series with Cs2 and the series-node parasitics, and
the virtual ground carries besides the pair's gate capacitance, the plate of
Cs2 that faces it, the top plate of Ci and three switch terminals. Each output
carries the next-stage load, the SC-CMFB capacitors, the bottom plate of Ci,
the junctions of the load and CMFB switches and the drains of both cascodes.
With no parasitics the network reduces to equations 6 to 11, which a test
checks. K_z is 1 + β·Ci/C_L, equation 17 with ω_3dB = gm·β/C_L and ω_z = gm/Ci.

At each corner gm/ID of the pair is read at its fixed current density, and
Vov = 2·ID/gm enters equations 19 to 22. Linear settling starts from Vov/β, so
N' = ln(Vov/(β·ε·V_o,step)) + 0.5. The three switches of the Φ1 path, at
their node voltages, add a pole with Cs/4 that the linear part must settle
with the OTA's. The next-stage load's charge for the largest output,
0.4 pF × 0.15 V a side, is added to the slewing charge. The split of T_INT
between slewing and linear settling is the crossing of the two currents.

1.3 Windows and headroom
------------------------

V_X = V_ref,cm + 2(vcmi − vin,cm) is taken at both ends of the input common
mode. Each switched node (vcmi, both reference pins, the input pins, the
series node and V_X) must lie between the floor and 0.5 V, and V_X inside the
OTA input range, each with a tolerance of 1 mV. The floor is the node voltage
at which the forward current of the nfet junctions of one gate at 125 °C
would move 0.01 % of Cs × 150 mV in one phase, and never below −0.2 V. The
pins driven from outside (vcmi, the reference and the input) must also stay
at or above ground, because their buffers run from the same single supply.
The run put the floor at −0.068 V and the OTA input range in the box at
−0.179 V to 0.249 V, and the reference pins at 0.05 V and 0.45 V.

1.4 Tolerance box
-----------------

Every transistor is checked at the four corners of the box of Section 3.3 of
Design of a 3rd Order Micro Power Switched Current Sigma-Delta Modulator
(VT × (1 ± 0.30), and VGS − VT moved by ±20 % of its magnitude, both about the
typical table at 27 °C) at 1.62 V, with V_X and each output at both ends of
their ranges. The node voltages follow the bias structure of the OTA, in which
each cascode gate comes from a diode and every mirror repeats the fingers of
its diode. The same check is run with the table values of every process at
−40, 27 and 125 °C. Every pfet is kept at L ≥ 0.25 µm, where the box encloses
the threshold spread of pfet_01v8 (see the datasheet of the device
characterisation).


1.5 DC gain
-----------

The DC gain is gm of the pair over the mean output conductance of the two
sides, each the cascoded sink and pair below and the cascoded source above.
The devices are first looked up at a design drain voltage. Their gate
voltages then give every node voltage through the bias structure, and the
lookup is repeated twice with the drain and body voltages found there. The
prediction is the least gain over both ends of V_X and the output at zero and
at both ends of the ±0.3 V swing, the six points of the dc_gain bench.


2. Result
=========

Table 1 gives the main figures of the run. The report holds every device,
every corner and the predicted figures.

.. list-table:: Table 1. Main sizing figures
   :header-rows: 1
   :widths: 60 20 20

   * - Figure
     - CP
     - Conventional
   * - greatest corner requirement (µA), at ss_1v62_125c
     - 14.63
     - 33.21
   * - tail current I_SS (µA)
     - 15
     - 34
   * - Cs1 and Cs2 per side (units of 99.4 fF)
     - 11 each
     - 22 (one Cs)
   * - Ci per side (units)
     - 21
     - 44
   * - OTA current from vdd (µA)
     - 41.0
     -
   * - V_ref,cm and vcmi (V)
     - 0.250, 0.170
     -
   * - V_X over the input common-mode range (V)
     - 0.190 to −0.010
     -
   * - output common mode vcmo (V)
     - 0.910
     -

The CP needs 0.440 of the conventional current (0.441 of the rounded tail
currents). The charge-pump paper gives 28.6 % for a 150 mV step with no
next-stage load (Table I, which the same code reproduces, see the report).
Here the next-stage load, the SC-CMFB capacitors and the Ci plate add 0.75 to
0.84 pF to each output against Cs of 2.19 pF. With C_l/Cs = 0.36, equations 10
and 11 alone give a ratio of 0.45 (the paper's Fig. 3 puts it below 40 % at
0.2). The slewing fraction lies between 4 % and 9 % at every corner, because
the 75 mV output step stays near the linear range of the pair (Vov/β is 128 to
198 mV), so most of the slewing charge is the next-stage load's.

Table 2 gives the predicted figures at the worst corner of each.

.. list-table:: Table 2. Predicted figures, worst corner
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Prediction
     - Corner
     - Row limit
   * - settling error
     - 0.024 %
     - ss_1v62_125c
     - 0.05 %
   * - OTA DC gain
     - 72.3 dB
     - ss_1v62_125c
     - 60 dB
   * - OTA supply current
     - 41.0 µA
     - design point
     - 60 µA
   * - k/0.5
     - 1.0104
     - sf_1v62_m40c
     - 0.95 to 1.05
   * - OTA offset σ
     - 1.40 mV
     - tt
     - 2 mV
   * - in-band noise
     - 15.5 µVrms
     - fs_1v98_125c
     - 20 µVrms

None of these is a signed-off figure. Each row counts only when signoff
measures it on the extracted block.


3. Tests
========

Table 3 lists the tests of the sizing and the planted faults that guard them.

.. list-table:: Table 3. Tests of the sizing
   :header-rows: 1
   :widths: 30 70

   * - Test file
     - What it checks
   * - ``test_integrator.py``
     - equations 6 to 11 (the load ratio of exactly a quarter with C_l = 0),
       17, 18, 21 to 24 and Table II; the 150 mV case of Table I by hand
       (51.5 µA and 14.75 µA); the split, the switch pole and refused inputs
   * - ``test_behaviour.py``
     - a charge-conservation model of both integrators with a finite-gain
       OTA: its pole, gain and offset gain against Table II, V_X at both
       input common-mode ends, and ε1 and ε2 against equations 23 and 24
   * - ``test_corner_reduction.py``
     - the chosen current covers every corner, with the corners given in
       several orders, and refused inputs
   * - ``test_sizing.py``
     - on the device tables: current covers every corner, current and Cs
       against hand calculations, saturation everywhere and a case 1 mV past
       the tail and cascode headroom, the 1/f share at 125 °C, kT/C by hand
       (13.11 µV for 1 pF at 125 °C), windows with cases 2 mV inside and
       outside each edge, V_X against the behavioural model, the switch pole
       at the worst node, the DC gain by hand and as the least of its six
       points, the worst corner picked in either order, the committed report
       against a fresh sizing, and a specification whose noise target cannot
       be met, which writes nothing
   * - ``test_fingers.py``
     - a pfet of nf = 5 and nf = 45 fingers against one finger in ngspice
       with the kit's set-up, which must scale exactly

The two faults of the sizing are patches in ``tests/faults`` that signoff
plants in a copy of the project. The corner reduction switched from maximum to
minimum fails ``test_corner_reduction_covers_every_corner``, and the CP's
feedback factor taken from the conventional network fails ``test_load_ratio``.


4. Limits of the method
=======================

The sizing predicts, and the following parts are not modelled or not checked
yet:

* The wiring capacitance is not counted until the first extraction.
* The MIM plate parasitics are taken as 7 % of the unit for the bottom plate
  (a probe extraction of the plan) and a quarter of that for the top plate
  (Section IV.A of the charge-pump paper), not read from an extraction of the
  drawn array.
* The sampled noise is kT/C of both phases plus the OTA noise at the virtual
  ground through a single-pole closed loop. The switch resistance does not
  enter the noise bandwidth.
* The OTA thermal noise is read from the tables at 1 MHz, where the 1/f part
  of a device is up to 5 % of its white part, so the white noise is
  overstated by up to that much. The cascodes are left out.
* The offset prediction takes the threshold mismatch of the whole device
  from the kit, with its total width. On the OTA schematic, 40 samples at tt
  give a σ 1.10 times the prediction (see the datasheet of the OTA).
* The conventional integrator uses the same switches, Cs and load roles as
  the CP, and only its pair scales with its current.
* The tolerance box scales each device's own threshold. The cascode gate
  diodes are longer and narrower than their cascodes, so their typical
  thresholds lie 0.08 V (nfet) and 0.07 V (pfet) below the cascodes', and the
  box scales that difference too.
* The SC-CMFB capacitors are two units a side and are not sized from their
  own loop.
