CI budget
=========

CI must end within 60 minutes on a 2-core machine, so the whole run is held to 100 CPU minutes.
Every landing that adds a bench or a fault measures its steps under ``taskset -c 0,1`` on a clean
clone and updates this table.

Measured run
------------

The run below is the state after the th redesign (full-scale rule, range capacitor, attempt6 of
the switch), measured step by step in a clean clone with ``taskset -c 0,1``, JOBS=2 and an empty
HOME (``/usr/bin/time`` on each command of tests/run.sh, run one by one in that clone).

=====================================================  ==========  ===========
Step                                                   Wall (s)    CPU (s)
=====================================================  ==========  ===========
tests/sizing.test                                      0.8         0.8
pytest (bench scripts, clock order, cross-checks)      6.2         6.1
tests/primitives.test in Magic                         1.2         1.2
make sizing (eight attempts)                           92.3        159.0
make adc (Magic, 17 cells)                             1.2         1.1
make benches                                           0.0         0.0
tests/cellsizes.test                                   0.0         0.0
signoff lock                                           0.8         0.8
signoff run signoff/sinter.toml -j 2                   8.8         16.1
signoff run signoff/sar8.toml -j 2                     229.2       422.3
benches/crosscheck.py (one ngspice op run)             5.7         5.8
=====================================================  ==========  ===========

The whole ``bash .ci/run`` in the same clone under ``taskset -c 0,1`` took 5 min 5 s of wall
time and 8.9 CPU minutes (user and system time of the run as a whole), with the packages already
installed; the steps above add up to 10.2 CPU minutes. The sizing grew by 23 CPU seconds with
the four further attempts of the redesign.

The th benches were timed on their own in the same clone with ``taskset -c 0,1 signoff sim
signoff/sar8.toml BENCH -j 2`` (all five corners, extraction included), and the tgate bench with
``signoff sim signoff/sinter.toml tgate -j 2`` (three corners).

=========  ============================================  ===========
Bench      Simulated per corner                          CPU (s)
=========  ============================================  ===========
pedestal   5 levels x 8 ns, th and th_nodummy            49.6
tracking   16.5 us                                       91.2
droop      2 x 346 ns, th and a held reference th        40.0
held       2 x 16.5 us (-1 dBFS and 0 dBFS)              158.5
plate      37 AC points, th and the stand-in alone       8.5
tgate      3.1 ns, ex_tgate and ex_tgate_nodummy         2.2
=========  ============================================  ===========

The skew bench (25 ns) is not part of the CI run, because no row reads it. The dummy_deleted
fault rebuilds the cells and reruns the pedestal bench at every corner inside the sar8 run.

Allocation
----------

=====================================================================  ===========  ==========
Item                                                                   Allocated    Used now
=====================================================================  ===========  ==========
build, DRC, LVS and extraction of all cells                            15 min       0.5 min
th benches: pedestal, tracking, droop, held, plate                     5 min        5.8 min
fft, 5 corners x 33 conversions                                        45 min       not built
timing (8 conversions at ss_hot), carries and end codes at ff_hot      20 min       not built
noise, decision, reset, linearity (40 samples)                         10 min       not built
faults, each rerunning one check on its smallest cell                  5 min        0.8 min
sizing and own tests (not in the original allocation)                  taken from   2.9 min
                                                                       the above
=====================================================================  ===========  ==========

The th benches are 0.8 CPU minutes over their share, while the whole run uses about 10 of its
100 minutes. Most of the overrun is the -1 dBFS transient that the held bench runs again after
the tracking bench (the cross-check shows the two records equal at the hold edge), and one
bench that takes both samples from one transient would save about 1.5 CPU minutes. The
allocation is the plan's, so it is not changed here, and the overrun waits for the plan's next
review.
