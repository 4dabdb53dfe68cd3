#!/usr/bin/env python3
"""Held-sample SNDR of th with S1 opening after S2 (as built) and with both opening together.

Usage: python3 benches/clock_order.py CORNER [as_built|together]
Needs the corner headers that `tclsh sizing/size.tcl` leaves in build/sizing/.
"""
import os
import re
import subprocess
import sys

import records
from fft import spectrum

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TEMPS = {"tt": 27, "ss_cold": -40, "ss_hot": 125, "ff_cold": -40, "ff_hot": 125}
PASSIVE = {"tt": "nom", "ss_cold": "high", "ss_hot": "high", "ff_cold": "low", "ff_hot": "low"}
SAMPLES = 32
BIN = 15
PERIOD = 500e-9
TRACK = 125e-9
HELD = 5e-9


def netlist(variant):
    text = open(os.path.join(ROOT, "cells", "th.spice")).read()
    if variant == "together":
        # S1 gates moved onto the S2 clock lines
        lines = []
        for line in text.splitlines():
            words = line.split()
            if words and words[0].startswith("xs1n"):
                words[2] = "trkd"
            if words and words[0].startswith("xs1p"):
                words[2] = "trkb"
            lines.append(" ".join(words))
        text = "\n".join(lines) + "\n"
    return text


def deck(corner, variant):
    header = os.path.join(ROOT, "build", "sizing", f"corner_{corner}.spice")
    if not os.path.exists(header):
        raise FileNotFoundError(f"{header} is missing; run tclsh sizing/size.tcl first")
    values = records.sizing(os.path.join(ROOT, "sizing", "values.tcl"))
    load = float(values[f"c_side_{PASSIVE[corner]}_pf"]) + float(values["c_par_pf"]) + float(values["c_range_pf"])
    cells = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    amplitude = float(values["vfs"]) / 2 * 10 ** (-1 / 20)
    frequency = BIN / SAMPLES / PERIOD
    measures = []
    for index in range(SAMPLES):
        edge = PERIOD + TRACK + index * PERIOD
        measures.append(f"meas tran held{index:02d} find diff at={edge + HELD:.4e}")
    stop = (SAMPLES + 1) * PERIOD + TRACK + 10e-9
    return f"""* th clock order, ideal capacitor standing for the array and its parasitics
.include "{header}"
.include "{cells}"
{netlist(variant)}
.temp {TEMPS[corner]}
vdd vdd 0 1.8
vss vss 0 0
vinp vinp 0 sin(0.9 {amplitude} {frequency} 0 0 0)
vinn vinn 0 sin(0.9 {-amplitude} {frequency} 0 0 0)
vtrk trk 0 pulse(1.8 0 {TRACK} 0.2n 0.2n {PERIOD - TRACK - 0.2e-9} {PERIOD})
xdut vinp vinn trk topx topy vdd vss th
cx topx 0 {load}p
cy topy 0 {load}p
.option reltol=1e-4
.ic v(topx)=0.9 v(topy)=0.9
.control
set num_threads=1
tran 0.1n {stop:.4e} 0 0.5n
let diff = v(topx) - v(topy)
{chr(10).join(measures)}
.endc
.end
"""


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in TEMPS or (len(argv) == 3 and argv[2] not in ("as_built", "together")):
        print(__doc__, file=sys.stderr)
        return 2
    corner, variant = argv[1], argv[2] if len(argv) == 3 else "as_built"
    folder = os.path.join(ROOT, "build", "clock_order")
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"{corner}_{variant}.sp")
    with open(path, "w") as handle:
        handle.write(deck(corner, variant))
    run = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=folder)
    held = dict((name, float(value)) for name, value in re.findall(r"^(held\d\d)\s*=\s*(\S+)", run.stdout, re.M))
    if run.returncode != 0 or len(held) != SAMPLES:
        print(run.stdout[-2000:] + run.stderr[-2000:], file=sys.stderr)
        print(f"clock_order: {corner} {variant}: {len(held)} of {SAMPLES} samples", file=sys.stderr)
        return 1
    record = [held[f"held{index:02d}"] for index in range(SAMPLES)]
    print(f"held_sndr_db = {spectrum(record, BIN).sndr_db:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
