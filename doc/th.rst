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

=======  ================  =============
Corner   S1 after S2 (dB)  together (dB)
=======  ================  =============
tt       53.4              40.0
ss_cold  54.8              43.6
ss_hot   55.9              42.9
ff_cold  49.7              36.9
ff_hot   47.4              37.7
=======  ================  =============

These figures include the pedestal and its dependence on the signal, which the tracking row of
56 dB (samples taken before the hold edge) does not. They are a design study on the schematic, not
a sign-off figure. The ff corners are the weakest, at 47 dB to 50 dB against 49.9 dB for an
ideal 8-bit quantiser. The pedestal bench below shows the signal-dependent part of the pedestal on
the extracted cell.

Hold
----

With the inner node clamped, the PMOS of S2 is reverse biased for any top plate below about
1.5 V, and the NMOS of S2 leaks with its gate and one terminal at vss. The droop rule of
doc/sizing.rst is met with a wide margin. During hold the PMOS of S1 leaks from the input into the
clamp, up to 46 uA at ff and 125 C with the input at 1.8 V (doc/sizing.rst, hold droop), and this current is drawn from the
input source.

Measured on the extracted cell
------------------------------

Three benches drive the extracted th at the five corners of the specification. Until the extracted
capacitor array exists, each top plate is loaded by a stand-in (benches/load.spice): 256 of the
kit's MIM units of the sized unit, whose capacitance follows the corner, and ideal capacitors for
the wiring and comparator allowances of doc/sizing.rst. Input levels and LSB come from
sizing(vfs) and sizing(lsb_mv), today 1.8 V (each input 0 V to 1.8 V) and 14.06 mV.

=========  ==============================================================================
Bench      Method
=========  ==============================================================================
pedestal   DC inputs at 5 levels across the range, both ends included, differential around
           VDD/2. The step of each plate and of their difference is read 2.5 ns after the
           hold edge (the bit-7 strobe) against the plate just before it. th_nodummy is run
           in the same deck.
tracking   -1 dBFS sine at 15/32 of 2 MS/s, 32 samples of the plate difference taken 0.3 ns
           before each hold edge, after one period to settle. benches/fft.py gives the SNDR.
droop      Inputs at both ends, each way round. 20.8 ns after the hold edge the bottom
           plates step so that the top plates land near VDD/2 (0.84 V to 0.94 V over the
           corners), and the drift is read over the next 318 ns.
=========  ==============================================================================

The figures below are from ``signoff run signoff/sar8.toml`` on the change that added these
benches (pedestal and nodummy in LSB, tracking in dB, droop in LSB).

=======  ========================  =======================  ========  ======
Corner   pedestal (limit 0.5 LSB)  th_nodummy, same figure  tracking  droop
=======  ========================  =======================  ========  ======
tt       1.87                      3.30                     67.2      0.0006
ss_cold  1.20                      2.38                     57.8      0.0004
ss_hot   1.05                      3.25                     64.9      0.0042
ff_cold  3.04                      3.24                     71.2      0.0006
ff_hot   2.77                      3.96                     75.4      0.0222
=======  ========================  =======================  ========  ======

The tracking row (56 dB) and the droop row (0.25 LSB) are met at every corner. The pedestal row is
missed at every corner. The step of the X plate (mV) at each vinp level shows where.

=======  =======================================  =======================================
Corner   th, vinp 0 / 0.45 / 0.9 / 1.35 / 1.8 V    th_nodummy, same levels
=======  =======================================  =======================================
tt       -4.1 / -3.3 / -4.7 / -7.6 / -26.4         -7.1 / -5.6 / +8.2 / +32.1 / +39.2
ss_cold  -3.6 / -2.5 / -2.4 / -4.3 / -16.9         -5.6 / -4.2 / -0.0 / +18.1 / +27.7
ss_hot   -2.6 / -2.3 / -2.9 / -4.3 / -14.8         -5.4 / -3.7 / +10.0 / +30.4 / +40.2
ff_cold  -5.2 / -5.1 / -8.1 / -13.9 / -42.7        -8.9 / -7.9 / +7.6 / +35.2 / +36.5
ff_hot   -5.2 / -8.3 / -11.2 / -17.1 / -39.0       -9.2 / -5.1 / +22.0 / +50.5 / +17.4
=======  =======================================  =======================================

Without dummies the plate rises by up to 50 mV where the PMOS of S2 carries most of the
channel, as the estimate of doc/sizing.rst expects. The dummy of th removes that rise but takes
back more than S2 leaves toward the top of the range (at 1.8 V and tt, +39.2 mV without it and
-26.4 mV with it). That fits S2 leaving less than half of its channel charge on the plate while S1
still holds the inner node at the input, but no run has separated the two halves yet. The
difference of the two plates cancels the common part (0.2 mV at mid-scale) and keeps the part that
depends on the level, up to 42.7 mV at ff_cold. At 1.8 V, th_nodummy steps 19 mV less at ff_hot
than at ff_cold, which fits the leakage of the early window pulling the plate down within the
2.5 ns.
The row waits for the redesign of th and the narrower full scale. Deleting the dummy
(tests/faults/dummy_deleted.patch) raises the figure to the th_nodummy column, but the row is
already missed, so signoff cannot count the fault as caught and it stands on signoff/pending.

Two figures were compared with a second calculation (``python3 benches/crosscheck.py``, in every
CI run after the sign-off run).

==================================  =========  ==========================  =====
Figure                              Bench      By hand                     Ratio
==================================  =========  ==========================  =====
th_nodummy step at mid-scale, tt    +8.19 mV   +15.76 mV (doc/sizing.rst)  0.52
droop drift at ff_hot, worst plate  -0.312 mV  -0.324 mV                   0.96
==================================  =========  ==========================  =====

The hand droop is the leakage of a second th in the same deck, held in hold with its plates at
VDD/2, times 318 ns over the sizing's ff load (array and parasitics, 1.018 pF). The pedestal
estimate assumes that half of each S2 channel reaches the plate, and the bench finds about half
of that, so the agreement within a factor of 2 is narrow.

Known weakness
--------------

Until the first DAC move, 20.8 ns after the hold edge, a top plate sampled near the upper
rail faces the PMOS of S2 with Vsg near 0 and up to 1.8 V across it. At ff and 125 C the
transient with a -1 dBFS sine (peak 1.70 V) shows a largest drift of 37.4 mV of one plate between
5 ns after the hold edge and the first DAC move, and the DC sweep puts every sample above 1.57 V
past LSB/4 (doc/sizing.rst, early window). A longer S2 PMOS trades this drift for channel charge,
and no length meets both. The sndr row at ff_hot is expected to show it until th is redesigned.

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
