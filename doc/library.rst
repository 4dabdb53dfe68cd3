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

Parameter corners
-----------------

Besides the examples, a fixed list of calls is built as cells by sinter/build.tcl and judged by
signoff in DRC and LVS (signoff/sinter.toml), each against a hand-written schematic in cells/ whose
first line names the call. The first three calls drew cells that failed Magic's DRC until the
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
