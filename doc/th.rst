Track-and-hold
==============

th samples vinp on the top plate of the X array (topx) and vinn on the top plate of the Y array
(topy). Each side is two low-threshold CMOS transmission gates in series. S1 connects the input to
an inner node (midx, midy) and S2 connects the inner node to the top plate. A half-size dummy of
S2 sits on the top-plate side, and a small standard-threshold NMOS clamps the inner node to vss
during hold. Every NMOS of the switches has its body on vss. th_nodummy is the same cell without
the dummies, kept for the pedestal comparison. The sizes and the reasons for them are in the
sizing notes (Sampling network sizing), and the layout is drawn by ``sinter::block th`` and
``sinter::block th_nodummy``.

The differential full scale is plus or minus 1.2 V (sizing(vfs)), each input 0.3 V to 1.5 V
around VDD/2, and the LSB is 9.375 mV. A range capacitor of 0.4199 pF on each top plate, tied to
vss and never switched, sets that full scale; it belongs to the capacitor array, and until the
array exists the benches carry it as an ideal capacitor (benches/load.spice says so).

Ports
-----

=====  =========  ==============================================================
Port   Direction  Function
=====  =========  ==============================================================
vinp   input      positive analog input, driven from a low-impedance source
vinn   input      negative analog input, driven from a low-impedance source
trk    input      high while tracking, its falling edge is the hold edge
topx   output     top plate of the X array
topy   output     top plate of the Y array
vdd    supply     1.8 V, n-well of every PMOS
vss    supply     ground, substrate and guard ring
=====  =========  ==============================================================

Devices
-------

======  ===============  ===============  =========  =======
Switch  NMOS W / L (um)  PMOS W / L (um)  Threshold  Fingers
======  ===============  ===============  =========  =======
S1      31.04 / 0.15     103.2 / 0.35     low        8
S2      12.48 / 0.25     12.32 / 0.35     low        8
dummy   6.24 / 0.25      6.16 / 0.35      low        8
clamp   0.6 / 0.15                        standard   1
======  ===============  ===============  =========  =======

These are attempt6 of the redesign (Redesign, below).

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
and a sky130_fd_sc_hd__inv_12 (sizing(th_drive_b)), and trkd a sky130_fd_sc_hd__inv_1
(sizing(th_pre_d)) and a sky130_fd_sc_hd__inv_4 (sizing(th_drive_d)). The S1 and clamp inverters
are sky130_fd_sc_hd__inv_12 (sizing(th_inv)). The sizing simulates pairs of final inverters on the
gates of both sides at every corner and takes the pair with the least worst skew (sizing notes,
matched gate lines), 11 ps on its schematic deck.

The skew bench (benches/skew.sp) drives the extracted th from an ideal trk with the array stand-in
on the plates and reads the 50 % crossings of trkb and trkd. Skew is positive when trkd comes
later. No row reads the bench, so ``signoff run`` skips it; the figures below are from
``signoff sim signoff/sar8.toml skew`` on this change.

=======  ===============  =======================  ==================
Corner   hold edge (ps)   start of tracking (ps)   trk to trkb (ps)
=======  ===============  =======================  ==================
tt       +14.7            +41.4                    253
ss_cold  +19.2            +47.4                    297
ss_hot   +16.6            +38.1                    293
ff_cold  +12.3            +56.6                    227
ff_hot   +11.2            +51.1                    233
=======  ===============  =======================  ==================

The skew at the start of tracking does not touch the held sample.

S2 opens first and sets the sampling instant. S1 opens about 1 ns later, after the delay buffer
(sizing(th_delay)), so that the channel charge that S2 releases on its inner side still flows to
the input. The clamp closes after S1 has opened. sky130_fd_sc_hd__dlygate4sd3_1 was not used,
because ngspice stops on a BSIM4 parameter check of one of its devices at ss and -40 C.

The order matters for the held sample. ``python3 benches/clock_order.py CORNER as_built`` and
``... CORNER together`` simulate th from cells/th.spice with a -1 dBFS sine at 15/32 of 2 MS/s on
an ideal capacitor per side (array, range capacitor and estimated parasitics of the corner, from
sizing/values.tcl) and give the SNDR of 32 samples taken 5 ns after each hold edge. The figures
are from those runs on this change.

=======  ================  =============
Corner   S1 after S2 (dB)  together (dB)
=======  ================  =============
tt       68.5              66.9
ss_cold  59.9              59.2
ss_hot   67.4              66.2
ff_cold  70.4              68.0
ff_hot   72.2              69.3
=======  ================  =============

S1 after S2, as built, holds 0.7 dB to 2.9 dB more than both opening together at every corner.

These figures include the pedestal and its dependence on the signal, which the tracking row of
56 dB (samples taken before the hold edge) does not. They are a design study on the schematic, not
a sign-off figure.

Hold
----

With the inner node clamped, the PMOS of S2 is reverse biased for any top plate below about
1.5 V, and the NMOS of S2 leaks with its gate and one terminal at vss. During hold the PMOS of S1
leaks from the input into the clamp, up to 57 uA at ff and 125 C with the input at 1.8 V (sizing
notes, hold droop), and this current is drawn from the input source.

Measured on the extracted cell
------------------------------

Five benches drive the extracted th at the five corners of the specification. Until the extracted
capacitor array exists, each top plate is loaded by a stand-in (benches/load.spice): 256 of the
kit's MIM units of the sized unit, whose capacitance follows the corner, the range capacitor, and
ideal capacitors for the wiring and comparator allowances of the sizing notes. Input levels and
LSB come from sizing(vfs) and sizing(lsb_mv).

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
           plates step so that the top plates land near VDD/2, and the drift is read over
           the next 318 ns.
held       As tracking, with the plate difference read 20.8 ns after each hold edge, at
           the first DAC move (Held, below).
plate      th in hold, AC capacitance of topx over a 37-point sweep (Plate, below).
=========  ==============================================================================

The figures below are from ``signoff run signoff/sar8.toml`` on this change (pedestal and
nodummy in LSB, tracking and held in dB, droop and plate in LSB). The benches drive vinp and vinn
from ideal voltage sources, and every row is met at every corner with that drive. Each input must
be driven from a low-impedance source, because S1 pushes charge back into the driver when it
opens. With 1 kohm in series with each input, the pedestal fails its row at ff and 125 C.

=======  ===================  ===================  ===============  ==========  ============  ============
Corner   pedestal (0.5 LSB)   th_nodummy, same     tracking (56)    held (53)   droop (0.25)  plate (0.25)
=======  ===================  ===================  ===============  ==========  ============  ============
tt       0.267                1.566                67.54            67.19       0.0002        0.148
ss_cold  0.213                1.048                58.15            57.79       0.0002        0.054
ss_hot   0.172                1.437                66.26            65.82       0.0110        0.104
ff_cold  0.352                1.810                70.00            69.56       0.0001        0.202
ff_hot   0.313                2.253                72.09            72.80       0.0418        0.101
=======  ===================  ===================  ===============  ==========  ============  ============

The step of the X plate (mV) at each vinp level shows where the pedestal comes from.

=======  =======================================  =======================================
Corner   th, vinp 0.3 / 0.6 / 0.9 / 1.2 / 1.5 V   th_nodummy, same levels
=======  =======================================  =======================================
tt       +1.6 / +1.1 / +0.6 / -0.0 / -0.8         -7.6 / -5.7 / -1.4 / +3.2 / +7.0
ss_cold  +1.3 / +0.9 / +0.5 / +0.0 / -0.5         -6.0 / -4.7 / -2.6 / +0.9 / +3.8
ss_hot   +1.3 / +1.0 / +0.7 / +0.2 / -0.2         -6.6 / -4.5 / -0.8 / +3.3 / +6.8
ff_cold  +2.0 / +1.3 / +0.6 / -0.2 / -1.2         -8.9 / -6.8 / -1.6 / +3.9 / +8.0
ff_hot   +1.8 / +1.5 / +0.8 / -0.0 / -0.9         -9.4 / -4.7 / +1.2 / +6.9 / +11.7
=======  =======================================  =======================================

Without dummies the step follows the level, about 12 mV to 18 mV per volt, because the PMOS
channel grows and the NMOS channel shrinks as the input rises. The dummy takes most of that back.
What is left falls by about 2 mV per volt on every corner, and the difference of the plates keeps
it: 3.3 mV (0.35 LSB) at ff_cold is the largest, at the ends of the range. The extracted netlist
of the run above holds 4.17 fF of wiring between midx and topx (its capacitors between the two
nets, summed), and the clamp takes the inner node from the input to vss after the hold edge.
4.17 fF on the 1.64 pF plate of tt moves the plate by 2.5 mV per volt of that swing, close to the
residue. Deleting the dummy (tests/faults/dummy_deleted.patch)
raises the figure to the th_nodummy column, 1.05 LSB to 2.25 LSB, and signoff counts the fault as
caught at every corner. The hand estimate of the sizing notes (dummy deleted) gives 1.06 LSB to
1.72 LSB for it.

The droop drift is largest at ff_hot, -0.39 mV over 318 ns. The held plate loses at most 1.08 mV
(0.12 LSB, ss_hot, 0 dBFS) between 2 ns after the hold edge and the first DAC move (Held).

Cross-checks
~~~~~~~~~~~~

Each figure was compared with a second calculation by ``python3 benches/crosscheck.py``, which
runs in every CI run after the sign-off run; the figures below are from the run above.

=======================================================  ======  ======  =====
Figure                                                   Bench   Second  Ratio
=======================================================  ======  ======  =====
th_nodummy step per volt of vinp, tt (mV/V)              12.2    18.94   0.64
droop drift at ff_hot (mV)                               -0.392  -0.386  1.02
whole plate at VDD/2, tt, against op and load (fF)       1639    1192    1.38
th alone at VDD/2, tt, against op (fF)                   69      41.9    1.65
plate step from 0 V to VDD/2, tt, against W L Cox (fF)   14.4    17.6    0.82
held record at the hold edge, tt, against tracking (dB)  67.54   67.54   1.00
=======================================================  ======  ======  =====

The slope by hand is (W L Cox of the S2 PMOS plus that of the S2 NMOS) over twice the plate
(sizing notes, pedestal estimate); the bench's is the th_nodummy step between the two ends of the
range. The mid-scale step is no longer compared: at tt the two devices nearly cancel there
(-0.026 mV by hand against -1.44 mV measured), and a ratio of two small differences tests nothing.
The hand droop is the leakage of a second th in the same deck, held in hold with its plates at
VDD/2, times 318 ns over the sizing's low plate (array, parasitics and range capacitor). The
operating-point capacitances come from an op run of the schematic (benches/plate_op.sp,
cells/th.spice at tt with the plate at VDD/2): for each device with its drain or source on topx,
its intrinsic, overlap and plate-side junction capacitance. The extracted th holds more than the
schematic, because the extracted devices carry their drawn diffusion and topx its wiring, while
the schematic devices have no drain or source area. The plate step uses the dummy PMOS, 6.16 um by
0.35 um, and the model's oxide. The held record at the hold edge equals the tracking figure at tt
(67.54 dB) and at ff_hot (72.09 dB); the script requires agreement within 1 dB.

Held
~~~~

The held bench (benches/held.sp) drives the extracted th through trk alone, so the sampling
instant is set by the cell's own clock cells. Load and input are those of the tracking bench: the
array stand-in and a -1 dBFS sine at 15/32 of 2 MS/s, with 125 ns of tracking in every 500 ns.
At each of 32 hold edges the plate difference is recorded 20.8 ns after the edge, where the first
DAC move of the clock plan comes, and 0.3 ns before the edge, as in the tracking bench.
The drift of each plate is read from 2 ns after the hold edge to the first DAC move. The run is
then repeated at 0 dBFS (vfs/2 a side), and only its drifts are kept. benches/held.py gives the
SNDR of the samples at the first DAC move (held.sndr_db, against a project row of 53 dB at every
corner) and, at each level, the drift of largest magnitude on either plate with its sign
(held.drift_mv and held.drift_fs_mv, and both in LSB). The deck reaches th only through its
ports, so the figures follow any change to the clock cells.

=======  ===========================  ==============  ===============
Corner   held SNDR (limit 53 dB)      drift, -1 dBFS  drift, 0 dBFS
=======  ===========================  ==============  ===============
tt       67.19                        -0.07 (0.008)   -0.10 (0.010)
ss_cold  57.79                        -0.31 (0.033)   -0.39 (0.041)
ss_hot   65.82                        -0.93 (0.099)   -1.08 (0.115)
ff_cold  69.56                        -0.01 (0.001)   -0.01 (0.001)
ff_hot   72.80                        -0.15 (0.016)   -0.48 (0.051)
=======  ===========================  ==============  ===============

Drift in mV, in LSB in parentheses, from the run above. Before the redesign (``signoff run
signoff/sar8.toml`` on the change that added the matched chains), on the rail-to-rail range, the plate sampled highest lost 39 mV at ff_hot by the first DAC move (-1 dBFS) and the row
was missed there at 40.7 dB. The range now stops 0.3 V below VDD, and the drift at ff_hot is
0.48 mV at 0 dBFS. The held SNDR is at most 0.5 dB under the tracking figure, except at ff_hot,
where it lies 0.7 dB above it.

Plate
~~~~~

The dummy of each side stays on for the whole conversion, so its channel is a capacitance on the
top plate that depends on the plate voltage. The plate bench (benches/plate.sp) holds the
extracted th in hold, with trk at 0 V and both inputs and topy at VDD/2, and sweeps a source on
topx from 0 V to VDD in 37 points (181 in the long form, the deck's ``points`` parameter). At each
point an AC analysis at 10 MHz gives the plate capacitance from the imaginary part of the source
current, C = Im(I)/(2 pi f). The real part is the leakage conductance of S2. It is written to the
table but never enters the curve, because integrating a current that includes it counts leakage
as charge. The plate carries the array stand-in, and a second stand-in in the same deck is swept
alone, so that th's own part is the difference of the two.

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
range of plus or minus sizing(vfs). plate.inl_lsb is the largest INL against the line through the
first and last transition, in the LSB of that line. plate.swing_pct is the largest minus the least
capacitance over the plate voltages that the range reaches, as a share of the capacitance at
VDD/2. A capacitance which changes linearly with the plate voltage cancels between the two plates
and gives no INL. So does a step at VDD/2, while a step halfway between VDD/2 and an end of the
range does the most harm.

A 6 % step at 0.45 V on a rail-to-rail range gives 0.910 LSB by hand. For vd between -0.9 V and
0.9 V both plates lie above the step, and the moved charge rises by 0.53 C0 per volt of vd. Beyond
that one plate lies below it, and the charge rises by 0.515 C0 per volt. Transition 255 then falls
at 1.7857 V, the endpoint LSB is 14.061 mV, and transition 193, next to the knee, lies 12.80 mV
from the endpoint line. The first-order estimate, the range times the step over 8, gives 13.5 mV
(0.96 LSB). It is larger because it leaves the larger capacitance above the step out of the gain.
The bench's 37 points spread such a sharp step over 50 mV and read 0.86 LSB on it. The measured
curves change over a few hundred mV. On the change that added the bench, at ff_hot, the 181-point
sweep gave 0.5631 LSB against 0.5640 LSB from 37 points, and the same run at 1 MHz and 100 MHz
gave 0.5639 LSB and 0.5636 LSB.

=======  ==========================  =========  ===========  ==============
Corner   INL, LSB (limit 0.25 LSB)   swing (%)  plate (pF)   th alone (fF)
=======  ==========================  =========  ===========  ==============
tt       0.148                       0.99       1.639        69.0
ss_cold  0.054                       0.76       1.921        64.4
ss_hot   0.104                       0.78       1.927        71.0
ff_cold  0.202                       1.23       1.398        67.2
ff_hot   0.101                       0.88       1.399        68.7
=======  ==========================  =========  ===========  ==============

From the run above; the capacitances are read at VDD/2. Before the redesign (the same run on the
change that added the matched chains) th alone held 131 fF at VDD/2 and the swing reached 8.3 %; the smaller S2 PMOS and dummy and the range capacitor,
which grows the plate, bring the swing under 1.3 % and the INL under the row at every corner.

Redesign
--------

The redesign had to meet, after extraction at all five corners, the pedestal row of the
specification and the project rows tracking (56 dB), droop (0.25 LSB), held (53 dB) and plate
(0.25 LSB), with CMOS transmission gates and a half-size dummy. It took the full scale from the
new full-scale rule (V_FS = 1.2 V, range capacitor about 0.42 pF) and the switch from recorded
attempts. Each attempt was sized first (sizing notes, attempts), then measured on the schematic at
all five corners with the pedestal, tracking, held and plate benches (``signoff sim
signoff/sar8.toml pedestal tracking held plate --schematic`` on a copy of the project whose
cells/th.spice and th_nodummy.spice carry that attempt's widths, body ties and clamp, with the
attempt's own range capacitor), and three were laid out and signed off. The drivers are those of
the final sizing in every run.

========  ===============  ===============  ===========  =====================================================================
Attempt   S1 W n / p (um)  S2 W n / p (um)  S2 NMOS      Remedy
========  ===============  ===============  ===========  =====================================================================
attempt1  16.56 / 82.56    8.32 / 20.64     deep n-well  p-well on the inner node, S2 PMOS and dummy at half the earlier width
attempt2  16.56 / 82.56    8.32 / 16.48     deep n-well  S2 PMOS and dummy at 0.4 of the earlier width
attempt3  20.72 / 103.2    8.32 / 12.32     deep n-well  S2 PMOS and dummy at 0.3, S1 1.25 times as wide
attempt4  20.72 / 103.2    8.32 / 24.64     deep n-well  S2 PMOS and dummy at 0.6, towards the spread bound
attempt5  20.72 / 103.2    8.32 / 12.32     substrate    attempt3 without the deep n-well
attempt6  31.04 / 103.2    12.48 / 12.32    substrate    S1 NMOS and S2 NMOS 1.5 times as wide as attempt5
attempt7  31.04 / 103.2    16.64 / 12.32    substrate    S2 NMOS twice as wide as attempt5
attempt8  31.04 / 103.2    12.48 / 16.48    substrate    attempt6 with the S2 PMOS and dummy at 0.4
========  ===============  ===============  ===========  =====================================================================

Figures of each attempt: the least or greatest over the five corners, in dB or LSB. Sizing is the
sizing's own decks (``tclsh sizing/size.tcl``); schematic the runs just named; extracted
``signoff run signoff/sar8.toml`` on that attempt's layout.

========  =========  ========  ========  ====  =====  =====  =====  ===============
Attempt   Source     pedestal  tracking  held  plate  well   droop  Rows or rules
========  =========  ========  ========  ====  =====  =====  =====  ===============
attempt1  sizing               61.8      60.7  0.279  0.631         not met
attempt1  schematic  0.188     65.2      64.5  0.266                plate missed
attempt2  sizing               62.9      61.7  0.234  0.631         not met
attempt2  schematic  0.192     66.8      66.0  0.221                met
attempt3  sizing               66.0      64.6  0.185  0.631         not met
attempt3  schematic  0.203     69.7      69.3  0.177                met
attempt3  extracted  0.847     65.1      64.3  0.182         0.028  pedestal missed
attempt4  sizing               62.2      61.1  0.323  0.631         not met
attempt4  schematic  0.182     65.4      64.6  0.309                plate missed
attempt5  sizing               55.3      54.8  0.185  0.000         not met
attempt5  schematic  0.096     57.9      57.8  0.177                met
attempt5  extracted  0.306     54.5      54.2  0.182         0.027  tracking missed
attempt6  sizing               58.8      58.1  0.207  0.000         met
attempt6  schematic  0.104     60.7      60.6  0.199                met
attempt6  extracted  0.352     58.2      57.8  0.202         0.042  met
attempt7  sizing               60.1      59.4  0.228  0.000         met
attempt7  schematic  0.147     61.7      61.7  0.221                met
attempt8  sizing               59.1      58.3  0.255  0.000         not met
attempt8  schematic  0.131     61.0      60.8  0.242                met
========  =========  ========  ========  ====  =====  =====  =====  ===============

The well column is the sizing's well step at its worst corner in LSB (added after attempt3, see
below). The extracted attempt3 is the layout of the first sign-off run of the redesign; attempt5
was laid out and measured from a copy of the project, with attempt3's range capacitor
(0.4248 pF) in the benches.

attempt3 met every rule of the sizing as it then stood, and on the schematic every row, with the
least plate INL. Its layout put the S2 NMOS and the dummy NMOS in a deep n-well with the p-well on
the inner node (``sinter::tgate -nbody a``), and after extraction it missed the pedestal row at
every corner, 0.62 LSB (ss_hot) to 0.85 LSB (ff_hot), while tracking, droop, held and plate were
met. The step of the X plate fell by about 6.5 mV per volt of input at ff_hot. When the clamp takes
the inner node from the input to vss after the hold edge, the p-well goes with it, and the junctions
of the plate-side diffusions in that well (the S2 NMOS drain and both terminals of the dummy NMOS)
carry the swing onto the plate. The schematic has no drain or source area and so no such junction,
which is why it gave 0.20 LSB. The pedestal deck of that sign-off run, rerun at ff_hot on attempt3's
extracted netlist with only the dummy NMOS body terminals changed to vss, gave about 0.50 LSB; that
run is not kept. The sizing now holds this as the well step: the zero-bias
junction capacitance of those diffusions at mid-rail times the top of the range, over the plate,
against LSB/4 (sizing notes, attempts). For attempts 1 to 4 it is 0.63 LSB, against the 0.57 LSB
by which the pedestal at ff_hot fell from attempt3 to attempt5 on the extracted cells.

attempt5 keeps attempt3's sizes with the S2 NMOS and its dummy in the substrate. Its extracted
pedestal is 0.16 LSB to 0.31 LSB, but the body effect of the S2 NMOS costs 11 dB of tracking at
ss_cold, and it missed the tracking row there (54.5 dB). The sizing agrees (55.3 dB). attempt6
widens the S1 NMOS and the S2 NMOS by 1.5 times, which the sizing puts at 58.8 dB, and it is the
met attempt with the least plate INL. Its extracted cell meets every row, with 2.2 dB of margin on
tracking at ss_cold and 0.15 LSB on the pedestal at ff_cold. attempt7 and attempt8 trade plate
INL for tracking and were not laid out.

The tracking figure of the sizing and of the extracted cell agree within 1 dB on attempts 3, 5
and 6, while the schematic benches read 2.5 dB to 4.6 dB higher. The schematic pedestal read a
quarter to a third of the extracted one on every attempt laid out.

The sizing's hand bound on the spread of R_on over the range (LSB/8, 0.372 ns) is met by no
attempt (1.812 ns for attempt6); the sizing notes say why the transient is taken as the rule.
Since an attempt meets every row, the bootstrapped NMOS reference that the plan keeps for the case
where none does was not simulated.

Layout
------

The switches of each side are placed in a row with the clamp, the clock cells sit between the two
sides in two rows with their own tap cells (trkd's chain and then trkb's on top, the delay buffer
and the S1 and clamp inverters below), and metal4 tracks join the clock lines, the inner nodes,
vdd and vss above the devices. The whole block lies inside a closed substrate guard ring tied to
vss. ``sinter::block th`` still draws the deep n-well S2 of attempts 1 to 4 when sizing(th_s2_n_body)
is inner, with 4.1 um to its neighbours; the library's deep n-well gate (``sinter::tgate -nbody a``)
is signed off as its own cells in signoff/sinter.toml.

==========  ===========  ===========================
Cell        Area (um2)   Devices (netgen, top level)
==========  ===========  ===========================
th          2647.2       45
th_nodummy  2276.9       41
==========  ===========  ===========================

The areas are from ``signoff run signoff/sar8.toml`` on this change, and the device counts are
those that netgen compares at the top level of th, after it has combined parallel fingers.
