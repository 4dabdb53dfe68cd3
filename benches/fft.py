#!/usr/bin/env python3
"""Usage: python3 benches/fft.py RECORD --bin J [--samples N]"""
import argparse
import math
import sys
from dataclasses import dataclass

import numpy


@dataclass(frozen=True)
class Spectrum:
    """One-sided powers of a coherent record: the signal bin, all other non-DC bins, the largest of them."""

    signal: float
    noise_distortion: float
    spur: float

    @property
    def sndr_db(self):
        return 10 * math.log10(self.signal / self.noise_distortion)

    @property
    def sfdr_db(self):
        return 10 * math.log10(self.signal / self.spur)

    @property
    def enob(self):
        return (self.sndr_db - 1.76) / 6.02


def spectrum(record, signal_bin):
    record = numpy.asarray(record, dtype=float)
    if record.ndim != 1 or len(record) == 0:
        raise ValueError("record is empty or not a single series")
    if not numpy.all(numpy.isfinite(record)):
        raise ValueError("record holds a value that is not a finite number")
    samples = len(record)
    if not 0 < signal_bin < samples / 2 or math.gcd(signal_bin, samples) != 1:
        raise ValueError(f"bin {signal_bin} is not coherent in {samples} samples")

    # one-sided powers, the Nyquist bin of an even record once
    power = numpy.abs(numpy.fft.rfft(record)) ** 2 / samples**2
    power[1 : (samples + 1) // 2] *= 2

    signal = power[signal_bin]
    others = power.copy()
    others[[0, signal_bin]] = 0
    largest = int(numpy.argmax(others))
    if signal <= 0:
        raise ValueError("record has no signal")
    if others[largest] >= signal:
        raise ValueError(f"bin {largest}, not the signal bin {signal_bin}, is the largest")

    # past 120 dB the rest is rounding, not a measurement
    noise_distortion = others.sum()
    if noise_distortion * 1e12 <= signal:
        raise ValueError("record has no noise or distortion to measure")
    return Spectrum(signal, noise_distortion, others[largest])


def read_record(path):
    """Last column of a wrdata file (scale and value a line), or a file of one value a line."""
    with open(path) as handle:
        lines = handle.read().rstrip().splitlines()
    if not lines:
        raise ValueError("empty record")

    columns = len(lines[0].split())
    if columns not in (1, 2):
        raise ValueError(f"line 1: {columns} columns, where a record has a value or a scale and a value a line")
    values = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if len(words) != columns:
            raise ValueError(f"line {number}: {len(words)} columns where line 1 has {columns}")
        for word in words:
            try:
                value = float(word)
            except ValueError:
                raise ValueError(f"line {number}: {word!r} is not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"line {number}: {word!r} is not a finite number")
        values.append(value)
    return numpy.array(values)


def main(argv):
    parser = argparse.ArgumentParser(prog="fft.py", description="SNDR, SFDR and ENOB of a coherent record.")
    parser.add_argument("record", help="wrdata file or one value a line")
    parser.add_argument("--bin", dest="signal_bin", type=int, required=True, metavar="J", help="signal bin")
    parser.add_argument("--samples", type=int, metavar="N", help="expected record length")
    try:
        options = parser.parse_args(argv[1:])
    except SystemExit as stop:
        return stop.code

    try:
        record = read_record(options.record)
        # wrdata writes one line for each point of the plot's scale, so a vector shorter than that
        # scale runs on into unset memory; the length check is what catches it
        if options.samples is not None and len(record) != options.samples:
            raise ValueError(f"{len(record)} samples where {options.samples} are expected")
        result = spectrum(record, options.signal_bin)
    except OSError as error:
        print(f"fft.py: {error}", file=sys.stderr)
        return 1
    except ValueError as error:
        print(f"fft.py: {options.record}: {error}", file=sys.stderr)
        return 1

    print(f"sndr_db = {result.sndr_db:.2f}")
    print(f"sfdr_db = {result.sfdr_db:.2f}")
    print(f"enob = {result.enob:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
