Design review
=============

The sar8 plan was read by reviewers who each hunted one class of failure, and a second reading
added four cases on the converter's transfer curve, supply and timing. The changed track-and-hold
plan and its range capacitor were read again, which added findings 18 to 30. The table holds every
finding, what the plan does about it and what covers it now. A cover named "not built yet" has a
row in signoff/pending.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A standard-threshold transmission gate sized only for settling has its R_on peak near
       0.95 V to 1.0 V at ss and -40 C. Its tracking lag then varies with the signal and a
       near-Nyquist sine gives 36 dB to 38 dB against the 44 dB row.
     - critical
     - Low-threshold devices in both switches of a series arrangement, the tracking-distortion
       rule and a 10 mV R_on sweep in the sizing, a T/H-only FFT at every corner before layout.
     - sizing steps 4 and 5 (``tclsh sizing/size.tcl``) and tests/sizing.test. The tracking bench
       on the extracted th gives 57.8 dB at ss_cold against its 56 dB row (doc/th.rst). The fft
       row at ss_cold is not built yet.
   * - 2
     - At ff and 125 C the off PMOS leaks into a top plate that has moved toward 0.9 V while the
       input sits at a rail, so codes near the rails move by several LSB.
     - critical
     - Hold-droop rule in the sizing. The switch is split into two series transmission gates with
       the inner node clamped to vss during hold, so the low-threshold PMOS that faces the top
       plate is reverse biased.
     - sizing step 6 and tests/sizing.test. The droop bench on the extracted th gives at most
       0.022 LSB (ff_hot) against its 0.25 LSB row, with the inputs at both ends (doc/th.rst). The
       rail codes of the carries bench and the fft row at ff_hot are not built yet. The series
       arrangement leaves the hazard of finding 16 open.
   * - 3
     - The CI short form did not fit 60 minutes on two cores, and an undamped bond-wire network
       made a transient twelve times slower.
     - critical
     - Damped decoupling, a 100 CPU-minute allocation, measurement at every bench landing, faults
       aimed at the smallest cell.
     - doc/ci_budget.rst, measured with ``taskset -c 0,1``. The decoupling belongs to sar8, which
       is not built yet.
   * - 4
     - With one unit removed from X's stage-7 capacitor that starts at VDD, code 128 becomes
       0.50 LSB wide, so the DNL row catches the fault only through mismatch.
     - major
     - Corrected hand value, nominal extracted DNL at code 128 recorded, the capacitor-ratio check
       as the reliable catch.
     - not built yet (linearity bench, capratio check, msb_unit_short fault)
   * - 5
     - Halving the comparator tail cannot fail the conversion slack.
     - major
     - A decision-time goal on the comparator cell, and a listed miss if the fault survives.
     - not built yet (decision bench, tail_halved fault)
   * - 6
     - The timing slack measured only the comparator, so a slow stage-7 driver passed.
     - major
     - Slack is the smaller of the comparator path and the DAC path for every decision.
     - not built yet (timing bench)
   * - 7
     - The carries bench predicted transitions that top-plate parasitics, offset and pedestal move.
     - major
     - Transitions located by bisection relative to the measured 127/128 transition, and code widths
       compared with the linearity loop that includes the top-plate capacitance.
     - not built yet (carries bench)
   * - 8
     - An asynchronous reset release can leave the one-hot sequencer empty or doubled.
     - major
     - Two-flip-flop synchronised release, first state the NOR of the others.
     - not built yet (sarlogic, reset bench)
   * - 9
     - The settling bound used nominal capacitance at 0.9 V.
     - major
     - The bound is taken with high capacitance, the estimated top-plate parasitics and the worst
       R_on over the whole input range and every corner.
     - sizing step 3 and tests/sizing.test
   * - 10
     - Two cross-check references were wrong (ideal SNDR at -1 dBFS, C V^2 f taken as a current).
     - minor
     - fft.py is compared with an ideal quantisation of the same record, and the current with the
       sum of C dV f.
     - tests/test_fft.py holds benches/fft.py to a numpy quantisation of the same record within
       0.1 dB. The fft bench and the current cross-check are not built yet.
   * - 11
     - A locked folder without a pending list did not stop the project from listing its own rows.
     - minor
     - The lock carries a pending list of allowed keys.
     - ``signoff lock`` in every CI run (tests/run.sh)

Findings of the sizing
----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - Until the first DAC move, 20.8 ns after the hold edge, a plate sampled near 1.8 V faces the
       low-threshold PMOS of S2 with Vsg near 0 and the clamped inner node at vss. At ff and 125 C
       the -1 dBFS transient (peak 1.70 V) drifts by up to 37.4 mV, the DC sweep puts samples
       above 1.57 V past LSB/4, and the held SNDR 20.8 ns after the edge falls to 41.5 dB at
       ff_hot (``tclsh sizing/size.tcl``, early window). The droop rule, taken with the plate at
       0.9 V, does not see it.
     - critical
     - A longer S2 PMOS trades the drift for channel charge and meets neither bound at any length
       from 0.35 um to 1.0 um. The plan now answers it with the range capacitor of findings 19
       and 21.
     - reported by the sizing as not met, named in doc/th.rst, and carried by the open sndr row
       (sar8:spec:sndr) until the fft bench exists
   * - 17
     - With S1 and S2 opening on the same clock lines, the charge that S2 releases on its inner
       side is trapped, and the held-sample SNDR 5 ns after the edge falls to 36.9 dB to 43.6 dB
       over the corners.
     - major
     - S1 opens about 1 ns after S2, through a sky130_fd_sc_hd__clkdlybuf4s50_1, and the clamp
       after S1. The held SNDR is then 47.4 dB to 55.9 dB.
     - ``python3 benches/clock_order.py CORNER as_built|together`` (doc/th.rst). LVS holds the
       layout to the netlist's clock tree, and tests/primitives.test traces every gate to trk.

Findings of the track-and-hold review
-------------------------------------

These findings came with the changed track-and-hold plan (rows 18 to 25) and with the range
capacitor (rows 26 to 30).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - The S2 gate lines are skewed by one inverter (67 ps to 103 ps), which costs about 6 dB of
       held-sample SNDR 5 ns after the hold edge at the ff corners.
     - major
     - Equal-edge drivers for S2 and the dummy.
     - trkb and trkd come from chains of matched delay chosen by the sizing (doc/sizing.rst,
       matched gate lines). The skew bench gives -16 ps to +30 ps on the extracted th, and the
       held bench 56.7 dB to 62.8 dB at the four corners other than ff_hot, 3.6 dB to 11.6 dB more
       than with the one-inverter skew (doc/th.rst).
   * - 19
     - A plate sampled near VDD faces the off PMOS of S2 until the first DAC move, and the held
       SNDR at ff_hot falls to about 41 dB by then.
     - critical
     - First DAC move 20.8 ns after the hold edge, and a range capacitor that keeps the input
       range about 0.3 V below VDD.
     - The sizing's early window is taken at 20.8 ns (37.4 mV, not met, doc/sizing.rst). The held
       bench reads the sample at 20.8 ns against a 53 dB row, missed at ff_hot only (40.7 dB, a
       drift of 39 mV). The full-scale rule and the range capacitor are not built yet.
   * - 20
     - The dummy is on for the whole conversion, so its channel is a voltage-dependent top-plate
       capacitor worth up to 0.66 LSB of INL.
     - critical
     - Plate bench, a 0.25 LSB row on its INL, its curve in the linearity loop, a smaller dummy.
     - The plate bench writes the curve and gives 0.061 LSB (ss_cold) to 0.593 LSB (ff_cold)
       against its 0.25 LSB row (doc/th.rst). The smaller dummy and the linearity loop are not
       built yet.
   * - 21
     - The pedestal row fails at ff_hot near the top of the range, where the early-window leakage
       adds to the step, and the dummy_deleted fault then proves nothing.
     - critical
     - Range capacitor, the pedestal read at the bit-7 strobe at both ends of the range, droop at
       both ends.
     - The pedestal bench reads both ends at the bit-7 strobe and the droop bench both ends. The
       row is met at ss_hot only (0.21 LSB to 1.42 LSB with the matched chains), and the fault
       stands on signoff/pending as finding 21 foresaw (doc/th.rst).
   * - 22
     - A common-mode step of the plates after the hold edge narrows the range and adds a designed
       step to the pedestal.
     - major
     - Dropped.
     - nothing to cover
   * - 23
     - A plate bench that integrates the DC current of its sweep counts the leakage at ff_hot as
       charge.
     - major
     - The curve comes from the AC capacitance at each point, integrated.
     - The plate bench takes the imaginary part of the AC current only, and its tests hold a
       synthetic curve to the hand value (tests/test_plate.py). At ff_hot the conductance it
       leaves out reaches 343 uS at 1.8 V.
   * - 24
     - The tracking bound was 2 times too loose, because both sides' spreads add in the
       difference.
     - major
     - Tracking rule at LSB/8, plate rule as an INL per corner.
     - The tracking bench measures the difference of the plates (57.8 dB at ss_cold, least,
       doc/th.rst). The rule at LSB/8 in the sizing is not built yet.
   * - 25
     - The CI table had no rows for the th benches.
     - major
     - th bench row, measured at each landing.
     - doc/ci_budget.rst
   * - 26
     - The range capacitor grows the plate 1.5 times while R_on peaks near the common mode, so
       tracking loses margin.
     - major
     - The tracking transient bounds the plate as well as the switch.
     - The tracking bench runs on the array stand-in. The range capacitor is not built yet.
   * - 27
     - A fixed 0.9 V common mode does not follow VDD, so at 1.62 V the top of the range comes
       within 0.18 V of VDD.
     - major
     - Common mode VDD/2 in every bench, the full-scale rule checked at 1.62 V too.
     - The pedestal, tracking, droop, held and plate benches take VDD/2 from the corner's supply. The rule at
       1.62 V is not built yet.
   * - 28
     - The tracking bound can be read with the differential amplitude, which halves it.
     - minor
     - The rule names A as the amplitude of one side and R as S1 and S2 in series.
     - The sizing takes the amplitude of one side from the full scale (doc/sizing.rst). The
       LSB/8 form of the rule is not built yet.
   * - 29
     - The CI table counted the carries bench at tt only.
     - minor
     - Timing and carries row widened to 20 minutes.
     - doc/ci_budget.rst
   * - 30
     - The full-scale formula named the switched capacitance, and the MSB-fault reason used the
       wrong factor.
     - minor
     - Formula and reason corrected.
     - not built yet (cdac, linearity loop)

Cases of the second review
--------------------------

Each case was checked against the plan by reasoning, and case 12 also against the sized array by
hand. None of the blocks that would show them in simulation is built yet, so no simulation was run
for them, and each stands in signoff/pending with the rule it needs.

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 32

   * - #
     - Case
     - Rule for the part
     - State
   * - 12
     - Top-plate parasitics divide the DAC steps but not the sampled input, so the last transitions
       move inward by the ratio of the parasitic to the total top-plate capacitance (about 6 LSB at
       each end for 5 %). Endpoint DNL and INL remove the gain error, so no row sees it, and rail
       codes saturate before droop can show. With the 1.3 um unit of doc/sizing.rst (1.077 pF a
       side at tt) the hold-state parasitic of S2, the dummy, the comparator allowance and the
       wiring allowance is about 104 fF, 8.8 % of the total. The last transition then falls from
       1.786 V to about 1.63 V differential, 1.7 LSB above the 1.604 V peak of the -1 dBFS sine.
       With the tracking-state estimate of 164 fF the sine clips.
     - A project row on the first and last transitions against the ideal ±1.8 V scale. The unit
       and terminating capacitance are sized with every top-plate parasitic counted, which the
       sized unit does not yet do. The droop codes are taken inside the unsaturated range.
     - not built yet (brief:case:range)
   * - 13
     - A stage-7 driver that leaves LSB/2 at the strobe moves the 63/64 transition by 0.5 LSB while
       the 64/65 transition is decided later on a settled DAC, so code 64 alone uses the whole DNL
       limit. The DNL row reads static weights and cannot see it.
     - Drivers sized to settle to LSB/8, the timing bench's DAC criterion at LSB/8, and the code
       widths of the carries bench at ss_hot in CI against 0.5 LSB including mismatch.
     - not built yet (brief:case:settling)
   * - 14
     - A capacitance-only extraction of sar8 leaves vdd, which is also the reference, without
       resistance, so a supply drop at the strobe edge is missing from every full-ADC bench.
     - Extracted resistance kept on vdd, vss, the bottom-plate lines and the top plates of the
       netlist that the fft, timing and carries benches use.
     - not built yet (brief:case:supply_rc)
   * - 15
     - The SR latch keeps the previous decision, so a decision that repeats the previous bit shows
       zero delay at the SR output even when the comparator never resolves.
     - Decision time measured at the regenerative latch outputs, which reset every cycle, plus the
       SR delay, and each timing input chosen so that its critical decision differs from the
       previous one.
     - not built yet (brief:case:sr_timing)
