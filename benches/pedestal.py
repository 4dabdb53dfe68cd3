#!/usr/bin/env python3
"""Usage: python3 benches/pedestal.py TABLE [VALUES]"""
import sys

import numpy

import records

COLUMNS = ["in_p", "in_n", "th_x", "th_y", "bare_x", "bare_y"]


def figures(table, lsb, full_scale):
    """Largest step of either plate or of their difference, in LSB, and the X steps at mid-scale in mV."""
    swing = table["in_p"] - table["in_n"]
    if len(swing) < 3:
        raise ValueError(f"{len(swing)} input levels, where the range needs both ends and mid-scale")
    # both ends of the range within 1 mV
    if abs(swing.max() - full_scale) > 1e-3 or abs(swing.min() + full_scale) > 1e-3:
        raise ValueError(f"the levels span {swing.min():.4f} V to {swing.max():.4f} V, not both ends of +-{full_scale} V")
    middle = numpy.flatnonzero(numpy.abs(swing) < 1e-6)
    if len(middle) != 1:
        raise ValueError("no single level at mid-scale")

    result = {}
    for prefix, name in (("th", "pedestal"), ("bare", "nodummy")):
        x, y = table[f"{prefix}_x"], table[f"{prefix}_y"]
        steps = numpy.concatenate([x, y, x - y])
        result[f"{name}_lsb"] = numpy.abs(steps).max() / lsb
        result[f"{name}_mid_mv"] = x[middle[0]] * 1e3
    return result


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        values = records.sizing(argv[2]) if len(argv) == 3 else records.sizing()
        lsb = records.number(values, "lsb_mv", "the sizing values") * 1e-3
        full_scale = records.number(values, "vfs", "the sizing values")
        result = figures(records.read_table(argv[1], COLUMNS), lsb, full_scale)
    except (OSError, ValueError) as error:
        print(f"pedestal.py: {error}", file=sys.stderr)
        return 1
    print(f"pedestal_lsb = {result['pedestal_lsb']:.4f}")
    print(f"nodummy_lsb = {result['nodummy_lsb']:.4f}")
    print(f"mid_mv = {result['pedestal_mid_mv']:.4f}")
    print(f"nodummy_mid_mv = {result['nodummy_mid_mv']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
