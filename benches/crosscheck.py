#!/usr/bin/env python3
"""Usage: python3 benches/crosscheck.py [RUNS [VALUES]], after signoff run signoff/sar8.toml"""
import os
import sys

import droop
import pedestal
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


def pedestal_step(runs, values):
    table = records.read_table(os.path.join(runs, "pedestal", "tt", "pedestal.txt"), pedestal.COLUMNS)
    measured = pedestal.figures(table, *scale(values))["nodummy_mid_mv"]
    expected = records.number(values, "pedestal_hand_mv", "the sizing values")
    return agree(measured, expected, "th_nodummy step at mid-scale, tt (mV)")


def droop_drift(runs, values):
    table = records.read_table(os.path.join(runs, "droop", "ff_hot", "droop.txt"), droop.COLUMNS)
    figures = droop.figures(table, *scale(values))
    plate = records.number(values, "c_side_low_pf", "the sizing values") + records.number(values, "c_par_pf", "the sizing values")

    # nA x ns / pF is mV
    expected = figures["leak_na"] * figures["hold_ns"] / plate / 1e3
    return agree(figures["drift_mv"], expected, "droop drift at ff_hot from the leakage at mid-rail (mV)")


def main(argv):
    if len(argv) > 3:
        print(__doc__, file=sys.stderr)
        return 2
    runs = argv[1] if len(argv) > 1 else os.path.join(records.ROOT, "build", "signoff", "sar8", "spec")
    try:
        values = records.sizing(argv[2]) if len(argv) > 2 else records.sizing()
        results = [pedestal_step(runs, values), droop_drift(runs, values)]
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
