#!/usr/bin/env python3
"""Usage: python3 benches/crosscheck.py [RUNS [VALUES]], after signoff run on signoff/sinter.toml and signoff/sar8.toml"""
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


PAIR_NETLIST = os.path.join(records.ROOT, "build", "signoff", "sinter", "netlists", "ex_pair.spice")
PAIR_DECK = os.path.join(records.ROOT, "benches", "pair.sp")
PAIR_RUN = os.path.join(records.ROOT, "build", "crosscheck", "pair")
PAIR_PORTS = ["da", "db", "ga", "gb", "sa", "sb", "vss"]
PAIR_NODE = "ga"
PAIR_PROBES = ["cgg", "cgdo", "cgso", "cgbo"]
PAIR_WIRING_SHARE = 0.01
PAIR_DEVICE_SHARE = 0.05
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def spice_number(word, where):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?", word.lower())
    if not found:
        raise ValueError(f"{where}: {word!r} is not a number")
    return float(found[1]) * SUFFIXES.get(found[2], 1.0)


def pair_netlist(path):
    """The lines of subcircuit ex_pair, its capacitors (a, b, farads) and transistors (name, model, d g s b)."""
    with open(path) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    lines, capacitors, devices = [], [], []
    inside = found = False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        first = words[0].lower()
        if first == ".subckt" and len(words) > 1 and words[1] == "ex_pair":
            if words[2:] != PAIR_PORTS:
                raise ValueError(f"{path}: ex_pair has the ports {' '.join(words[2:])}, where the pair bench needs {' '.join(PAIR_PORTS)}")
            inside = found = True
            continue
        if not inside:
            continue
        if first == ".ends":
            inside = False
        elif first[0] == "c" and len(words) >= 4:
            capacitors.append((words[1], words[2], spice_number(words[3], f"{path}: {words[0]}")))
            lines.append(line)
        elif first[0] == "x" and len(words) > 5 and re.fullmatch(r"sky130_fd_pr__[np]fet_\w+", words[5]):
            devices.append((first, words[5].lower(), words[1:5]))
        elif first[0] == "r" and len(words) >= 4:
            spice_number(words[3], f"{path}: {words[0]}")
            lines.append(line)
        else:
            raise ValueError(f"{path}: ex_pair holds {words[0]}, which is neither a transistor, a capacitor nor a resistor")
    if not found or inside:
        raise ValueError(f"{path} has no complete subcircuit ex_pair")
    if not any(device[2][1] == PAIR_NODE for device in devices):
        raise ValueError(f"{path}: no transistor of ex_pair has its gate on {PAIR_NODE}")
    return lines, capacitors, devices


def pair_wiring(capacitors, node=PAIR_NODE):
    """The capacitors on the node added up, each of them to a port that the bench holds at AC ground."""
    total = 0.0
    for a, b, farads in capacitors:
        if node not in (a, b) or a == b:
            continue
        other = b if a == node else a
        if other not in PAIR_PORTS and other != "0":
            raise ValueError(f"a capacitor joins {node} to {other}, which is not a port, so the bench does not hold it")
        total += farads
    if total <= 0:
        raise ValueError(f"the netlist has no capacitance on {node}")
    return total


def pair_models(section="tt"):
    return records.kit_section(section)


def pair_simulate(cell, folder, kit, probes=()):
    """benches/pair.sp on the given cell text at tt and 27 C, one thread; with probes, an op run of them after it."""
    lines = ["* pair cross-check", *(pair_models() if kit else []), ".temp 27", ".param vdd=1.8", *cell]
    with open(PAIR_DECK) as handle:
        lines += [line for line in handle.read().splitlines()[1:] if line.strip().lower() != ".end"]
    if probes:
        lines += [".control", "op", *(f"print {probe}" for probe in probes), ".endc"]
    lines.append(".end")

    os.makedirs(folder, exist_ok=True)
    name = "full" if kit else "wiring"
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n")
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ValueError(f"ngspice failed on the pair bench (exit {run.returncode}), see {folder}/{name}.log")
    return run.stdout


def pair_value(output, name, what):
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", output, re.M)
    if len(found) != 1:
        raise ValueError(f"the {what} run printed {len(found)} values of {name}, where one is needed")
    return records.number({name: found[0]}, name, f"the {what} run")


def within(measured, expected, share, label):
    if expected <= 0 or measured <= 0:
        return False, f"{label}: {measured:.4g} against {expected:.4g}, not both positive"
    ratio = measured / expected
    return abs(ratio - 1) <= share, f"{label}: {measured:.4g} against {expected:.4g}, ratio {ratio:.4f}"


def pair_checks():
    """Capacitance of ex_pair's gate A at tt: the bench on the wiring alone against its capacitors, and the
    transistor part against the op capacitances of the devices gated by it."""
    folder = PAIR_RUN
    lines, capacitors, devices = pair_netlist(PAIR_NETLIST)
    hand = pair_wiring(capacitors)
    gated = [(name, model) for name, model, nodes in devices if nodes[1] == PAIR_NODE]
    probes = [f"@m.xdut.{name}.m{model}[{probe}]" for name, model in gated for probe in PAIR_PROBES]

    cell = [f".subckt ex_pair {' '.join(PAIR_PORTS)}", *lines, ".ends ex_pair"]
    wiring = pair_value(pair_simulate(cell, folder, False), f"c_{PAIR_NODE}_ff", "wiring") * 1e-15
    with open(PAIR_NETLIST) as handle:
        output = pair_simulate(handle.read().splitlines(), folder, True, probes)
    whole = pair_value(output, f"c_{PAIR_NODE}_ff", "full") * 1e-15
    device = sum(pair_value(output, probe, "full") for probe in probes)

    names = " ".join(name for name, _ in gated)
    return [
        within(wiring * 1e15, hand * 1e15, PAIR_WIRING_SHARE,
               f"ex_pair {PAIR_NODE} without its transistors, tt, against the sum of its capacitors (fF)"),
        within((whole - wiring) * 1e15, device * 1e15, PAIR_DEVICE_SHARE,
               f"ex_pair {PAIR_NODE} transistor part, tt, against cgg + cgdo + cgso + cgbo of {names} at the op (fF)"),
    ]


DECISION_NETLIST = os.path.join(records.ROOT, "build", "signoff", "sar8", "netlists", "comparator.spice")
DECISION_NODE = "dn"


def comparator_wiring(path, node=DECISION_NODE):
    """The extracted capacitance on one net of the comparator, from its capacitors."""
    with open(path) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    total = 0.0
    inside = found = False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        first = words[0].lower()
        if first == ".subckt" and len(words) > 1 and words[1] == "comparator":
            inside = found = True
        elif first == ".ends":
            inside = False
        elif inside and first[0] == "c" and len(words) >= 4 and node in words[1:3] and words[1] != words[2]:
            total += spice_number(words[3], f"{path}: {words[0]}")
    if not found:
        raise ValueError(f"{path} has no subcircuit comparator")
    if total <= 0:
        raise ValueError(f"{path}: no capacitor touches {node}, so it is not the extracted comparator")
    return total


def printed(path, name):
    with open(path) as handle:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", handle.read(), re.M)
    if len(found) != 1:
        raise ValueError(f"{path}: {len(found)} lines of {name}, where one is needed")
    return records.number({name: found[0]}, name, path)


def decision_latch(runs, values):
    """The decision bench's strobe-to-latch time at tt against the integration time C V_th / I_tail,
    with the extracted wiring of dn added to the sizing's C_dn, plus the latch's regeneration from the
    preamplifier's output difference, tau ln((VDD/2) / dV), with the sizing's tau scaled by the
    extracted wiring of lp over the sizing's C_lp."""
    measured = printed(os.path.join(runs, "decision", "tt", "run.log"), "latch_rise_ns")
    where = "the sizing values"
    wiring = comparator_wiring(DECISION_NETLIST)
    latch_wiring = comparator_wiring(DECISION_NETLIST, "lp")
    latch = records.number(values, "cmp_c_lp_tt_ff", where) * 1e-15
    capacitance = records.number(values, "cmp_c_dn_tt_ff", where) * 1e-15 + wiring
    vth = records.number(values, "cmp_vth_tt_v", where)
    current = records.number(values, "cmp_tail_tt_ua", where) * 1e-6
    gm = records.number(values, "cmp_gm_tt_us", where) * 1e-6
    tau = records.number(values, "cmp_tau_tt_ps", where) * 1e-12 * (latch + latch_wiring) / latch
    lsb = records.number(values, "lsb_mv", where) * 1e-3
    integrate = 2 * capacitance * vth / current
    difference = gm * lsb / 2 * integrate / capacitance
    expected = integrate + tau * numpy.log(0.9 / difference)
    return agree(measured, expected * 1e9,
                 f"comparator strobe to latch at 0.5 LSB, tt, against C V_th / I_tail with {wiring * 1e15:.2f} fF of wiring on dn, "
                 f"plus regeneration with {latch_wiring * 1e15:.2f} fF on lp (ns)")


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
        results += pair_checks()
        results.append(decision_latch(runs, values))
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
