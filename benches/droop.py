#!/usr/bin/env python3
"""Usage: python3 benches/droop.py TABLE [VALUES]"""
import sys

import numpy

import records

COLUMNS = ["in_p", "in_n", "drift_x", "drift_y", "leak_x", "leak_y", "hold"]


def figures(table, lsb, full_scale):
    """Largest drift of either plate in LSB, with the drift and mid-rail leakage of that plate."""
    ends = sorted(numpy.round(table["in_p"] - table["in_n"], 4))
    if len(ends) != 2 or abs(ends[0] + full_scale) > 1e-3 or abs(ends[1] - full_scale) > 1e-3:
        raise ValueError(f"runs at {ends} V, where the bench needs one at each end of +-{full_scale} V")
    hold = table["hold"]
    if not numpy.all(hold > 0) or numpy.ptp(hold) > 0:
        raise ValueError("the hold time is not one positive value")

    drift = numpy.concatenate([table["drift_x"], table["drift_y"]])
    leak = numpy.concatenate([table["leak_x"], table["leak_y"]])
    worst = int(numpy.argmax(numpy.abs(drift)))
    return {
        "droop_lsb": abs(drift[worst]) / lsb,
        "drift_mv": drift[worst] * 1e3,
        "leak_na": leak[worst] * 1e9,
        "hold_ns": hold[0] * 1e9,
    }


def main(argv):
    return records.post(argv, "droop.py", COLUMNS, figures, ["droop_lsb", "drift_mv", "leak_na", "hold_ns"])


if __name__ == "__main__":
    sys.exit(main(sys.argv))
