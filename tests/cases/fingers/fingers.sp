* fingers  one pfet finger against the same finger in nf = 5 and nf = 45
* ------------------------------------------------------------------
* fingers.sp  model bins of multi-finger instances
* ------------------------------------------------------------------
* The library line is added by tests/test_fingers.py, which runs the deck
* through icefloe.spice (ngbehavior=hsa) at tt and 27 C, with VSG 1.1 V and
* VSD 0.5 V on every device.
Vd d 0 -0.5
Vg g 0 -1.1

* one finger of 1 um
Xone   d1 g 0 0 sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1
Vone   d d1 0

* five and 45 fingers of 1 um, each as one instance
Xfive  d2 g 0 0 sky130_fd_pr__pfet_01v8 W=5 L=2 nf=5
Vfive  d d2 0
Xmany  d3 g 0 0 sky130_fd_pr__pfet_01v8 W=45 L=2 nf=45
Vmany  d d3 0

.control
op
print i(vone) i(vfive) i(vmany)
.endc
.end
