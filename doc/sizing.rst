==============================
Sizing of the CP integrator
==============================

``icefloe size`` turns the specification and the device tables into a sized
CP integrator: capacitor unit counts, the transmission gates, every device of
the folded-cascode OTA and its bias, the reference and sampling common modes,
and the figures it predicts at the five sign-off corners. The same code sizes
the conventional integrator for the same specification, so the two tail
currents can be compared. The sizing is the package ``icefloe/sizing``, one
module a section of the method. ``make size`` writes
``build/size/cp_integrator.json`` for the flow and the report
``design/cp_integrator.sizing.md`` beside it.

The figures on this page are those of the sizing of commit ad7dbca
(``make size``), whose committed report equals a fresh sizing
(``test_committed_report_is_current``), on the tables of ``make tables``
(ngspice 45, sky130A). Equation and table numbers are those of A Low-Power
Delta-Sigma Modulator Using a Charge-Pump Integrator, called the charge-pump
paper below.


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
#. Once the design with whole sinks has settled, each sink is split into a
   fixed and a controlled part with their replica, and Cc and Cr are chosen
   (Section 2.1). The controlled part's 1/f noise is added to the OTA's
   before Cs is sized.
#. Cs is the least whole number of units for which kT/C of both phases and
   the sampled OTA noise fit what the 1/f part leaves of 80 % of the target,
   at 125 °C, every process and the low capacitor corner.
#. Ci is the unit count that brings the input-path coefficient
   k(1 − ε1) nearest 0.5, and Cs grows while the error left by whole units
   exceeds 2 %. The input path is the one the coefficient row measures. The
   reference path keeps k(1 − ε2), 1.3 % below the input path at tt in this
   run, which moves the modulator's full scale by that much.
#. The headroom solve chooses V_ref,cm and vcmi on a 5 mV grid, so that the
   least margin over every switched-node window and the OTA input range is
   largest (Section 1.3).
#. The tail current is the greatest requirement over the five corners, rounded
   up to an even multiple of the 1 µA reference, so that the sink current is a
   whole number of microamperes and the replica's feed can carry an exact
   fraction of it. The switches grow by a finger while their pole exceeds a
   tenth of the OTA's.
#. With the sinks split, vcmo, the SC-CMFB switches and the common-mode
   figures are set from the present state (Sections 2.2 to 2.4).

Every device is a whole number of fingers of one of the table's finger widths
(1, 2 or 4 µm). The tables characterise a single finger, and with the kit's
ngspice set-up (ngbehavior=hsa, which signoff and the tool both use) a device
of nf fingers carries exactly nf times a finger's current, which
``test_fingers.py`` checks. The loop runs with whole sinks until a pass
changes nothing, and then with the split sinks until a pass again changes
nothing. It is run with each plate of Cs2 facing the series node, and the
orientation with the smaller current is kept. The offset σ with the
controlled part counted and the saturation of every device are checked once
more on the result. A specification that no pass can meet stops the command
with the failing constraint named, and nothing is written.

1.2 Current
-----------

C_L and β come from the capacitor network of the integration phase. The CP
input network is Cs1 in series with Cs2 and the series-node parasitics, and
the virtual ground carries besides the pair's gate capacitance, the plate of
Cs2 that faces it, the top plate of Ci and three switch terminals. Each output
carries the next-stage load, Cc and Cr with their bottom plates, both
terminals of the output-side SC-CMFB switch at vcmo, the bottom plate of Ci,
the junctions of the load switches and the drains of both cascodes.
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
The run put the floor at −0.049 V and the OTA input range in the box at
−0.189 V to 0.246 V, and the reference pins at 0.05 V and 0.45 V.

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
With the sinks split, both parts of a sink load the folding node in
parallel. The devices are first looked up at a design drain voltage. Their gate
voltages then give every node voltage through the bias structure, and the
lookup is repeated twice with the drain and body voltages found there. The
prediction is the least gain over both ends of V_X and the output at vcmo and
at both ends of the ±0.3 V swing about it, the six points of the dc_gain
testbench.


2. Common-mode path
===================

The first OTA had whole 20/8 µm sinks on the control node, which put 1.8 to
1.9 pF there against 0.2 to 0.4 pF of CMFB capacitance, and the cell offered
no bias from which the SC-CMFB could take its reference (Design review of
the architecture, Section 3). The sizing therefore splits each sink, makes
the reference from a replica of the sink, predicts the output common-mode
error that the loop leaves, and sets vcmo, Cc, Cr and the SC-CMFB switches
from that prediction.

2.1 Split sinks and replica
---------------------------

Each sink is split into a fixed part on ``cmref`` and a controlled part on the
control node ``cmfb``. The fixed part keeps the sink's length and finger
width. A controlled part takes one of the load lengths (0.5 to 8 µm) no longer
than the sink's, a finger width of 1, 2 or 4 µm and 1 to 16 fingers, and may
carry at most 75 % of the sink current at the whole sink's gate voltage at tt.
The fixed part takes the fingers that carry the rest, and both parts are then
balanced at tt to carry the sink current together at one gate voltage, which
sets the design current of each.

``cmref`` is the gate and drain of a replica of both parts, scaled down by an
exact ratio (a whole number of fingers of each part in the ratio of the
sink's) and fed from vbp1 by a pfet of the vbp1 diode's geometry that carries
the sink's design current over the same ratio. A replica of the controlled
part alone drifts away from the long fixed part over the corners, by up to
45 mV of output common mode in the review's example, so the replica copies
the whole sink. Of the exact ratios, the smallest replica is taken whose
share of the output common-mode σ is at most 1 mV and whose feed is a whole
number of fingers. The bound keeps the integrator benches' common-mode check
from voiding Monte Carlo samples.

The candidates are searched in this order:

#. the fewest SC-CMFB units, with Cc = Cr, from one unit a side up to eight,
#. the least feed current,
#. the lightest control node (both controlled gates and the top plates of Cc
   and Cr at tt).

A candidate is passed over when the sensing capacitors hold less than half
of its control node at tt. The first candidate that remains and whose offset
σ over the pair, the sources and both sink parts stays within 1.7 mV at every
corner is taken. A small controlled part breaks the offset budget on its own,
because its mismatch reaches the input with the weight of its gm relative to
the pair's. When no candidate of a unit count meets the sense divider, the
count grows by one. When candidates meet it but none meets the offset
target, the one with the least offset is kept and the sizing refuses it once
the rest has settled, with the offset named.

2.2 Output common-mode error
----------------------------

The SC-CMFB refreshes Cr between vcmo and ``cmref``, so the loop settles with
the output common mode at vcmo plus the plate gain of Cr (below) times
V(cmfb) − V(cmref). The error
V(cmfb) − V(cmref) is predicted at each condition and both ends of V_X from
the bias currents as the mirrors deliver them:

* The reference diode sets vbn1 from 1 µA. Each nfet mirror is read at the
  drain voltage that its pfet diode leaves it, and the diode's gate voltage
  follows from the current it receives.
* The sources, the tail (at its drain voltage for that V_X) and the cascode
  feed are read at their own drain voltages, and the sink must carry the
  source current and half the tail current.
* The replica's feed is read at its drain voltage, and the replica at
  VDS = VGS carrying that current gives V(cmref).
* The fixed part is read with its gate at V(cmref) and its drain at the
  folding node. The controlled part makes up the rest, which gives V(cmfb).

A fixed part that alone draws the whole sink current is refused, because the
loop could not close. The σ of the error from mismatch adds in quadrature the
threshold offsets of the replica's two parts, the average of the two sinks'
parts, and the current errors of the replica's feed, of the sources and of
the tail, each current error turned into a control voltage by gm of the
controlled part. The offsets of the fixed parts are weighted by
gm_fixed/gm_control.

The bias chains add to it. The tail diode and its nfet mirror move the tail
current, and half of that lands in each sink. The source diode and its mirror
move vbp1, so both sources and the replica's feed, and since the feed's part
takes back the sources', they leave minus half the tail current's worth.
Each of the four therefore counts as its relative current error times
I_tail/2, turned into a control voltage by gm of the controlled part. The
shared reference diode moves both mirrors alike and cancels. In the sizing
of commit 20aae29 these terms were missing, and the σ was 2.25 mV at tt. A
sensitivity run at tt (each OTA device's threshold moved by 10 mV in a
coefficient testbench, outside CI) gave 6.1 mV, with the tail diode
(3.7 mV), the source diode (2.6 mV) and the two mirrors (2.3 and 2.2 mV)
on top, and the coefficient testbench's 40 samples at tt gave 5.4 mV. With
the bias chains the σ is 5.0 mV at tt (5.0 to 5.1 mV at the corners). It
enters the output window, the settle-in (8 cycles from 17.5 mV) and the
testbenches' loop check.

The conditions are the five sign-off corners, the crossings ss at 1.62 V and
−40 °C and ff at 1.62 V and 125 °C, and the four corners of the tolerance box
(Section 1.4) at 1.62 V. The third crossing, passives against transistors,
does not move a DC error and so is not evaluated separately. Table 1 gives
the prediction at the crossings and the box, at the V_X end where the error
is worse. The corners are given in the datasheet of the OTA, Section 3.5.

.. list-table:: Table 1. Output common-mode error at the crossings and the tolerance box
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - V(cmref) (V)
     - V(cmfb) (V)
     - Error (mV)
     - 3σ (mV)
   * - ss at 1.62 V, −40 °C
     - 0.7927
     - 0.7936
     - +0.82
     - 6.77
   * - ff at 1.62 V, 125 °C
     - 0.7263
     - 0.7282
     - +1.86
     - 6.83
   * - box threshold +1, overdrive +1
     - 0.9503
     - 0.9516
     - +1.24
     - 6.74
   * - box threshold +1, overdrive −1
     - 0.8658
     - 0.8646
     - −1.11
     - 6.74
   * - box threshold −1, overdrive +1
     - 0.6608
     - 0.6626
     - +1.79
     - 6.74
   * - box threshold −1, overdrive −1
     - 0.5657
     - 0.5668
     - +1.13
     - 6.74

The replica's share of the σ is 0.93 mV. Over every condition and both V_X
ends the error reaches 7.84 mV downward and 8.97 mV upward with 3σ included.

The SC-CMFB takes the error to the outputs with a plate gain. The top plate
of Cr swings between the control node in Φ1 and cmref in Φ2, and everything
on it swings with it: the junctions of the control and reference switches at
V(cmref), read from the switch tables, and the plate's wiring to every other
net. In the steady state the charge of the plate returns each cycle, so the
output common mode settles at vcmo + (1 + C_T/Cr)·(V(cmfb) − V(cmref)), with
the wiring between the two plates counted in Cr. The wiring is that of the
drawn SC-CMFB, which ``make refresh`` writes to ``specs/refresh.toml`` from
its extraction and ``make size`` hands the sizing (``--refresh``). The
junctions are those of the diffusion that the plate sits on: the tables give
a switch's junction for both terminals, and the plate takes the share of the
drain and source area that it holds in the drawn cell, 65.4 % on the outer
diffusions of the tgate's strap a (the perimeter's share is about 1 % more).
The gain is taken at the corner where it is greatest, with Cr at that
corner's capacitor end. Each clock and its complement also couple onto the plate, and
what is left of the pair, C(phi1) + C(phi2b) − C(phi1b) − C(phi2), moves the
output common mode by −vdd times that over Cr. The sizing refuses a cell
whose clock coupling moves it by more than 1 mV at any corner.

2.3 Output common mode
----------------------

The output window runs from the NMOS cascode edge to the PMOS cascode edge,
common to the tolerance box and to every process at −40, 27 and 125 °C at
1.62 V. vcmo starts at the lowest value on a 5 mV grid that keeps the low
swing end inside the window, with the downward error times the plate gain
and the residual of one cycle's switch charge. The residual is the channel
charge of the larger half of the output-side SC-CMFB switch and of a signal
switch at vcmo, over C_L, decayed by the common-mode time constant over one
phase. It is largest at fs_1v98_125c.

vcmo is kept low because the SC-CMFB switches sit at vcmo, at the outputs and
at the control node, and a transmission gate at 1.62 V and −40 °C has its dead
band near 0.88 V. The NMOS cascode of the lower output loses gain near its
edge, however, and the gain is not monotonic in the output common mode, so
vcmo is walked up the grid until the predicted DC gain reaches 66 dB at every
corner. The gain is predicted with the outputs at ±0.15 V about the common
mode where the SC-CMFB settles them at that corner and V_X end, vcmo plus
the plate gain times the predicted error, not about vcmo. 66 dB is the 60 dB
row with 6 dB for the gap between the table model and the simulated gain.
Both swing ends with the error and the residual must lie inside the window
within the 1 mV tolerance, or the sizing stops with the edge named.

In the current sizing (``make size``, the CP integrator sizing report,
Section 6) the window runs from 0.559 V to 1.258 V and the plate gain is
1.789, so the edge is 0.559 V + 0.15 V + 121.24 mV + 0.057 mV = 0.830 V,
within the tolerance of the grid's 0.830 V. The walk ends at vcmo = 0.840 V, with 66.3 dB
at ss_1v62_125c about its settled common mode of 0.752 V.

2.4 SC-CMFB capacitors and switches
-----------------------------------

Cc and Cr are whole MIM units, the fewest that meet Section 2.1, one unit
each a side in this run (ρ = Cc/(Cc + Cr) = 0.5). They count in C_L with
their bottom plates, so they enter the current and the settling prediction.

The four switches of each side are transmission gates of nfet 2 µm and pfet
4 µm fingers at L = 0.15 µm. Each kind has its node range:

* output, vcmo ± 0.15 V with the error and the residual (0.569 V to 1.023 V),
* vcmo, at vcmo alone,
* control, the control voltages of every condition ± 3σ (0.536 V to 0.952 V),
* reference, the values of V(cmref) over every condition (0.582 V to 0.975 V).

Each switch is the fewest fingers whose peak on-resistance, over its range in
10 mV steps at every sign-off corner and at ss, 1.62 V, −40 °C, times Cr at
the high capacitor corner stays within 5 % of the phase (9.57 ns of
191.3 ns). The pair in series that charges Cr in each phase (vcmo and
reference in Φ2, output and control in Φ1) must stay within 10 %. The
current sizing gives 6 fingers for the output, control and reference
switches, with peaks of 82.5 to 83.0 kΩ at ss, 1.62 V, −40 °C, and 3 fingers
for the vcmo switch, whose node at 0.840 V lies near the dead band (84.9 kΩ).
The pairs charge Cr in 18.56 ns and 18.38 ns. The junctions of the
output-side switch count in C_L.

2.5 Phase-2 and next-stage switches
-----------------------------------

These figures are those of the sizing of commit 20aae29. The Φ2 switches
(input and vcmi of both sampling capacitors) have their own size, the
fewest units whose peak on-resistance over the input pins' range (0.1 V to
0.4 V) plus that at vcmi, times half of Cs at the high capacitor corner,
stays within T_INT/ln(10/ε), so that the sampled charge settles ten times
finer than the settling row. One unit gives 2.47 ns against 19.3 ns. The
Φ2 switches are kept at that size because in a held Φ1 the series node
floats between their off terminals, and their gate-induced leakage moves
it. Their junctions count at the series node and the sampling plate.

The testbenches' next stage is sized by the rule of Section 2.4 over the
output range, within a tenth of the phase as the architecture asks of the
switches at the outputs: 11 units for each load switch on 0.4 pF (18.1 ns
at its 45.2 kΩ peak at ss, 1.62 V, −40 °C) and 6 for the reset switch, which
charges the two plates in series. The load switch's junctions count in C_L.

2.6 V_X from the charge balance
-------------------------------

The OTA input common mode is set by the charge balance of the cycle, V_ref,cm
+ 2·(vcmi − vin,cm) with bare capacitors. ``icefloe/sizing/balance.py``
adds two parts at every sign-off corner and both input common-mode ends:

* the junctions of the switches on the sampling plate and the series node,
  each taken at the middle of the swing between its Φ2 and Φ1 voltage,
* the gate charge of the switches, the integral of cgs + cgd from the tables
  over the gate's swing. The virtual-ground and series switches close over
  floating nodes and leave half of it behind, on the sampling plate and the
  series node. The Φ2 switches leave half of theirs as they open.

The OTA holds both sides at one V_X, so the prediction is the mean of the two
sides at full-scale reference. In this run the junctions move V_X by −0.9 to
−0.7 mV at the 0.20 V end and by +3.1 to +4.4 mV at the 0.30 V end, and the
switch charge by +1.8 to +4.6 mV. The MIM plate parasitics are left out,
because the schematic's cap_mim_m3_1 has none. The integrator datasheet sets
the prediction beside the testbenches' V_X.

2.7 Recorded figures
--------------------

The sizing prints these figures at every corner without a bound:

* the control node's capacitance (both controlled gates from the tables, the
  top plates of Cc and Cr and the junctions of the control-side switches)
  and the sense divider it leaves,
* the common-mode time constant C_L/(gm_control × divider) and the
  differential one C_L/(β·gm), 24.5 to 38.7 ns and 11.8 to 19.8 ns,
* the settle-in cycles, the least n for which ρ^n times the initial error is
  at most 0.1 mV. The initial error is the largest predicted error with 3σ
  (8.97 mV), so 7 cycles at ρ = 0.5.

An earlier form of the fix bounded the common-mode time constant by the
differential one. The review of the change replaced that bound by the
window and offset constraints (Design review of the architecture,
Section 3), so the time constants are recorded. The integrator benches will
start from the predicted values and run the settle-in cycles before they
measure.


3. Result
=========

Table 2 gives the main figures of the run. The report holds every device,
every corner and the predicted figures.

.. list-table:: Table 2. Main sizing figures
   :header-rows: 1
   :widths: 60 20 20

   * - Figure
     - CP
     - Conventional
   * - greatest corner requirement (µA), at ss_1v62_125c
     - 15.75
     - 35.49
   * - tail current I_SS (µA)
     - 16
     - 36
   * - Cs1 and Cs2 per side (units of 99.4 fF)
     - 12 each
     - 24 (one Cs)
   * - Ci per side (units)
     - 23
     - 48
   * - Cc and Cr per side (units)
     - 1 each
     -
   * - OTA current from vdd (µA)
     - 53.0
     -
   * - V_ref,cm and vcmi (V)
     - 0.250, 0.175
     -
   * - V_X over the input common-mode range (V)
     - 0.200 to 0.000
     -
   * - output common mode vcmo (V)
     - 0.760
     -

The CP needs 0.444 of the conventional current, in requirements and in
rounded tail currents alike. The charge-pump paper gives 28.6 % for a 150 mV
step with no next-stage load (Table I, which the same code reproduces, see
the report). Here the next-stage load, the SC-CMFB and the Ci plate add 0.80
to 0.90 pF to each output against Cs of 2.39 pF at the nominal capacitor
corner. With C_l/Cs = 0.36 at tt, equations 10 and 11 alone give a ratio of
0.45 (the paper's Fig. 3 puts it below 40 % at 0.2). The slewing fraction
lies between 4 % and 9 % at every corner, because the 75 mV output step
stays near the linear range of the pair (Vov/β is 127 to 197 mV), so most of
the slewing charge is the next-stage load's. The OTA current rose from
41.0 µA, before the split, to 53.0 µA. The replica's feed adds 9 µA, and the
tail and each source add 1 µA.

Table 3 gives the predicted figures at the worst corner of each.

.. list-table:: Table 3. Predicted figures, worst corner
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Prediction
     - Corner
     - Row limit
   * - settling error
     - 0.026 %
     - ss_1v62_125c
     - 0.05 %
   * - OTA DC gain
     - 66.1 dB
     - ss_1v62_125c
     - 60 dB
   * - OTA supply current
     - 53.0 µA
     - design point
     - 60 µA
   * - k/0.5
     - 1.0048
     - sf_1v62_m40c
     - 0.95 to 1.05
   * - OTA offset σ
     - 1.49 mV
     - tt
     - 2 mV
   * - in-band noise
     - 15.9 µVrms
     - fs_1v98_125c
     - 20 µVrms

None of these is a signed-off figure. Each row counts only when signoff
measures it on the extracted block.


4. Tests
========

Table 4 lists the tests of the sizing and the planted faults that guard them.

.. list-table:: Table 4. Tests of the sizing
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
       outside each edge, both swing ends with the common-mode error 2 mV
       inside and outside each cascode edge, V_X against the behavioural
       model, the switch pole at the worst node, the DC gain by hand and as
       the least of its six points, the worst corner picked in either order,
       the committed report against a fresh sizing, and a specification
       whose noise target cannot be met, which writes nothing
   * - ``test_commonmode.py``
     - the split carries the whole sink and the replica is an exact scaled
       copy, a split with the wrong current refused, the replica σ bound at
       1 mV ± 2 µV and by hand, the offset with the controlled part counted and
       its 1.7 mV edge, a small controlled part refused on its offset, the
       error rows over corners, crossings and box, a fixed part past the need
       refused, vcmo by hand, each SC-CMFB switch against its peak and the
       pair time constant at its edge, the cold crossing among the switch
       conditions, the settle-in cycles and time constants by hand, and the
       sense divider of the choice
   * - ``test_fingers.py``
     - a pfet of nf = 5 and nf = 45 fingers against one finger in ngspice
       with the kit's set-up, which must scale exactly
   * - ``test_balance.py``
     - the V_X balance with bare capacitors against the ideal formula, with
       junctions and gate charge against a cycle-by-cycle charge model of the
       same network and against a hand value of the switch charge, the gate
       charge by hand, a missing table quantity refused, the Φ2 switch just
       inside and just past its limit and at its worst node at either end of
       the range, and the next stage's reset switch on half the load

The two faults of the sizing are patches in ``tests/faults`` that signoff
plants in a copy of the project. The corner reduction switched from maximum to
minimum fails ``test_corner_reduction_covers_every_corner``, and the CP's
feedback factor taken from the conventional network fails ``test_load_ratio``.


5. Limits of the method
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
  give a σ 1.08 times the prediction (see the datasheet of the OTA).
* The conventional integrator uses the same switches, Cs and load roles as
  the CP, and only its pair scales with its current.
* The tolerance box scales each device's own threshold. The cascode gate
  diodes are longer and narrower than their cascodes, so their typical
  thresholds lie 0.08 V (nfet) and 0.07 V (pfet) below the cascodes', and the
  box scales that difference too.
* The output common-mode error is a DC prediction. The SC-CMFB's switch
  charge enters only as the residual of one cycle, and the time constants
  and the settle-in are single-pole estimates that wait for the integrator
  benches.
* The tables interpolate the drain current in log between grid lengths, and
  gm_w linearly, which runs high there. Every length that the sizing uses is
  a grid length, so no sized figure depends on either.
