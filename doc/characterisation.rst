=====================================
Device characterisation of the kit
=====================================

icefloe-sizer sizes from its own tables of nfet_01v8 and pfet_01v8, built
by batch ngspice sweeps of the kit's combined models at the five process
corners of the specification. ``make tables`` runs ``icefloe characterise``,
which loads the kit once per corner, runs the five corners in parallel with
one thread each, and writes ``build/tables/CORNER.npz``. The tables are
built in CI and never committed. The same command reads the threshold
mismatch of both devices from the kit and checks it with a Monte Carlo run.

Every figure on this page comes from one run of ``make tables figures`` on
commit 45e8bdb, on an 8-core machine, unless a section names another run.
The plots were drawn from those tables by ``icefloe plots``, which also
names itself in each PNG file.


1. Tables
=========

1.1 Sweep
---------

Each device of the sweep is one finger of width WF and length L, with the
drain and source diffusion 0.29 µm long. The kit's models are binned in
width, and at VGS = 0.6 V a 1 µm and a 4 µm finger of nfet_01v8 at
L = 0.15 µm differ by a factor of 2.5 in current per µm, so the finger width
is a table axis and is never interpolated. A device of W µm built from
fingers of width WF has W times the per-µm values. Every bias is a
magnitude, so for the pfet the axes mean VSG, VSD and VBS.

The grid is given in the following table.

===============  ============================================  ============
Axis             Values                                        Points
===============  ============================================  ============
temperature      −40, 27, 125 °C (the specification's range)   3
L                0.15, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 4,    10
                 8 µm
WF               1, 2, 4 µm                                    3
VSB              0, 0.2, 0.4, 0.6 V                            4
VGS              0 to 2.0 V in 25 mV steps                     81
VDS              0 to 2.0 V in 50 mV steps                     41
===============  ============================================  ============

One deck per corner holds all 60 devices, and each DC sweep of VGS and VDS
saves ten operating-point parameters of every device. The stored
quantities are listed in the following table. Quantities marked "per µm"
are divided by the finger width.

=============  ==============================================  =========
Key            Quantity                                        Unit
=============  ==============================================  =========
id_w           drain current                                   A/µm
gm_w           transconductance                                S/µm
gds_w          output conductance                              S/µm
gmb_w          body transconductance                           S/µm
cgg_w          gate capacitance                                F/µm
cgs_w, cgd_w   gate-source and gate-drain capacitance          F/µm
cjd_w          drain junction capacitance                      F/µm
vth            threshold voltage                               V
vdsat          saturation voltage                              V
sid_w          drain-current noise density at 1 Hz and 1 MHz   A²/Hz/µm
=============  ==============================================  =========

gm/ID, gm/gds, fT and VGS − VT are formed from these by the lookup in
``icefloe/tables.py``, which interpolates in VGS, VDS and VSB, in log L
between grid lengths, and in ID/W or gm/ID on the curve of one length. A
point off the grid is refused, never extrapolated.

1.2 Noise
---------

Every drain current is sensed by its own 0 V source, and a current-controlled
source copies it into one noiseless 1 Ω sum. One .noise analysis of the sum
then gives each device's drain-current noise as its own contribution, so
the 60 devices of a bias point share one analysis. The noise grid is VGS
from 0 to 2.0 V in 50 mV steps, VDS of 0.3 V and 0.9 V, and VSB = 0, at the
three temperatures (246 analyses per corner). The kit's flicker noise is
large: for nfet_01v8 at L = 1 µm the 1/f part still exceeds the thermal
part at 1 MHz at VGS = 0.8 V. The gate-referred 1/f density of pfet_01v8 at
L = 1 µm and 100 nA/µm is 2.6·10⁻¹⁰ V²·µm²/Hz at 1 Hz and 27 °C.

1.3 Switches
------------

Each half of a transmission gate is swept in triode with its gate fully on
at the three supplies of the specification, 1 mV across it, and the node
voltage from −0.3 V to 2.0 V in 10 mV steps. The tables hold the
on-conductance, the drain and source junction capacitance and the junction
forward current per µm at L = 0.15 µm. The forward current of the nfet
junctions at 125 °C is 0.22 nA/µm at −0.1 V and 2.3 nA/µm at −0.2 V, and it
does not move with the process corner.


2. Curves
=========

2.1 gm/ID
---------

Figure 1 and Figure 2 show gm/ID against ID/W at L = 1 µm, WF = 2 µm and
VDS = 0.9 V, for every corner at 27 °C and 125 °C. The curves of the five
corners lie on top of each other, since the process shifts the threshold
and not the inversion level at a given current density. Temperature moves
them. The peak gm/ID of nfet_01v8 falls from 28.5 S/A at 27 °C to 21.4 S/A
at 125 °C, and that of pfet_01v8 from 31 S/A to 23.5 S/A.

.. figure:: figures/gmid_nfet.png

   Figure 1. gm/ID against ID/W of nfet_01v8

.. figure:: figures/gmid_pfet.png

   Figure 2. gm/ID against ID/W of pfet_01v8

The input pair is sized at a fixed current density. The gm/ID of pfet_01v8
there is given in the following table for L = 1 µm and WF = 4 µm, at every
corner (the spread over corners is 0.1 S/A or less).

================  ==========  ==========  ==========
ID/W              −40 °C      27 °C       125 °C
================  ==========  ==========  ==========
50 nA/µm          21.7 S/A    17.3 S/A    14.6 S/A
100 nA/µm         21.1 S/A    16.9 S/A    13.9 S/A
================  ==========  ==========  ==========

2.2 Transmission gate
---------------------

Figure 3 shows the on-resistance of the leaf-cell gate (nfet 2/0.15 µm and
pfet 4/0.15 µm, each in two fingers) at 1.62 V and −40 °C, composed from
the switch tables as 1/(Wn·gn + Wp·gp). Its dead band lies at 0.81 V to
0.95 V, above the window of 0.1 V to 0.5 V that the integrator keeps its
switched nodes in.

.. figure:: figures/tgate_ron.png

   Figure 3. On-resistance of the leaf-cell transmission gate at 1.62 V and −40 °C

The values at 1.62 V and −40 °C are listed in the following table beside
the row ``tgate_ron_650mv``, which signoff measured on the extracted gate
(see the datasheet of the leaf cells, Section 1.2).

=======  ============  ===========  ==============  ==================
Process  Peak          At peak      0.1 to 0.5 V    At 0.65 V (table,
                                    (worst)         extracted)
=======  ============  ===========  ==============  ==================
tt       165 kΩ        0.88 V       974 Ω           2.95 kΩ, 2.95 kΩ
ss       517 kΩ        0.87 V       1288 Ω          5.37 kΩ, 5.37 kΩ
ff       52 kΩ         0.88 V       752 Ω           1.78 kΩ, 1.78 kΩ
sf       230 kΩ        0.95 V       774 Ω           1.67 kΩ, 1.67 kΩ
fs       119 kΩ        0.81 V       1330 Ω          6.79 kΩ, 6.79 kΩ
=======  ============  ===========  ==============  ==================

The table and the extracted gate agree to three digits at 0.65 V, which
serves as the second simulation of the switch tables.


3. Threshold mismatch
=====================

The threshold mismatch of each device is read from the kit's models,
never typed in. ``icefloe/mismatch.py`` reads ``sw_mm_vth0`` of the device
from the kit's global parameters and finds how the device's subcircuit
applies it. For nfet_01v8 the mismatch term is multiplied by a geometry
factor of W and L, and for pfet_01v8 it is not. σ(VT) of one device is then
AVT·g(W, L)/√(W·L).

==============  =============  =============  ===============
Device          AVT            g(4, 1)        g(1, 0.5)
==============  =============  =============  ===============
nfet_01v8       3.356 mV·µm    1.098          1.506
pfet_01v8       5.856 mV·µm    1              1
==============  =============  =============  ===============

The Monte Carlo check places 40 pairs of each device at two sizes in the
library section ``tt_mm`` with ``.option seed=17``, and compares σ of the
threshold difference of the pairs with √2·σ(VT). The result is given in the
following table. A ratio outside 0.75 to 1.33 fails ``make tables``. These
bounds hold the 11 % standard error of a 40-sample σ and still catch a
factor of 2 or a lost √2 of a pair.

==============  =========  ===========  ===========  =======
Device          W/L (µm)   Predicted    Sampled      Ratio
==============  =========  ===========  ===========  =======
nfet_01v8       4/1        2.61 mV      3.07 mV      1.177
nfet_01v8       1/0.5      10.11 mV     10.38 mV     1.027
pfet_01v8       4/1        4.14 mV      3.37 mV      0.815
pfet_01v8       1/0.5      11.71 mV     11.26 mV     0.961
==============  =========  ===========  ===========  =======

Note that ngspice 45 ignores ``rndseed`` in ``.spiceinit`` for AGAUSS, so a
deck that draws mismatch sets ``.option seed`` itself.


4. Tolerance box
================

The specification's box moves the threshold by ±30 % about the typical
table at 27 °C. It must enclose the threshold shift of every corner table
at every temperature. The shift is read at VGS = VDS = 0.9 V and VSB = 0
for every length and finger width, and the extremes are given in the
following table.

==========  ===========  ================  ================  ========
Device      L            Lowest            Highest           In box
==========  ===========  ================  ================  ========
nfet_01v8   all          −24.9 % (sf,      +18.7 % (fs,      yes
                         125 °C)           −40 °C)
pfet_01v8   0.25 µm      −29.3 % (fs,      +23.1 % (sf,      yes
            and longer   125 °C)           −40 °C)
pfet_01v8   0.15 µm      −54.1 % (fs,      +42.9 % (sf,      no
                         125 °C)           −40 °C)
==========  ===========  ================  ================  ========

The box does not enclose pfet_01v8 at L = 0.15 µm. This is a listed miss:
the test case stays in as an expected failure, and the case stands in
``signoff/pending``. The box is not widened. A saturated pfet must
therefore be at least 0.25 µm long, where the worst shift of −29.3 % lies
0.7 % inside the box.


5. Checks
=========

The tables are checked against a second simulation of the same kit, in one
ngspice run of single devices at grid points with their own bias sources
(``tests/test_table_points.py``). The pfet there is biased from a 1.8 V
rail with its true polarities, and the sweep's inverting sources are not
used. The following table lists the comparisons.

=================================  ==========================  ===========
Quantity                           Point                       Tolerance
=================================  ==========================  ===========
id, gm, gds, vdsat, cgg, vth       nfet 2/1 µm, VGS 0.8 V,     0.2 %
                                   VDS 0.9 V, VSB 0.2 V, tt,
                                   27 °C
id, gm, gds, vdsat, cgg, vth       pfet 4/0.5 µm, VSG 1.0 V,   0.2 %
                                   VSD 0.6 V, tt, 27 °C
drain-current noise, 1 Hz and      nfet 2/1 µm, VGS 0.8 V,     2 %
1 MHz                              VDS 0.9 V, from the
                                   gate-referred .noise of a
                                   lone device times gm²
gm between grid points             VGS 0.8125 V                2 %
switch on-conductance              nfet 1/0.15 µm at 0.65 V,   0.2 %
                                   1.62 V, −40 °C
=================================  ==========================  ===========

The lookup refuses a table set with a corner missing, a garbled or
truncated file, a missing key, a wrong shape, a non-finite current, a file
that names another corner, or an axis off the grid, and names the corner.
The specification file is refused, with the key named and nothing written,
for every case in ``tests/cases/spec``.


6. Cost
=======

``make tables`` of commit 45e8bdb took 62 s of wall time on 8 cores and
259 core-seconds of ngspice, about 54 s for each corner and 5 s for the
Monte Carlo run. Each corner loads the kit once and saves about 2.4 million
device points in DC, 14,760 device points of noise and 12,474 switch points.

A peer tool that simulates point by point starts one ngspice process for
each bias point, loads the kit and runs one device. ``make point-cost``
measures both side by side in one run at tt: the batch corner, then 20 grid
points each in its own process with the same op parameters and noise
analysis. The run on commit 3a6377a gave the figures in the following table.

=============================  ===============  =================  ==============
Method                         Points           Core-seconds       Per point
=============================  ===============  =================  ==============
batch, one process a corner    2,391,120 (DC)   58.8               25 µs
one process a point            20               85.6               4.28 s
=============================  ===============  =================  ==============

A point costs about 1.7·10⁵ times as much in its own process. The batch
figure charges the kit load, the noise and switch sweeps to the DC points
alone, so the ratio is on the low side. The single points agree with the
batch table within 5.1·10⁻⁸ in id and gm, so both ran the same devices.

In CI on 2 cores (``taskset -c 0,1`` on a clean clone of commit d02d198
with an empty HOME), ``make tables`` took 187 s of wall time and 287
core-seconds of ngspice, and the whole CI run took 268 s.
