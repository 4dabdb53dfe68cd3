import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import crosscheck  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "crosscheck")
PEDESTAL = os.path.join("pedestal", "tt", "pedestal.txt")
DROOP = os.path.join("droop", "ff_hot", "droop.txt")


@pytest.fixture
def case(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    return tmp_path / "case"


def edit_column(path, name, change):
    lines = path.read_text().splitlines()
    index = lines[0].split().index(name)
    rows = [lines[0]]
    for line in lines[1:]:
        words = line.split()
        words[index] = change(words[index])
        rows.append(" ".join(words))
    path.write_text("\n".join(rows) + "\n")


def run(case, capsys):
    status = crosscheck.main(["crosscheck.py", str(case), str(case / "values.tcl")])
    return status, capsys.readouterr()


def test_case_agrees(case, capsys):
    status, output = run(case, capsys)
    assert status == 0
    assert output.out.splitlines()[-1] == "2 passed, 0 failed"


@pytest.mark.parametrize("factor, good", [(1.99, True), (2.01, False), (0.51, True), (0.49, False), (-1.0, False)])
def test_pedestal_bounds(case, capsys, factor, good):
    # the case's step at mid-scale is 8.1882 mV
    edit_column(case / PEDESTAL, "bare_x", lambda word: repr(float(word) * 15.76 / 8.1882 * factor))
    status, output = run(case, capsys)
    assert (status == 0) == good
    assert output.out.splitlines()[-1] == ("2 passed, 0 failed" if good else "1 passed, 1 failed")


@pytest.mark.parametrize("factor, good", [(1.99, True), (2.01, False), (0.51, True), (0.49, False), (-1.0, False)])
def test_droop_bounds(case, capsys, factor, good):
    # the case's drift is 0.963 of the hand figure, so the leakage sets the ratio
    for column in ("leak_x", "leak_y"):
        edit_column(case / DROOP, column, lambda word: repr(float(word) * 0.963 / factor))
    status, _ = run(case, capsys)
    assert (status == 0) == good


def test_zero_is_no_agreement(case, capsys):
    for column in ("leak_x", "leak_y"):
        edit_column(case / DROOP, column, lambda word: "0")
    status, output = run(case, capsys)
    assert status == 1
    assert "cannot be compared" in output.out


@pytest.mark.parametrize("table, column, word", [(PEDESTAL, "bare_x", "abc"), (PEDESTAL, "th_y", "nan"), (DROOP, "hold", "failed")])
def test_garbled_table_fails(case, capsys, table, column, word):
    edit_column(case / table, column, lambda _: word)
    status, output = run(case, capsys)
    assert status == 1
    assert "passed" not in output.out


def test_missing_table_fails(case, capsys):
    os.remove(case / DROOP)
    status, output = run(case, capsys)
    assert status == 1
    assert output.out == ""


def test_missing_sizing_value_fails(case, capsys):
    text = (case / "values.tcl").read_text().replace("pedestal_hand_mv", "pedestal_mv")
    (case / "values.tcl").write_text(text)
    status, output = run(case, capsys)
    assert status == 1
    assert "pedestal_hand_mv" in output.err
