#!/usr/bin/env python3
"""Usage: python3 benches/plate.py TABLE [VALUES]

Writes plate_curve.txt beside TABLE: plate voltage (V), capacitance of the whole plate and of th
alone (F), and the hold-state charge of the whole plate from 0 V (C).
"""
import os
import sys

import numpy

import records

COLUMNS = ["level", "c_plate", "c_load", "mid"]
CURVE = "plate_curve.txt"
CODES = 256


def sweep(table):
    """Plate voltages, whole-plate and stand-in capacitance and the common mode, checked."""
    level, plate, load, mid = (table[name] for name in COLUMNS)
    if len(level) < 3:
        raise ValueError(f"{len(level)} sweep points, where the curve needs at least 3")
    if numpy.ptp(mid) > 1e-9:
        raise ValueError("the common mode is not one value")
    common = mid[0]

    # evenly spaced from 0 V to the rail, so a lost row shows
    spacing = numpy.diff(level)
    step = (2 * common) / (len(level) - 1)
    if abs(level[0]) > 1e-9 or abs(level[-1] - 2 * common) > 1e-6 or numpy.any(numpy.abs(spacing - step) > 1e-6 * step):
        raise ValueError(f"the sweep is not {len(level)} even steps from 0 V to {2 * common:.4g} V; a point is missing or out of place")
    if not numpy.all(plate > 0):
        raise ValueError("the plate capacitance is not positive at every point")
    return level, plate, load, common


def charge(level, capacitance):
    """Charge from the first point, the exact integral of the capacitance taken linear between points."""
    pieces = numpy.diff(level) * (capacitance[1:] + capacitance[:-1]) / 2
    return numpy.concatenate([[0.0], numpy.cumsum(pieces)])


def charge_at(level, capacitance, total, voltage):
    index = numpy.clip(numpy.searchsorted(level, voltage, side="right") - 1, 0, len(level) - 2)
    offset = voltage - level[index]
    slope = (capacitance[index + 1] - capacitance[index]) / (level[index + 1] - level[index])
    return total[index] + capacitance[index] * offset + slope * offset ** 2 / 2


def transitions(level, capacitance, common, full_scale):
    """Differential inputs of the 255 transitions of an ideal DAC on two plates that follow the curve.

    X is sampled at common + vd/2 and Y at common - vd/2. A transition lies where the DAC charge,
    moved equal and opposite onto the plates, brings them together.
    """
    total = charge(level, capacitance)

    def moved(difference):
        high = charge_at(level, capacitance, total, common + difference / 2)
        low = charge_at(level, capacitance, total, common - difference / 2)
        return (high - low) / 2

    least, greatest = moved(-full_scale), moved(full_scale)
    targets = least + numpy.arange(1, CODES) * (greatest - least) / CODES

    # bisection, the moved charge rising with vd while the capacitance is positive
    below = numpy.full(targets.shape, -full_scale)
    above = numpy.full(targets.shape, full_scale)
    for _ in range(80):
        middle = (below + above) / 2
        short = moved(middle) < targets
        below = numpy.where(short, middle, below)
        above = numpy.where(short, above, middle)
    return (below + above) / 2


def endpoint_inl(edges):
    """Largest INL against the line through the first and last transition, in that line's LSB."""
    width = (edges[-1] - edges[0]) / (len(edges) - 1)
    line = edges[0] + width * numpy.arange(len(edges))
    return numpy.abs(edges - line).max() / width


def figures(table, lsb, full_scale):
    level, plate, load, common = sweep(table)
    low, high = common - full_scale / 2, common + full_scale / 2
    if low < level[0] - 1e-9 or high > level[-1] + 1e-9:
        raise ValueError(f"the input range {low:.4g} V to {high:.4g} V lies outside the sweep")

    # capacitance over the range, both ends included
    inside = (level > low) & (level < high)
    span = numpy.concatenate([[low], level[inside], [high]])
    seen = numpy.interp(span, level, plate)
    at_mid = numpy.interp(common, level, plate)

    return {
        "inl_lsb": endpoint_inl(transitions(level, plate, common, full_scale)),
        "swing_pct": (seen.max() - seen.min()) / at_mid * 100,
        "c_mid_pf": at_mid * 1e12,
        "th_mid_ff": (at_mid - numpy.interp(common, level, load)) * 1e15,
        "curve": (level, plate, plate - load, charge(level, plate)),
    }


def write_curve(path, curve):
    with open(path, "w") as handle:
        handle.write("voltage c_plate c_th charge\n")
        for row in zip(*curve):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def main(argv):
    def measure(table, lsb, full_scale):
        result = figures(table, lsb, full_scale)
        write_curve(os.path.join(os.path.dirname(os.path.abspath(argv[1])), CURVE), result["curve"])
        return result

    return records.post(argv, "plate.py", COLUMNS, measure, ["inl_lsb", "swing_pct", "c_mid_pf", "th_mid_ff"])


if __name__ == "__main__":
    sys.exit(main(sys.argv))
