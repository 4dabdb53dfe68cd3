import os
import re
import sys

import numpy
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import held  # noqa: E402
import records  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "held")
RECORD = os.path.join(CASE, "ff_hot", "held.txt")
VALUES = os.path.join(CASE, "values.tcl")
LSB = 14.0625e-3
AMPLITUDE = 1.8 * 10 ** (-1 / 20)


def sine(samples=32, signal_bin=15, amplitude=AMPLITUDE, phase=0.4):
    return amplitude * numpy.sin(2 * numpy.pi * signal_bin * numpy.arange(samples) / samples + phase)


def noise(rms, samples=32, signal_bin=15, seed=3):
    """White noise of an exact rms with nothing at DC or in the signal bin."""
    bins = numpy.fft.rfft(numpy.random.default_rng(seed).standard_normal(samples))
    bins[[0, signal_bin]] = 0
    values = numpy.fft.irfft(bins, samples)
    return values * rms / numpy.sqrt(numpy.mean(values**2))


def record(sndr_db=60.0, **columns):
    """A table as the bench writes it, quiet plates unless given."""
    table = {"sample": numpy.arange(32.0), "held": sine() + noise(AMPLITUDE / numpy.sqrt(2) * 10 ** (-sndr_db / 20))}
    table["edge"] = table["held"]
    for name in ("drift_x", "drift_y", "full_x", "full_y"):
        table[name] = numpy.full(32, -1e-5)
    for name, changes in columns.items():
        for index, value in changes.items():
            table[name][index] = value
    return table


def write(path, table):
    names = ["sample"] + held.COLUMNS
    lines = [" " + " ".join(f"{name:<16}" for name in names)]
    for row in range(len(table["sample"])):
        lines.append(" " + " ".join(f"{table[name][row]: .10e}" for name in names))
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def run(path, capsys, values=VALUES):
    status = held.main(["held.py", str(path), values])
    output = capsys.readouterr()
    return status, dict(re.findall(r"^(\w+) = (\S+)$", output.out, re.M)), output


def edit_lines(path, change):
    lines = open(RECORD).read().splitlines()
    path.write_text("\n".join(change(lines)) + "\n")
    return path


# the bench's own record

def test_bench_record(capsys):
    status, figures, _ = run(RECORD, capsys)
    assert status == 0
    assert float(figures["sndr_db"]) == pytest.approx(40.901, abs=0.001)
    assert float(figures["drift_mv"]) == pytest.approx(-27.019)
    assert float(figures["drift_fs_mv"]) == pytest.approx(-89.333)
    assert float(figures["drift_lsb"]) == pytest.approx(27.019 / 14.0625, rel=1e-5)
    assert float(figures["drift_fs_lsb"]) == pytest.approx(89.333 / 14.0625, rel=1e-5)


# sndr either side of the 53 dB row

@pytest.mark.parametrize("sndr_db", [52.95, 53.05])
def test_sndr_near_the_row(tmp_path, capsys, sndr_db):
    status, figures, _ = run(write(tmp_path / "held.txt", record(sndr_db)), capsys)
    assert status == 0
    assert float(figures["sndr_db"]) == pytest.approx(sndr_db, abs=1e-6)


def test_sndr_reads_the_held_column_only():
    table = record(70.0)
    table["edge"] = sine() + noise(0.1)
    assert held.figures(table, LSB, 1.8)["sndr_db"] == pytest.approx(70.0, abs=1e-6)


# largest drift, by magnitude, with its sign

@pytest.mark.parametrize("x, y, expected", [
    (-3e-3, 2e-3, -3.0),
    (2e-3, -3e-3, -3.0),
    (3e-3, -2e-3, 3.0),
    (-2e-3, 3e-3, 3.0),
])
@pytest.mark.parametrize("prefix, name", [("drift", "drift_mv"), ("full", "drift_fs_mv")])
def test_largest_drift(prefix, name, x, y, expected):
    table = record(**{f"{prefix}_x": {5: x}, f"{prefix}_y": {21: y}})
    result = held.figures(table, LSB, 1.8)
    assert result[name] == pytest.approx(expected)
    assert result[name.replace("_mv", "_lsb")] == pytest.approx(abs(expected) * 1e-3 / LSB)


def test_drifts_at_each_level_apart():
    result = held.figures(record(drift_x={3: -2e-3}, full_y={8: 5e-3}), LSB, 1.8)
    assert result["drift_mv"] == pytest.approx(-2.0)
    assert result["drift_fs_mv"] == pytest.approx(5.0)


# incomplete or garbled records

def test_missing_sample_fails(tmp_path, capsys):
    path = edit_lines(tmp_path / "held.txt", lambda lines: lines[:10] + lines[11:])
    status, figures, output = run(path, capsys)
    assert status == 1 and figures == {}
    assert "31 samples" in output.err


def test_samples_out_of_order_fail(tmp_path, capsys):
    path = edit_lines(tmp_path / "held.txt", lambda lines: lines[:10] + [lines[11], lines[10]] + lines[12:])
    status, figures, output = run(path, capsys)
    assert status == 1 and figures == {}
    assert "in order" in output.err


def test_extra_sample_fails(tmp_path, capsys):
    path = edit_lines(tmp_path / "held.txt", lambda lines: lines + [lines[-1]])
    status, figures, _ = run(path, capsys)
    assert status == 1 and figures == {}


def test_missing_column_fails(tmp_path, capsys):
    def drop_full_y(lines):
        return [" ".join(line.split()[:-1]) for line in lines]

    status, figures, output = run(edit_lines(tmp_path / "held.txt", drop_full_y), capsys)
    assert status == 1 and figures == {}
    assert "no column full_y" in output.err


@pytest.mark.parametrize("word", ["abc", "nan", "-inf"])
def test_garbled_value_fails(tmp_path, capsys, word):
    def garble(lines):
        words = lines[7].split()
        words[3] = word
        return lines[:7] + [" ".join(words)] + lines[8:]

    status, figures, _ = run(edit_lines(tmp_path / "held.txt", garble), capsys)
    assert status == 1 and figures == {}


def test_short_row_fails(tmp_path, capsys):
    path = edit_lines(tmp_path / "held.txt", lambda lines: lines[:5] + [" ".join(lines[5].split()[:4])] + lines[6:])
    status, figures, _ = run(path, capsys)
    assert status == 1 and figures == {}


@pytest.mark.parametrize("text", ["", "\n"])
def test_empty_table_fails(tmp_path, capsys, text):
    path = tmp_path / "held.txt"
    path.write_text(text)
    status, figures, _ = run(path, capsys)
    assert status == 1 and figures == {}


def test_missing_table_fails(tmp_path, capsys):
    status, figures, _ = run(tmp_path / "none.txt", capsys)
    assert status == 1 and figures == {}


def test_record_without_signal_fails(tmp_path, capsys):
    table = record()
    table["held"] = numpy.zeros(32)
    status, figures, output = run(write(tmp_path / "held.txt", table), capsys)
    assert status == 1 and figures == {}
    assert "no signal" in output.err


def test_sizing_without_lsb_fails(tmp_path, capsys):
    values = tmp_path / "values.tcl"
    values.write_text("set sizing(vfs) 1.8\n")
    status, figures, _ = run(RECORD, capsys, str(values))
    assert status == 1 and figures == {}


def test_usage(capsys):
    assert held.main(["held.py"]) == 2
    assert capsys.readouterr().out == ""


def test_reader_agrees_with_writer(tmp_path):
    table = record(55.0, drift_y={4: 7e-4})
    read = records.read_table(write(tmp_path / "held.txt", table), held.COLUMNS)
    for name in held.COLUMNS:
        assert read[name] == pytest.approx(table[name], rel=1e-9, abs=1e-15)
