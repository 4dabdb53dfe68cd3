Design review
=============

The sar8 plan was read by reviewers who each hunted one class of failure, and a second reading
added four cases on the converter's transfer curve, supply and timing. The table holds every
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
       on the extracted th and the fft row at ss_cold are not built yet.
   * - 2
     - At ff and 125 C the off PMOS leaks into a top plate that has moved toward 0.9 V while the
       input sits at a rail, so codes near the rails move by several LSB.
     - critical
     - Hold-droop rule in the sizing. The switch is split into two series transmission gates with
       the inner node clamped to vss during hold, so the low-threshold PMOS that faces the top
       plate is reverse biased.
     - sizing step 6 and tests/sizing.test. The droop bench, the rail codes of the carries bench
       and the fft row at ff_hot are not built yet. The series arrangement leaves the hazard of
       finding 16 open.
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
     - not built yet (fft bench)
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
     - Until the first DAC move, 62.5 ns after the hold edge, a plate sampled near 1.8 V faces the
       low-threshold PMOS of S2 with Vsg near 0 and the clamped inner node at vss. At ff and 125 C
       the -1 dBFS transient (peak 1.70 V) drifts by up to 78 mV, the DC sweep puts samples above
       1.52 V past LSB/4, and the held
       SNDR 62.5 ns after the edge falls to 34.6 dB at ff_hot (``tclsh sizing/size.tcl``, early
       window). The droop rule, taken with the plate at 0.9 V, does not see it.
     - critical
     - None yet. A longer S2 PMOS trades the drift for channel charge and meets neither bound at
       any length from 0.35 um to 1.0 um. A bootstrapped NMOS for S2 is the candidate.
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
