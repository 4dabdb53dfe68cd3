# sinter-tiles

sinter-tiles is a Magic Tcl library of analog layout primitives for the SKY130 1.8 V devices, and
sar8, an 8-bit 2 MS/s SAR ADC tiled only from those primitives and sky130_fd_sc_hd cells. The ADC
digitises the baseband of a wake-up receiver.

sar8 is fully differential. Each input is sampled on the top plates of a binary-weighted MIM array
through a CMOS track-and-hold, and the bottom plates are switched between vdd and vss, so the supply
is also the reference. A dynamic comparator and synchronous SAR logic of standard cells decide one bit
per cycle of a 24 MHz clock, 12 cycles a conversion.

The primitives are Magic Tcl calls that each draw one cell with the kit's own device generators and
return its name. `source sinter.tcl` inside Magic, started with the sky130A magicrc, loads them.

| Call | Draws | State |
|---|---|---|
| `sinter::tgate -dummy half -w 1` | a transmission gate with its half-size dummy, or none (`-dummy none`) | built; clean at its parameter corners, misses the tgate_dummy row (see the Layout library reference) |
| `sinter::ring -type p -around $cell` | a closed tap ring around a cell | built |
| `sinter::block th`, `sinter::block th_nodummy` | the track-and-hold, with and without dummies | built; th meets its pedestal, tracking, droop, held and plate rows after extraction at every corner, with the inputs driven from ideal sources |
| `sinter::pair -dev nfet_01v8 -w 2 -l 0.5 -fingers 4 -pattern ABBA -dummies 1 -ring p` | a matched pair in one row, halves in the pattern, dummies at both ends, closed tap ring | built; clean at its parameter corners |
| `sinter::mirror -dev pfet_01v8 -ratio 1:4 -l 1 -ring n` | a current mirror, units of in spread through those of out, dummies, closed tap ring | built; clean at its parameter corners |
| `sinter::block comparator` | the comparator: dynamic preamplifier, regenerative latch and SR latch, from seven pairs and kit cells | built; meets its noise and decision rows after extraction at every corner; the tail_halved fault is a listed miss |
| `sinter::caparray -dev cap_mim_m3_1 -bits 8 -pattern centroid -dummies 1 -shield m2` | a binary-weighted MIM array in common centroid, dummy ring, met2 shield, closed tap ring | built; clean at its parameter corners, meets the caparray_weights row (worst 0.0136 unit at ff_cold) |
| `sinter::block cdac` | the two mirrored arrays with their range capacitors in one ring and shield | built; clean in DRC and LVS, every weight within 0.0006 unit by the capacitor-ratio check |
| `sinter::block sar8` | | not built yet |

Device sizes come from the sizing scripts in sizing/, which write sizing/values.tcl and
doc/sizing.rst. The track-and-hold is described in doc/th.rst, with the results of its pedestal,
tracking, droop, held and plate benches and the skew of its gate lines (ngspice decks in benches/,
run by signoff on the extracted cell). The comparator, its layout and its decision and noise
benches are in doc/comparator.rst, and the capacitor array with its capacitor-ratio check and
faults in doc/cdac.rst. The library's calls, their bounds and the tgate, pair and caparray benches
are in doc/library.rst. The project's own layout checks, the ring query and the capacitor-ratio
check, are in checks/ and run in `make test`. The review findings and what covers them are in
doc/design_review.rst, and the CI time in doc/ci_budget.rst. Open items are listed in signoff/pending.

## Set-up and use

On a fresh machine with the tools below, two commands do all the work:

```
make adc     # every cell into build/ (GDS and .mag), from the committed sizing/values.tcl
make test    # own tests, make adc, the own layout checks, make check, then prints signoff/pending
```

`make sizing` runs the sizing into build/sizing/out/ without touching the committed files, and
signoff holds sizing/values.tcl and doc/sizing.rst to that output. `make benches` writes the bench
parameters from sizing/values.tcl into build/bench/, and `make check` runs it first and then
`signoff run` on signoff/sinter.toml and signoff/sar8.toml. `make views` and
`make mc` are not built yet and stop with an error.

## Tools

| Tool | Used for |
|---|---|
| Magic, with the sky130A PDK under PDK_ROOT | layout, in batch |
| ngspice 45 | sizing sweeps and benches |
| netgen, KLayout | LVS and DRC, run by signoff |
| tclsh 8.6 with tcllib | sizing and tcltest |
| signoff | the project's sign-off (DRC, LVS, extraction, benches, limits) |

Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is on signoff/pending.
