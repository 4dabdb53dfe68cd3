import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import crosscheck  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "crosscheck")
PEDESTAL = os.path.join("pedestal", "tt", "run.log")
DROOP = os.path.join("droop", "ff_hot", "run.log")
# leak x hold / plate of the case, in mV
DROOP_HAND = -1.03776 * 318 / (0.8366 + 0.1816) / 1e3


@pytest.fixture
def case(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    return tmp_path / "case"


def replace(path, name, value):
    lines = []
    for line in path.read_text().splitlines():
        lines.append(f"{name} = {value}" if line.startswith(f"{name} =") else line)
    path.write_text("\n".join(lines) + "\n")


def run(case, capsys):
    status = crosscheck.main(["crosscheck.py", str(case), str(case / "values.tcl")])
    return status, capsys.readouterr()


def test_case_agrees(case, capsys):
    status, output = run(case, capsys)
    assert status == 0
    assert output.out.splitlines()[-1] == "2 passed, 0 failed"


@pytest.mark.parametrize("factor, good", [(1.99, True), (2.01, False), (0.51, True), (0.49, False), (-1.0, False)])
def test_pedestal_bounds(case, capsys, factor, good):
    replace(case / PEDESTAL, "nodummy_mid_mv", 15.76 * factor)
    status, output = run(case, capsys)
    assert (status == 0) == good
    assert output.out.splitlines()[-1] == ("2 passed, 0 failed" if good else "1 passed, 1 failed")


@pytest.mark.parametrize("factor, good", [(1.99, True), (2.01, False), (0.51, True), (0.49, False), (-1.0, False)])
def test_droop_bounds(case, capsys, factor, good):
    replace(case / DROOP, "drift_mv", DROOP_HAND * factor)
    status, _ = run(case, capsys)
    assert (status == 0) == good


def test_zero_is_no_agreement(case, capsys):
    replace(case / DROOP, "leak_na", 0)
    status, output = run(case, capsys)
    assert status == 1
    assert "cannot be compared" in output.out


@pytest.mark.parametrize("name, value", [("nodummy_mid_mv", "abc"), ("nodummy_mid_mv", "nan"), ("hold_ns", "failed")])
def test_garbled_figure_fails(case, capsys, name, value):
    replace(case / (PEDESTAL if name.startswith("nodummy") else DROOP), name, value)
    status, output = run(case, capsys)
    assert status == 1
    assert "passed" not in output.out


def test_missing_figure_fails(case, capsys):
    text = (case / DROOP).read_text().replace("leak_na", "leakage")
    (case / DROOP).write_text(text)
    status, output = run(case, capsys)
    assert status == 1
    assert "leak_na" in output.err


def test_missing_log_fails(case, capsys):
    os.remove(case / PEDESTAL)
    status, output = run(case, capsys)
    assert status == 1
    assert output.out == ""


def test_missing_sizing_value_fails(case, capsys):
    (case / "values.tcl").write_text("set sizing(c_par_pf) 0.1816\n")
    status, output = run(case, capsys)
    assert status == 1
    assert "pedestal_hand_mv" in output.err
