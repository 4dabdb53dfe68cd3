import os
import sys

import numpy
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import droop  # noqa: E402
import pedestal  # noqa: E402
import records  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "crosscheck")
VALUES = os.path.join(CASE, "values.tcl")
LSB = 14.0625e-3


def table(path, names):
    return records.read_table(os.path.join(CASE, path), names)


def levels(th_x, th_y, bare_x=None, bare_y=None):
    """Five levels over +-1.8 V with the given steps."""
    swing = numpy.linspace(-1.8, 1.8, 5)
    zeros = numpy.zeros(5)
    return {"in_p": 0.9 + swing / 2, "in_n": 0.9 - swing / 2, "th_x": numpy.array(th_x, dtype=float),
            "th_y": numpy.array(th_y, dtype=float), "bare_x": zeros if bare_x is None else numpy.array(bare_x, dtype=float),
            "bare_y": zeros if bare_y is None else numpy.array(bare_y, dtype=float)}


def runs(drift_x, drift_y, leak_x=(1e-9, 2e-9), leak_y=(3e-9, 4e-9)):
    return {"in_p": numpy.array([1.8, 0.0]), "in_n": numpy.array([0.0, 1.8]), "drift_x": numpy.array(drift_x),
            "drift_y": numpy.array(drift_y), "leak_x": numpy.array(leak_x), "leak_y": numpy.array(leak_y),
            "hold": numpy.array([318e-9, 318e-9])}


# pedestal

def test_pedestal_of_the_bench_record():
    result = pedestal.figures(table("pedestal/tt/pedestal.txt", pedestal.COLUMNS), LSB, 1.8)
    assert result["pedestal_lsb"] == pytest.approx(0.026351 / LSB, rel=1e-6)
    assert result["nodummy_lsb"] == pytest.approx(0.04636153 / LSB, rel=1e-6)
    assert result["mid_mv"] == pytest.approx(-4.6953)
    assert result["nodummy_mid_mv"] == pytest.approx(8.1882)


@pytest.mark.parametrize("order", [0, 1])
def test_pedestal_worst_plate_in_both_orders(order):
    steps = [[1e-3, -3e-3, 0, 0, 0], [0, 0, 0, 0, 0.5e-3]]
    result = pedestal.figures(levels(steps[order], steps[1 - order]), LSB, 1.8)
    assert result["pedestal_lsb"] == pytest.approx(3e-3 / LSB)


def test_pedestal_difference_counts():
    result = pedestal.figures(levels([0, 4e-3, 0, 0, 0], [0, -4e-3, 0, 0, 0]), LSB, 1.8)
    assert result["pedestal_lsb"] == pytest.approx(8e-3 / LSB)


def test_pedestal_just_past_half_lsb():
    result = pedestal.figures(levels([0, 0, 0, 0, 0.501 * LSB], [0] * 5), LSB, 1.8)
    assert result["pedestal_lsb"] > 0.5


def test_pedestal_needs_both_ends():
    record = levels([0] * 5, [0] * 5)
    record["in_p"][0] += 0.01
    with pytest.raises(ValueError, match="both ends"):
        pedestal.figures(record, LSB, 1.8)


def test_pedestal_needs_mid_scale():
    record = levels([0] * 5, [0] * 5)
    record["in_p"][2] += 0.01
    with pytest.raises(ValueError, match="mid-scale"):
        pedestal.figures(record, LSB, 1.8)


# droop

def test_droop_of_the_bench_record():
    result = droop.figures(table("droop/ff_hot/droop.txt", droop.COLUMNS), LSB, 1.8)
    assert result["drift_mv"] == pytest.approx(-0.3121)
    assert result["leak_na"] == pytest.approx(-1.037759)
    assert result["droop_lsb"] == pytest.approx(0.3121e-3 / LSB)
    assert result["hold_ns"] == pytest.approx(318)


@pytest.mark.parametrize("order", [0, 1])
def test_droop_worst_plate_in_both_orders(order):
    drifts = [[-2e-4, 1e-5], [5e-5, 3e-5]]
    leaks = [(1e-9, 2e-9), (3e-9, 4e-9)]
    record = runs(drifts[order], drifts[1 - order], leaks[order], leaks[1 - order])
    result = droop.figures(record, LSB, 1.8)
    assert result["drift_mv"] == pytest.approx(-0.2)
    assert result["leak_na"] == pytest.approx(1.0)


def test_droop_just_past_quarter_lsb():
    result = droop.figures(runs([0.251 * LSB, 0], [0, 0]), LSB, 1.8)
    assert result["droop_lsb"] > 0.25


def test_droop_needs_both_ends():
    record = runs([0, 0], [0, 0])
    record["in_p"][1], record["in_n"][1] = 1.8, 0.0
    with pytest.raises(ValueError, match="each end"):
        droop.figures(record, LSB, 1.8)


def test_droop_needs_one_hold_time():
    record = runs([0, 0], [0, 0])
    record["hold"][1] = 300e-9
    with pytest.raises(ValueError, match="hold time"):
        droop.figures(record, LSB, 1.8)


# scripts and reader

@pytest.mark.parametrize("script, path", [(pedestal, "pedestal/tt/pedestal.txt"), (droop, "droop/ff_hot/droop.txt")])
def test_script_prints_figures(script, path, capsys):
    assert script.main(["x", os.path.join(CASE, path), VALUES]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 4 and all(" = " in line for line in lines)


@pytest.mark.parametrize("script, path", [(pedestal, "pedestal/tt/pedestal.txt"), (droop, "droop/ff_hot/droop.txt")])
def test_script_without_lsb_fails(script, path, tmp_path, capsys):
    values = tmp_path / "values.tcl"
    values.write_text("set sizing(vfs) 1.8\n")
    assert script.main(["x", os.path.join(CASE, path), str(values)]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("script", [pedestal, droop])
def test_script_without_table_fails(script, tmp_path, capsys):
    assert script.main(["x", str(tmp_path / "none.txt"), VALUES]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("text, message", [
    ("", "no rows"),
    (" a a b\n 1 1 2\n 3 3\n", "columns"),
    (" a a b\n 1 1 x\n", "not a number"),
    (" a a b\n 1 1 inf\n", "not finite"),
])
def test_reader_refuses_garbled_tables(tmp_path, text, message):
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        records.read_table(path, ["b"])


def test_reader_refuses_missing_column(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" a a b\n 1 1 2\n")
    with pytest.raises(ValueError, match="no column c"):
        records.read_table(path, ["b", "c"])


@pytest.mark.parametrize("script", [pedestal, droop])
def test_script_usage(script, capsys):
    assert script.main(["x"]) == 2
    assert capsys.readouterr().out == ""
