Layout library
==============

The library is a set of Magic Tcl calls in the namespace sinter, loaded by ``source sinter.tcl``
inside Magic started with the sky130A magicrc. Each call draws one cell and returns its name. Every
device is drawn by the kit's own Magic generator in a cell of its own, and the call places and wires
these device cells. The same arguments give the same cell, and a second call draws nothing. A wrong
argument raises a Tcl error that names the argument, the value and what is accepted, and the cells
that the call had drawn so far are deleted.

Lengths and widths are in um and must lie on the 0.01 um grid.

Transmission gate
-----------------

``sinter::tgate -dummy half -w 1`` draws a CMOS transmission gate between a and b. The NMOS row is
at the bottom, above a substrate tap strip, and the PMOS row is above it in an n-well, below an
n-well tap strip. Each row is one device of the kit with the given number of fingers. Source and
drain buses run in metal2 over the fingers, and every net leaves on a metal3 column that spans the
cell (clk and a on the left, b and clkb on the right). With ``-dummy half``, each row has a dummy
beside it on the b side, with source and drain tied to b, half the finger width and the same
length. The dummy NMOS is driven by clkb and the dummy PMOS by clk, so the dummies turn on as the
gate turns off.

=====  ======================================================
Port   Function
=====  ======================================================
a      one side of the switch
b      the other side, where the dummies sit
clk    NMOS gate, dummy PMOS gate; high closes the switch
clkb   PMOS gate, dummy NMOS gate; the complement of clk
vdd    n-well taps
vss    substrate taps; none with ``-nbody a``
=====  ======================================================

=========  ===================================  =============  ====================================
Argument   Meaning                              Default        Accepted
=========  ===================================  =============  ====================================
-dummy     dummy mode                           (required)     half, none
-w         NMOS width, all fingers together     (required)     0.42 um to 832 um
-pw        PMOS width, all fingers together     2 times -w     0.42 um to 832 um
-l         NMOS gate length                     kit minimum    0.15 um to 29 um
-pl        PMOS gate length                     kit minimum    0.15 um to 29 um (pfet_01v8_lvt
                                                                from 0.35 um)
-dev       device class of both rows            svt            svt, lvt
-ndev      NMOS device, in place of -dev                       nfet_01v8, nfet_01v8_lvt
-pdev      PMOS device, in place of -dev                       pfet_01v8, pfet_01v8_lvt
-fingers   fingers in each row                  1              1 to 64
-nbody     NMOS body                            vss            vss, a
=========  ===================================  =============  ====================================

The device names may carry the kit's prefix ``sky130_fd_pr__``. A width is shared evenly by the
fingers, and each finger must lie on the 0.01 um grid and between these bounds:

* at least the kit minimum (0.42 um), and 0.72 um when there is more than one finger, so that a
  finger holds the vias of both buses;
* with ``-dummy half``, a dummy finger (half a finger) must also be at least 0.42 um and on the
  grid;
* at most 13 um.

The largest finger is set by the latch-up rules LU.2 and LU.3 of Magic's full rule set, which need
every diffusion within 15 um of a tap contact. Each row has its tap strip along one side only, and
with a dummy the PMOS row also has a second gate rail between its fingers and its tap. That row
reaches the rule first, at a finger of 13.4 um, and 13 um is the bound for every row. The total
widths follow from 64 fingers of 13 um. The longest gate, 29 um, is the limit that the kit's own
device check puts on one gate. For example, ``sinter::tgate -dummy half -w 1e9`` stops with
``sinter::tgate: -w 1e9 is over the maximum of 832 um``, and ``sinter::tgate -dummy half -w 20``
with ``-w 20 in 1 -fingers gives fingers of 20 um, over the most of 13 um; use more -fingers or a
smaller -w``.

With ``-nbody a`` the NMOS row, its dummy and its tap strip sit in a deep n-well, and the tap strip
of that p-well goes to the a column, so an NMOS driven from a has no body effect. An n-well ring
1.43 um wide surrounds the p-well, from 0.4 um outside the deep n-well to 1.03 um inside it
(nwell.5a, nwell.6). It joins the PMOS well, so the deep n-well covers the PMOS row too, and it
carries an n-well tap frame round the whole cell whose top side is the PMOS row's tap strip. The
cell then has no vss. Any other n-well must keep 4.5 um from the deep n-well (nwell.7), which lies
0.4 um inside the cell's edge. The p-well follows a, so a swing of a while the gate is off reaches b
through the junctions of the b-side diffusions and of the dummy. th tried this gate for S2 and
dropped it for that reason (Track-and-hold, redesign).

The cell is named from its devices, for example tg_n1x0p15_p2x0p15_f1_half for the example call
(NMOS 1 um by 0.15 um, PMOS 2 um by 0.15 um, one finger, half-size dummy). Low-threshold devices
appear as nlvt and plvt, and a cell with ``-nbody a`` ends in _dnw.

Tap ring
--------

``sinter::ring -type p -around $cell`` draws a cell that holds the named cell and a closed tap ring
around its bounding box, with contacts up to metal1 all round.

=========  ==========================================================================
Argument   Accepted
=========  ==========================================================================
-type      p: substrate tap, 0.5 um outside the enclosed cell;
           n: n-well tap in an n-well band of its own, 1.6 um outside the enclosed cell
-around    the name of a cell drawn in the same session
=========  ==========================================================================

The ring cell has the ports of the enclosed cell and one more piece of vss (p) or vdd (n), the
metal1 of the ring's bottom side. A p ring reaches vss through the substrate. The n ring's well is
kept the n-well spacing away from every well inside, so it is a separate piece of vdd that the level
above must tie to vdd. Any cell may be enclosed, NMOS in the substrate included. The ring cell is
named ``ring_p_`` or ``ring_n_`` followed by the name of the enclosed cell.

Extraction keeps only resistance and capacitance, so LVS cannot see an open ring. The ring query
checks/rings.tcl reads the finished .mag files and walks each cell down to every pair, mirror and
capacitor array. It cuts the plane at every edge of the tap rectangles and floods it from outside,
so a device is inside a closed ring only if the flood reaches none of its area, and a gap of any
size is found. An NMOS row and an array need a p ring, a PMOS row an n ring under n-well. It also
requires the dummies at both ends of every row (as many as the cell's name gives), and for an array
units on one regular grid with the outer rings all dummies. ``make test`` runs it on every cell of
both signoff configurations (50 passed, 0 failed in the CI run of the capacitor array's landing), and
tests/rings.test holds it to drawn cases: rings cut by 0.005 um and by 2 um, rings of the wrong
type, missing dummies, arrays with a dummy missing or off the grid, and missing and garbled files.
The ring_cut fault erases 0.5 um of the ring of ex_pair, and the query reports the gap.

Matched pair
------------

``sinter::pair -dev nfet_01v8 -w 2 -l 0.5 -fingers 4 -pattern ABBA -dummies 1 -ring p`` draws two
matched devices, the halves A and B, as one row of single-finger devices of the kit with dummy
fingers at both ends and a closed tap ring around the row. The pattern is repeated along the row, so
ABBA with four fingers a half gives ABBAABBA, and the two halves share a centroid. ABAB alternates
the halves. Each finger has a diffusion of its own, 0.3 um from the next, with the source on the left
and the drain on the right, so that both halves see the same orientation.

Half A connects above the row and half B below it, and each side is the mirror image of the other.
On each side a metal1 gate bar runs along the row just beyond the gate contacts and is tied to the
gate contacts of its own half only. The gate's metal3 track lies over the bar, and the drain and
source tracks follow outward at a pitch of 0.7 um. Each strip takes a via at its own end and a metal2
stub straight out to its track, so every finger of a half has the same wiring. The inner strip of
each end dummy carries a bare stub to the drain track, which gives the end fingers the same
neighbours as the inner ones. The dummies' gates, sources and drains are joined in metal1 and tied to
the ring at the ends of the row. Every track crosses the ring and ends 0.15 um inside the cell's edge
on both sides, so the pins can be reached from outside the ring and two cells can abut.

With ``-ring p`` the ring is a substrate tap. With ``-ring n`` it is an n-well tap in the one n-well
that covers the whole cell. The ring is the body net in both cases. The instances are named a1, a2,
b1 and so on from left to right, and the dummies dummy_left_1 and dummy_right_1 next to the active
fingers, counting outward, so that a query on the finished layout can find them.

=====  ==================================================================
Port   Function
=====  ==================================================================
da     drain of A, metal3 track above the row
db     drain of B, metal3 track below the row
ga     gate of A, metal3 track over the upper gate bar
gb     gate of B, metal3 track over the lower gate bar
sa     source of A, outermost track above the row
sb     source of B, outermost track below the row
vss    body of an NMOS pair: the p ring, and every terminal of the dummies
vdd    body of a PMOS pair: the n ring and the n-well, and the dummies
=====  ==================================================================

=========  ===================================  =============  ====================================
Argument   Meaning                              Default        Accepted
=========  ===================================  =============  ====================================
-dev       device of both halves                (required)     nfet_01v8, nfet_01v8_lvt, pfet_01v8,
                                                               pfet_01v8_lvt
-w         width of each finger                 (required)     0.42 um to 24 um
-l         gate length                          kit minimum    0.15 um to 29 um (pfet_01v8_lvt
                                                               from 0.35 um)
-fingers   fingers of each half                 (required)     1 to 32, an even count for ABBA
-pattern   order of the fingers                 ABBA           ABBA, ABAB
-dummies   dummy fingers at each end            1              1 to 4
-ring      tap ring                             the one that   p for NMOS, n for PMOS
                                                suits -dev
=========  ===================================  =============  ====================================

Note that -w is the width of one finger, not the total as in the transmission gate. The device names
may carry the kit's prefix. The bounds have these reasons:

* The widest finger is set by the latch-up rules LU.2 and LU.3, which need every diffusion within
  15 um of a tap contact. Magic grows each contact by 14.915 um. On a side with three tracks the
  ring's contacts lie 2.815 um beyond the end of a PMOS finger (2.77 um for NMOS). The left and right
  sides of the ring reach only the first 15 um of a row, so in a longer row the middle of a finger
  must be reached from above or below. A PMOS finger then fails the rule above 24.2 um and an NMOS
  finger above 24.29 um, as Magic's DRC of rows of 32 fingers showed, and 24 um is the bound for
  both.
* The longest gate, 29 um, is the limit that the kit's own device check puts on one gate.
* A row of 64 active fingers, 32 a half, is 70.7 um long at the shortest gate, about a third of
  the side of the ADC's area target of 0.05 mm2. A larger pair is better drawn as more than one call.
* One dummy gives the end fingers the same neighbours as the inner ones. More dummies only move the
  end of the row further away, and four is taken as the most that is useful.

For example, ``sinter::pair -dev nfet_01v8 -w 2 -fingers 3`` stops with ``sinter::pair: -fingers 3
is odd, but -pattern ABBA needs an even count; use an even -fingers or -pattern ABAB``, and
``sinter::pair -dev nfet_01v8 -w 2 -fingers 4 -ring n`` with ``sinter::pair: -ring n does not suit
-dev nfet_01v8, an NMOS in the substrate; accepted values: p``.

The pair_balance row rests on this symmetry. In Magic's extraction of ex_pair (``signoff run
signoff/sinter.toml --only drc,lvs,pex``) the wiring capacitance of each net, summed over its coupling
to every other net, is:

=========  ==========  ==========  ==========
Nets       A (fF)      B (fF)      difference
=========  ==========  ==========  ==========
da, db     7.936       7.949       0.17 %
ga, gb     7.787       7.701       1.10 %
sa, sb     7.097       7.075       0.32 %
=========  ==========  ==========  ==========

The extracted devices of both halves are alike finger by finger, so the whole capacitance of a node
differs by less than its wiring does.

The cell is named from the device, the finger, the count, the pattern and the dummies, for example
pair_n2x0p5_f4_abba_d1 for the example call.

Pair bench
~~~~~~~~~~

The pair bench (benches/pair.sp) measures the small-signal capacitance at the drain, gate and source
of each half of ex_pair. Both halves are biased alike: both gates at vdd/2, both sources at 0.3 V,
both drains at vdd - 0.4 V and vss at 0 V, each node held by an ideal source. One source at a time carries the AC signal, so every other node is at AC ground,
and the node's capacitance is the imaginary part of the current into the cell divided by 2 pi f.
Note that ngspice counts a source's current into its positive node, so the current into the cell is
the negative of the source's current.

The bench runs at 10 GHz. The kit's models are quasi-static, and on the extracted cell at tt every
figure at 100 MHz is within 6e-5 of its value at 10 GHz. At 10 GHz the real part, mostly the gm of
the source node, is at most 3.6 % of the imaginary part (sa and sb at ss_hot). The bench stops with
an error when a node has no positive capacitance or when the real part exceeds a tenth of the
imaginary part, which would point to resistance in the netlist.

==================  ==================================================================
Figure              Meaning
==================  ==================================================================
pair.c_da_ff        capacitance at da, fF (c_db_ff, c_ga_ff, c_gb_ff, c_sa_ff and
                    c_sb_ff alike)
pair.imbalance_pct  largest of abs(C_A - C_B) / max(C_A, C_B) over drain, gate and
                    source, in percent (row pair_balance, at most 2 %)
==================  ==================================================================

Measured by ``signoff sim signoff/sinter.toml pair -j 2`` on the extracted cell:

=======  ======  ======  ======  ======  ======  ======  =============
Corner   da      db      ga      gb      sa      sb      imbalance
         (fF)    (fF)    (fF)    (fF)    (fF)    (fF)    (%)
=======  ======  ======  ======  ======  ======  ======  =============
tt       13.149  13.162  27.012  26.926  21.720  21.698  0.317 (gate)
ss_hot   13.612  13.625  27.900  27.815  23.433  23.411  0.306 (gate)
ff_cold  12.651  12.664  26.095  26.009  20.019  19.997  0.328 (gate)
=======  ======  ======  ======  ======  ======  ======  =============

The gate is the worst terminal at every corner, with ga 0.086 fF above gb. The devices of the two
halves are alike, so the difference is the gate wiring (7.787 fF against 7.701 fF), mostly the
capacitance to vss (2.913 fF against 2.823 fF). On the schematic (the same command with
``--schematic``) the halves are the same netlist and the imbalance is below 1e-13 %. The schematic
devices carry no diffusion areas, so their drains and sources lack the junction capacitance, and at
tt they give 2.892 fF at each drain, 19.166 fF at each gate and 11.686 fF at each source.

The cross-check of the gate of A (benches/crosscheck.py) runs the bench at tt on the extracted
netlist that signoff simulates, and again on the same netlist with the transistors taken out. The
second run gives 7.787 fF, which equals the sum of the six capacitors on ga in the netlist to within
1e-5. The transistor part, 27.012 fF less 7.787 fF, is 19.225 fF against 19.227 fF, the sum of cgg,
cgdo, cgso and cgbo of the four A devices at the operating point, and the check allows 5 %. By hand,
W L Cox is 33.3 fF for a half (Cox 8.33 fF/um2 at the kit's 4.148 nm oxide). At the bench's bias
the gate is just below threshold (Vt 0.70 V with 0.3 V of source-body bias, against 0.6 V of
Vgs), so the intrinsic part is 15.29 fF, or 0.46 W L Cox, and the overlaps add 3.94 fF.

Current mirror
--------------

``sinter::mirror -dev pfet_01v8 -ratio 1:4 -l 1 -ring n`` draws a current mirror as the same kind of
row, with dummies at both ends and a closed tap ring. With ``-ratio a:b`` the input side in has a
unit fingers and the output side out has b, every unit a finger of width -w. The units of in are
spread through those of out. The k-th unit of in, counted from 0, takes the place nearest to
(k + 1/2) n/a - 1/2 of the n = a + b places, and a tie goes towards the middle, so the order is
symmetric about the centre unless a and b are both odd. For example, 1:4 gives out out in out out,
2:2 gives out in in out, and 3:1 gives in in out in.

Every gate is tied to one metal1 bar above the row, with the in track over it. The drains of in land
on that track, so in is diode connected, and the drains of out land on the out track above it. Every
source strip runs down in metal2 straight to the bottom side of the ring, which is the rail. The
dummies are drawn and named as in the pair, and the units are named in1, out1 and so on.

=====  ==================================================================
Port   Function
=====  ==================================================================
in     gate of every unit and drain of the units of in, metal3 track
out    drain of the units of out, metal3 track
vdd    rail of a PMOS mirror: sources, body, n ring and dummies
vss    rail of an NMOS mirror: sources, body, p ring and dummies
=====  ==================================================================

=========  ===================================  =============  ====================================
Argument   Meaning                              Default        Accepted
=========  ===================================  =============  ====================================
-dev       device of every unit                 (required)     nfet_01v8, nfet_01v8_lvt, pfet_01v8,
                                                               pfet_01v8_lvt
-ratio     units of in and of out, a:b          (required)     each 1 to 32
-w         width of each unit                   2 um           0.42 um to 24 um
-l         gate length                          kit minimum    0.15 um to 29 um (pfet_01v8_lvt
                                                               from 0.35 um)
-pattern   order of the units                   interleaved    interleaved
-dummies   dummy fingers at each end            1              1 to 4
-ring      tap ring                             the one that   p for NMOS, n for PMOS
                                                suits -dev
=========  ===================================  =============  ====================================

The bounds are those of the pair, for the same reasons. The default unit of 2 um keeps the edges of
the diffusion a small part of a unit's width. A ratio such as ``1-4``, ``0:4``, ``1:x`` or ``1:4:2``
stops with ``sinter::mirror: -ratio must be a:b, two whole numbers from 1 to 32 (units of in and of
out), got '1-4'``. The cell is named from the device, the unit, the ratio and the dummies, for
example mirror_p2x1_1to4_d1 for the example call.

Capacitor array
---------------

``sinter::caparray -dev cap_mim_m3_1 -bits 8 -pattern centroid -dummies 1 -shield m2`` draws one
binary-weighted array of MIM units for a top-plate-sampling SAR converter. Stage k (k = 1 to
bits - 1) holds two capacitors of 2^(k-1) units, bh<k>, whose bottom plate starts at vdd, and
bl<k>, which starts at vss. The terminating units bht and blt bring the array to 2^bits units. The
unit is read from the sizing (unit_w and unit_l of sizing/values.tcl, 1.3 x 1.3 um), and the same
unit cell is placed for every unit, range capacitor and dummy. The nets of a unit follow from the
wiring of the array cell around it.

The unit cell holds the metal3 bottom plate, which encloses the MIM by 0.14 um and grows 0.42 um
below it to take a via2 that keeps 0.1 um from the MIM (capm.8), the MIM and its contact, a metal4
patch the size of the MIM and four metal4 half straps, 0.4 um wide, towards the four neighbours.
Where two neighbours carry the same top plate the array cell joins their straps, so the top plate
is a mesh of patches and straps. The pitch is the unit width plus 1.5 um across and the unit
length plus 1.78 um along, because a MIM must keep 1.34 um from the plate of another (capm.11), or
1.45 um plus 0.42 um for each track past the first where a row needs more tracks.

A met2 shield tied to vss covers the whole array between the plates and the bottom-plate lines. The
via2 of each bit unit drops through a hole in the shield (0.28 um clear, the wide-metal spacing
met2.3b) to metal1, and local interconnect takes it to the row's track of its line. The tracks
(metal1, 0.23 um wide, 0.42 um apart) run under the shield between the holes of two rows, one for
each line that the row holds, out to the trunks (metal2, 0.32 um wide, 0.6 um apart) beside the
shield on the left. The trunks cross the bottom side of the ring and end in the line ports. The
range units and the dummies take their via2 straight onto the shield. A closed substrate tap ring
encloses array and trunks, and a metal3 bar over its top side, stacked to the ring and the shield
at every column boundary, takes the metal4 of the top row of dummies. The top plate leaves on
metal5 from a via4 on a metal4 pad between the two middle units of the highest row of units,
because a via4 may not lie over a MIM contact.

Each bit unit sees the same metal above its plate, so the wiring that couples the top plate to a
line grows with the line's units. The exceptions are the units at the edge of the array, which have
a dummy instead of a unit beside them. In the centroid pattern, the stages too large to share a row
fill whole rows in point-symmetric pairs from the centre outward, each stage spread over the
distance from the centre. The other stages of each half (bh or bl) share a pair of rows about the
centre, the second row the point image of the first with bht in place of bh1. The two outermost
pairs of whole rows share their rows half and half, so that the top and bottom edges fall on both
of their lines alike. Every capacitor of two units or more has its centre at the centre of the
array. The linear pattern fills rows from the bottom in the order of the lines, the bh half first.

With ``-range N``, N more units on the top plate with their bottom plates on vss frame the core, so
that every bit unit has units of the top plate on all sides. The frame is the smallest that holds
N, with the cells left over at its four corners drawn as dummies. The dummy rings surround
everything, and their top plates and bottom plates are tied to vss. With ``-shield none`` the plates
on vss are joined in metal3 instead, and nothing lies between the plates and the tracks.

=============  ==================================================================
Port           Function
=============  ==================================================================
top            top plate, metal5 above the ring
bh1 to bh<n>   bottom plate of the stage that starts at vdd, metal2 below the ring
bl1 to bl<n>   bottom plate of the stage that starts at vss
bht, blt       terminating units, starting at vdd and at vss
vss            shield, ring, range capacitor and dummies
=============  ==================================================================

=========  ===================================  =============  ====================================
Argument   Meaning                              Default        Accepted
=========  ===================================  =============  ====================================
-dev       MIM device                           (required)     cap_mim_m3_1
-bits      resolution                           (required)     3 to 10
-pattern   placement of the units               centroid       centroid, linear
-dummies   rings of dummy units                 1              0 to 2
-shield    shield under the plates              m2             m2, none
-range     units of the range capacitor         0              0 to 4096, where the frame's corners
                                                               take the cells left over alike
-sizing    file that gives the unit             sizing/        a Tcl file that sets sizing(unit_w)
                                                values.tcl     and sizing(unit_l), 1 um to 10 um
=========  ===================================  =============  ====================================

The least unit side is the MIM's own minimum width (capm.1). The via4 pad fills the gap between two
patches whatever the unit, because the pitch grows with it. The cell is named from
the resolution, the pattern, the dummies, the shield, the range and the unit, for example
caparray_8b_centroid_d1_m2_u1p3x1p3 for the example call, 3944 um2 (``signoff run
signoff/sinter.toml``) with 256 units and 68 dummies.
sinter::cappair takes the same arguments and draws the two arrays of the ADC side by side, the
second the mirror image of the first, in one ring and one shield (cdac, ADC notes).

Capacitor array bench
~~~~~~~~~~~~~~~~~~~~~

The caparray bench (benches/caparray.sp) holds the top plate of the extracted ex_caparray at an AC
ground, drives each line in turn with 1 V of AC at 1 MHz, and takes the line's capacitance to the
top plate from the imaginary part of the top plate's current. The unit is the sum over all lines
divided by 256, so the parasitic that each unit carries alike drops out. The figure is the largest
difference of any line from its weight, in units.

============================  ==================================================================
Figure                        Meaning
============================  ==================================================================
caparray.weight_error_units   largest error of any line against its binary weight (row
                              caparray_weights, at most 0.05 unit)
caparray.unit_ff              mean capacitance of a unit to the top plate, fF
caparray.error_<line>         error of each line, in units
============================  ==================================================================

Measured by ``signoff run signoff/sinter.toml -j 2`` on the extracted cell:

=======  =========  ========  ========  ========  ========  ================
Corner   unit (fF)  bh7       bl7       bh6       bl6       weight error
=======  =========  ========  ========  ========  ========  ================
tt       4.552      -0.0099   -0.0108   +0.0056   +0.0058   0.0108
ss_hot   5.670      -0.0079   -0.0087   +0.0045   +0.0047   0.0087
ff_cold  3.615      -0.0124   -0.0136   +0.0070   +0.0073   0.0136
=======  =========  ========  ========  ========  ========  ================

The kit's model gives 4.205 fF for the MIM of a unit at tt, so the mesh and straps over the plate
margin add 0.35 fF to every unit (the tt unit above less the model). A unit at the edge misses
about 0.0013 unit (tt) of that coupling on the side of its dummy, worked by hand from the first
pattern's figures below: bl7 then had 24 edge units more than its share of the array's 64. With the outermost pair of rows on bl7 alone, as the pattern first had
it, bl7 lost 0.0315 unit at tt and 0.0397 unit at ff_cold (``signoff sim signoff/sinter.toml
caparray`` on that layout), against 0.0108 and 0.0136 now.

Parameter corners
-----------------

Besides the examples, a fixed list of calls is built as cells by sinter/build.tcl and judged by
signoff in DRC and LVS (signoff/sinter.toml), each against a hand-written schematic in cells/ whose
first line names the call. The schematics of the arrays are typed out by cells/arrays.tcl, one MIM
instance a unit, and say so in their first line. ``make test`` types them out again into
build/cells/, and signoff holds the committed files to that output ([[rebuilt]]). The first three calls drew cells that failed Magic's DRC until the
device shapes were read back in Magic's internal units.

=======================  ==========================================  ==============================
Cell                     Call                                        Corners
=======================  ==========================================  ==============================
ex_tgate                 ``sinter::tgate -dummy half -w 1``          example
ex_ring                  p ring around the cell of ex_tgate          example
ex_tgate_nodummy         ``sinter::tgate -dummy none -w 1``          example without dummy, for
                                                                     the tgate bench
tgate_narrow_long_svt    ``sinter::tgate -dummy none -w 0.52         narrow single finger, long
                         -dev svt -fingers 1 -l 0.5``                NMOS gate, svt
tgate_narrow_long_lvt    ``sinter::tgate -dummy none -w 0.52         the same in lvt, shortest
                         -dev lvt -fingers 1 -l 1``                  low-threshold PMOS (0.35 um)
tgate_lvt_three_fingers  ``sinter::tgate -dummy half -w 10.32        odd fingers with dummies, lvt
                         -dev lvt -fingers 3 -l 0.5``
tgate_smallest           ``sinter::tgate -dummy none -w 0.42         smallest finger in both rows,
                         -pw 0.42``                                  shortest gate (0.15 um), one
                                                                     finger, svt
tgate_widest             ``sinter::tgate -dummy half -w 104          widest finger (13 um) in both
                         -pw 104 -fingers 8``                        rows with dummies, eight
                                                                     fingers
tgate_long               ``sinter::tgate -dummy half -w 1.68         longest gates (29 um),
                         -pw 1.68 -l 29 -pl 29 -dev lvt              smallest dummy finger
                         -fingers 2``                                (0.42 um)
tgate_deep_nwell         ``sinter::tgate -dummy half -w 8.32         NMOS body on a in a deep
                         -l 0.25 -pw 12.32 -pl 0.35 -dev lvt         n-well, the S2 of th with its
                         -fingers 8 -nbody a``                       dummy
tgate_deep_nwell_single  ``sinter::tgate -dummy none -w 0.42         the same at the smallest
                         -pw 0.42 -fingers 1 -nbody a``              single finger, svt
ring_p_smallest          p ring around the cell of tgate_smallest    p ring, small gate
ring_p_long              p ring around the cell of tgate_long        p ring, large gate
ring_n_smallest          n ring around the cell of tgate_smallest    n ring, small gate
ring_n_widest            n ring around the cell of tgate_widest      n ring, large gate
ex_pair                  ``sinter::pair -dev nfet_01v8 -w 2 -l 0.5   example
                         -fingers 4 -pattern ABBA -dummies 1
                         -ring p``
ex_mirror                ``sinter::mirror -dev pfet_01v8 -ratio 1:4  example
                         -l 1 -ring n``
pair_fewest              ``sinter::pair -dev pfet_01v8 -w 1          fewest fingers, ABAB, PMOS svt,
                         -fingers 1 -pattern ABAB``                  n ring
pair_most_fingers        ``sinter::pair -dev nfet_01v8_lvt -w 1      most fingers, NMOS lvt
                         -fingers 32``
pair_smallest            ``sinter::pair -dev nfet_01v8 -w 0.42       smallest finger, shortest gate,
                         -l 0.15 -fingers 2``                        NMOS svt
pair_p_smallest          ``sinter::pair -dev pfet_01v8 -w 0.42       the same in PMOS
                         -l 0.15 -fingers 4 -ring n``
pair_widest_n            ``sinter::pair -dev nfet_01v8 -w 24         widest finger in a long row,
                         -fingers 16 -ring p``                       NMOS (LU.2)
pair_widest_p            ``sinter::pair -dev pfet_01v8_lvt -w 24     widest finger in a long row,
                         -l 0.35 -fingers 16``                       PMOS lvt at its shortest gate
                                                                     (LU.3)
pair_long                ``sinter::pair -dev pfet_01v8 -w 1 -l 29    longest gate, ABAB
                         -fingers 2 -pattern ABAB``
pair_abab_dummies        ``sinter::pair -dev nfet_01v8 -w 2 -l 0.5   ABAB with an odd count, most
                         -fingers 3 -pattern ABAB -dummies 4``       dummies
mirror_n_smallest        ``sinter::mirror -dev nfet_01v8 -ratio 1:1  1:1, fewest units, smallest
                         -w 0.42 -l 0.15 -ring p``                   unit, shortest gate, NMOS svt,
                                                                     p ring
mirror_p_smallest        ``sinter::mirror -dev pfet_01v8 -ratio 1:1  the same in PMOS, n ring
                         -w 0.42 -l 0.15``
mirror_large_ratio       ``sinter::mirror -dev nfet_01v8_lvt         large ratio, NMOS lvt
                         -ratio 1:32 -w 1``
mirror_three_to_four     ``sinter::mirror -dev pfet_01v8_lvt         more than one unit of in, PMOS
                         -ratio 3:4 -l 0.35``                        lvt
mirror_most_fingers      ``sinter::mirror -dev nfet_01v8             most units
                         -ratio 32:32 -w 0.5``
mirror_widest            ``sinter::mirror -dev pfet_01v8 -ratio 1:2  widest unit
                         -w 24 -ring n``
mirror_long              ``sinter::mirror -dev nfet_01v8 -ratio 2:1  longest gate, more units of in
                         -w 1 -l 29 -dummies 4``                     than of out, most dummies
ex_caparray              ``sinter::caparray -dev cap_mim_m3_1        example, for the caparray
                         -bits 8 -pattern centroid -dummies 1        bench
                         -shield m2``
caparray_small           ``sinter::caparray -dev cap_mim_m3_1        the small call, defaults
                         -bits 4``
caparray_fewest          ``... -bits 3 -dummies 2``                  fewest bits, most dummies
caparray_most            ``... -bits 10``                            most bits (1024 units)
caparray_linear          ``sinter::caparray -dev                     linear pattern, the kit's
                         sky130_fd_pr__cap_mim_m3_1 -bits 4          full device name
                         -pattern linear``
caparray_bare            ``... -bits 4 -dummies 0 -shield none``     no dummies, no shield
caparray_range           ``... -bits 4 -range 20``                   range frame without spare cells
caparray_noshield        ``... -bits 5 -dummies 2 -shield none       odd bits, range frame with
                         -range 24``                                 corner dummies, no shield
=======================  ==========================================  ==============================

The n ring cells are listed with ``joined = ["vdd"]``, because their ring is a piece of vdd of its
own. Every cell passes DRC and LVS in ``signoff run signoff/sinter.toml -j 2``.

Transmission-gate bench
-----------------------

The tgate bench (benches/tgate.sp) measures how much of the held step of the example gate its
half-size dummy removes. The extracted ex_tgate and ex_tgate_nodummy are simulated side by side
with the same stimulus. In each, a is held at vdd/2 by an ideal source and b is loaded by an ideal
100 fF capacitor to ground. Ideal clocks open both gates at 2 ns: clk falls and clkb rises, each in
a 100 ps ramp. The step of b is its voltage 1 ns after the edges end against its voltage 50 ps
before they begin.

The on-resistance of the gate at mid-rail is about 10 kohm (tt, from a DC run of the schematic gate
that is not kept in the repository), so the time constant on the load is about 1 ns and the edges
are ten times shorter. With edges that fast the channel charge splits evenly between a and b, which
is what a half-size dummy is matched to.

=====================  ==================================================================
Figure                 Meaning
=====================  ==================================================================
tgate.dummy_residue    absolute step with the dummy over absolute step without it (row
                       tgate_dummy, at most 0.3)
tgate.step_dummy_mv    step of b in ex_tgate, mV
tgate.step_nodummy_mv  step of b in ex_tgate_nodummy, mV
=====================  ==================================================================

Hand estimate of the step without a dummy, at tt and 27 C:

* Channel charge. At a = 0.9 V the kit's models give Vt = 0.90 V for the NMOS (with 0.9 V of
  source-body bias) and 0.92 V for the PMOS, so both devices sit at threshold and
  W L Cox (Vgs - Vt) is close to zero (W L Cox = 1.25 fF and 2.45 fF).
* Overlap. The NMOS gate falls 1.8 V through its 0.246 fF drain overlap (-0.44 fC), and the PMOS
  gate rises 1.8 V through 0.148 fF (+0.27 fC). The net -0.18 fC on about 103 fF (the load, the
  wiring of b and the junctions) gives -1.7 mV.
* Wiring. Magic's extraction of ex_tgate_nodummy adds 1.00 fF from clkb to b and 0.06 fF from clk
  to b, +1.70 fC or +16.5 mV. The clkb column and the PMOS gate rail run beside and across the b
  bus and column.

The estimate is +14.8 mV, against +15.28 mV measured at tt. On the schematic netlists, without
wiring (``signoff sim signoff/sinter.toml tgate --corner tt --schematic``), the steps are -1.05 mV
without the dummy and -0.25 mV with it, a residue of 0.24.

Measured by ``signoff run signoff/sinter.toml -j 2`` on the extracted cells:

=======  ================  ===================  ==============
Corner   with dummy (mV)   without dummy (mV)   dummy_residue
=======  ================  ===================  ==============
tt       +16.88            +15.28               1.10
ss_hot   +16.65            +16.45               1.01
ff_cold  +16.99            +14.53               1.17
=======  ================  ===================  ==============

The tgate_dummy row is missed at every corner and stands on signoff/pending. The step of the
extracted cells comes from the clock wiring. The dummy adds its own clock wiring (1.64 fF from clkb
and 0.59 fF from clk to b in ex_tgate) and cancels only the small device part. On the schematic the
row would still be fragile, because the NMOS and PMOS parts of the step nearly cancel each other
without a dummy (+0.18 mV at ss_hot, residue 2.2 by the same command at that corner), and a small
denominator makes the ratio large.
