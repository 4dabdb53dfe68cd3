import os
import re
import shutil
import sys

import numpy
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import crosscheck  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "crosscheck")
PEDESTAL = os.path.join("pedestal", "tt", "pedestal.txt")
DROOP = os.path.join("droop", "ff_hot", "droop.txt")
PLATE = os.path.join("plate", "tt", "plate.txt")
PLATE_OP = os.path.join(CASE, "plate_op.out")
PLATE_TH = os.path.join(CASE, "plate_th.spice")
OPERATING_POINT = crosscheck.plate_operating_point
PAIR_CASE = os.path.join(ROOT, "tests", "cases", "pair_crosscheck")
PAIR_FULL = os.path.join(PAIR_CASE, "full.out")
SIMULATE = crosscheck.pair_simulate


@pytest.fixture(autouse=True)
def stored_plate_op(monkeypatch):
    """The case's th netlist and its op output, in place of cells/th.spice and an ngspice run."""
    with open(PLATE_OP) as handle:
        output = handle.read()
    monkeypatch.setattr(crosscheck, "PLATE_CELL", PLATE_TH)
    monkeypatch.setattr(crosscheck, "plate_operating_point", lambda devices: output)


@pytest.fixture(autouse=True)
def stored_pair_run(monkeypatch, tmp_path):
    """The case's ex_pair netlist, with the stored output of its run on the kit; the wiring alone runs in ngspice."""
    with open(PAIR_FULL) as handle:
        output = handle.read()
    monkeypatch.setattr(crosscheck, "PAIR_NETLIST", os.path.join(PAIR_CASE, "ex_pair.spice"))
    monkeypatch.setattr(crosscheck, "PAIR_RUN", str(tmp_path / "pair_run"))
    monkeypatch.setattr(crosscheck, "pair_simulate", lambda cell, folder, kit, probes=(): output if kit else SIMULATE(cell, folder, kit, probes))


@pytest.fixture(autouse=True)
def case_comparator(monkeypatch):
    monkeypatch.setattr(crosscheck, "DECISION_NETLIST", os.path.join(CASE, "comparator.spice"))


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
    assert output.out.splitlines()[-1] == "10 passed, 0 failed"


@pytest.mark.parametrize("factor, good", [(1.99, True), (2.01, False), (0.51, True), (0.49, False), (-1.0, False)])
def test_pedestal_bounds(case, capsys, factor, good):
    # the case's bare_x rises 46.2315 mV from 0 V to 1.8 V, 25.684 mV/V against 40 by hand
    edit_column(case / PEDESTAL, "bare_x", lambda word: repr(float(word) * 40.0 / (46.2315 / 1.8) * factor))
    status, output = run(case, capsys)
    assert (status == 0) == good
    assert output.out.splitlines()[-1] == ("10 passed, 0 failed" if good else "9 passed, 1 failed")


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
    text = (case / "values.tcl").read_text().replace("pedestal_hand_slope_mv_v", "pedestal_slope")
    (case / "values.tcl").write_text(text)
    status, output = run(case, capsys)
    assert status == 1
    assert "pedestal_hand_slope_mv_v" in output.err


# plate

def verdict(output, label):
    """agrees or differs, from the line of the check whose label starts so."""
    lines = [line for line in output.splitlines() if line[8:].startswith(label)]
    assert len(lines) == 1
    return lines[0][:8].strip()


def scaled_probes(monkeypatch, capacitance=1.0, cox=1.0):
    real = crosscheck.plate_probes

    def probes(output, devices):
        found, threshold, oxide = real(output, devices)
        return {name: value * capacitance for name, value in found.items()}, threshold, oxide * cox

    monkeypatch.setattr(crosscheck, "plate_probes", probes)


def test_plate_devices_of_the_x_side():
    assert crosscheck.plate_devices(PLATE_TH) == [
        ("xs2nx", "sky130_fd_pr__nfet_01v8_lvt", ["s"]),
        ("xs2px", "sky130_fd_pr__pfet_01v8_lvt", ["s"]),
        ("xdnx", "sky130_fd_pr__nfet_01v8_lvt", ["d", "s"]),
        ("xdpx", "sky130_fd_pr__pfet_01v8_lvt", ["d", "s"]),
    ]


def test_plate_probes_of_the_case():
    devices = crosscheck.plate_devices(PLATE_TH)
    with open(PLATE_OP) as handle:
        capacitance, threshold, cox = crosscheck.plate_probes(handle.read(), devices)
    # S2 NMOS runs with its source above its drain, so its plate side is BSIM4's drain
    assert capacitance["xs2nx"] == pytest.approx(-1.89611e-19 + 2.053516e-15 + 8.106381e-16)
    assert capacitance["xdpx"] == pytest.approx(2.801621e-14 + 2.372551e-15 + 1.400805e-14 + 1.638070e-14 + 2 * 4.128e-16 + 2 * 3.153606e-15)
    assert sum(capacitance.values()) == pytest.approx(87.939e-15, rel=1e-4)
    assert threshold == pytest.approx(0.513359)
    assert cox == pytest.approx(3.9 * 8.8542e-12 / 4.23e-9)


@pytest.mark.parametrize("factor, good", [(1.99, True), (2.01, False), (0.51, True), (0.49, False)])
def test_plate_own_part_bounds(case, capsys, monkeypatch, factor, good):
    # th's part of the case is 131.389 fF against 87.939 fF of devices
    scaled_probes(monkeypatch, capacitance=131.389 / 87.939 / factor)
    status, output = run(case, capsys)
    assert (status == 0) == good
    assert verdict(output.out, "th's part") == ("agrees" if good else "differs")


@pytest.mark.parametrize("factor, good", [(1.99, True), (2.01, False), (0.51, True), (0.49, False)])
def test_plate_total_bounds(case, capsys, factor, good):
    # the whole plate of the case is 1281.694 fF; the array stand-in is set to make the ratio
    array = 1281.694 / factor - 87.939
    text = (case / "values.tcl").read_text().replace("c_side_nom_pf) 1.0765", f"c_side_nom_pf) {(array - 20) / 1.05 / 1e3!r}")
    (case / "values.tcl").write_text(text)
    status, output = run(case, capsys)
    assert (status == 0) == good
    assert verdict(output.out, "plate at") == ("agrees" if good else "differs")


@pytest.mark.parametrize("factor, good", [(1.99, True), (2.01, False), (0.51, True), (0.49, False)])
def test_plate_step_bounds(case, capsys, monkeypatch, factor, good):
    # the case steps 64.222 fF from 0 V to 0.9 V against 58.973 fF of W L Cox
    scaled_probes(monkeypatch, cox=64.222 / 58.973 / factor)
    status, output = run(case, capsys)
    assert (status == 0) == good
    assert verdict(output.out, "plate step") == ("agrees" if good else "differs")


def test_plate_step_of_wrong_sign(case, capsys):
    # th's part at 0 V raised to 200 fF, above its 131 fF at 0.9 V
    lines = (case / PLATE).read_text().splitlines()
    header = lines[0].split()
    first = lines[1].split()
    first[header.index("c_load")] = repr(float(first[header.index("c_plate")]) - 200e-15)
    (case / PLATE).write_text("\n".join([lines[0], " ".join(first)] + lines[2:]) + "\n")
    status, output = run(case, capsys)
    assert status == 1
    assert verdict(output.out, "plate step") == "differs"
    assert verdict(output.out, "th's part") == "agrees"


def test_plate_missing_table_fails(case, capsys):
    os.remove(case / PLATE)
    status, output = run(case, capsys)
    assert status == 1
    assert output.out == ""


@pytest.mark.parametrize("line", ["@m.xdut.xdpx.msky130_fd_pr__pfet_01v8_lvt[capbs]", "toxe"])
def test_plate_op_output_lacking_a_value_fails(monkeypatch, case, capsys, line):
    with open(PLATE_OP) as handle:
        output = "".join(text for text in handle if not text.strip().startswith(line))
    monkeypatch.setattr(crosscheck, "plate_operating_point", lambda devices: output)
    status, result = run(case, capsys)
    assert status == 1
    assert result.out == ""
    assert "printed no" in result.err


def test_plate_threshold_out_of_range_fails(monkeypatch, case, capsys):
    with open(PLATE_OP) as handle:
        output = handle.read().replace("xdpx.msky130_fd_pr__pfet_01v8_lvt[vth] = 5.133590e-01", "xdpx.msky130_fd_pr__pfet_01v8_lvt[vth] = 1.2")
    monkeypatch.setattr(crosscheck, "plate_operating_point", lambda devices: output)
    status, result = run(case, capsys)
    assert status == 1
    assert "threshold" in result.err


@pytest.mark.parametrize("change", [lambda text: text.replace("xdpx topx trkd topx", "xdpx topx trkd midx"),
                                    lambda text: text.replace("xclx midx clampg vss vss sky130_fd_pr__nfet_01v8", "xclx topx vss topx vdd sky130_fd_pr__pfet_01v8")])
def test_plate_needs_one_dummy_pmos(tmp_path, change):
    path = tmp_path / "th.spice"
    with open(PLATE_TH) as handle:
        path.write_text(change(handle.read()))
    with pytest.raises(ValueError, match="one dummy"):
        crosscheck.plate_dummy(crosscheck.plate_devices(str(path)))


def test_plate_netlist_without_plate_devices_fails(tmp_path):
    path = tmp_path / "th.spice"
    path.write_text(".subckt th vinp vinn trk topx topy vdd vss\n.ends th\n")
    with pytest.raises(ValueError, match="no transistor on topx"):
        crosscheck.plate_devices(str(path))


def test_plate_op_without_kit_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ValueError, match="PDK_ROOT"):
        OPERATING_POINT(crosscheck.plate_devices(PLATE_TH), str(tmp_path))


def test_plate_op_run_matches_the_case(monkeypatch, tmp_path):
    # one real ngspice run of benches/plate_op.sp, about 6 s
    monkeypatch.setattr(crosscheck, "PLATE_CELL", PLATE_TH)
    devices = crosscheck.plate_devices(PLATE_TH)
    capacitance, threshold, cox = crosscheck.plate_probes(OPERATING_POINT(devices, str(tmp_path)), devices)
    assert sum(capacitance.values()) == pytest.approx(87.939e-15, rel=1e-3)
    assert threshold == pytest.approx(0.5134, abs=1e-3)
    assert (tmp_path / "plate_op.log").exists()


# held

def held_path(case, corner):
    return case / "held" / corner / "held.txt"


def tracking_path(case, corner):
    return case / "tracking" / corner / "tracking.txt"


def held_verdict(output, corner):
    lines = [line for line in output.splitlines() if f"held record at the hold edge, {corner}:" in line]
    assert len(lines) == 1
    return lines[0].split()[0]


def noisy_sine(sndr_db, samples=32, signal_bin=15, seed=5):
    """A -1 dBFS sine with white noise of an exact rms, nothing of it at DC or in the signal bin."""
    amplitude = 1.8 * 10 ** (-1 / 20)
    bins = numpy.fft.rfft(numpy.random.default_rng(seed).standard_normal(samples))
    bins[[0, signal_bin]] = 0
    noise = numpy.fft.irfft(bins, samples)
    noise *= amplitude / numpy.sqrt(2) * 10 ** (-sndr_db / 20) / numpy.sqrt(numpy.mean(noise**2))
    return amplitude * numpy.sin(2 * numpy.pi * signal_bin * numpy.arange(samples) / samples + 0.2) + noise


def set_column(path, name, values):
    lines = path.read_text().splitlines()
    index = lines[0].split().index(name)
    rows = [lines[0]]
    for line, value in zip(lines[1:], values):
        words = line.split()
        words[index] = repr(float(value))
        rows.append(" ".join(words))
    path.write_text("\n".join(rows) + "\n")


def drop_line(path, number):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:number] + lines[number + 1:]) + "\n")


@pytest.mark.parametrize("corner", ["tt", "ff_hot"])
@pytest.mark.parametrize("offset, good", [(0.99, True), (-0.99, True), (1.01, False), (-1.01, False)])
def test_held_bounds(case, capsys, corner, offset, good):
    tracking = crosscheck.fft.spectrum(crosscheck.fft.read_record(tracking_path(case, corner)), 15).sndr_db
    set_column(held_path(case, corner), "edge", noisy_sine(tracking + offset))
    status, output = run(case, capsys)
    assert (status == 0) == good
    assert held_verdict(output.out, corner) == ("agrees" if good else "differs")


def test_held_reads_the_edge_column(case, capsys):
    set_column(held_path(case, "tt"), "held", noisy_sine(30.0))
    status, output = run(case, capsys)
    assert status == 0
    assert held_verdict(output.out, "tt") == "agrees"


def test_held_record_missing_a_sample_fails(case, capsys):
    drop_line(held_path(case, "ff_hot"), 12)
    status, output = run(case, capsys)
    assert status == 1
    assert output.out == ""
    assert "31 samples" in output.err


def test_tracking_record_of_other_length_fails(case, capsys):
    drop_line(tracking_path(case, "tt"), 3)
    status, output = run(case, capsys)
    assert status == 1
    assert output.out == ""
    assert "31 samples" in output.err


@pytest.mark.parametrize("column, word", [("edge", "abc"), ("edge", "nan"), ("sample", "x")])
def test_held_garbled_table_fails(case, capsys, column, word):
    edit_column(held_path(case, "tt"), column, lambda _: word)
    status, output = run(case, capsys)
    assert status == 1
    assert output.out == ""


def test_tracking_garbled_record_fails(case, capsys):
    lines = tracking_path(case, "ff_hot").read_text().splitlines()
    lines[4] = lines[4].split()[0] + " failed"
    tracking_path(case, "ff_hot").write_text("\n".join(lines) + "\n")
    status, output = run(case, capsys)
    assert status == 1
    assert output.out == ""
    assert "not a number" in output.err


def test_held_without_edge_column_fails(case, capsys):
    path = held_path(case, "tt")
    path.write_text(path.read_text().replace(" edge ", " edges ", 1))
    status, output = run(case, capsys)
    assert status == 1
    assert "no column edge" in output.err


@pytest.mark.parametrize("path", [held_path, tracking_path])
def test_held_missing_table_fails(case, capsys, path):
    os.remove(path(case, "ff_hot"))
    status, output = run(case, capsys)
    assert status == 1
    assert output.out == ""


# pair

def pair_netlist(tmp_path, monkeypatch, change):
    path = tmp_path / "ex_pair.spice"
    with open(os.path.join(PAIR_CASE, "ex_pair.spice")) as handle:
        path.write_text(change(handle.read()))
    monkeypatch.setattr(crosscheck, "PAIR_NETLIST", str(path))


def scaled_pair_output(monkeypatch, probes=1.0, gate=1.0):
    """The stored run with the op capacitances or the gate figure multiplied."""
    with open(PAIR_FULL) as handle:
        output = handle.read()
    output = re.sub(r"(?m)^(@m\S+ = )(\S+)$", lambda match: match[1] + repr(float(match[2]) * probes), output)
    output = re.sub(r"(?m)^(c_ga_ff = )(\S+)$", lambda match: match[1] + repr(float(match[2]) * gate), output)
    monkeypatch.setattr(crosscheck, "pair_simulate", lambda cell, folder, kit, probes=(): output if kit else SIMULATE(cell, folder, kit, probes))


def test_pair_netlist_of_the_case():
    lines, capacitors, devices = crosscheck.pair_netlist(crosscheck.PAIR_NETLIST)
    assert [name for name, _, nodes in devices if nodes[1] == "ga"] == ["x1", "x4", "x5", "x8"]
    assert len(devices) == 10
    # Cw0, Cw4, Cw5 and Cw6 touch ga
    assert crosscheck.pair_wiring(capacitors) == pytest.approx((0.412 + 0.0215 + 2.61 + 0.227) * 1e-15)
    assert not any(line.lower().startswith("x") for line in lines)


def test_pair_wiring_counts_capacitance_to_ground():
    assert crosscheck.pair_wiring([("ga", "0", 1e-15), ("gb", "ga", 2e-15), ("da", "vss", 4e-15)]) == pytest.approx(3e-15)


@pytest.mark.parametrize("factor, good", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False), (2.0, False), (-1.0, False)])
def test_pair_wiring_bounds(case, capsys, monkeypatch, factor, good):
    # the wiring-only run measures exactly the case's capacitors, so the hand sum is scaled
    real = crosscheck.pair_wiring
    monkeypatch.setattr(crosscheck, "pair_wiring", lambda capacitors: real(capacitors) / factor)
    status, output = run(case, capsys)
    assert (status == 0) == good
    assert verdict(output.out, "ex_pair ga without") == ("agrees" if good else "differs")
    assert verdict(output.out, "ex_pair ga transistor") == "agrees"


@pytest.mark.parametrize("factor, good", [(1.049, True), (1.051, False), (0.951, True), (0.949, False), (2.0, False), (-1.0, False)])
def test_pair_device_bounds(case, capsys, monkeypatch, factor, good):
    # the case's transistor part is 22.49585 - 3.2705 fF against 19.22727 fF of op capacitances
    scaled_pair_output(monkeypatch, probes=(22.49585 - 3.2705) / 19.22727 / factor)
    status, output = run(case, capsys)
    assert (status == 0) == good
    assert verdict(output.out, "ex_pair ga transistor") == ("agrees" if good else "differs")
    assert verdict(output.out, "ex_pair ga without") == "agrees"


def test_pair_gate_of_wrong_sign(case, capsys, monkeypatch):
    scaled_pair_output(monkeypatch, gate=-1.0)
    status, output = run(case, capsys)
    assert status == 1
    assert verdict(output.out, "ex_pair ga transistor") == "differs"


def test_pair_zero_op_capacitance_is_no_agreement(case, capsys, monkeypatch):
    scaled_pair_output(monkeypatch, probes=0.0)
    status, output = run(case, capsys)
    assert status == 1
    assert verdict(output.out, "ex_pair ga transistor") == "differs"
    assert "not both positive" in output.out


def test_pair_missing_netlist_fails(case, capsys, monkeypatch, tmp_path):
    monkeypatch.setattr(crosscheck, "PAIR_NETLIST", str(tmp_path / "none.spice"))
    status, output = run(case, capsys)
    assert status == 1
    assert output.out == ""


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("Cw5 ga vss 2.61e-15", "Cw5 ga vss abc"), "not a number"),
    (lambda text: text.replace("Cw5 ga vss 2.61e-15", "Cw5 ga vss inf"), "not a number"),
    (lambda text: text.replace("Rfloat0 loose 0 1e15", "Rfloat0 loose 0 x"), "not a number"),
    (lambda text: text.replace("ga gb sa sb vss", "ga gb sa sb"), "ports"),
    (lambda text: text.replace(".ends ex_pair", ""), "no complete subcircuit"),
    (lambda text: text.replace(".subckt ex_pair", ".subckt ex_pairs"), "no complete subcircuit"),
    (lambda text: text.replace(" ga da vss", " gb da vss"), "no transistor"),
    (lambda text: text.replace("Cw6 ga sa", "Cw6 ga loose"), "not a port"),
    (lambda text: text.replace("Cw12 loose vss 0.05e-15", "D0 loose vss sky130_fd_pr__diode_pw2nd_05v5 area=1"), "neither"),
])
def test_pair_garbled_netlist_fails(case, capsys, monkeypatch, tmp_path, change, message):
    pair_netlist(tmp_path, monkeypatch, change)
    status, output = run(case, capsys)
    assert status == 1
    assert output.out == ""
    assert message in output.err


def test_pair_node_without_wiring_fails(case, capsys, monkeypatch, tmp_path):
    # the bench finds no capacitance at gb once the transistors are out
    pair_netlist(tmp_path, monkeypatch, lambda text: re.sub(r"(?m)^Cw[2478] .*\n", "", text))
    status, output = run(case, capsys)
    assert status == 1
    assert output.out == ""
    assert "ngspice failed" in output.err


@pytest.mark.parametrize("change", [
    lambda text: text.replace("c_ga_ff = ", "c_ga = "),
    lambda text: text.replace("c_ga_ff = 2.2495849370e+01", "c_ga_ff = nan"),
    lambda text: re.sub(r"(?m)^@m\.xdut\.x5\.\S+\[cgso\].*\n", "", text),
    lambda text: text + "c_ga_ff = 2.2495849370e+01\n",
])
def test_pair_output_garbled_or_lacking_a_value_fails(case, capsys, monkeypatch, change):
    with open(PAIR_FULL) as handle:
        output = change(handle.read())
    monkeypatch.setattr(crosscheck, "pair_simulate", lambda cell, folder, kit, probes=(): output if kit else SIMULATE(cell, folder, kit, probes))
    status, result = run(case, capsys)
    assert status == 1
    assert result.out == ""


def test_pair_run_without_kit_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ValueError, match="PDK_ROOT"):
        SIMULATE([], str(tmp_path), True)


def test_pair_models_of_an_unknown_section_fail():
    with pytest.raises(ValueError, match="no section nokit"):
        crosscheck.pair_models("nokit")


def test_pair_run_matches_the_case(monkeypatch, tmp_path):
    # real ngspice runs of benches/pair.sp on the case, with the kit and on the wiring alone
    monkeypatch.setattr(crosscheck, "pair_simulate", SIMULATE)
    results = crosscheck.pair_checks()
    assert [good for good, _ in results] == [True, True]
    assert "3.271 against 3.27" in results[0][1]
    assert "19.23 against 19.23, ratio 0.9999" in results[1][1]
    assert (tmp_path / "pair_run" / "full.log").exists()


DECISION_LOG = os.path.join("decision", "tt", "run.log")


def test_comparator_wiring_of_the_case():
    assert crosscheck.comparator_wiring(os.path.join(CASE, "comparator.spice")) == pytest.approx(3e-15)


def decision_expected(case):
    values = crosscheck.records.sizing(str(case / "values.tcl"))
    log = case / DECISION_LOG
    measured = crosscheck.printed(str(log), "latch_rise_ns")
    good, text = crosscheck.decision_latch(str(case), values)
    ratio = float(re.search(r"ratio (\S+)$", text)[1])
    return measured / ratio


@pytest.mark.parametrize("factor, good", [(1.95, True), (2.05, False), (0.52, True), (0.48, False)])
def test_decision_bounds(case, capsys, factor, good):
    expected = decision_expected(case)
    log = case / DECISION_LOG
    log.write_text(log.read_text().replace("latch_rise_ns = 3.0000000000e-01", f"latch_rise_ns = {expected * factor:.10e}"))
    status = crosscheck.main(["crosscheck.py", str(case), str(case / "values.tcl")])
    output = capsys.readouterr()
    assert status == (0 if good else 1)
    assert output.out.splitlines()[-1] == ("10 passed, 0 failed" if good else "9 passed, 1 failed")


def test_decision_hand_figure(case):
    # 2 x 8.61 fF x 0.74 V / 103.3 uA = 123.4 ps; 427.8 uS x 7.03 mV x 123.4 ps / 8.61 fF = 43.1 mV;
    # 29.2 ps x (10 fF + 2 fF) / 10 fF x ln(0.9 V / 43.1 mV) = 106.5 ps
    assert decision_expected(case) == pytest.approx(0.2299, rel=0.002)


@pytest.mark.parametrize("text, message", [
    ("", "0 lines of latch_rise_ns"),
    ("latch_rise_ns = 3e-01\nlatch_rise_ns = 3e-01\n", "2 lines of latch_rise_ns"),
    ("latch_rise_ns = three\n", "is not a number"),
])
def test_decision_garbled_log_fails(case, capsys, text, message):
    (case / DECISION_LOG).write_text(text)
    assert crosscheck.main(["crosscheck.py", str(case), str(case / "values.tcl")]) == 1
    output = capsys.readouterr()
    assert message in output.err
    assert "passed" not in output.out


def test_decision_missing_log_fails(case, capsys):
    os.remove(case / DECISION_LOG)
    assert crosscheck.main(["crosscheck.py", str(case), str(case / "values.tcl")]) == 1
    assert "passed" not in capsys.readouterr().out


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("C0 dn", "C0 dx").replace("C1 dn", "C1 dx").replace("C2 vinp dn", "C2 vinp dx"), "no capacitor touches dn"),
    (lambda text: text.replace(".subckt comparator", ".subckt other"), "has no subcircuit comparator"),
    (lambda text: text.replace("1.5f", "1.5q"), "is not a number"),
])
def test_decision_bad_netlist_fails(case, capsys, monkeypatch, tmp_path, change, message):
    with open(os.path.join(CASE, "comparator.spice")) as handle:
        text = change(handle.read())
    path = tmp_path / "comparator.spice"
    path.write_text(text)
    monkeypatch.setattr(crosscheck, "DECISION_NETLIST", str(path))
    assert crosscheck.main(["crosscheck.py", str(case), str(case / "values.tcl")]) == 1
    output = capsys.readouterr()
    assert message in output.err
    assert "passed" not in output.out


def test_decision_missing_netlist_fails(case, capsys, monkeypatch, tmp_path):
    monkeypatch.setattr(crosscheck, "DECISION_NETLIST", str(tmp_path / "none.spice"))
    assert crosscheck.main(["crosscheck.py", str(case), str(case / "values.tcl")]) == 1
    assert "passed" not in capsys.readouterr().out
