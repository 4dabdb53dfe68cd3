Comparator
==========

The comparator is a dynamic preamplifier with an NMOS input pair and a clocked NMOS tail, followed
by a regenerative latch and an SR latch of two sky130_fd_sc_hd__nand2_1 cells. While clk is low the
PMOS reset devices hold the preamplifier outputs dn and dp at VDD, the latch tail is off and the
hold-low NMOS keep the latch outputs lp and ln at vss. When clk rises the tail conducts, dn and dp
fall at rates set by their share of the tail current, and the side that falls first releases its
latch output first. The latch then regenerates, and lp or ln sets the SR latch through a
sky130_fd_sc_hd__inv_1 buffer. The SR latch holds the decision through the next reset. The
schematic is cells/comparator.spice, and the sizes come from the sampling network sizing
(Comparator), which also works out the decision budget and the tail fault by hand.

=====  ===========================================================
Port   Function
=====  ===========================================================
vinp   positive input, the top plate of one array in the ADC
vinn   negative input
clk    strobe, high to decide, low to reset
outp   high when vinp was above vinn at the strobe
outn   the complement of outp, held through the next reset
vdd    1.8 V supply, n-wells and PMOS rings
vss    ground, substrate rings and the outer guard ring
=====  ===========================================================

=========================  ========  ======================  ================
Devices                    Pair      W / L (um)              Fingers a half
=========================  ========  ======================  ================
xinp, xinn                 input     nfet_01v8 2 / 0.5       2, ABBA
xtail                      tail      nfet_01v8 1 / 0.15      1, both on clk
xrstn, xrstp               reset     pfet_01v8 1 / 0.15      1
xinjp, xinjn (hold-low)    inject    nfet_01v8 2 / 0.15      1
xlnp, xlnn                 latchn    nfet_01v8 2 / 0.15      1
xlpp, xlpn                 latchp    pfet_01v8 2 / 0.15      1
xltail                     ltail     pfet_01v8 1 / 0.15      1, both on clkb
=========================  ========  ======================  ================

The tail and the latch tail are each one device in the schematic and a pair of two 1 um fingers with
both gates on the clock in the layout, so that they can be drawn by the same primitive. The kit
cells are one sky130_fd_sc_hd__inv_2 for clkb, two sky130_fd_sc_hd__inv_1 buffers and two
sky130_fd_sc_hd__nand2_1.

Layout
------

``sinter::block comparator`` (sinter/comparator.tcl) draws the cell from seven ``sinter::pair``
calls and the kit cells. The pairs stand in one row, from left to right tail, input, reset,
inject, latchn, latchp and ltail, each with one dummy finger at both ends and its own tap ring. Each
half connects on its own side of the row (A above, B below), so the preamplifier and the latch are
drawn as mirror images about the row's axis, and the two sides of every differential net see the
same wiring. Metal3 bridges join the tracks of neighbouring pairs across the 1.5 um gaps. Metal4
columns over the pairs carry the clocks, the inputs and the latch's cross-coupled gates, and tie
the source tracks to the rings. The latch pairs cross their gates on two columns of equal length,
each over one track of the other net.

Channel lines in metal3 run above and below the row for lp, ln, clkb, vdd, clk, the buffer outputs
and outp and outn. The kit cells stand right of the pairs in two rows on a shared ground rail at
the row's axis, the lower row upside down, with a tap cell where two pins would come too close. outp
and outn cross between the rows right of the cells, so the SR latch is not mirrored and adds no
offset of its own to the latch. A substrate guard ring surrounds the block and is tied to the ring
of every NMOS pair and to the rows' ground rail.

The block is 71.2 um by 16.4 um (1165.9 um2). It is clean in Magic's DRC and in netgen's LVS against
cells/comparator.spice (``signoff run signoff/sar8.toml``). The extracted netlist holds 46
transistors: 16 in the pairs, 14 dummies and 16 in the kit cells. The
wiring capacitance of the inner nets, summed over the coupling to every other net in the same
extraction, is:

=========  ==============  =========
Nets       Wiring (fF)     Difference
=========  ==============  =========
dn, dp     10.79, 10.89    0.8 %
lp, ln     20.21, 20.38    0.8 %
=========  ==============  =========

Decision bench
--------------

The decision bench (benches/decision.sp) drives the extracted comparator from two 100 ohm sources
into the load of each array's top plate that the sampling network sizing gives, with a strobe
through a sky130_fd_sc_hd__buf_2 at the 24 MHz clock of the clock plan. The inputs change in the
reset half of each period, from -0.5 LSB to +0.5 LSB and back, so the second decision is a rising
outp after a low decision and the third a rising outn after a high one. Each is measured from clk at
half supply to the latch output at half supply, plus the SR delay from there to outp or outn at
half supply. outp and outn are loaded with 10 fF each for the code register. The bench prints
latch_rise_ns, latch_fall_ns, sr_rise_ns, sr_fall_ns and decision.decide_ns, the larger of the two
sums.

The decision row holds decide_ns to 17.8 ns at every corner, the window of half a clock period less
the strobe delay. The decision_budget row and the decision goal hold it to 15.4 ns at ss_hot, the
comparator's budget after the code register's setup and a metastability reserve (sampling network
sizing, Comparator).

=======  ============  ============  =========  =========  ==========
Corner   Latch, rise   Latch, fall   SR, rise   SR, fall   decide_ns
=======  ============  ============  =========  =========  ==========
tt       0.822         0.808         0.285      0.288      1.107
ss_cold  1.028         1.009         0.394      0.396      1.422
ss_hot   0.911         0.893         0.331      0.333      1.242
ff_cold  0.749         0.740         0.244      0.247      0.993
ff_hot   0.681         0.670         0.241      0.244      0.921
=======  ============  ============  =========  =========  ==========

All in ns, from ``signoff run signoff/sar8.toml`` on the extracted cell. On the schematic
(``signoff sim signoff/sar8.toml decision --schematic``) the decision takes 0.35 ns (ff_hot) to
0.48 ns (ss_cold). The extracted latch is slower by the wiring of
lp, ln, dn and dp, which doubles the load of the latch (C_lp is 9.63 fF of devices at tt against 20.2
fF of wiring).

The crosscheck suite (benches/crosscheck.py) compares the strobe-to-latch time at tt with a hand
estimate. The integration time is 2 C V_th / I_tail, with C the sizing's C_dn plus the extracted
wiring of dn. The preamplifier's output difference at its end, g_m (LSB/2) T / C, then regenerates
to 0.9 V at the sizing's tau at tt, scaled by the extracted wiring of lp over the sizing's C_lp. That
gives 0.547 ns against 0.822 ns simulated, a ratio of 1.50, inside the suite's factor of two. The
estimate leaves out the tail node and the clock's edge, which the sampling network sizing
(Comparator) finds to lengthen the integration by 1.6 to 2 times.

Tail fault
~~~~~~~~~~

tests/faults/tail_halved.patch halves the tail in the schematic and the layout, to two fingers of
0.5 um. The [[fault]] entry names the decision_budget row. The extracted decision at ss_hot grows
from 1.242 ns to 1.432 ns, inside the budget of 15.4 ns, because the tail is a switch in its linear
region and halving it cuts the current only from 90.2 uA to 62.2 uA (sampling network sizing, Tail
halved). The fault is not caught, and it stands in signoff/pending as sar8:faults:tail_halved with
these figures.

Noise bench
-----------

The noise bench (benches/noise.py, a signoff command bench on the comparator cell) finds the
input-referred noise of the comparator in three ngspice runs. A static .noise of the preamplifier
gives the white density S of its input pair. A noiseless clocked run gives the threshold and the
integration time. A clocked run with a noise source of density S at the input gives the spread of
the decisions, from which a probit fit takes sigma. The bench prints sigma_lsb for the comparator
noise row (0.25 LSB rms or less at every corner), and sigma_mv, density_nv, offset_lsb, decisions,
unresolved, integration_ps and expected_lsb for the record.

Static bias
~~~~~~~~~~~

The static case holds the preamplifier at a representative point of its integration. clk is held
high, so that the tail conducts and the reset devices are off, and both inputs sit at VDD/2. During
integration dn and dp fall from VDD until the hold-low NMOS (xinjp, xinjn) let go, about a
threshold above vss, so they are held at 2/3 VDD, near the middle of that fall. Each is tied through
a 1 H inductor to a DC source. The inductors set the operating point and are open circuits in the
noise band, so the outputs see only the devices' own resistance and capacitance. The bench reads
vds and vdsat of every input device at this point and fails unless all of them are saturated.

dn and dp are inner nets, so the bench edits the netlist that signoff gives. The comparator
subcircuit is renamed comparator_open and dn and dp are added to the end of its ports. The edit
fails if either net is missing from the subcircuit or is a port already, and the input devices are
found as the transistors whose gate is on vinp or vinn and whose drain or source is on dn or dp. On
the extracted netlist these are the four fingers of the input pair.

Band
~~~~

S is the power mean of the input-referred density from 0.5 GHz to 5 GHz. The bench fails if the
density varies by more than 1.25 times over that band. The preamplifier integrates for 338 ps to
502 ps on the extracted cell, from clk at half supply to dn and dp at half supply, so the noise
bandwidth of the integration, 1/(2T), is 1.0 GHz to 1.5 GHz and lies inside the band. Flicker noise
below 0.5 GHz is not part of S.

Noise source
~~~~~~~~~~~~

The source is a trrandom source of Gaussian samples held for NT = 40 ps, with an rms of
NA = S / sqrt(2 NT). Its one-sided density is 2 NA^2 NT sinc^2(f NT), which is S at low frequency,
2 % below S at 2 GHz and 12.5 % below at 5 GHz. ngspice's trnoise was not used, because its draws
differ from run to run whatever rndseed or the seed option says, while trrandom follows the seed
option. Every run takes its seed from SIGNOFF_SEED, or 1 where it is empty.

The source steps a quarter NT after each multiple of NT, and the clock and input corners lie half an
NT after one, because ngspice stops with a vanishing time step where two breakpoints nearly meet.

Clocked runs
~~~~~~~~~~~~

The clocked runs drive the full comparator netlist with a 4.5 ns clock (1.5 ns low, 3 ns high, 80 ps
edges), far faster than in the ADC, to keep the run short, but long enough for the extracted latch
to resolve and reset at every corner. outp and outn are loaded with 2 fF each. The noiseless run
measures the integration time T on its second cycle and then finds the threshold by 13 halvings
within plus or minus 4 LSB, two cycles each. The five inputs are placed at the threshold plus -2 to
+2 times the expected sigma, S / sqrt(2 T).

In the short form (CI) the noisy run holds each input for 200 decisions in ascending order. The long
form (``python3 benches/noise.py --long``) takes 2000 decisions at each input, first in ascending
and then in descending order in one transient, and reports the larger of the two sigmas. A
difference between the two would show a memory of earlier decisions.

Each cycle is checked in the record. Before the rising edge dn and dp must be at 0.97 VDD or more
and lp and ln at 0.03 VDD or less, or the bench fails. 10 ps before the falling edge lp and ln, and
outp and outn, must each be resolved (one at 0.9 VDD or more, the other at 0.1 VDD or less) and must
agree. A decision that is still under way there is left out of the fit and counted as unresolved,
and more than 1 % of unresolved decisions fail the bench. Outputs that are resolved against the
latch fail it too. A record with a missing cycle, an input that differs from the plan by more than
0.1 uV, or a value that is not a number fails.

Fit
~~~

sigma and the threshold mu are the maximum-likelihood fit of p = Phi((v - mu) / sigma) to the
number of ones at the five inputs, found by Fisher scoring with step halving. The fit fails if every
decision is the same, if fewer than two inputs lie between all zeros and all ones, or if the ones
fall as the input rises. With 200 decisions at each input the standard error of sigma is about 8 %,
and with 2000 about 2.5 %. tests/test_noise.py holds the fit to within 10 % of the sigma of
synthetic decisions.

Cross-check
~~~~~~~~~~~

A transient of the static case with the source of density S at the input is compared with .noise of
the same case. Both give the variance of the output difference v(dn) - v(dp) over the same frequency
bins in 0.5 GHz to 5 GHz (a 300 ns record at 20 ps, Welch segments of 20 ns with Hann windows). The
transient's source is also held to its expected density 2 NA^2 NT sinc^2(f NT) over the same band.
tests/test_noise.py runs the check on the tt schematic and requires both ratios within 10 %. The
figures below are from ``python3 benches/noise.py --crosscheck`` with the header and extracted
netlist that signoff wrote for each corner.

=======  ===========  ===============  ===============  ==============  ============
Corner   S, nV/√Hz    .noise, mV rms   Transient, mV    Variance ratio  Source ratio
=======  ===========  ===============  ===============  ==============  ============
tt       12.56        2.090            2.009            0.924           1.016
ss_cold  10.81        1.799            1.727            0.922           1.016
ss_hot   16.93        2.144            2.058            0.922           1.016
ff_cold  9.61         2.105            2.022            0.923           1.016
ff_hot   15.30        2.426            2.335            0.927           1.016
=======  ===========  ===============  ===============  ==============  ============

On the extracted netlists the transient's output variance is 7 % to 8 % below that of .noise, close
to the 10 % that the test allows on the schematic. Two causes lower it, and neither is separated
here: the held source is 2 % to 12.5 % below S over the upper half of the band, and S is a power
mean of an input-referred density that is not flat over the band, while the transient weights it by
the preamplifier's gain at each frequency.

The source ratio is the same at every corner because every corner draws the same samples.

Results
~~~~~~~

The short form on the extracted cell, from ``signoff run signoff/sar8.toml``. The LSB is 9.375 mV.

=======  =========  ========  ==========  ==========  =========  ==========  ===========  ============
Corner   sigma_lsb  sigma_mv  density_nv  offset_lsb  decisions  unresolved  integr., ps  expected_lsb
=======  =========  ========  ==========  ==========  =========  ==========  ===========  ============
tt       0.0476     0.447     12.56       0.031       1000       0           396.1        0.0476
ss_cold  0.0382     0.358     10.81       0.027       999        1           502.3        0.0364
ss_hot   0.0576     0.540     16.93       0.041       1000       0           471.4        0.0588
ff_cold  0.0407     0.381     9.61        0.022       1000       0           338.2        0.0394
ff_hot   0.0655     0.614     15.30       0.044       1000       0           337.7        0.0628
=======  =========  ========  ==========  ==========  =========  ==========  ===========  ============

offset_lsb is the fitted threshold of the extracted cell without mismatch, the systematic offset of
its wiring. expected_lsb is S / sqrt(2 T) with the measured integration time T, which the fitted
sigma follows within the fit's standard error.

Every figure is below 0.07 LSB, under a third of the 0.25 LSB row. The 0.04 LSB to 0.07 LSB are
close to the hand estimate of the sampling network sizing (Comparator), 0.043 LSB to 0.072 LSB. The
held source carries 2 % less noise than white noise of density S at 2 GHz, which lowers sigma by
well under 1 % at these integration times. The static bias stands for the whole integration,
although the input pair starts it with dn and dp at VDD.

The short form takes 121 s to 147 s of CPU time per corner on the extracted cell (CI budget,
Measured run), and the long form about ten times as much.
