#!/usr/bin/env python3
"""Usage: python3 benches/crosscheck.py [RUNS [VALUES]], after signoff run signoff/sar8.toml"""
import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FACTOR = 2.0


def read_sizing(path):
    values = {}
    with open(path) as handle:
        for line in handle:
            found = re.match(r"\s*set sizing\((\w+)\)\s+(\S+)\s*$", line)
            if found:
                values[found[1]] = found[2]
    return values


def number(values, key, where):
    if key not in values:
        raise ValueError(f"{where} has no {key}")
    try:
        value = float(values[key])
    except ValueError:
        raise ValueError(f"{where}: {key} = {values[key]!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{where}: {key} = {values[key]!r} is not a finite number")
    return value


def read_log(path):
    """The last word after 'name =' on each such line, by name; numbers are read later."""
    values = {}
    with open(path) as handle:
        for line in handle:
            found = re.match(r"\s*([a-z_]\w*)\s+=\s+(\S+)\s*$", line)
            if found:
                values[found[1]] = found[2]
    return values


def agree(measured, expected, label):
    """Within FACTOR in size and of the same sign."""
    if expected == 0 or measured == 0:
        return False, f"{label}: {measured:.4g} against {expected:.4g}, a zero cannot be compared"
    ratio = measured / expected
    good = 1 / FACTOR <= ratio <= FACTOR
    return good, f"{label}: {measured:.4g} against {expected:.4g} by hand, ratio {ratio:.3f}"


def pedestal(runs, sizing):
    log = os.path.join(runs, "pedestal", "tt", "run.log")
    measured = number(read_log(log), "nodummy_mid_mv", log)
    expected = number(sizing, "pedestal_hand_mv", "the sizing values")
    return agree(measured, expected, "th_nodummy step at mid-scale, tt (mV)")


def droop(runs, sizing):
    log = os.path.join(runs, "droop", "ff_hot", "run.log")
    figures = read_log(log)
    drift = number(figures, "drift_mv", log)
    leak = number(figures, "leak_na", log)
    hold = number(figures, "hold_ns", log)
    plate = number(sizing, "c_side_low_pf", "the sizing values") + number(sizing, "c_par_pf", "the sizing values")

    # nA x ns / pF is mV
    expected = leak * hold / plate / 1e3
    return agree(drift, expected, "droop drift at ff_hot from the leakage at mid-rail (mV)")


def main(argv):
    if len(argv) > 3:
        print(__doc__, file=sys.stderr)
        return 2
    runs = argv[1] if len(argv) > 1 else os.path.join(ROOT, "build", "signoff", "sar8", "spec")
    values = argv[2] if len(argv) > 2 else os.path.join(ROOT, "sizing", "values.tcl")
    failed = 0
    try:
        sizing = read_sizing(values)
        results = [pedestal(runs, sizing), droop(runs, sizing)]
    except (OSError, ValueError) as error:
        print(f"crosscheck: {error}", file=sys.stderr)
        return 1
    for good, text in results:
        print(("agrees  " if good else "differs ") + text)
        failed += not good
    print(f"{len(results) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
