import importlib.util
import os

import numpy
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("clock_order", os.path.join(ROOT, "benches", "clock_order.py"))
clock_order = importlib.util.module_from_spec(spec)
spec.loader.exec_module(clock_order)


def sine(samples=32, signal_bin=15, amplitude=1.0):
    return amplitude * numpy.sin(2 * numpy.pi * signal_bin * numpy.arange(samples) / samples + 0.3)


def test_known_noise():
    # noise of rms a/sqrt(2) / 100 against a sine of amplitude a is 40 dB
    noise = numpy.random.default_rng(7).standard_normal(32)
    noise -= noise.mean()
    noise *= (1 / numpy.sqrt(2)) / 100 / noise.std()
    assert clock_order.sndr_db(sine() + noise) == pytest.approx(40.0, abs=0.2)


def test_third_harmonic_counts_as_distortion():
    record = sine() + 0.01 * numpy.sin(2 * numpy.pi * 3 * 15 * numpy.arange(32) / 32)
    assert clock_order.sndr_db(record) == pytest.approx(40.0, abs=0.1)


def test_dc_is_left_out():
    noise = 0.001 * numpy.random.default_rng(3).standard_normal(32)
    assert clock_order.sndr_db(sine() + noise + 0.5) == pytest.approx(clock_order.sndr_db(sine() + noise), abs=1e-9)


def test_bin_not_coherent_fails():
    with pytest.raises(ValueError):
        clock_order.sndr_db(sine(), signal_bin=16)


def test_garbled_record_fails():
    record = sine()
    record[4] = numpy.nan
    with pytest.raises(ValueError):
        clock_order.sndr_db(record)


def test_empty_record_fails():
    with pytest.raises(ValueError):
        clock_order.sndr_db([])


def test_pure_sine_fails():
    with pytest.raises(ValueError):
        clock_order.sndr_db(sine())


def test_missing_header_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(clock_order, "ROOT", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        clock_order.deck("tt", "as_built")


def test_unknown_corner_is_refused():
    assert clock_order.main(["clock_order.py", "nokit"]) == 2
