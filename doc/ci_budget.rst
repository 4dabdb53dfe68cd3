CI budget
=========

CI must end within 60 minutes on a 2-core machine, so the whole run is held to 100 CPU minutes.
Every landing that adds a bench or a fault measures its steps under ``taskset -c 0,1`` on a clean
clone and updates this table.

Measured run
------------

The run below is the state after the capacitor array (caparray primitive and its corner cells,
cdac, caparray bench, ring query, capacitor-ratio check, three faults), measured in a clean clone
with ``taskset -c 2,3``, JOBS=2 and an empty HOME, each command of tests/run.sh run one by one
under ``/usr/bin/time``.

=====================================================  ==========  ===========
Step                                                   Wall (s)    CPU (s)
=====================================================  ==========  ===========
tests/sizing.test                                      1.4         1.4
pytest (bench scripts, checks, cross-checks)           26.7        26.8
tests/primitives.test in Magic                         2.1         2.1
tests/rings.test in Magic                              7.8         7.8
make sizing (eight attempts and the comparator)        230.9       357.7
make adc (Magic, 42 cells)                             6.1         6.0
signoff extract signoff/sar8.toml cdac                 1.7         1.8
checks/capratio.py on the extracted cdac               1.2         1.2
checks/rings.tcl on every cell                         1.7         1.7
make benches                                           0.0         0.0
tests/cellsizes.test                                   0.0         0.0
signoff lock                                           0.5         0.6
signoff run signoff/sinter.toml -j 2                   32.7        55.2
signoff run signoff/sar8.toml -j 2                     578.6       1134.6
benches/crosscheck.py (one ngspice op run)             4.7         4.8
=====================================================  ==========  ===========

The whole ``bash .ci/run`` in a second clean clone of the same commit, run at the same time under
``taskset -c 0,1``, took 14 min 56 s of wall time and 26.6 CPU minutes, with the packages already
installed, and ended with 767 passed, 0 failed. The steps above add up to 26.7 CPU minutes.

The benches were timed from their run folders in the sar8 run of the comparator's landing (the
time from the first to the last file of each corner's folder, one ngspice run at a time on each
core). The caparray bench takes under a second a corner.

=========  ============================================  ===========
Bench      Simulated per corner                          CPU (s)
=========  ============================================  ===========
noise      static .noise, 2 clocked runs (1000 cycles)   121 to 147
decision   3 cycles of the extracted comparator          14 to 17
caparray   16 AC points on the extracted ex_caparray     under 1
=========  ============================================  ===========

The th benches (pedestal, tracking, droop, held, plate) and the tgate bench are timed as before:
about 350 CPU seconds per corner together. The skew bench (25 ns) is not part of the CI run,
because no row reads it. The four faults of the sar8 run (dummy_deleted, tail_halved,
msb_unit_short, top_plate_short) take 44 s of wall time, and ring_cut in the sinter run 8 s.

Allocation
----------

=====================================================================  ===========  ==========
Item                                                                   Allocated    Used now
=====================================================================  ===========  ==========
build, DRC, LVS and extraction of all cells                            15 min       1.5 min
th benches: pedestal, tracking, droop, held, plate                     5 min        5.8 min
fft, 5 corners x 33 conversions                                        45 min       not built
timing (8 conversions at ss_hot), carries and end codes at ff_hot      20 min       not built
noise, decision, reset, linearity (40 samples)                         10 min       12.1 min,
                                                                                    reset and
                                                                                    linearity
                                                                                    not built
faults, each rerunning one check on its smallest cell                  5 min        1.7 min
sizing and own tests (not in the original allocation)                  taken from   6.7 min
                                                                       the above
=====================================================================  ===========  ==========

The noise and decision benches alone use 12.1 CPU minutes of the 10 that this line allocates, and
the reset bench and the 40 linearity samples are still to come. The noise bench takes 10.9 of
them, five corners of 1000 clocked decisions on the extracted comparator. The th benches stay 0.8
CPU minutes over their share, for the reason given with their figures (the -1 dBFS transient runs
twice). The whole run uses 27 of its 100 minutes. The allocation is the plan's, so it is not
changed here, and both overruns wait for the plan's next review.
