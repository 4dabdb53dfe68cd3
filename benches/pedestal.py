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
    for prefix, name, mid in (("th", "pedestal_lsb", "mid_mv"), ("bare", "nodummy_lsb", "nodummy_mid_mv")):
        x, y = table[f"{prefix}_x"], table[f"{prefix}_y"]
        steps = numpy.concatenate([x, y, x - y])
        result[name] = numpy.abs(steps).max() / lsb
        result[mid] = x[middle[0]] * 1e3
    return result


def main(argv):
    return records.post(argv, "pedestal.py", COLUMNS, figures, ["pedestal_lsb", "nodummy_lsb", "mid_mv", "nodummy_mid_mv"])


if __name__ == "__main__":
    sys.exit(main(sys.argv))
