CI budget
=========

CI must end within 60 minutes on a 2-core machine, so the whole run is held to 100 CPU minutes.
Every landing that adds a bench or a fault measures its steps under ``taskset -c 0,1`` on a clean
clone and updates this table.

Measured run
------------

The run below is the state after the track-and-hold landing, measured step by step in a clean
clone with ``taskset -c 0,1`` and an empty HOME (``/usr/bin/time`` on each command of
tests/run.sh). The sizing is only run by ``make adc`` when its sources are newer than
sizing/values.tcl, and it is listed separately because a fresh clone may or may not trigger it.

=====================================================  ==========  ===========
Step                                                   Wall (s)    CPU (s)
=====================================================  ==========  ===========
tests/sizing.test (one R_on sweep at ss_cold)          0.3         0.3
pytest (tests/test_clock_order.py)                     0.4         0.5
tests/primitives.test in Magic                         0.9         0.9
make adc (Magic, four cells)                           0.7         0.7
tests/cellsizes.test                                   0.0         0.0
signoff run signoff/sinter.toml -j 2                   4.1         5.5
signoff run signoff/sar8.toml -j 2                     3.9         6.6
tclsh sizing/size.tcl, when it runs                    37.6        67.7
=====================================================  ==========  ===========

The whole ``bash .ci/run`` took 13.6 s of wall time without the sizing, after the packages were
already installed. With the sizing it stays under 1.5 CPU minutes.

Allocation
----------

=====================================================================  ===========  ==========
Item                                                                   Allocated    Used now
=====================================================================  ===========  ==========
build, DRC, LVS and extraction of all cells                            20 min       0.3 min
fft, 5 corners x 33 conversions                                        45 min       not built
timing (8 conversions at ss_hot) and carries (about 20 at tt)          15 min       not built
pedestal, noise, decision, reset, linearity (40 samples)               10 min       not built
five faults, each rerunning one check on its smallest cell             10 min       not built
sizing and own tests (not in the original allocation)                  taken from   1.2 min
                                                                       the above
=====================================================================  ===========  ==========
