import math
import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "pair.sp")
PORTS = "da db ga gb sa sb vss"
NODES = PORTS.split()[:6]
TERMINALS = {"drain": ("da", "db"), "gate": ("ga", "gb"), "source": ("sa", "sb")}
OMEGA = 2 * math.pi * 10e9


def stand_in(capacitance, extra=(), ports=PORTS):
    """ex_pair as capacitors from each node to vss, in fF; a node given 0 has none."""
    lines = [f".subckt ex_pair {ports}"]
    lines += [f"c{node} {node} vss {value!r}f" for node, value in capacitance.items() if value]
    return lines + list(extra) + [".ends ex_pair"]


def even(value=10.0):
    return dict.fromkeys(NODES, value)


def simulate(folder, cell):
    """The deck as signoff runs it, with the stand-in in place of the cell and no kit."""
    with open(DECK) as handle:
        lines = handle.read().splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    (folder / "pair.sp").write_text("\n".join(["* pair on a stand-in", ".temp 27", ".param vdd=1.8", *cell, *body, ".end"]) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n")
    done = subprocess.run(["ngspice", "-b", "pair.sp"], cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", done.stdout)}
    return done, figures


def failed(done, figures):
    return done.returncode != 0 and "imbalance_pct" not in figures


def test_figures_are_the_capacitors(tmp_path):
    capacitance = {"da": 5.0, "db": 5.1, "ga": 20.0, "gb": 20.2, "sa": 14.0, "sb": 13.9}
    done, figures = simulate(tmp_path, stand_in(capacitance))
    assert done.returncode == 0
    for node, value in capacitance.items():
        assert figures[f"c_{node}_ff"] == pytest.approx(value, rel=1e-6)
    assert figures["imbalance_pct"] == pytest.approx(0.1 / 5.1 * 100, rel=1e-6)


def test_other_nodes_are_held_at_ac_ground(tmp_path):
    # a capacitor between two nodes counts fully at both
    done, figures = simulate(tmp_path, stand_in(even(), ["cx da gb 1f"]))
    assert done.returncode == 0
    assert figures["c_da_ff"] == pytest.approx(11.0, rel=1e-6)
    assert figures["c_gb_ff"] == pytest.approx(11.0, rel=1e-6)
    assert figures["c_ga_ff"] == pytest.approx(10.0, rel=1e-6)
    assert figures["imbalance_pct"] == pytest.approx(100 / 11, rel=1e-6)


@pytest.mark.parametrize("smaller, expected", [(9.795, 2.05), (9.805, 1.95)])
@pytest.mark.parametrize("larger_half", [0, 1])
def test_each_side_of_two_percent(tmp_path, smaller, expected, larger_half):
    capacitance = even()
    capacitance[TERMINALS["gate"][1 - larger_half]] = smaller
    done, figures = simulate(tmp_path, stand_in(capacitance))
    assert done.returncode == 0
    assert figures["imbalance_pct"] == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("worst", list(TERMINALS))
@pytest.mark.parametrize("larger_half", [0, 1])
def test_worst_terminal_in_either_half(tmp_path, worst, larger_half):
    # 3 % on the worst terminal, 1 % and 2 % on the others, each with the other half larger
    others = [name for name in TERMINALS if name != worst]
    capacitance = even()
    for name, share, half in [(worst, 0.03, larger_half), (others[0], 0.01, 1 - larger_half), (others[1], 0.02, 1 - larger_half)]:
        capacitance[TERMINALS[name][1 - half]] = 10.0 * (1 - share)
    done, figures = simulate(tmp_path, stand_in(capacitance))
    assert done.returncode == 0
    assert figures["imbalance_pct"] == pytest.approx(3.0, rel=1e-6)


def test_missing_port_fails(tmp_path):
    capacitance = even()
    del capacitance["sb"]
    assert failed(*simulate(tmp_path, stand_in(capacitance, ports="da db ga gb sa vss")))


def test_unloaded_node_fails(tmp_path):
    capacitance = even()
    capacitance["gb"] = 0
    done, figures = simulate(tmp_path, stand_in(capacitance))
    assert failed(done, figures)
    assert "no positive capacitance at gb" in done.stdout


def test_negative_capacitance_fails(tmp_path):
    capacitance = even()
    capacitance["sa"] = -10.0
    done, figures = simulate(tmp_path, stand_in(capacitance))
    assert failed(done, figures)
    assert "no positive capacitance at sa" in done.stdout


def test_garbled_cell_fails(tmp_path):
    cell = stand_in(even())
    cell[3] = "cga ga vss abc"
    assert failed(*simulate(tmp_path, cell))


@pytest.mark.parametrize("share, good", [(0.099, True), (0.101, False), (-0.099, True), (-0.101, False)])
def test_real_part_just_each_side_of_a_tenth(tmp_path, share, good):
    # a negative resistor gives a negative real part
    resistance = 1 / (share * OMEGA * 10e-15)
    done, figures = simulate(tmp_path, stand_in(even(), [f"rleak sb vss {resistance!r}"]))
    if good:
        assert done.returncode == 0
        assert figures["c_sb_ff"] == pytest.approx(10.0, rel=1e-6)
    else:
        assert failed(done, figures)
        assert "real part at sb" in done.stdout
