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
trkb     trk through three inverters                 S2 PMOS, dummy NMOS
trkd     trk through two inverters                   S2 NMOS, dummy PMOS
s1b      trk through the delay buffer and inverter   S1 PMOS
s1       s1b through one inverter                    S1 NMOS
clampg   s1 through one inverter                     clamp
=======  ==========================================  ===========================================

trkb and trkd must switch together at the hold edge, because the dummy takes back the charge of
S2 only while both lines change at once. trkb passes two sky130_fd_sc_hd__inv_2 (sizing(th_pre_b))
and a sky130_fd_sc_hd__inv_16 (sizing(th_drive_b)), and trkd a sky130_fd_sc_hd__inv_1
(sizing(th_pre_d)) and a sky130_fd_sc_hd__inv_6 (sizing(th_drive_d)). The last inverter of trkb
is the larger, because trkb carries the heavier load and rises through a PMOS at the hold edge.
The sizing simulates six pairs of final inverters on the gates of both sides at every corner and
takes the pair with the least worst skew (doc/sizing.rst, matched gate lines).

The skew bench (benches/skew.sp) drives the extracted th from an ideal trk with the array stand-in
on the plates and reads the 50 % crossings of trkb and trkd. Skew is positive when trkd comes
later. No row reads the bench, so ``signoff run`` skips it, and the figures below are from
``signoff sim signoff/sar8.toml skew --corner CORNER`` on the change that added the matched chains,
with the sizing's schematic figure beside them. Before these chains, trkd followed trkb by one inverter, 67 ps to 103 ps later on the
schematic.

=======  ===============  =======================  ==================  ====================
Corner   hold edge (ps)   start of tracking (ps)   trk to trkb (ps)    schematic, hold (ps)
=======  ===============  =======================  ==================  ====================
tt       +3.5             -21.0                    290                 -8
ss_cold  +30.2            -61.0                    327                 +19
ss_hot   -12.0            -53.0                    343                 -26
ff_cold  +10.8            -6.7                     258                 +2
ff_hot   -16.2            -40.7                    283                 -27
=======  ===============  =======================  ==================  ====================

On the extracted cell trkd comes about 11 ps later than in the sizing's deck, which holds the
gate loads but no wiring. The skew at the start of tracking does not touch the held sample.

S2 opens first and sets the sampling instant. S1 opens about 1 ns later, after the delay buffer
(sizing(th_delay)), so that the channel charge that S2 releases on its inner side still flows to
the input. The clamp closes after S1 has opened. sky130_fd_sc_hd__dlygate4sd3_1 was not used,
because ngspice stops on a BSIM4 parameter check of one of its devices at ss and -40 C.

The order matters for the held sample. ``python3 benches/clock_order.py CORNER as_built`` and
``... CORNER together`` simulate th from cells/th.spice with a -1 dBFS sine at 15/32 of 2 MS/s on
an ideal capacitor per side (array and estimated parasitics of the corner, from sizing/values.tcl)
and give the SNDR of 32 samples taken 5 ns after each hold edge. The last column is the same run
on cells/th.spice before the matched chains (commit 3db7000), with trkd one inverter behind trkb.

=======  ================  =============  ================================
Corner   S1 after S2 (dB)  together (dB)  S1 after S2, one-inverter skew
=======  ================  =============  ================================
tt       63.7              57.5           53.4
ss_cold  58.4              58.6           54.8
ss_hot   64.2              58.1           55.9
ff_cold  59.0              55.0           49.7
ff_hot   50.8              40.2           47.4
=======  ================  =============  ================================

These figures include the pedestal and its dependence on the signal, which the tracking row of
56 dB (samples taken before the hold edge) does not. They are a design study on the schematic, not
a sign-off figure. With the matched chains every corner but ff_hot holds 58 dB or more. ff_hot is
the weakest at 50.8 dB, against 49.9 dB for an ideal 8-bit quantiser, because the leakage of the
early window (see Known weakness) has begun by 5 ns. The pedestal bench below shows the signal-dependent part of the pedestal on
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

Five benches drive the extracted th at the five corners of the specification. The held and plate
benches are described in their own subsections below. Until the extracted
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

The figures below are from ``signoff run signoff/sar8.toml`` on the change that added the matched
chains (pedestal and nodummy in LSB, tracking in dB, droop in LSB). The earlier run, with trkd one
inverter behind trkb, gave pedestal figures of 1.05 LSB to 3.04 LSB.

=======  ========================  =======================  ========  ======
Corner   pedestal (limit 0.5 LSB)  th_nodummy, same figure  tracking  droop
=======  ========================  =======================  ========  ======
tt       0.66                      4.21                     67.2      0.0003
ss_cold  0.54                      2.89                     57.8      0.0002
ss_hot   0.21                      3.86                     64.9      0.0043
ff_cold  1.19                      4.74                     71.2      0.0001
ff_hot   1.42                      4.24                     75.4      0.0224
=======  ========================  =======================  ========  ======

The tracking row (56 dB) and the droop row (0.25 LSB) are met at every corner. The pedestal row is
met at ss_hot and missed at the other four corners. The step of the X plate (mV) at each vinp
level shows where.

=======  =======================================  =======================================
Corner   th, vinp 0 / 0.45 / 0.9 / 1.35 / 1.8 V    th_nodummy, same levels
=======  =======================================  =======================================
tt       +2.0 / -0.2 / -2.9 / -4.2 / -7.0          -5.1 / -4.3 / +9.0 / +34.7 / +53.9
ss_cold  +1.6 / -0.1 / -2.2 / -2.8 / -5.8          -3.7 / -3.2 / -0.2 / +19.3 / +36.6
ss_hot   +1.5 / -0.4 / -2.4 / -2.4 / -1.2          -4.3 / -3.0 / +9.7 / +31.5 / +49.7
ff_cold  +2.4 / -0.2 / -3.4 / -6.9 / -14.1         -6.1 / -5.5 / +11.2 / +41.8 / +60.2
ff_hot   +1.8 / -1.6 / -4.2 / -6.5 / -17.7         -6.9 / -0.4 / +27.7 / +59.0 / +30.4
=======  =======================================  =======================================

Without dummies the plate rises by up to 60 mV where the PMOS of S2 carries most of the
channel, as the estimate of doc/sizing.rst expects. The dummy of th removes that rise and, with
the matched chains, leaves steps of a few mV up to 1.35 V (at 1.8 V and tt, +53.9 mV without it
and -7.0 mV with it). The one-inverter skew had left -26.4 mV there, because the dummy NMOS
turned on before the S2 NMOS turned off and drew its charge from the input. The difference of the
two plates cancels the common part (0.1 mV at mid-scale) and keeps the part that depends on the
level, up to 19.9 mV at ff_hot and 16.7 mV at ff_cold, at the ends of today's rail-to-rail range.
At 1.8 V, th_nodummy steps 30 mV less at ff_hot than at ff_cold, which fits the leakage of the
early window pulling the plate down within the 2.5 ns.
The row waits for the redesign of th and the narrower full scale. Deleting the dummy
(tests/faults/dummy_deleted.patch) raises the figure to the th_nodummy column, but the row is
already missed, so signoff cannot count the fault as caught and it stands on signoff/pending.

Two figures were compared with a second calculation (``python3 benches/crosscheck.py``, in every
CI run after the sign-off run).

==================================  =========  ==========================  =====
Figure                              Bench      By hand                     Ratio
==================================  =========  ==========================  =====
th_nodummy step at mid-scale, tt    +9.04 mV   +15.76 mV (doc/sizing.rst)  0.57
droop drift at ff_hot, worst plate  -0.315 mV  -0.324 mV                   0.97
==================================  =========  ==========================  =====

The hand droop is the leakage of a second th in the same deck, held in hold with its plates at
VDD/2, times 318 ns over the sizing's ff load (array and parasitics, 1.018 pF). The pedestal
estimate assumes that half of each S2 channel reaches the plate, and the bench finds a little
more than half of that, so the agreement within a factor of 2 is narrow.

Held
~~~~

The held bench (benches/held.sp) drives the extracted th through trk alone, so the sampling
instant is set by the cell's own clock cells. Load and input are those of the tracking bench: the
array stand-in and a -1 dBFS sine at 15/32 of 2 MS/s, with 125 ns of tracking in every 500 ns.
At each of 32 hold edges the plate difference is recorded 20.8 ns after the edge, where the first
DAC move of the clock plan comes, and 0.3 ns before the edge, as in the tracking bench.
The drift of each plate is read from 2 ns after the hold edge to the first DAC move. The run is
then repeated at 0 dBFS (vfs/2 a side, so the plates reach 0 V and 1.8 V), and only its drifts
are kept. benches/held.py gives the SNDR of the samples at the first DAC move (held.sndr_db,
against a project row of 53 dB at every corner) and, at each level, the drift of largest
magnitude on either plate with its sign (held.drift_mv and held.drift_fs_mv, and both in LSB).
The deck reaches th only through its ports, so the figures follow any change to the clock cells.

The figures below are from ``signoff run signoff/sar8.toml`` on the change that added the matched
chains (drift in mV, in LSB in parentheses). The last column is the held SNDR of the same bench
with trkd one inverter behind trkb (``signoff sim signoff/sar8.toml held --corner CORNER`` on the
change that added the bench).

=======  ===========================  ==============  ===============  ===================
Corner   held SNDR (limit 53 dB)      drift, -1 dBFS  drift, 0 dBFS    one-inverter skew
=======  ===========================  ==============  ===============  ===================
tt       62.8                         -1.12 (0.08)    -2.05 (0.15)     51.2
ss_cold  56.7                         -3.39 (0.24)    -4.15 (0.30)     53.1
ss_hot   62.8                         -4.84 (0.34)    -12.27 (0.87)    53.6
ff_cold  58.7                         -0.06 (0.004)   -0.14 (0.010)    47.2
ff_hot   40.7                         -39.19 (2.79)   -108.67 (7.73)   40.9
=======  ===========================  ==============  ===============  ===================

The matched chains gain 3.6 dB to 11.6 dB at four corners, and the row is met there. It is missed
at ff_hot, where the plate sampled highest loses 39 mV before the first DAC move at -1 dBFS and
109 mV at 0 dBFS, which is the leakage of the early window (see Known weakness). That drift grew
from 27 mV with the one-inverter skew, which pulled the top plates about 20 mV further down at the
hold edge and so away from VDD. At ss_cold the leakage is small, yet the drift still grows with
the sampled level. The slower clock cells at the ss corners open S1 and close the clamp later, so
the plate still follows the inner node 2 ns after the hold edge, and part of that drift is the end
of the hold transient. The held sample includes it in every case. The row at ff_hot waits for the
narrower full scale of the redesign.

The column at the hold edge reproduces the tracking bench. On the runs above and on
``signoff sim signoff/sar8.toml tracking --corner CORNER``, its SNDR equals tracking.sndr_db to
within 0.01 dB at every corner (67.21 dB at tt, 75.45 dB at ff_hot on the run above). ``python3
benches/crosscheck.py`` repeats this comparison at tt and ff_hot after every sign-off run in CI
and requires agreement within 1 dB.

Plate
~~~~~

The dummy of each side stays on for the whole conversion, so its channel is a capacitance on the
top plate that depends on the plate voltage. The plate bench (benches/plate.sp) holds the
extracted th in hold, with trk at 0 V and both inputs and topy at VDD/2, and sweeps a source on
topx from 0 V to VDD in 37 points (181 in the long form, the deck's ``points`` parameter). At each
point an AC analysis at 10 MHz gives the plate capacitance from the imaginary part of the source
current, C = Im(I)/(2 pi f). The real part is the leakage conductance of S2, which at ff_hot
reaches 343 uS at 1.8 V, five times the capacitive part. It is written to the table but never
enters the curve, because integrating a current that includes it counts leakage as charge. The
plate carries the array stand-in, and a second stand-in in the same deck is swept alone, so that
th's own part is the difference of the two.

benches/plate.py integrates the capacitance into the hold-state charge-voltage curve Q(v) and
writes plate_curve.txt into the run folder for the linearity loop, with the columns below.

=========  ========================================
Column     Content
=========  ========================================
voltage    plate voltage (V)
c_plate    capacitance of the whole plate (F)
c_th       capacitance of th alone (F)
charge     charge of the whole plate from 0 V (C)
=========  ========================================

The figure models an otherwise ideal 8-bit converter whose two plates follow that curve. X is
sampled at VDD/2 + vd/2 and Y at VDD/2 - vd/2, and the DAC moves equal and opposite charges onto
them. A transition lies where the plates meet, which is where the moved charge equals
(Q(VDD/2 + vd/2) - Q(VDD/2 - vd/2))/2, and the 255 charges are evenly spaced over the sized input
range of ±sizing(vfs). plate.inl_lsb is the largest INL against the line through the first and
last transition, in the LSB of that line. plate.swing_pct is the largest minus the least
capacitance over the plate voltages that the range reaches, as a share of the capacitance at VDD/2.
Note that a capacitance which changes linearly with the plate voltage cancels between the two
plates and gives no INL. So does a step at VDD/2, while a step halfway between VDD/2 and a rail
does the most harm.

A 6 % step at 0.45 V on the rail-to-rail range gives 0.910 LSB by hand. For vd between -0.9 V
and 0.9 V both plates lie above the step, and the moved charge rises by 0.53 C0 per volt of vd.
Beyond that one plate lies below it, and the charge rises by 0.515 C0 per volt. Transition 255
then falls at 1.7857 V, the endpoint LSB is 14.061 mV, and transition 193, next to the knee,
lies 12.80 mV from the endpoint line. The first-order estimate, vfs times the step over 8, gives
13.5 mV (0.96 LSB). It is larger because it leaves the larger capacitance above the step out of
the gain. The bench's 37 points spread such a sharp step over 50 mV and read 0.86 LSB on it. The measured curves change
over a few hundred mV. On the change that added the bench, at ff_hot, the 181-point sweep gave
0.5631 LSB against 0.5640 LSB from 37 points, and the same run at 1 MHz and 100 MHz gave
0.5639 LSB and 0.5636 LSB.

The figures below are from ``signoff run signoff/sar8.toml`` on the change that added the matched
chains. The capacitances are read at VDD/2.

=======  ==========================  =========  ===========  ==============
Corner   INL, LSB (limit 0.25 LSB)   swing (%)  plate (pF)   th alone (fF)
=======  ==========================  =========  ===========  ==============
tt       0.433                       6.29       1.282        131.4
ss_cold  0.061                       5.19       1.550        113.6
ss_hot   0.335                       5.41       1.572        135.1
ff_cold  0.593                       7.61       1.039        128.9
ff_hot   0.559                       8.33       1.044        133.3
=======  ==========================  =========  ===========  ==============

The row is met at ss_cold and missed at the four other corners. th alone adds 63 fF to 71 fF at
0 V and 142 fF to 156 fF at 1.8 V. Most of the rise is the dummy PMOS turning on, and the curve is
steepest near 0.63 V at tt and ff_cold, 0.58 V at ss_hot, 0.38 V at ff_hot and 0.88 V at
ss_cold. At ss_cold the rise sits at VDD/2, which is why that corner passes. The row waits for the
smaller S2 and dummy of the redesign.

Three figures were compared with a second calculation (``python3 benches/crosscheck.py``, on the
plate table of the tt run above). The operating-point capacitances come from an op run of the
schematic (benches/plate_op.sp, cells/th.spice at tt with the plate at VDD/2). For each device
with its drain or source on topx they add the intrinsic and overlap capacitances and the junction
capacitance of the terminals on the plate: 2.9 fF for the S2 NMOS, 7.1 fF for the S2 PMOS,
10.0 fF for the dummy NMOS and 67.9 fF for the dummy PMOS. The load is the stand-in from the
sizing (256 units and the allowances, 1150.3 fF at tt). The step is read from 0 V, where the dummy
PMOS has no gate drive, to VDD/2, where it is 0.39 V above its threshold of 0.513 V, and W L Cox
uses 20.64 um by 0.35 um and the model's oxide of 4.23 nm (8.16 fF/um2).

===========================================  ==========  ============  =====
Figure (tt)                                  Bench (fF)  Second (fF)   Ratio
===========================================  ==========  ============  =====
whole plate at VDD/2, against op and load    1281.7      1238.3        1.04
th alone at VDD/2, against op                131.4       87.9          1.49
step from 0 V to VDD/2, against W L Cox      64.2        59.0          1.09
===========================================  ==========  ============  =====

All three agree within the factor of 2 that the cross-check allows. The whole plate is mostly the
stand-in, so only the second line tests th. The extracted th holds half as much again as the
schematic, because the extracted devices carry their drawn diffusion and topx its wiring, while
the schematic devices have no drain or source area.

Known weakness
--------------

Until the first DAC move, 20.8 ns after the hold edge, a top plate sampled near the upper
rail faces the PMOS of S2 with Vsg near 0 and up to 1.8 V across it. At ff and 125 C the
sizing's transient with a -1 dBFS sine (peak 1.70 V, schematic th) shows a largest drift of
37.4 mV of one plate between 5 ns after the hold edge and the first DAC move, and the DC sweep puts
every sample above 1.57 V past LSB/4 (doc/sizing.rst, early window). On the extracted th the held
bench finds 39.2 mV between 2 ns and the first DAC move (Held, above). A longer S2 PMOS trades
this drift for channel charge, and no length meets both. The held row at ff_hot misses by it, and
the sndr row at ff_hot is expected to, until th is redesigned.

Layout
------

The switches of each side are placed in a row with the clamp, the clock cells sit between the two
sides in two rows with their own tap cells (trkd's chain and then trkb's on top, the delay buffer
and the S1 and clamp inverters below), and metal4 tracks join the clock lines, the inner nodes, vdd and
vss above the devices. The whole block lies inside a closed substrate guard ring tied to vss.

==========  ===========  ==================
Cell        Area (um2)   Devices (LVS)
==========  ===========  ==================
th          2134.1       112
th_nodummy  1817.1       108
==========  ===========  ==================

The areas and device counts are from ``signoff run signoff/sar8.toml`` on the change that added
the matched chains. The devices include those of the standard cells.
