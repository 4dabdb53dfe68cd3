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
       on the extracted th gives 58.15 dB at ss_cold against its 56 dB row (Track-and-hold, measured
       on the extracted cell). The fft
       row at ss_cold is not built yet.
   * - 2
     - At ff and 125 C the off PMOS leaks into a top plate that has moved toward 0.9 V while the
       input sits at a rail, so codes near the rails move by several LSB.
     - critical
     - Hold-droop rule in the sizing. The switch is split into two series transmission gates with
       the inner node clamped to vss during hold, so the low-threshold PMOS that faces the top
       plate is reverse biased.
     - sizing step 6 and tests/sizing.test. The droop bench on the extracted th gives at most
       0.042 LSB (ff_hot) against its 0.25 LSB row, with the inputs at both ends (Track-and-hold). The
       rail codes of the carries bench and the fft row at ff_hot are not built yet. The series
       arrangement leaves the hazard of finding 16 open.
   * - 3
     - The CI short form did not fit 60 minutes on two cores, and an undamped bond-wire network
       made a transient twelve times slower.
     - critical
     - Damped decoupling, a 100 CPU-minute allocation, measurement at every bench landing, faults
       aimed at the smallest cell.
     - CI budget, measured with ``taskset -c 0,1``. The decoupling belongs to sar8, which
       is not built yet.
   * - 4
     - With one unit removed from X's stage-7 capacitor that starts at VDD, code 128 becomes
       0.50 LSB wide, so the DNL row catches the fault only through mismatch.
     - major
     - Corrected hand value, nominal extracted DNL at code 128 recorded, the capacitor-ratio check
       as the reliable catch.
     - The capacitor-ratio check on the extracted cdac catches the msb_unit_short fault, with
       xbh7 at 63.25 units (cdac notes, Faults). The DNL side waits for the linearity bench
       (brief:fault:msb_unit_dnl in signoff/pending).
   * - 5
     - Halving the comparator tail cannot fail the conversion slack.
     - major
     - A decision-time goal on the comparator cell, and a listed miss if the fault survives.
     - The decision bench on the extracted comparator, its decision_budget row and goal at ss_hot
       (15.4 ns, Sampling network sizing, Comparator), and the tail_halved fault, which the honest
       design hides and which stands as sar8:faults:tail_halved in signoff/pending (finding C1)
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
     - The full-scale rule of the sizing keeps the top of the range 0.3 V below VDD: a plate
       sampled there moves 0.42 mV at 1.8 V and 0.75 mV at 1.62 V by the first DAC move at ff_hot
       (Sampling network sizing, full scale). On the extracted th the held bench finds at most
       0.48 mV of drift at ff_hot by then (Track-and-hold, held).
   * - 17
     - With S1 and S2 opening on the same clock lines, the charge that S2 releases on its inner
       side is trapped, and the held-sample SNDR 5 ns after the edge falls to 36.9 dB to 43.6 dB
       over the corners.
     - major
     - S1 opens about 1 ns after S2, through a sky130_fd_sc_hd__clkdlybuf4s50_1, and the clamp
       after S1. The held SNDR is then 47.4 dB to 55.9 dB.
     - ``python3 benches/clock_order.py CORNER as_built|together`` (Track-and-hold, clocks). LVS holds the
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
     - trkb and trkd come from chains of matched delay chosen by the sizing (Sampling network
       sizing, matched gate lines). The skew bench gives +11 ps to +19 ps at the hold edge on the
       extracted th, and the held bench 57.8 dB to 72.8 dB over the corners (Track-and-hold).
   * - 19
     - A plate sampled near VDD faces the off PMOS of S2 until the first DAC move, and the held
       SNDR at ff_hot falls to about 41 dB by then.
     - critical
     - First DAC move 20.8 ns after the hold edge, and a range capacitor that keeps the input
       range about 0.3 V below VDD.
     - The full-scale rule sets V_FS = 1.2 V with a range capacitor of 0.4199 pF a plate, which the
       cdac draws as 100 units and the th benches carry as an ideal capacitor. The held bench reads the sample
       at 20.8 ns and meets its 53 dB row at every corner, 57.8 dB (ss_cold) to 72.8 dB (ff_hot).
   * - 20
     - The dummy is on for the whole conversion, so its channel is a voltage-dependent top-plate
       capacitor worth up to 0.66 LSB of INL.
     - critical
     - Plate bench, a 0.25 LSB row on its INL, its curve in the linearity loop, a smaller dummy.
     - The plate bench writes the curve and gives 0.054 LSB (ss_cold) to 0.202 LSB (ff_cold)
       against its 0.25 LSB row, with the S2 PMOS and dummy at 0.3 of their earlier width
       (Track-and-hold, plate). The linearity loop is not built yet.
   * - 21
     - The pedestal row fails at ff_hot near the top of the range, where the early-window leakage
       adds to the step, and the dummy_deleted fault then proves nothing.
     - critical
     - Range capacitor, the pedestal read at the bit-7 strobe at both ends of the range, droop at
       both ends.
     - The pedestal bench reads both ends at the bit-7 strobe and the droop bench both ends. The
       row is met at every corner, 0.17 LSB to 0.35 LSB, and the dummy_deleted fault fails it with
       th_nodummy's 1.05 LSB to 2.25 LSB (Track-and-hold).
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
     - The sizing's spread rule is at LSB/8 with A of one side and R of S1 and S2 in series
       (0.372 ns, tests/sizing.test). No attempt meets that bound, and the transient of the
       sizing, with the 56 dB of the tracking row, is taken as the rule (Sampling network sizing,
       attempts). The tracking bench measures the difference of the plates, 58.15 dB at ss_cold
       at least, and the plate bench gives the INL per corner.
   * - 25
     - The CI table had no rows for the th benches.
     - major
     - th bench row, measured at each landing.
     - CI budget
   * - 26
     - The range capacitor grows the plate 1.5 times while R_on peaks near the common mode, so
       tracking loses margin.
     - major
     - The tracking transient bounds the plate as well as the switch.
     - The tracking bench runs on the array stand-in with the range capacitor and gives
       58.15 dB at ss_cold. A deep n-well S2 NMOS tracked at 65.1 dB after extraction but carried
       the inner node's swing onto the plate and missed the pedestal row; the final S2 NMOS is in
       the substrate, with S1 and S2 NMOS 1.5 times as wide (Track-and-hold, redesign).
   * - 27
     - A fixed 0.9 V common mode does not follow VDD, so at 1.62 V the top of the range comes
       within 0.18 V of VDD.
     - major
     - Common mode VDD/2 in every bench, the full-scale rule checked at 1.62 V too.
     - The pedestal, tracking, droop, held and plate benches take VDD/2 from the corner's supply,
       and the full-scale rule holds at 1.62 V too, at 36 % of LSB/4 (Sampling network sizing,
       full scale).
   * - 28
     - The tracking bound can be read with the differential amplitude, which halves it.
     - minor
     - The rule names A as the amplitude of one side and R as S1 and S2 in series.
     - The sizing takes the amplitude of one side from the full scale and R as S1 and S2 in
       series, at LSB/8 (tests/sizing.test, spread-hand).
   * - 29
     - The CI table counted the carries bench at tt only.
     - minor
     - Timing and carries row widened to 20 minutes.
     - CI budget
   * - 30
     - The full-scale formula named the switched capacitance, and the MSB-fault reason used the
       wrong factor.
     - minor
     - Formula and reason corrected.
     - The full-scale rule of the sizing counts all 256 units (tests/sizing.test, range-hand). The
       MSB-fault reason waits for the linearity loop. The capacitor-ratio check takes its unit as
       the side's total over 256, so one unit less reads 63 x 256/255 on xbh7 (cdac notes).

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
       codes saturate before droop can show. With the 1.3 um unit of the sizing notes (1.077 pF a
       side at tt) the hold-state parasitic of S2, the dummy, the comparator allowance and the
       wiring allowance is about 104 fF, 8.8 % of the total. The last transition then falls from
       1.786 V to about 1.63 V differential, 1.7 LSB above the 1.604 V peak of the -1 dBFS sine.
       With the tracking-state estimate of 164 fF the sine clips.
     - A project row on the first and last transitions against the ideal ±1.8 V scale. The unit
       and terminating capacitance are sized with every top-plate parasitic counted, which the
       sized unit does not yet do. The droop codes are taken inside the unsaturated range.
     - not built yet (brief:case:range). The range capacitor now sets the full scale at plus or
       minus 1.2 V with the parasitics of the sizing counted, and by hand the -1 dBFS peak of
       1.0695 V leaves 13.9 LSB to each end of the range (Sampling network sizing, full scale).
       The extracted cdac and the row are not built yet.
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
     - The decision bench measures each decision from the strobe to the regenerative latch output
       and adds the SR delay, with 0.5 LSB of the opposite sign to the previous decision, in both
       directions. The timing bench that must do the same inside sar8 is not built yet
       (brief:case:sr_timing).

Found in the redesign
---------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An S2 NMOS in a deep n-well with its p-well on the inner node has no body effect, but the
       clamp takes that well from the input to vss after the hold edge, and the junctions of the
       plate-side diffusions in it carry the swing onto the plate. The extracted attempt3 missed
       the pedestal row at every corner (0.62 LSB to 0.85 LSB); its schematic, with no diffusion
       area, gave 0.20 LSB.
     - critical
     - The well step rule in the sizing (LSB/4); the S2 NMOS and its dummy in the substrate, with
       S1 and S2 NMOS 1.5 times as wide for the tracking that the body effect costs.
     - The sizing's well step and its tests (tests/sizing.test), and the pedestal bench on the
       extracted th, 0.17 LSB to 0.35 LSB (Track-and-hold, redesign).
   * - R2
     - 4.17 fF of wiring between the inner node and the top plate in the extracted th carries the
       same clamp swing, about 2.5 mV per volt at tt, and it is now the largest part of the
       pedestal (3.3 mV of difference at ff_cold, the row's worst figure).
     - minor
     - None yet: the row is met with 0.15 LSB to spare. A layout that routes the inner node away
       from the plate would take most of it.
     - The pedestal bench (Track-and-hold, measured on the extracted cell).
   * - R3
     - With 1 kohm before each input, S1 pushes charge into the driver as it opens, and the
       pedestal fails its row at ff and 125 C.
     - minor
     - Low-impedance input drive.
     - Track-and-hold notes (ports). No bench drives through a resistor.

Found in the comparator sizing
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The plan expects a halved tail to double the preamplifier integration time. The clocked tail
       is a switch in its linear region, so the input pair at the common mode sets most of the
       current. At ss_hot, halving the tail to 2 x 0.5 um cuts the current from 90.2 uA to 62.2 uA
       and the decision at 0.5 LSB grows from 0.496 ns to 0.568 ns on the sizing's netlist, against
       a budget of 15.49 ns. No honest bound on the decision time catches the fault.
     - minor
     - The goal is the comparator's own budget (the window less the register's setup and a
       metastability reserve), and the fault stands as a listed miss with the hand figures.
     - The sizing's tail halved working (Sampling network sizing, Comparator), the decision_budget
       row and goal, sar8:faults:tail_halved in signoff/pending
   * - C2
     - The example pair of the library (four fingers of 2 x 0.5 um a half) gives the comparator an
       input capacitance of 21.9 fF at the start of integration, over the 20 fF that the array
       sizing allows for it, so the full scale and the settling bound would rest on too small a
       load.
     - minor
     - The sizing holds each candidate's input capacitance (cgg of the input device at tt) to the
       allowance. The comparator's input pair has two fingers a half, 11.1 fF, with 2 um latch
       devices for the offset (3 sigma of 16.2 mV against 2 LSB).
     - The comparator input rule of the sizing and tests/sizing.test

Found in the capacitor array
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - A unit beside a dummy lacks the top-plate mesh on that side and couples about 0.0013 unit
       less to its line (tt). With the outermost rows of the array on bl7 alone, bl7 lost 0.0315
       unit at tt and 0.0397 unit at ff_cold against the 0.05 unit row.
     - minor
     - The two outermost pairs of whole rows share their rows half and half, so the top and
       bottom edges fall on bh7 and bl7 alike. In the cdac the range units frame each core, so no
       bit unit faces a dummy.
     - The caparray bench, 0.0136 unit at ff_cold (Layout library, Capacitor array bench), and
       the capacitor-ratio check, 0.0006 unit on the cdac (cdac notes)
   * - A2
     - A via4 may not lie over a MIM contact, and the contact fills the middle of each unit, so the
       top plate cannot leave on metal5 from a unit's patch.
     - minor
     - A metal4 pad between the patches of two units of the highest row takes the via4. It
       overlaps the plate margins of those two units. In the cdac they are range units.
     - DRC of every array cell, and the caparray bench on the example array, whose pad sits on
       two units of the top row
   * - A3
     - The extracted cdac gives a full scale of 1.1885 V against the sized 1.2 V, because its
       units carry 0.35 fF of wiring each and its plate 1765 fF against the sizing's 1615 fF.
     - minor
     - None needed: the first and last transitions keep 11.8 LSB from the -1 dBFS peak of the
       sized full scale, and the lower full scale only moves the top of the range further from
       VDD.
     - Sampling network sizing (Extracted array), from sizing/cdac_extracted.tcl, which signoff
       holds to the capacitor-ratio check's output (brief:case:range stays open for sar8)

