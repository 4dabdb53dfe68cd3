CI budget
=========

CI must end within 60 minutes on a 2-core machine, so the whole run is held to 100 CPU minutes.
Every landing that adds a bench or a fault measures its steps under ``taskset -c 0,1`` on a clean
clone and updates this table.

Measured run
------------

The run below is the state after the matched gate chains of th, the held and plate benches and
the tgate parameter corners landed (commit 61c35a8), measured step by step in a clean clone with
``taskset -c 0,1`` and an empty HOME (``/usr/bin/time`` on each command of tests/run.sh, added in
that clone only).

=====================================================  ==========  ===========
Step                                                   Wall (s)    CPU (s)
=====================================================  ==========  ===========
tests/sizing.test                                      0.4         0.4
pytest (bench scripts, clock order, cross-checks)      6.1         5.9
tests/primitives.test in Magic                         1.8         1.7
make sizing                                            77.3        136.3
make adc (Magic, 17 cells)                             1.4         1.4
make benches                                           0.0         0.0
tests/cellsizes.test                                   0.0         0.0
signoff lock                                           0.7         0.8
signoff run signoff/sinter.toml -j 2                   9.6         17.4
signoff run signoff/sar8.toml -j 2                     243.5       452.8
benches/crosscheck.py (one ngspice op run)             4.5         4.6
=====================================================  ==========  ===========

The whole ``bash .ci/run`` took 5 min 49 s of wall time and 10.4 CPU minutes, with the packages
already installed. The sizing grew by 41 CPU seconds with the five decks of the gate-line step.

The th benches were timed on their own in the same clone with ``taskset -c 0,1 signoff sim
signoff/sar8.toml BENCH`` (all five corners, extraction included), and the tgate bench with
``signoff sim signoff/sinter.toml tgate`` (three corners).

=========  ============================================  ===========
Bench      Simulated per corner                          CPU (s)
=========  ============================================  ===========
pedestal   5 levels x 8 ns, th and th_nodummy            33.4
tracking   16.5 us                                       108.7
droop      2 x 346 ns, th and a held reference th        35.9
held       2 x 16.5 us (-1 dBFS and 0 dBFS)              239.0
plate      37 AC points, th and the stand-in alone       12.1
tgate      3.1 ns, ex_tgate and ex_tgate_nodummy         3.3
=========  ============================================  ===========

The skew bench (25 ns) is not part of the CI run, because no row reads it. The dummy_deleted
fault rebuilds the cells and reruns the pedestal bench at every corner, 24 s of wall time inside
the sar8 run.

Allocation
----------

=====================================================================  ===========  ==========
Item                                                                   Allocated    Used now
=====================================================================  ===========  ==========
build, DRC, LVS and extraction of all cells                            15 min       0.5 min
th benches: pedestal, tracking, droop, held, plate                     5 min        7.2 min
fft, 5 corners x 33 conversions                                        45 min       not built
timing (8 conversions at ss_hot), carries and end codes at ff_hot      20 min       not built
noise, decision, reset, linearity (40 samples)                         10 min       not built
faults, each rerunning one check on its smallest cell                  5 min        0.7 min
sizing and own tests (not in the original allocation)                  taken from   2.5 min
                                                                       the above
=====================================================================  ===========  ==========

The th benches are 2.2 CPU minutes over their share, while the whole run uses 10.4 of its
100 minutes. Most of the overrun is the -1 dBFS transient that the held bench runs again after
the tracking bench (the cross-check shows the two records equal at the hold edge), and one
bench that takes both samples from one transient would save about 1.8 CPU minutes. The
allocation is the plan's, so it is not changed here, and the overrun waits for the plan's next
review.
