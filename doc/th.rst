Track-and-hold
==============

th samples vinp on the top plate of the X array (topx) and vinn on the top plate of the Y array
(topy). Each side is two low-threshold CMOS transmission gates in series. S1 connects the input to
an inner node (midx, midy) and S2 connects the inner node to the top plate. A half-size dummy of
S2 sits on the top-plate side, and a small standard-threshold NMOS clamps the inner node to vss
during hold. th_nodummy is the same cell without the dummies, kept for the pedestal comparison.
The sizes and the reasons for them are in doc/sizing.rst, and the layout is drawn by
``sinter::block th`` and ``sinter::block th_nodummy``.

Ports
-----

=====  =========  ==============================================================
Port   Direction  Function
=====  =========  ==============================================================
vinp   input      positive analog input
vinn   input      negative analog input
trk    input      high while tracking, its falling edge is the hold edge
topx   output     top plate of the X array
topy   output     top plate of the Y array
vdd    supply     1.8 V, n-well of every PMOS
vss    supply     ground, substrate and guard ring
=====  =========  ==============================================================

Clocks
------

The clock lines come from sky130_fd_sc_hd cells inside the block. One set drives both sides.

=======  ==========================================  ===========================================
Line     Source                                      Drives
=======  ==========================================  ===========================================
trkb     trk through one inverter                    S2 PMOS, dummy NMOS
trkd     trkb through one inverter                   S2 NMOS, dummy PMOS
s1b      trk through the delay buffer and inverter   S1 PMOS
s1       s1b through one inverter                    S1 NMOS
clampg   s1 through one inverter                     clamp
=======  ==========================================  ===========================================

S2 opens first and sets the sampling instant. S1 opens about 1 ns later, after the delay buffer
(sizing(th_delay)), so that the channel charge that S2 releases on its inner side still flows to
the input. The clamp closes after S1 has opened. sky130_fd_sc_hd__dlygate4sd3_1 was not used,
because ngspice stops on a BSIM4 parameter check of one of its devices at ss and -40 C.

The order matters for the held sample. ``python3 benches/clock_order.py CORNER as_built`` and
``... CORNER together`` simulate th from cells/th.spice with a -1 dBFS sine at 15/32 of 2 MS/s on
an ideal capacitor per side (array and estimated parasitics of the corner, from sizing/values.tcl)
and give the SNDR of 32 samples taken 5 ns after each hold edge.

=======  ===================  =====================
Corner   S1 after S2 (dB)     together (dB)
=======  ===================  =====================
tt       53.4           40.0
ss_cold  54.8      43.6
ss_hot   55.9       42.9
ff_cold  49.7      36.9
ff_hot   47.4       37.7
=======  ===================  =====================

These figures include the pedestal and its dependence on the signal, which the tracking row of
56 dB (samples taken before the hold edge) does not. They are a design study on the schematic, not
a sign-off figure. The ff corners are the weakest, at 47 dB to 50 dB against 49.9 dB for an
ideal 8-bit quantiser, so the signal-dependent part of the pedestal is the first thing for the
pedestal bench to measure on the extracted cell.

Hold
----

With the inner node clamped, the PMOS of S2 is reverse biased for any top plate below about
1.5 V, and the NMOS of S2 leaks with its gate and one terminal at vss. The droop rule of
doc/sizing.rst is met with a wide margin. During hold the PMOS of S1 leaks from the input into the
clamp, up to 46 uA at ff and 125 C with the input at 1.8 V (doc/sizing.rst, hold droop), and this current is drawn from the
input source.

Known weakness
--------------

Until the first DAC move, about 62.5 ns after the hold edge, a top plate sampled near the upper
rail faces the PMOS of S2 with Vsg near 0 and up to 1.8 V across it. At ff and 125 C the
transient with a -1 dBFS sine (peak 1.70 V) shows a largest drift of 78 mV of one plate in that
window, and the DC sweep puts every sample above 1.52 V past LSB/4 (doc/sizing.rst, early
window). A longer S2 PMOS trades this drift for channel charge, and no length meets both. The sndr row at ff_hot is expected to show it until S2 is changed, for example
to a bootstrapped NMOS switch (High-Speed Successive Approximation Register (SAR) ADC Design with
Multiple Concurrent Comparators, section 4.1.5).

Layout
------

The switches of each side are placed in a row with the clamp, the clock cells sit between the two
sides with their own tap cells, and metal4 tracks join the clock lines, the inner nodes, vdd and
vss above the devices. The whole block lies inside a closed substrate guard ring tied to vss.

==========  ===========  ==================
Cell        Area (um2)   Devices (LVS)
==========  ===========  ==================
th          1975.6       82
th_nodummy  1668.3       78
==========  ===========  ==================

The areas and device counts are from ``signoff run signoff/sar8.toml``.
