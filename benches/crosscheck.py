#!/usr/bin/env python3
"""Usage: python3 benches/crosscheck.py [RUNS [VALUES]], after signoff run signoff/sar8.toml"""
import os
import re
import subprocess
import sys

import numpy

import droop
import fft
import held
import pedestal
import plate
import records

FACTOR = 2.0


def agree(measured, expected, label):
    """Within FACTOR in size and of the same sign."""
    if expected == 0 or measured == 0:
        return False, f"{label}: {measured:.4g} against {expected:.4g}, a zero cannot be compared"
    ratio = measured / expected
    good = 1 / FACTOR <= ratio <= FACTOR
    return good, f"{label}: {measured:.4g} against {expected:.4g} by hand, ratio {ratio:.3f}"


def scale(values):
    where = "the sizing values"
    return records.number(values, "lsb_mv", where) * 1e-3, records.number(values, "vfs", where)


def pedestal_slope(runs, values):
    table = records.read_table(os.path.join(runs, "pedestal", "tt", "pedestal.txt"), pedestal.COLUMNS)
    # the figures check the levels: both ends and mid-scale
    pedestal.figures(table, *scale(values))
    low, high = numpy.argmin(table["in_p"]), numpy.argmax(table["in_p"])
    rise = (table["bare_x"][high] - table["bare_x"][low]) / (table["in_p"][high] - table["in_p"][low])
    expected = records.number(values, "pedestal_hand_slope_mv_v", "the sizing values")
    return agree(rise * 1e3, expected, "th_nodummy step per volt of vinp between the ends of the range, tt (mV/V)")


def droop_drift(runs, values):
    table = records.read_table(os.path.join(runs, "droop", "ff_hot", "droop.txt"), droop.COLUMNS)
    figures = droop.figures(table, *scale(values))
    where = "the sizing values"
    plate = sum(records.number(values, key, where) for key in ("c_side_low_pf", "c_par_pf", "c_range_pf"))

    # nA x ns / pF is mV
    expected = figures["leak_na"] * figures["hold_ns"] / plate / 1e3
    return agree(figures["drift_mv"], expected, "droop drift at ff_hot from the leakage at mid-rail (mV)")


PLATE_DECK = os.path.join(records.ROOT, "benches", "plate_op.sp")
PLATE_CELL = os.path.join(records.ROOT, "cells", "th.spice")
PLATE_RUN = os.path.join(records.ROOT, "build", "crosscheck", "plate_op")
PLATE_PROBES = ["cdd", "cds", "csd", "css", "cgdo", "cgso", "capbd", "capbs", "vds", "vth"]
EPSILON_0 = 8.8542e-12


def plate_devices(path):
    """Transistors of th with a drain or source on topx: name, model and the terminals on the plate."""
    with open(path) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    devices = []
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == "th"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower().startswith("x") and len(words) > 5 and re.fullmatch(r"sky130_fd_pr__[np]fet_\w+", words[5]):
            terminals = [terminal for terminal, node in (("d", words[1]), ("s", words[3])) if node == "topx"]
            if terminals:
                devices.append((words[0].lower(), words[5].lower(), terminals))
    if not devices:
        raise ValueError(f"{path} has no transistor on topx in subcircuit th")
    return devices


def plate_dummy(devices):
    dummies = [device for device in devices if "pfet" in device[1] and device[2] == ["d", "s"]]
    if len(dummies) != 1:
        raise ValueError(f"{len(dummies)} PMOS with drain and source on topx, where th has one dummy a side")
    return dummies[0]


def plate_operating_point(devices, folder=PLATE_RUN):
    """ngspice output of benches/plate_op.sp on the schematic at tt, one thread."""
    if not os.environ.get("PDK_ROOT"):
        raise ValueError("PDK_ROOT is not set, so the kit's models cannot be found")
    kit = os.path.join(os.environ["PDK_ROOT"], "sky130A")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "kit.spice"), "w") as handle:
        handle.write(f".lib {kit}/libs.tech/combined/sky130.lib.spice tt\n")
        handle.write(f".include {kit}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\n")
        handle.write(f".include {PLATE_CELL}\n")

    dummy = plate_dummy(devices)
    lines = [".control", "op"]
    for name, model, _ in devices:
        lines += [f"print @m.xdut.{name}.m{model}[{probe}]" for probe in PLATE_PROBES]
    lines += [f"showmod m.xdut.{dummy[0]}.m{dummy[1]} : toxe epsrox", ".endc"]
    with open(os.path.join(folder, "probes.spice"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")
    with open(PLATE_DECK) as source, open(os.path.join(folder, "plate_op.sp"), "w") as handle:
        handle.write(source.read())

    run = subprocess.run(["ngspice", "-b", "plate_op.sp"], cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    with open(os.path.join(folder, "plate_op.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ValueError(f"ngspice failed on the plate op deck (exit {run.returncode}), see {folder}/plate_op.log")
    return run.stdout


def plate_probes(output, devices):
    """Top-plate capacitance of each device in F, and the dummy PMOS's threshold and Cox."""
    found = {}
    for name, probe, value in re.findall(r"^@m\.xdut\.(\w+)\.\w+\[(\w+)\]\s*=\s*(\S+)\s*$", output, re.M):
        found[name, probe] = float(value)
    missing = [f"{name}[{probe}]" for name, _, _ in devices for probe in PLATE_PROBES if (name, probe) not in found]
    if missing:
        raise ValueError(f"the plate op run printed no {', '.join(missing[:4])}")

    capacitance = {}
    for name, _, terminals in devices:
        value = {probe: found[name, probe] for probe in PLATE_PROBES}
        if terminals == ["d", "s"]:
            capacitance[name] = sum(value[probe] for probe in ("cdd", "cds", "csd", "css", "cgdo", "cgso", "capbd", "capbs"))
        else:
            # intrinsic terms follow BSIM4's own drain, the external drain only when vds >= 0
            drain = terminals == ["d"]
            own = value["cdd"] if drain == (value["vds"] >= 0) else value["css"]
            capacitance[name] = own + value["cgdo" if drain else "cgso"] + value["capbd" if drain else "capbs"]

    oxide = re.search(r"^\s*toxe\s+(\S+)\s*$", output, re.M)
    relative = re.search(r"^\s*epsrox\s+(\S+)\s*$", output, re.M)
    if not oxide or not relative:
        raise ValueError("the plate op run printed no toxe or epsrox for the dummy PMOS")
    dummy = plate_dummy(devices)[0]
    return capacitance, found[dummy, "vth"], float(relative[1]) * EPSILON_0 / float(oxide[1])


def plate_checks(runs, values):
    """The plate curve at the common mode (tt) against the op capacitances, and its step across the
    dummy PMOS threshold against W L Cox."""
    table = records.read_table(os.path.join(runs, "plate", "tt", "plate.txt"), plate.COLUMNS)
    level, whole, load, common = plate.sweep(table)
    own = whole - load
    where = "the sizing values"

    devices = plate_devices(PLATE_CELL)
    capacitance, threshold, cox = plate_probes(plate_operating_point(devices), devices)
    total = sum(capacitance.values())
    array = records.number(values, "c_side_nom_pf", where) * (1 + records.number(values, "c_wiring_share", where))
    array = array * 1e-12 + records.number(values, "c_comparator_ff", where) * 1e-15

    area = records.number(values, "th_dummy_p_w", where) * records.number(values, "th_dummy_p_l", where) * 1e-12
    if not 0 < threshold < common:
        raise ValueError(f"the dummy PMOS threshold of {threshold:.3f} V does not lie between 0 V and {common:.3g} V")
    step = numpy.interp(common, level, own) - own[0]
    names = " ".join(name for name in capacitance)
    return [
        agree(numpy.interp(common, level, whole) * 1e15, (total + array) * 1e15,
              f"plate at {common:.3g} V, tt, against op capacitances of {names} plus the load (fF)"),
        agree(numpy.interp(common, level, own) * 1e15, total * 1e15, f"th's part of the plate at {common:.3g} V, tt, against the same op capacitances (fF)"),
        agree(step * 1e15, area * cox * 1e15, f"plate step from 0 V to {common:.3g} V across the dummy PMOS threshold ({threshold:.3f} V), tt, against W L Cox (fF)"),
    ]


HELD_DB = 1.0
HELD_CORNERS = ["tt", "ff_hot"]


def held_edge(runs, corner):
    """SNDR of the held bench's hold-edge record against the tracking bench, which samples at the same instants."""
    path = os.path.join(runs, "held", corner, "held.txt")
    table = records.read_table(path, held.COLUMNS)
    try:
        held.check(table)
        measured = fft.spectrum(table["edge"], held.SIGNAL_BIN).sndr_db
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None

    path = os.path.join(runs, "tracking", corner, "tracking.txt")
    try:
        record = fft.read_record(path)
        if len(record) != held.SAMPLES:
            raise ValueError(f"{len(record)} samples where the held record has {held.SAMPLES}")
        expected = fft.spectrum(record, held.SIGNAL_BIN).sndr_db
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None

    difference = measured - expected
    label = f"held record at the hold edge, {corner}: {measured:.2f} dB against {expected:.2f} dB of the tracking bench"
    return abs(difference) <= HELD_DB, f"{label}, {difference:+.2f} dB"


def main(argv):
    if len(argv) > 3:
        print(__doc__, file=sys.stderr)
        return 2
    runs = argv[1] if len(argv) > 1 else os.path.join(records.ROOT, "build", "signoff", "sar8", "spec")
    try:
        values = records.sizing(argv[2]) if len(argv) > 2 else records.sizing()
        results = [pedestal_slope(runs, values), droop_drift(runs, values)]
        results += plate_checks(runs, values)
        results += [held_edge(runs, corner) for corner in HELD_CORNERS]
    except (OSError, ValueError) as error:
        print(f"crosscheck: {error}", file=sys.stderr)
        return 1
    failed = 0
    for good, text in results:
        print(("agrees  " if good else "differs ") + text)
        failed += not good
    print(f"{len(results) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
