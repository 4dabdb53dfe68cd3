import math
import os
import shutil
import sys

import numpy
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import plate  # noqa: E402
import records  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "plate")
VALUES = os.path.join(CASE, "values.tcl")
LSB = 14.0625e-3
PICO = 1e-12


def sweep(capacitance, points=181, common=0.9, load=0.8 * PICO):
    """A table over 0 V to 2 * common with the given whole-plate capacitance."""
    level = numpy.linspace(0, 2 * common, points)
    return {"level": level, "c_plate": capacitance(level), "c_load": numpy.full(points, load), "mid": numpy.full(points, common)}


def step(level, low=1.0, high=1.06, at=0.45):
    """A step from low to high at `at`, the point on it taking the mean so that the charge steps there too."""
    return PICO * numpy.where(numpy.isclose(level, at), (low + high) / 2, numpy.where(level < at, low, high))


def cube_root(value):
    return math.copysign(abs(value) ** (1 / 3), value)


def quadratic_hand(beta, half=1.8):
    """INL of C = C0 (1 + beta (v - vcm)^2), whose moved charge is C0 / 2 (vd + beta vd^3 / 12), by Cardano."""
    ends = half + beta * half ** 3 / 12
    edges = []
    for k in range(1, 256):
        q = -12 * ends * (k - 128) / 128 / beta
        root = math.sqrt(q * q / 4 + (12 / beta) ** 3 / 27)
        edges.append(cube_root(root - q / 2) + cube_root(-root - q / 2))
    width = (edges[-1] - edges[0]) / 254
    return max(abs(edge - (edges[0] + width * index)) for index, edge in enumerate(edges)) / width


# synthetic curves

def test_constant_capacitance_gives_no_inl():
    result = plate.figures(sweep(lambda level: numpy.full(level.shape, 1.2 * PICO)), LSB, 1.8)
    assert result["inl_lsb"] < 1e-9
    assert result["swing_pct"] == pytest.approx(0, abs=1e-9)


def test_sloped_capacitance_cancels_between_the_plates():
    result = plate.figures(sweep(lambda level: PICO * (1 + 0.05 * (level - 0.9))), LSB, 1.8)
    assert result["inl_lsb"] < 1e-9
    assert result["swing_pct"] == pytest.approx(9.0)


def test_six_percent_step_at_a_quarter_of_the_range():
    # by hand, C0 below 0.45 V and 1.06 C0 above: the moved charge rises 0.53 C0 per volt of vd up to
    # |vd| = 0.9 V and 0.515 C0 beyond; the ends reach 0.9405 C0 V, so transition 255 lies at 1.78573 V
    # and the endpoint LSB is 14.0609 mV; transition 193 sits at 0.90117 V against 0.91397 V on the
    # line, 0.910 LSB
    result = plate.figures(sweep(step, points=1801), LSB, 1.8)
    assert result["inl_lsb"] == pytest.approx(0.910, abs=0.001)
    assert result["swing_pct"] == pytest.approx(0.06 / 1.06 * 100)


def test_six_percent_step_on_the_short_sweep():
    # 37 points spread the step over 50 mV, which rounds its corner
    result = plate.figures(sweep(step, points=37), LSB, 1.8)
    assert 0.85 < result["inl_lsb"] < 0.91


@pytest.mark.parametrize("beta, above", [(0.019415, True), (0.019260, False)])
def test_just_past_a_quarter_lsb_each_way(beta, above):
    hand = quadratic_hand(beta)
    assert abs(hand - 0.25) < 0.0011
    result = plate.figures(sweep(lambda level: PICO * (1 + beta * (level - 0.9) ** 2)), LSB, 1.8)
    assert result["inl_lsb"] == pytest.approx(hand, abs=1e-5)
    assert (result["inl_lsb"] > 0.25) == above


@pytest.mark.parametrize("order", [0, 1])
def test_swing_with_least_and_largest_in_both_orders(order):
    rising = lambda level: PICO * (1 + 0.04 * numpy.tanh((level - 0.6) / 0.1))  # noqa: E731
    curve = rising if order == 0 else (lambda level: rising(1.8 - level))
    result = plate.figures(sweep(curve), LSB, 1.8)
    low, high = rising(numpy.array([0.0, 1.8]))
    assert result["swing_pct"] == pytest.approx((high - low) / rising(numpy.array([0.9]))[0] * 100)


def test_swing_reads_only_the_input_range():
    # a 1.2 V range covers 0.3 V to 1.5 V of each plate, so the step at 0.2 V is outside it
    result = plate.figures(sweep(lambda level: step(level, at=0.2)), LSB * 1.2 / 1.8, 1.2)
    assert result["swing_pct"] == pytest.approx(0, abs=1e-9)
    assert result["inl_lsb"] < 1e-9


def test_curve_of_th_alone_and_charge():
    result = plate.figures(sweep(lambda level: PICO * (1 + 0.1 * level), points=37), LSB, 1.8)
    level, whole, own, charge = result["curve"]
    assert own == pytest.approx(whole - 0.8 * PICO)
    assert charge[0] == 0
    assert charge[-1] == pytest.approx(PICO * (1.8 + 0.05 * 1.8 ** 2))
    assert result["th_mid_ff"] == pytest.approx(1.09e3 - 800)


# refused sweeps

def test_range_beyond_the_sweep_fails():
    with pytest.raises(ValueError, match="outside the sweep"):
        plate.figures(sweep(step), LSB, 2.0)


def test_point_missing_fails():
    table = sweep(step, points=37)
    table = {name: numpy.delete(column, 20) for name, column in table.items()}
    with pytest.raises(ValueError, match="missing"):
        plate.figures(table, LSB, 1.8)


@pytest.mark.parametrize("end", [0, -1])
def test_end_point_missing_fails(end):
    table = sweep(step, points=37)
    table = {name: numpy.delete(column, end) for name, column in table.items()}
    with pytest.raises(ValueError, match="missing"):
        plate.figures(table, LSB, 1.8)


def test_capacitance_not_positive_fails():
    table = sweep(step, points=37)
    table["c_plate"][5] = 0
    with pytest.raises(ValueError, match="not positive"):
        plate.figures(table, LSB, 1.8)


def test_common_mode_of_two_values_fails():
    table = sweep(step, points=37)
    table["mid"][3] = 0.8
    with pytest.raises(ValueError, match="common mode"):
        plate.figures(table, LSB, 1.8)


# the bench record and the script

@pytest.fixture
def case(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    return tmp_path / "case"


def run(case, capsys, table="ff_hot.txt"):
    status = plate.main(["plate.py", str(case / table), str(case / "values.tcl")])
    return status, capsys.readouterr()


def test_bench_record_at_ff_hot(case, capsys):
    status, output = run(case, capsys)
    assert status == 0
    assert output.out.splitlines() == ["inl_lsb = 0.563989", "swing_pct = 8.07648", "c_mid_pf = 1.04372", "th_mid_ff = 133.259"]
    curve = (case / plate.CURVE).read_text().splitlines()
    assert curve[0].split() == ["voltage", "c_plate", "c_th", "charge"]
    assert len(curve) == 38


@pytest.mark.parametrize("scale", [0.0, 100.0])
def test_leakage_conductance_stays_out_of_the_curve(case, capsys, scale):
    # at ff_hot the real part reaches 343 uS at 1.8 V, five times the imaginary part at 10 MHz
    path = case / "ff_hot.txt"
    lines = path.read_text().splitlines()
    index = lines[0].split().index("g_plate")
    rows = [lines[0]]
    for line in lines[1:]:
        words = line.split()
        words[index] = repr(float(words[index]) * scale)
        rows.append(" ".join(words))
    path.write_text("\n".join(rows) + "\n")
    status, output = run(case, capsys)
    assert status == 0
    assert output.out.splitlines()[0] == "inl_lsb = 0.563989"


@pytest.mark.parametrize("table, message", [("missing_point.txt", "missing"), ("garbled.txt", "not a number"), ("none.txt", "No such file")])
def test_bad_record_fails(case, capsys, table, message):
    status, output = run(case, capsys, table)
    assert status == 1
    assert output.out == ""
    assert message in output.err
    assert not (case / plate.CURVE).exists()


def test_record_without_a_column_fails(case, capsys):
    path = case / "ff_hot.txt"
    path.write_text(path.read_text().replace("c_load", "c_stand"))
    status, output = run(case, capsys)
    assert status == 1
    assert "no column c_load" in output.err


def test_values_without_full_scale_fail(case, capsys):
    (case / "values.tcl").write_text("set sizing(lsb_mv) 14.0625\n")
    status, output = run(case, capsys)
    assert status == 1
    assert output.out == ""


def test_reader_keeps_the_columns():
    table = records.read_table(os.path.join(CASE, "ff_hot.txt"), plate.COLUMNS)
    assert len(table["level"]) == 37
    assert table["mid"][0] == pytest.approx(0.9)
