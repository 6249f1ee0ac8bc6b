==========================================================================
Drawn cells: transmission gate, MIM unit, capacitor array and SC-CMFB cell
==========================================================================

The transmission gate ``tgate`` and the MIM unit capacitor ``mim_unit`` are
the first drawn cells of the CP integrator, and the capacitor array
``cap_array`` holds its Cs1, Cs2 and Ci as units of ``mim_unit``. The
SC-CMFB cell ``cmfb`` is drawn from tgate and mim_unit units (Section 4). The two
leaf cells are generated from ``specs/cells.toml``, which sets the schematic
netlist written by ``icefloe netlist`` and the GDS written by
``python -m layout``. Both pass the kit's DRC, Magic and Netgen LVS and
Magic extraction in ``signoff run``. The array is drawn from the sizing
result, and its own runs are named in Section 3.

The figures of Sections 1 and 2 come from ``signoff run
signoff/cp_integrator.toml`` (signoff 1.6c, extracted netlists, five
corners) in CI on commit 20aae29, ``signoff sim`` of the bench
``tgate_ron`` at each corner on the same cell, and ``pytest -s
tests/test_mim_unit.py``.


1. Transmission gate
====================

1.1 Design
----------

The gate is an nfet_01v8 and a pfet_01v8 in parallel, each split into
fingers. The pmos row is mirrored above the nmos row, so the source and
drain columns of both rows line up and are joined by met1. Port ``a`` is
strapped on met2 across the nmos row and port ``b`` across the pmos row.
The gate straps face each other between the rows and end in met1 pads at
the left edge. Each row has its own body tap, a ptap tied to ``vss`` below
the nmos and an ntap tied to ``vdd`` above the pmos.

A switch this small needs no end dummies, and the cell has none. A pfet
dummy is held off with its gate at ``vdd``, and there it leaks gate-induced
drain current, about 3 pA a finger at 1.98 V with the node near 0 V, into
the floating nodes of the switched-capacitor network. In the integrator's
held-phase bench that leakage was half of the output drift. End dummies
would also be four of the six devices of every gate and triple its
simulation time. The cell is two devices, ``XMN`` and ``XMP``, in the
schematic and in the layout.

The ports are listed in the following table.

=======  ==========  ==================================================
Port     Layer       Description
=======  ==========  ==================================================
a        met2        switch terminal, strapped over the nmos row
b        met2        switch terminal, strapped over the pmos row
en       met1        nmos gate, high to close the switch
enb      met1        pmos gate, low to close the switch
vdd      met1        ntap of the pmos row
vss      met1        ptap of the nmos row
=======  ==========  ==================================================

The sizes are those of the plan's first gate, and are listed in the
following table.

=================  ======  ======  =======
Device             W (µm)  L (µm)  Fingers
=================  ======  ======  =======
nfet_01v8          2.0     0.15    2
pfet_01v8          4.0     0.15    2
=================  ======  ======  =======

1.2 Figures
-----------

The cell measures 1.68 µm by 6.785 µm (11.40 µm²), and extraction adds
4.12 fF of wiring capacitance. The on-resistance is taken on the extracted
netlist with the gate on, 1 mV across it, and the node voltage swept over
0.1 V to 0.5 V, the window in which the integrator holds its switched
nodes. At every corner its largest value in the window lies at 0.5 V.

=================  ============  ============
Corner             R at 0.1 V    R at 0.5 V
=================  ============  ============
tt                 439 Ω         728 Ω
ss_1v62_125c       764 Ω         1634 Ω
ff_1v98_m40c       280 Ω         386 Ω
sf_1v62_m40c       374 Ω         774 Ω
fs_1v98_125c       557 Ω         796 Ω
=================  ============  ============

The row ``tgate_ron`` records the worst value at each corner without a
bound. The switches of the integrator are sized later by the tool from its
own triode sweeps, and this gate is its starting point.

The row ``tgate_ron_650mv`` takes the same bench to 0.65 V, where a
full-scale reference pin could sit, with every process at 1.62 V and
−40 °C. This includes the slow-and-cold crossing (ss, 1.62 V, −40 °C) of
the plan. The largest value, 6.8 kΩ, is far below the 100 kΩ of the dead
band at mid-rail, and gives 3.4 ns with 0.5 pF of series capacitance.

=========  ====================================
Process    R at 0.65 V, 1.62 V, −40 °C
=========  ====================================
tt         2.95 kΩ
ss         5.37 kΩ
ff         1.78 kΩ
sf         1.67 kΩ
fs         6.79 kΩ
=========  ====================================

The measurement itself is tested on behavioural stand-in gates of known
resistance in ``tests/test_tgate_ron_bench.py``, with the worst value at
either end of the window, in its middle and just past it.


2. MIM unit
===========

2.1 Design
----------

The unit is one cap_mim_m3_1 of 6.9 µm by 6.9 µm. The capm top plate is
contacted by an array of via3 to a met4 plate, and the met3 bottom plate
extends 0.3 µm beyond the top plate on every side.

=======  ==========  ==============================================
Port     Layer       Description
=======  ==========  ==============================================
top      met4        top plate (capm)
bot      met3        bottom plate
=======  ==========  ==============================================

2.2 Figures
-----------

The cell measures 7.5 µm by 7.5 µm (56.25 µm²), and extraction adds
7.37 fF of wiring capacitance, of which 4.5 fF lies between the plates.

The capacitance is checked against a hand calculation from the kit's area
and perimeter coefficients at the typical corner, 2.00 fF/µm² and
0.19 fF/µm. That gives 100.46 fF. An AC simulation of the extracted netlist,
with the bottom plate and the substrate grounded, gives 104.85 fF at the top
plate, 4.4 % above the hand figure. The kit's model has no perimeter term
and widens W and L by 0.15 µm instead, which gives 99.4 fF for the device,
and the top-plate wiring adds the rest. The test fails beyond 10 %.

The plate wiring to the substrate follows the default variant of Magic's
extraction rules for the kit. The met3 plate gives 0.696 fF of area
(12.37 aF/µm²) and 1.230 fF of perimeter (40.99 aF/µm), 1.926 fF in all,
which is the extracted figure. The met4 plate (6.73 µm square) lies wholly
over met3, so only its perimeter term (36.68 aF/µm) remains, 0.987 fF
against 0.947 fF extracted, since Magic hands part of that fringe to the
met3 margin. The bottom and top plates thus carry 1.94 % and 0.95 % of the
99.4 fF unit. The test fails beyond 20 %.


3. Capacitor array
==================

3.1 Design
----------

The array holds Cs1, Cs2 and Ci of both sides in one field of MIM units,
12, 12 and 23 units a side in the current sizing (``cs_half_units`` and
``ci_units``). ``python -m layout --out build/gds cap_array`` reads the
counts from the sizing result, ``place`` in ``layout/cap_array.py`` finds
the placement and ``generate`` draws it. Every unit is the MIM unit of
Section 2, a 6.9 µm capm square over a met3 plate 0.3 µm larger on every
side. The column pitch is 8.55 µm, which leaves 1.35 µm from a capm to the
next unit's met3 against the 1.34 µm of Magic's capm.11 rule. The row pitch
is 10.4 µm, the 7.5 µm plate and a channel above it.

Each row holds units of one capacitor, with p and n units alternating along
it. The n side is the p side turned by 180° about the array centre, so a
capacitor is common-centroid as soon as its p centroid lies on the centre,
and both sides see the same wiring. The rows are filled from the centre
outward in the order Ci, Cs1, Cs2, each capacitor in the fewest rows that
balance its p centroid.

A unit brings both plates out into the channel on one side of its row, the
top plate on a met4 tab and the bottom plate on a met3 tab with a via2. A
unit facing the other channel is the same drawing turned by 180°. The p
units of the innermost rows face outward and the rows alternate, so every
channel carries the lines of one side only. A channel holds two tracks, one
for the row below and one for the row above, each a met4 line over a met2
line, with a vss shield on met4 and met2 between them. The shields are tied
by via2 and via3 to the ring columns and to the vss trunks.

The lines run to vertical met3 trunks, the p nets left of the array and the
n nets right of it. The trunks are 0.6 µm wide on a 1 µm pitch and start
1.3 µm outside the ring's plates, where Magic's capm.2b_a rule needs
1.04 µm. From the array outward they carry the top and bottom plates of Ci,
vss, the plates of Cs2, vss and the plates of Cs1.

A ring of dummy units surrounds the array. The top plate of every dummy is
tied to its own bottom plate beside the capm through met4, via3 and met3,
and every dummy is joined on met3 to the dummies beside, above and below
it, and through them to the ring, which carries the vss port. The gap between two dummies side by side is
filled, because a narrow bridge leaves notches that Magic's met3.3c rule
refuses. When any count is odd, the sites lie on whole pitches about the
centre and the centre row holds dummies. The middle dummy of that row is its
own image under the turn and is tied on both sides.

3.2 Placement map
-----------------

The placement of 23, 12 and 12 units is printed by ``python -m
layout.cap_array --counts 23 12 12`` (commit 802e5cc), top row first.
Capitals are p units and lower case n units, with A for Cs1, B for Cs2, I
for Ci and a dot for a dummy.

.. code-block:: text

   . . . . . . . . . . . . . . .
   . b B b B b B . B b B b B b .
   . A a A a A a . a A a A a A .
   . I i I i I i I i I i I i I .
   . . i I i I i . i I i I i . .
   . . . . . . . . . . . . . . .
   . . I i I i I . I i I i I . .
   . i I i I i I i I i I i I i .
   . a A a A a A . A a A a A a .
   . B b B b B b . b B b B b B .
   . . . . . . . . . . . . . . .

The field is 15 sites by 11, of which 94 are capacitor units and 71 are
dummies (48 in the ring, 13 in the centre row, one in the middle of each Cs
row and three in each Ci row next to the centre row). Cs1 and Cs2 take one
row above and one below the centre, and Ci two of each.

3.3 Ports
---------

The ports are listed in the following table. Each signal port is a met3
pin of 0.6 µm at the top end of its trunk.

=============  ======  ==================================================
Port           Layer   Description
=============  ======  ==================================================
s1p, s1n       met3    Cs1 top plate
a1p, a1n       met3    Cs1 bottom plate
x2p, x2n       met3    Cs2 top plate
s2p, s2n       met3    Cs2 bottom plate
xp, xn         met3    Ci top plate
voutp, voutn   met3    Ci bottom plate
vss            met3    dummy ring, shields and the two vss trunks a side
=============  ======  ==================================================

The sizing places the bottom plate of Cs2 at the series node in the current
result (``cs2_plate_at_series_node``). When it asks for the top plate there,
Cs2 is drawn turned over and x2 and s2 exchange plates.

3.4 Floorplan and area
----------------------

Figure 1 shows the floorplan, drawn from ``build/gds/cap_array.gds`` by
``python -m layout.picture build/gds/cap_array.gds
doc/figures/cap_array_floorplan.png --width 1400`` on commit 802e5cc. The
cell measures 145.000 × 111.770 µm, 16206.65 µm², by the bounding box of
the GDS that the same command prints. The field of plates is 127.2 µm wide,
and the trunks take 8.9 µm on each side. The dummy ties of the top and
bottom ring rows reach 0.135 µm past their plates. The labels of the
trunks overlap at this width, and their order is given in Section 3.1.

.. figure:: figures/cap_array_floorplan.png
   :width: 90 %

   Figure 1. Capacitor array floorplan (python -m layout.picture, commit 802e5cc)

3.5 Common centroid and gradient
--------------------------------

``python -m layout.checks.centroid --array build/gds/cap_array.gds`` reads
the GDS with klayout.db and finds every capm unit with its top and bottom
nets through the labelled trunks. It requires one filled lattice of units,
a ring of dummies with both plates on vss, every capacitor's centroid within
5 nm of the centre and every n capacitor to be its p capacitor turned about
the centre. It then prints the error of k = 2 Cs1 Cs2 / ((Cs1 + Cs2) Ci)
under a linear capacitance gradient of 1 % per 100 µm, in x and in y, for
the side of larger magnitude.

The check on commit 802e5cc passes with a pitch of 8.550 × 10.400 µm, and
its figures are listed in the following table.

===============  =====  ==========================
Capacitor        Units  Centroid offset x, y (µm)
===============  =====  ==========================
Cs1 (s1p/a1p)    12     0.0000, 0.0000
Cs1 (s1n/a1n)    12     0.0000, 0.0000
Cs2 (x2p/s2p)    12     0.0000, 0.0000
Cs2 (x2n/s2n)    12     0.0000, 0.0000
Ci (xp/voutp)    23     0.0000, 0.0000
Ci (xn/voutn)    23     0.0000, 0.0000
===============  =====  ==========================

The k error is −2.2e−14 % in x and in y, the rounding of an exact zero,
because a capacitor whose centroid lies on the centre keeps its value under
a linear gradient. The lattice check takes no tolerance, so a capacitor of n
units can only be off the centre by a multiple of one pitch over n (372 nm
for Ci in x), and the 5 nm limit acts as an exact one.

The check is tested in ``tests/test_cap_array.py`` on the drawn array and on
faults planted into copies of it: a unit moved by a tenth of the column
pitch, p and n swapped in a Cs2 row (which moves no centroid), a missing
ring dummy, a garbled file and a missing file. Each must fail for its own
reason. The gradient figure is held to a hand calculation on a small
placement moved off the centre on purpose, with the worse side negative in
x and positive in y and the sides given in both orders.

3.6 Extracted figures
---------------------

The extraction is Magic's, taken by ``signoff extract`` (signoff 1.6c,
Magic 8.3.629) on a copy of ``signoff/cp_integrator.toml`` without its
``extracted`` setting, and read by ``python -m layout.plates
build/extracted/cap_array.spice``, both on commit 802e5cc. The reader values
each capacitor as the sum of its cap_mim_m3_1 devices by the sizing's unit
formula at the nominal cap corner (99.405 fF a unit) and gives the wiring
between its own two plates apart. Its figures are listed in the following
table and are the same for both sides.

=========  =====  ============  ===============  ==============
Capacitor  Units  Device (fF)   Own plates (fF)  Own / device
=========  =====  ============  ===============  ==============
Cs1        12     1192.86       69.586           5.83 %
Cs2        12     1192.86       69.705           5.84 %
Ci         23     2286.32       124.11           5.43 %
=========  =====  ============  ===============  ==============

The P/N mismatch is 0 % for every capacitor, with and without the own-plate
wiring, against the reader's limit of 0.5 %. The own-plate wiring lies in
parallel with the devices and, by the figures of the table, raises k from
0.52174 to 0.52377, by 0.39 %.

The wiring of each plate net to every net but its own capacitor's other
plate is listed in the following table as a fraction of the capacitor's
device sum, beside the fractions that the sizing assumes (7 % for a bottom
plate and a quarter of that, 1.75 %, for a top plate, as in Sizing of the
CP integrator, Section 5).

=======  =========  ======  ==============  ========  ======
Net      Capacitor  Plate   Wiring (fF)     Fraction  Sizing
=======  =========  ======  ==============  ========  ======
s1p/n    Cs1        top     62.01           5.20 %    1.75 %
a1p/n    Cs1        bottom  73.40           6.15 %    7 %
x2p/n    Cs2        top     63.43           5.32 %    1.75 %
s2p/n    Cs2        bottom  79.99           6.71 %    7 %
xp/n     Ci         top     101.48          4.44 %    1.75 %
voutp/n  Ci         bottom  135.59          5.93 %    7 %
=======  =========  ======  ==============  ========  ======

Every bottom plate stays within the sizing's 7 %, at worst 6.71 % on s2.
Every top plate carries 2.5 to 3.0 times the sizing's 1.75 %, at worst
5.32 % on x2. Of the top-plate wiring, 38 to 57 fF goes to vss (shields,
dummies and trunks) and 15.2 to 29.5 fF to the same plate of the other
side, whose units alternate with it along each row.

3.7 Coefficient and sizing
--------------------------

Equations 23 and 24 of the charge-pump paper, evaluated on the extracted
values with the own-plate wiring counted in each capacitor, the wiring of s1
and s2 as Cp2 and Cp3, and the sizing's switch junctions (7.60 fF) and
finite-gain term at tt, give k/0.5 = 1.0131 on each side, and 1.0081 when
the P-to-N wiring of s1 and s2 is counted twice, as a differential drive
sees it (``python -m layout.plates build/extracted/cap_array.spice --sizing
build/size/cp_integrator.json`` on commit 23f4a1a). The sizing predicts
1.0053 at tt with its own fractions. A test holds both figures within 1 % of
the prediction.

The top-plate fractions differ from the sizing's by more than 10 % of their
value, so the sizing should take the measured ones. ``make plates`` writes
them to ``specs/plates.toml`` (6.71 % bottom on s2p, 5.32 % top on x2p), and
``icefloe size --plates specs/plates.toml`` runs the sizing with them. That
run refuses the design: the OTA would draw 61.66 µA at fs_1v98_125c against
the 51 µA that the sizing holds, because the top plates at the virtual
ground lower β. Probe runs with the measured bottom fraction and a top
fraction of 2.5, 3.0, 3.5 and 4.0 % were refused at 59.21 µA each. A probe
of the array without shields and with 1.5 µm between the two tracks of a
channel measured 3.96 % top and 5.54 % bottom, 16,756 µm², which is still
past 2.5 %. The sizing therefore keeps the plan's fractions, Ci stays at
23 units, and the miss is listed in ``signoff/pending``
(release:case:plate_fractions) and kept as a strict expected failure in
``tests/test_plate_fractions.py``.

3.8 Sign-off and limits
-----------------------

The array passes the kit's KLayout DRC deck, Magic's full rules, Magic and
Netgen LVS and extraction in ``signoff run signoff/cp_integrator.toml
--only drc,lvs,pex`` on commit f8d6e10. The MIM rules that set its pitch
are capm.2b of the deck (1.2 µm between bottom plates) and Magic's capm.11
(1.34 µm from a capm to unrelated met3).

* No placement is found for an odd Cs half count (13 or 11 units with
  23 Ci units), because an odd Cs row is balanced only by rows whose
  heights cancel. The tests keep this as a strict expected failure.
* The check requires every unit on one lattice, so an offset just past the
  5 nm centroid limit cannot be drawn, and no case of it is tested.


4. SC-CMFB cell
===============

4.1 Design
----------

The SC-CMFB cell ``cmfb`` contains the sensing capacitors Cc, the refresh
capacitors Cr and their transmission-gate switches, drawn from the project's
own tgate and mim_unit cells (``layout/cmfb.py``). Each switch is made of
parallel tgate units as the sizing sets them: 6 output, 6 control,
6 reference and 3 vcmo switches per side in the current sizing (``make
size``). The phase-1 and phase-2 switches sit in two rows that share the vdd
rail, with the MIM units above a met2 bus channel. The two halves are mirror
images about a vertical axis, so outp and outn, and each side's internal
nodes, carry equal wiring capacitance. Every capm is kept 1.34 µm from any
met3 that is not its own plate (Magic's capm.11).

The top plate of Cr (rt) is switched between the control node in Φ1 and
cmref in Φ2, so every capacitance on it carries charge between the two each
cycle. A tgate's strap a, on its outer diffusions, runs over the nfet and
couples more to the nfet's clock; strap b, on the middle diffusion, runs
over the pfet and couples more to the complement. Both the control and the
reference switch put rt on strap a. rt then couples to each phase's clock
as it couples to the complement, so the clocks leave no net charge on it.
The control node and cmref take strap b, so the control node couples more
to phi1b (2.52 fF) than to phi1 (1.27 fF). With the control node on strap
a, phi1 outweighs phi1b on it, the output common mode moves in every Φ2,
and the settling at the slow-and-cold crossing misses its row (the CP
integrator datasheet, Section 3.11).

The floorplan is given in the following table, with y measured from the
lower edge of the phase-1 row and x from the axis.

================  ===========================================================
Place (µm)        Contents, from the axis outward
================  ===========================================================
y −1.2 to 5.3     phase-1 tgate row: 6 output, then 6 control switches a side
y 5.19            vdd rail shared by both rows
y 5.1 to 11.6     phase-2 row, flipped about the vdd rail: 6 reference, then
                  3 vcmo switches a side, cmref joined across the axis
y 10.29 to 11.97  met2 buses, bottom up: vcmo, rb, out, rt, ctrl
y 13.56 to 20.46  capm of Cc (x 0.85 to 7.75) and Cr (x 9.45 to 16.35) a side
x ±20.5 to ±20.9  met2 straps joining the two vss rails
================  ===========================================================

4.2 Figures
-----------

The cell measures 41.81 µm by 21.98 µm (919 µm²). Magic's extraction holds
172 devices (168 MOS fingers and 4 MIM units), and the merged-finger netlist
that the cell is signed off on holds 20, with 232.7 fF of wiring. Each
output carries 22.05 fF of wiring, rb 33.65 fF and rt 41.14 fF a side, equal
on both sides. These figures come from ``signoff extract`` of the cell in
``make extracted`` on the commit that ``specs/refresh.toml`` names, and the
cell passes DRC, LVS and extraction in the ``signoff run`` of ``make test`` on
the same commit.

Of rt's wiring, 6.28 fF lies between the two plates of Cr and counts in Cr,
and 34.86 fF goes to every other net, most of it to ctrl (10.54 fF) and
cmref (8.73 fF) across the straps of the switches. ``make refresh`` reads
these figures with ``python -m layout.refresh`` and writes them to
``specs/refresh.toml``, a generated file that is committed, which the sizing
takes into the plate gain (the CP integrator datasheet, Section 3.10). The
clock coupling that rt keeps, C(phi1) + C(phi2b) − C(phi1b) − C(phi2), is
−0.012 fF, which moves the output common mode by 0.24 mV. The sizing refuses
a cell whose clock coupling moves it by more than 1 mV. rt holds 65.4 % of
the drain and source area of the control and reference switches, the two
outer diffusions of each tgate against its middle one, and the record
carries that share, with which the sizing counts their junctions on rt.


5. Layout technology
====================

The cells are drawn with laygo2 on the project's own SKY130 technology in
``layout/tech.py`` and ``layout/templates.py``. Coordinates are integers in
nm on the 5 nm grid. The finger row template places the poly at a pitch of
L + 0.28 µm, one licon with its gate spacing, and takes one end dummy a side
at most, because a second dummy's gate pad would break the poly spacing.
The met1/met2 routing grid follows that pitch, and the via1 template is the
grid's via. ``layout/gdsout.py`` writes the flat GDS with klayout.db,
because laygo2's own exporter needs gdspy.
