Capacitor array
===============

The cdac holds the two capacitor arrays of the ADC, X for the positive input and Y for the
negative, side by side in one dummy ring and one met2 shield, Y the mirror image of X. Each array is
the plan of ``sinter::caparray -dev cap_mim_m3_1 -bits 8 -pattern centroid -dummies 1 -shield m2``
with its range capacitor, drawn by ``sinter::block cdac`` through sinter::cappair (Layout library,
Capacitor array). Stage k of each side holds bh<k> and bl<k> of 2^(k-1) units, and bht and blt
complete the 256 units. The range capacitor of the sizing, 0.4199 pF, is drawn as 100 units of
4.205 fF (420.5 fF at tt) whose bottom plates are on vss. The block takes the unit and the range
from sizing/values.tcl, rounding c_range_pf over unit_nom_ff (99.86) to whole units.

The 100 range units of a side frame its 16 x 16 core in 18 rows of 20 cells, with the four cells
left over at the frame's corners drawn as dummies, so every bit unit of the core has units of its
own top plate on all sides. One ring of dummies surrounds both frames, 20 rows of 42 cells in all:
712 units and 128 dummies. The bottom-plate lines of X leave on the left side and those of Y on the
right, each through its own trunks below the ring, and both top plates leave on metal5 above the
ring. The schematic cells/cdac.spice is typed out by cells/arrays.tcl, one MIM instance a unit.

=================  ==============================================================================
Port               Function
=================  ==============================================================================
topx, topy         top plates of X and Y, metal5 above the ring
xbh1 to xbh7       bottom plates of the X stages that start at vdd, metal2 below the ring
xbl1 to xbl7       bottom plates of the X stages that start at vss
xbht, xblt         X terminating units, starting at vdd and at vss
ybh1 to yblt       the same for Y, in the same order
vss                shield, ring, range capacitors and dummies
=================  ==============================================================================

Layout
------

The cell is 140.5 x 68.5 um (the bounding box of build/gds/cdac.gds, read in KLayout) and 9622.1 um2
(``signoff run signoff/sar8.toml``), and that run finds it clean in DRC and LVS. LVS drops the
dummies, whose plates are both on vss.

Figures of the extracted cdac at tt, from ``python3 checks/capratio.py build/extracted/cdac.spice``
on the netlist of ``signoff extract signoff/sar8.toml cdac``:

==========================================  ==========
Figure                                      Each side
==========================================  ==========
unit, the 16 lines over 256 (fF)            4.554
MIM of a unit, the kit's model (fF)         4.205
wiring of a unit to its line (fF)           0.350
whole top plate, other ports at 0 V (fF)    1704.3
range capacitor and wiring to vss (fF)      536.3
topx to topy (fF)                           2.26
largest weight error (unit)                 0.0006
==========================================  ==========

Every bit unit sits in the same surroundings, so the lines keep their binary weights to within
0.0006 unit. The example array ex_caparray, whose edge units face dummies, misses by up to
0.0108 unit at tt (Layout library, Capacitor array bench). The full scale of the extracted array,
with the T/H and the comparator on the plate, and the margin of its first and last transitions
over the -1 dBFS peak are worked in the sampling network sizing (Extracted array).

Capacitor-ratio check
---------------------

checks/capratio.py simulates the extracted cdac in ngspice with the tt models. Each top plate is
held at 0 V by a source, every other port at 0 V, and each line in turn steps by 1 V. A copy of the
top source's current charges a 1 pF capacitor, whose voltage gives the charge. The unit is the sum
over a side's 16 lines divided by 256, and a line whose weight lies more than 0.5 unit from 2^(k-1)
fails. A port list out of order, a missing line, a netlist that cannot be read, a device of another
kit and any ngspice error fail as well. With ``--crosscheck`` every line is also held to the sum of
its MIM units, at the capacitance ngspice gives one unit, and the parasitic capacitors between the
line and its top plate in the netlist, within 1 %. On the cdac the two agree to 0.001 % or better.
``--report`` writes sizing/cdac_extracted.tcl, which the sizing reads and signoff holds to the
check's output of every run ([[rebuilt]]).

tests/test_capratio.py runs the check on small written netlists: weights 0.49 and 0.51 unit off in
both directions, an MSB one unit short on either side, two bits swapped in both orders, missing
lines, missing, garbled and unreadable netlists, the kit name nokit and ngspice failures.

Faults
------

=================  =====================================================  =======================================
Fault              Change                                                 Caught by
=================  =====================================================  =======================================
msb_unit_short     the first unit of xbh7 left out of layout and          capratio: xbh7 63.25 units, off by 0.75
                   schematic
top_plate_short    topx dropped onto the vss bar over the ring            lvs on cdac: topx and vss shorted
=================  =====================================================  =======================================

The xbh7 figure is the check's output on the faulted copy. With one unit gone the side holds 255
units, so the unit of the check is 255/256 of a true unit and xbh7 reads 63 x 256/255 = 63.25.
The same patch will carry the spec:dnl entry once the linearity bench exists.
