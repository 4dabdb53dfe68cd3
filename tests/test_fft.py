import os
import re
import subprocess
import sys

import numpy
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import fft

AMPLITUDE = 10 ** (-1 / 20)
LSB = 2 / 256


def sine(samples, frequency_bin, amplitude=AMPLITUDE, phase=0.3):
    return amplitude * numpy.sin(2 * numpy.pi * frequency_bin * numpy.arange(samples) / samples + phase)


def noise(samples, signal_bin, rms, seed=7):
    """White noise of an exact rms with nothing at DC or in the signal bin."""
    bins = numpy.fft.rfft(numpy.random.default_rng(seed).standard_normal(samples))
    bins[[0, signal_bin]] = 0
    values = numpy.fft.irfft(bins, samples)
    return values * rms / numpy.sqrt(numpy.mean(values**2))


def quantised(phase, offset, samples=32, signal_bin=15):
    """Unquantised and quantised samples of the 8-bit sine at -1 dBFS."""
    level = sine(samples, signal_bin, phase=phase) + offset
    # mid-tread: codes at whole multiples of the LSB
    return level, numpy.round(level / LSB) * LSB


def write_record(path, values, columns=2):
    with open(path, "w") as handle:
        for index, value in enumerate(values):
            handle.write(f" {index:.8e} {value:.8e}\n" if columns == 2 else f"{value:.8e}\n")


def figures(text):
    return dict(re.findall(r"^(\w+) = (\S+)$", text, re.M))


# quantisation against the time domain

@pytest.mark.parametrize("phase, offset", [(0.3, 0.0021), (2.1, -0.0047)])
def test_quantisation_agrees_with_time_domain(phase, offset):
    level, codes = quantised(phase, offset)
    time = numpy.arange(32)
    basis = numpy.column_stack(
        [numpy.ones(32), numpy.cos(2 * numpy.pi * 15 * time / 32), numpy.sin(2 * numpy.pi * 15 * time / 32)]
    )

    # the spectrum counts the error's mean as DC and its part at the signal frequency as signal, so both
    # leave the time-domain error too; with them left in, 32 samples differ by 0.4 dB on average
    error = codes - level
    error -= basis @ numpy.linalg.lstsq(basis, error, rcond=None)[0]
    expected = 10 * numpy.log10(AMPLITUDE**2 / 2 / numpy.mean(error**2))

    assert expected == pytest.approx(48.9, abs=2)
    assert fft.spectrum(codes, 15).sndr_db == pytest.approx(expected, abs=0.1)


# harmonics and noise

def test_third_harmonic_sets_sfdr():
    record = sine(256, 15) + sine(256, 45, AMPLITUDE * 10 ** (-50 / 20), 1.1) + noise(256, 15, 1e-5)
    assert fft.spectrum(record, 15).sfdr_db == pytest.approx(50.0, abs=0.5)


@pytest.mark.parametrize("second_dbc, third_dbc", [(-60, -45), (-45, -60)])
def test_larger_harmonic_sets_sfdr(second_dbc, third_dbc):
    record = (
        sine(256, 15)
        + sine(256, 30, AMPLITUDE * 10 ** (second_dbc / 20), 0.7)
        + sine(256, 45, AMPLITUDE * 10 ** (third_dbc / 20), 1.9)
        + noise(256, 15, 1e-5)
    )
    assert fft.spectrum(record, 15).sfdr_db == pytest.approx(45.0, abs=0.5)


def test_harmonic_counts_as_distortion():
    record = sine(256, 15) + sine(256, 45, AMPLITUDE / 100)
    assert fft.spectrum(record, 15).sndr_db == pytest.approx(40.0, abs=0.01)


def test_known_noise():
    record = sine(32, 15) + noise(32, 15, AMPLITUDE / numpy.sqrt(2) / 100)
    assert fft.spectrum(record, 15).sndr_db == pytest.approx(40.0, abs=0.01)


def test_nyquist_bin_counts_once():
    # the Nyquist tone alternates in sign, so its mean square is its amplitude squared
    record = sine(32, 15) + AMPLITUDE / numpy.sqrt(2) / 100 * numpy.cos(numpy.pi * numpy.arange(32))
    assert fft.spectrum(record, 15).sndr_db == pytest.approx(40.0, abs=0.01)


def test_dc_is_left_out():
    record = sine(32, 15) + noise(32, 15, 1e-3)
    plain = fft.spectrum(record, 15)
    shifted = fft.spectrum(record + 0.5, 15)
    assert shifted.sndr_db == pytest.approx(plain.sndr_db, abs=1e-9)
    assert shifted.sfdr_db == pytest.approx(plain.sfdr_db, abs=1e-9)


def test_enob_follows_sndr():
    result = fft.spectrum(sine(32, 15) + noise(32, 15, 1e-3), 15)
    assert result.enob == pytest.approx((result.sndr_db - 1.76) / 6.02, abs=1e-12)


# coherence and refused records

@pytest.mark.parametrize(
    "samples, signal_bin, coherent",
    [(32, 15, True), (32, 16, False), (32, 17, False), (32, 14, False), (32, 0, False),
     (256, 127, True), (256, 128, False), (256, 129, False)],
)
def test_coherence_limit(samples, signal_bin, coherent):
    record = sine(samples, samples // 2 - 1) + noise(samples, samples // 2 - 1, 1e-3)
    if coherent:
        assert fft.spectrum(record, signal_bin).sndr_db > 50
    else:
        with pytest.raises(ValueError, match="not coherent"):
            fft.spectrum(record, signal_bin)


def test_signal_not_largest_fails():
    record = sine(32, 15, 0.1) + sine(32, 7, 0.5) + noise(32, 15, 1e-3)
    with pytest.raises(ValueError, match="largest"):
        fft.spectrum(record, 15)


def test_no_signal_fails():
    with pytest.raises(ValueError, match="no signal"):
        fft.spectrum(numpy.zeros(32), 15)


# command line

def test_main_prints_three_figures(tmp_path, capsys):
    codes = quantised(0.3, 0.0021)[1]
    path = tmp_path / "record.txt"
    write_record(path, codes)

    assert fft.main(["fft.py", str(path), "--bin", "15", "--samples", "32"]) == 0
    out = capsys.readouterr().out
    result = fft.spectrum(codes, 15)
    assert out.splitlines() == [
        f"sndr_db = {result.sndr_db:.2f}",
        f"sfdr_db = {result.sfdr_db:.2f}",
        f"enob = {result.enob:.2f}",
    ]


def test_one_value_a_line(tmp_path):
    codes = quantised(0.3, 0.0021)[1]
    path = tmp_path / "record.txt"
    write_record(path, codes, columns=1)
    assert fft.read_record(path) == pytest.approx(codes, abs=1e-12)


GOOD = [f" {index:.8e} {value:.8e}" for index, value in enumerate(quantised(0.3, 0.0021)[1])]
PURE = [f"{value:.8e}" for value in sine(32, 15)]


@pytest.mark.parametrize(
    "lines, arguments",
    [
        (None, ["--bin", "15"]),
        ([], ["--bin", "15"]),
        ([""], ["--bin", "15"]),
        (GOOD[:5] + [" 1.0 abc"] + GOOD[6:], ["--bin", "15"]),
        (GOOD[:5] + [" 1.0 2.0 3.0"] + GOOD[6:], ["--bin", "15"]),
        (GOOD[:5] + [" 2.0"] + GOOD[6:], ["--bin", "15"]),
        (GOOD[:5] + [" 5.0 nan"] + GOOD[6:], ["--bin", "15"]),
        (GOOD[:5] + [" 5.0 inf"] + GOOD[6:], ["--bin", "15"]),
        (GOOD, ["--bin", "15", "--samples", "31"]),
        (GOOD, ["--bin", "16"]),
        (GOOD, []),
        (PURE, ["--bin", "15"]),
    ],
    ids=["missing", "empty", "blank", "garbled", "three_columns", "one_column_among_two", "nan", "infinite",
         "wrong_count", "incoherent", "no_bin", "pure_sine"],
)
def test_main_refuses(tmp_path, capsys, lines, arguments):
    path = tmp_path / "record.txt"
    if lines is not None:
        path.write_text("".join(line + "\n" for line in lines))

    assert fft.main(["fft.py", str(path)] + arguments) != 0
    out, err = capsys.readouterr()
    assert figures(out) == {}
    assert err.strip()


def test_unreadable_record_fails(tmp_path, capsys):
    assert fft.main(["fft.py", str(tmp_path), "--bin", "15"]) != 0
    out, err = capsys.readouterr()
    assert figures(out) == {}
    assert err.strip()


# reader on ngspice's own output

def test_reader_on_ngspice_wrdata(tmp_path, capsys):
    # batch ngspice exits 1 when a deck runs no analysis, hence the resistor and op; wrdata writes one
    # line for each point of the plot's scale, so the record is made in a plot of its own
    (tmp_path / "record.sp").write_text(
        """* record for the reader
v1 a 0 1
r1 a 0 1k
.control
set num_threads=1
op
setplot new
let index = vector(32)
let level = 0.891250938 * sin(2 * pi * 15 * index / 32 + 0.3) + 0.0021
let code = floor(level * 128 + 0.5) / 128
wrdata record.txt code
.endc
.end
"""
    )
    run = subprocess.run(["ngspice", "-b", "record.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr

    path = tmp_path / "record.txt"
    assert len(path.read_text().splitlines()[0].split()) == 2
    codes = quantised(0.3, 0.0021)[1]
    assert fft.read_record(path) == pytest.approx(codes, abs=1e-12)

    assert fft.main(["fft.py", str(path), "--bin", "15", "--samples", "32"]) == 0
    assert sorted(figures(capsys.readouterr().out)) == ["enob", "sfdr_db", "sndr_db"]
