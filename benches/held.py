#!/usr/bin/env python3
"""Usage: python3 benches/held.py TABLE [VALUES]"""
import sys

import numpy

import fft
import records

SAMPLES = 32
SIGNAL_BIN = 15
COLUMNS = ["sample", "held", "edge", "drift_x", "drift_y", "full_x", "full_y"]


def check(table):
    """Refuses a record that lacks a sample or holds them out of order."""
    index = table["sample"]
    if len(index) != SAMPLES:
        raise ValueError(f"{len(index)} samples where the record has {SAMPLES}")
    if not numpy.array_equal(index, numpy.arange(SAMPLES)):
        raise ValueError(f"the samples are not numbered 0 to {SAMPLES - 1} in order")


def largest(x, y):
    """The drift of largest magnitude on either plate, with its sign."""
    drift = numpy.concatenate([x, y])
    return drift[int(numpy.argmax(numpy.abs(drift)))]


def figures(table, lsb, full_scale):
    """SNDR of the samples at the first DAC move, and the largest drift of a plate before it."""
    check(table)
    drift = largest(table["drift_x"], table["drift_y"])
    full = largest(table["full_x"], table["full_y"])
    return {
        "sndr_db": fft.spectrum(table["held"], SIGNAL_BIN).sndr_db,
        "drift_mv": drift * 1e3,
        "drift_lsb": abs(drift) / lsb,
        "drift_fs_mv": full * 1e3,
        "drift_fs_lsb": abs(full) / lsb,
    }


def main(argv):
    return records.post(argv, "held.py", COLUMNS, figures, ["sndr_db", "drift_mv", "drift_lsb", "drift_fs_mv", "drift_fs_lsb"])


if __name__ == "__main__":
    sys.exit(main(sys.argv))
