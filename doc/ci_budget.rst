CI budget
=========

CI must end within 60 minutes on a 2-core machine, so the whole run is held to 100 CPU minutes.
Every landing that adds a bench or a fault measures its steps under ``taskset -c 0,1`` on a clean
clone and updates this table.

Measured run
------------

The run below is the state after the pedestal, tracking and droop benches landed, measured step by
step in a clean clone with ``taskset -c 0,1`` and an empty HOME (``/usr/bin/time`` on each command
of tests/run.sh). The sizing now runs in every CI run.

=====================================================  ==========  ===========
Step                                                   Wall (s)    CPU (s)
=====================================================  ==========  ===========
tests/sizing.test                                      0.6         0.6
pytest (bench scripts and clock order)                 1.0         1.0
tests/primitives.test in Magic                         1.9         1.9
make sizing                                            55.0        95.1
make adc (Magic, four cells)                           1.2         1.2
make benches                                           0.0         0.0
tests/cellsizes.test                                   0.1         0.0
signoff lock                                           0.8         0.9
signoff run signoff/sinter.toml -j 2                   4.7         6.3
signoff run signoff/sar8.toml -j 2                     94.6        175.0
benches/crosscheck.py                                  0.3         0.4
=====================================================  ==========  ===========

The whole ``bash .ci/run`` took 2 min 45 s of wall time and 4.8 CPU minutes, after the
packages were already installed.

The th benches were timed on their own with ``taskset -c 0,1 signoff sim signoff/sar8.toml BENCH``
(all five corners, extraction included).

=========  ========================================  ===========
Bench      Simulated per corner                      CPU (s)
=========  ========================================  ===========
pedestal   5 levels x 8 ns, th and th_nodummy        30.6
tracking   16.5 us                                   93.3
droop      2 x 346 ns, th and a held reference th    26.1
=========  ========================================  ===========

The dummy_deleted fault rebuilds the cells and reruns the pedestal bench at every corner, 18 s of
wall time inside the sar8 run.

Allocation
----------

=====================================================================  ===========  ==========
Item                                                                   Allocated    Used now
=====================================================================  ===========  ==========
build, DRC, LVS and extraction of all cells                            15 min       0.3 min
th benches: pedestal, tracking, droop, held, plate                     5 min        2.5 min
fft, 5 corners x 33 conversions                                        45 min       not built
timing (8 conversions at ss_hot), carries and end codes at ff_hot      20 min       not built
noise, decision, reset, linearity (40 samples)                         10 min       not built
faults, each rerunning one check on its smallest cell                  5 min        0.6 min
sizing and own tests (not in the original allocation)                  taken from   1.7 min
                                                                       the above
=====================================================================  ===========  ==========

The held and plate benches have 2.5 CPU minutes left between them. The tracking bench takes the
most of the three. Its short form is 32 samples, so a cheaper run would come from its time step.
