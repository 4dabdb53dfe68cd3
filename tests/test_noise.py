import math
import os
import sys

import numpy
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import noise  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "noise")
RECORD = os.path.join(CASE, "record_tt.txt")
LSB = 9.375e-3
VDD = 1.8
SIGMA = 0.7e-3
LEVELS = [SIGMA * (index - 2) for index in range(5)]


def case_levels():
    with open(os.path.join(CASE, "levels_tt.txt")) as handle:
        return [float(line) for line in handle]


def draws(levels, count, sigma, mu=0.0, seed=1):
    """Decisions of a comparator with Gaussian noise, count at each level."""
    generator = numpy.random.default_rng(seed)
    ones = []
    for level in levels:
        ones.append(int(numpy.sum(generator.random(count) < noise.normal_cdf((level - mu) / sigma))))
    return ones


def decided(cycles, sigmas, seed=1):
    """One decision per cycle, each run of the schedule with its own sigma."""
    generator = numpy.random.default_rng(seed)
    length = len(cycles) // len(sigmas)
    return [int(generator.random() < noise.normal_cdf(level / sigmas[index // length])) for index, level in enumerate(cycles)]


def table(cycles, decisions, reset=1.795, supply=VDD):
    """A record as the bench writes it: three rows a cycle, the decision on the third."""
    rows = 3 * len(cycles) + 1
    columns = {name: numpy.zeros(rows) for name in noise.RECORD}
    columns["time"] = numpy.arange(rows) * noise.RESET
    columns["supply"][:] = supply
    columns["level"][0] = cycles[0]
    columns["out_p"][0], columns["out_n"][0] = supply, 0.0
    for cycle, level in enumerate(cycles):
        for row in (3 * cycle + 1, 3 * cycle + 2, 3 * cycle + 3):
            columns["level"][row] = level
        high, end = 3 * cycle + 1, 3 * cycle + 3
        columns["dn"][high] = columns["dp"][high] = reset
        value = decisions[cycle]
        if value is None:
            columns["lp"][end] = columns["ln"][end] = supply / 2
            columns["out_p"][end], columns["out_n"][end] = columns["out_p"][end - 3], columns["out_n"][end - 3]
        else:
            columns["lp"][end], columns["ln"][end] = (supply, 0.0) if value else (0.0, supply)
            columns["out_p"][end], columns["out_n"][end] = (supply, 0.0) if value else (0.0, supply)
        for row in (high, high + 1):
            columns["out_p"][row], columns["out_n"][row] = columns["out_p"][end - 3], columns["out_n"][end - 3]
    return columns


def write(path, columns):
    names = ["time"] + noise.RECORD
    lines = [" " + " ".join(f"{name:<16}" for name in names)]
    for row in range(len(columns["time"])):
        lines.append(" " + " ".join(f"{columns[name][row]: .10e}" for name in names))
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def edit(path, change):
    with open(RECORD) as handle:
        lines = handle.read().splitlines()
    path.write_text("\n".join(change(lines)) + "\n")
    return str(path)


# probit fit

def test_fit_of_exact_fractions():
    counts = [10**6] * 5
    ones = [round(count * noise.normal_cdf((level - 0.1e-3) / SIGMA)) for level, count in zip(LEVELS, counts)]
    mu, sigma = noise.probit(LEVELS, ones, counts)
    assert sigma == pytest.approx(SIGMA, rel=1e-3)
    assert mu == pytest.approx(0.1e-3, abs=1e-6)


@pytest.mark.parametrize("seed", range(1, 6))
def test_fit_of_seeded_draws(seed):
    ones = draws(LEVELS, 2000, SIGMA, mu=-0.2e-3, seed=seed)
    mu, sigma = noise.probit(LEVELS, ones, [2000] * 5)
    assert sigma == pytest.approx(SIGMA, rel=0.1)
    assert mu == pytest.approx(-0.2e-3, abs=0.1 * SIGMA)


def test_fit_of_short_form_draws_on_average():
    sigmas = [noise.probit(LEVELS, draws(LEVELS, 200, SIGMA, seed=seed), [200] * 5)[1] for seed in range(40)]
    assert numpy.mean(sigmas) == pytest.approx(SIGMA, rel=0.05)


@pytest.mark.parametrize("ones", [[200] * 5, [0] * 5])
def test_all_decisions_alike_fail(ones):
    with pytest.raises(ValueError, match="every decision is the same"):
        noise.probit(LEVELS, ones, [200] * 5)


def test_one_mixed_input_fails():
    with pytest.raises(ValueError, match="1 input"):
        noise.probit(LEVELS, [0, 0, 100, 200, 200], [200] * 5)


def test_two_mixed_inputs_fit():
    mu, sigma = noise.probit(LEVELS, [0, 0, 100, 190, 200], [200] * 5)
    assert 0 < sigma < SIGMA and abs(mu) < SIGMA


def test_reversed_polarity_fails():
    with pytest.raises(ValueError, match="polarity"):
        noise.probit(LEVELS, draws(LEVELS, 2000, SIGMA)[::-1], [2000] * 5)


def test_more_ones_than_decisions_fail():
    with pytest.raises(ValueError, match="more ones"):
        noise.probit(LEVELS, [0, 10, 100, 190, 201], [200] * 5)


# worst of two runs

@pytest.mark.parametrize("first, second", [(0.5e-3, 1.0e-3), (1.0e-3, 0.5e-3)])
def test_larger_sigma_of_two_runs(first, second):
    cycles = noise.schedule(LEVELS, 2000, 2)
    result = noise.figures(table(cycles, decided(cycles, [first, second])), cycles, 2, LSB)
    assert result["sigma_upward_lsb"] == pytest.approx(first / LSB, rel=0.1)
    assert result["sigma_downward_lsb"] == pytest.approx(second / LSB, rel=0.1)
    assert result["sigma_lsb"] == max(result["sigma_upward_lsb"], result["sigma_downward_lsb"])
    assert result["decisions"] == 10000


@pytest.mark.parametrize("order", [[("a", 0, 1.0, 5), ("b", 0, 2.0, 5)], [("b", 0, 2.0, 5), ("a", 0, 1.0, 5)]])
def test_worst_takes_the_larger(order):
    assert noise.worst(order)[0] == "b"


def test_schedule_runs_up_then_down():
    cycles = noise.schedule([3, 1, 2], 2, 2)
    assert cycles == [1, 1, 2, 2, 3, 3, 3, 3, 2, 2, 1, 1]


def test_one_run_all_alike_fails():
    cycles = noise.schedule(LEVELS, 200, 2)
    decisions = decided(cycles, [SIGMA, SIGMA])
    decisions[1000:] = [1] * 1000
    with pytest.raises(ValueError, match="every decision is the same"):
        noise.figures(table(cycles, decisions), cycles, 2, LSB)


# the bench's own record (tt schematic, 20 decisions at each input, upward and downward)

def test_bench_record():
    cycles = noise.schedule(case_levels(), 20, 2)
    result = noise.figures(noise.read_record(RECORD), cycles, 2, LSB)
    assert result["sigma_lsb"] == pytest.approx(0.0893559, rel=1e-5)
    assert result["sigma_upward_lsb"] == pytest.approx(0.0713918, rel=1e-5)
    assert result["offset_lsb"] == pytest.approx(-0.0146518, rel=1e-4)
    assert result["decisions"] == 100 and result["unresolved"] == 0


def test_missing_input_in_record_fails(tmp_path):
    # the third input's cycles of the upward run carry the second input
    levels = case_levels()

    def replace(lines):
        header, rows = lines[0], lines[1:]
        for index in range(3 * 40 + 1, 3 * 60 + 1):
            words = rows[index].split()
            words[1] = f"{levels[1]:.8e}"
            rows[index] = " ".join(words)
        return [header] + rows

    cycles = noise.schedule(levels, 20, 2)
    with pytest.raises(ValueError, match="cycle 40 ran at"):
        noise.figures(noise.read_record(edit(tmp_path / "record.txt", replace)), cycles, 2, LSB)


def test_plan_of_four_inputs_fails():
    cycles = noise.schedule(LEVELS[:4], 200, 1)
    with pytest.raises(ValueError, match="4 inputs"):
        noise.figures(table(cycles, decided(cycles, [SIGMA])), cycles, 1, LSB)


@pytest.mark.parametrize("cut", [1, 3, 30])
def test_short_record_fails(tmp_path, cut):
    cycles = noise.schedule(case_levels(), 20, 2)
    record = noise.read_record(edit(tmp_path / "record.txt", lambda lines: lines[:-cut]))
    with pytest.raises(ValueError, match="cycles in the record"):
        noise.figures(record, cycles, 2, LSB)


def test_row_missing_inside_fails(tmp_path):
    cycles = noise.schedule(case_levels(), 20, 2)
    record = noise.read_record(edit(tmp_path / "record.txt", lambda lines: lines[:50] + lines[51:] + lines[-1:]))
    with pytest.raises(ValueError, match="not sampled"):
        noise.figures(record, cycles, 2, LSB)


@pytest.mark.parametrize("word", ["abc", "nan", "-inf"])
def test_garbled_value_fails(tmp_path, word):
    def garble(lines):
        words = lines[40].split()
        words[5] = word
        return lines[:40] + [" ".join(words)] + lines[41:]

    with pytest.raises(ValueError, match="line 41"):
        noise.read_record(edit(tmp_path / "record.txt", garble))


def test_missing_column_fails(tmp_path):
    path = edit(tmp_path / "record.txt", lambda lines: [" ".join(line.split()[:-1]) for line in lines])
    with pytest.raises(ValueError, match="no column out_n"):
        noise.read_record(path)


def test_empty_record_fails(tmp_path):
    (tmp_path / "record.txt").write_text("")
    with pytest.raises(ValueError, match="no rows"):
        noise.read_record(str(tmp_path / "record.txt"))


def test_record_file_round_trip(tmp_path):
    cycles = noise.schedule(LEVELS, 200, 1)
    columns = table(cycles, decided(cycles, [SIGMA]))
    direct = noise.figures(columns, cycles, 1, LSB)
    assert noise.figures(noise.read_record(write(tmp_path / "record.txt", columns)), cycles, 1, LSB) == direct


# reset, resolution and the output latch

@pytest.mark.parametrize("reset, good", [(0.97 * VDD, True), (0.969 * VDD, False)])
def test_reset_level(reset, good):
    cycles = noise.schedule(LEVELS, 200, 1)
    columns = table(cycles, decided(cycles, [SIGMA]), reset=reset)
    if good:
        noise.figures(columns, cycles, 1, LSB)
    else:
        with pytest.raises(ValueError, match="did not reset in cycle 0"):
            noise.figures(columns, cycles, 1, LSB)


def test_latch_left_high_fails():
    cycles = noise.schedule(LEVELS, 200, 1)
    columns = table(cycles, decided(cycles, [SIGMA]))
    columns["ln"][3 * 7 + 1] = 0.2
    with pytest.raises(ValueError, match="did not reset in cycle 7"):
        noise.figures(columns, cycles, 1, LSB)


@pytest.mark.parametrize("late, good", [(10, True), (11, False)])
def test_unresolved_decisions(late, good):
    cycles = noise.schedule(LEVELS, 200, 1)
    decisions = decided(cycles, [SIGMA])
    for index in range(late):
        decisions[450 + 3 * index] = None
    columns = table(cycles, decisions)
    if good:
        result = noise.figures(columns, cycles, 1, LSB)
        assert result["unresolved"] == late and result["decisions"] == 1000 - late
    else:
        with pytest.raises(ValueError, match="11 of 1000 decisions unresolved"):
            noise.figures(columns, cycles, 1, LSB)


def test_output_latch_half_way_counts_as_unresolved():
    cycles = noise.schedule(LEVELS, 200, 1)
    columns = table(cycles, decided(cycles, [SIGMA]))
    columns["out_p"][3 * 300 + 3] = 1.0
    assert noise.figures(columns, cycles, 1, LSB)["unresolved"] == 1


def test_output_latch_the_wrong_way_fails():
    cycles = noise.schedule(LEVELS, 200, 1)
    columns = table(cycles, decided(cycles, [SIGMA]))
    row = 3 * 300 + 3
    columns["out_p"][row], columns["out_n"][row] = columns["out_n"][row], columns["out_p"][row]
    with pytest.raises(ValueError, match="do not follow the latch in cycle 300"):
        noise.figures(columns, cycles, 1, LSB)


# static case: density, saturation, printed values, placement

def spectrum(spread):
    frequency = numpy.logspace(7, 10.5, 176)
    density = 10e-9 * numpy.where(frequency < 2e9, spread, 1.0)
    return {"frequency": frequency, "inoise_spectrum": density, "onoise_spectrum": density}


@pytest.mark.parametrize("spread, good", [(1.25, True), (1.26, False)])
def test_white_density_spread(spread, good):
    if good:
        density = noise.white_density(spectrum(spread))
        assert 10e-9 < density < 12.5e-9
    else:
        with pytest.raises(ValueError, match="not white"):
            noise.white_density(spectrum(spread))


def test_white_density_is_the_power_mean_in_the_band():
    frequency = numpy.logspace(7, 10.5, 176)
    density = numpy.where(frequency < 0.5e9, 50e-9, numpy.where(frequency > 5e9, 1e-9, 9e-9))
    assert noise.white_density({"frequency": frequency, "inoise_spectrum": density}) == pytest.approx(9e-9)


def test_band_without_points_fails():
    frequency = numpy.logspace(7, 8, 10)
    with pytest.raises(ValueError, match="0 noise points"):
        noise.white_density({"frequency": frequency, "inoise_spectrum": numpy.full(10, 1e-8)})


DEVICES = [("xinp", "sky130_fd_pr__nfet_01v8"), ("xinn", "sky130_fd_pr__nfet_01v8")]


def operating_point(vds_n):
    lines = []
    for name, vds in (("xinp", 1.1), ("xinn", vds_n)):
        lines.append(f"@m.xstatic.{name}.msky130_fd_pr__nfet_01v8[vds] = {vds:e}")
        lines.append(f"@m.xstatic.{name}.msky130_fd_pr__nfet_01v8[vdsat] = 1.700000e-01")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("vds, good", [(0.171, True), (0.169, False)])
def test_saturation(vds, good):
    if good:
        noise.saturation(operating_point(vds), DEVICES)
    else:
        with pytest.raises(ValueError, match="xinn is not saturated"):
            noise.saturation(operating_point(vds), DEVICES)


def test_saturation_without_values_fails():
    with pytest.raises(ValueError, match="no vds or vdsat for xinn"):
        noise.saturation(operating_point(1.0).split("\n@m.xstatic.xinn")[0], DEVICES)


@pytest.mark.parametrize("output, message", [
    ("integration = 1.2e-10\n", "printed 0 values"),
    ("threshold = 1e-6\nthreshold = 2e-6\n", "printed 2 values"),
    ("threshold = nan\n", "not a finite number"),
])
def test_printed_value_missing_or_garbled(output, message):
    with pytest.raises(ValueError, match=message):
        noise.printed(output, "threshold")


def test_placed_levels():
    levels, expected = noise.placed(10e-9, 125e-12, 0.1e-3, 4 * LSB)
    assert expected == pytest.approx(10e-9 / math.sqrt(250e-12))
    assert levels == pytest.approx([0.1e-3 + expected * step for step in (-2, -1, 0, 1, 2)])


@pytest.mark.parametrize("integration, threshold, message", [
    (0.0, 0.0, "integration time"),
    (noise.DECIDE, 0.0, "integration time"),
    (125e-12, 4 * LSB * (1 - 2 ** -12), "end of the search"),
    (125e-12, -4 * LSB * (1 - 2 ** -12), "end of the search"),
])
def test_placed_out_of_bounds(integration, threshold, message):
    with pytest.raises(ValueError, match=message):
        noise.placed(10e-9, integration, threshold, 4 * LSB)


# netlist edits

def cell_text():
    with open(os.path.join(ROOT, "cells", "comparator.spice")) as handle:
        return handle.read()


def test_outputs_opened_on_the_cell():
    text = noise.open_outputs(cell_text())
    assert ".subckt comparator_open vinp vinn clk outp outn vdd vss dn dp" in text
    assert ".ends comparator_open" in text
    assert len(noise.body(text, "comparator_open")) == len(noise.body(cell_text()))


def test_outputs_opened_over_continued_ports():
    with open(os.path.join(CASE, "continued.spice")) as handle:
        text = noise.open_outputs(handle.read())
    assert ".subckt comparator_open vinp vinn clk outp outn vdd vss dn dp" in text
    assert "x1 dn vinp tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5" in text


def test_output_already_a_port_fails():
    text = cell_text().replace("outn vdd vss\n", "outn vdd vss dn\n", 1)
    with pytest.raises(ValueError, match="dn is a port"):
        noise.open_outputs(text)


def test_output_net_missing_fails():
    text = cell_text().replace(" dp ", " dq ")
    with pytest.raises(ValueError, match="no net dp"):
        noise.open_outputs(text)


@pytest.mark.parametrize("change", [lambda text: text.replace(".subckt comparator", ".subckt other"),
                                    lambda text: text.replace(".ends", "*")])
def test_netlist_without_the_cell_fails(change):
    with pytest.raises(ValueError, match="no complete subcircuit comparator"):
        noise.open_outputs(change(cell_text()))


def test_input_devices_of_the_cell():
    assert noise.input_devices(cell_text()) == DEVICES


def test_input_devices_missing_fail():
    with pytest.raises(ValueError, match="1 input device"):
        noise.input_devices(cell_text().replace("dp vinn tail", "dp vbias tail"))


def test_kit_without_the_corner_fails(tmp_path):
    with pytest.raises(ValueError, match="no section nokit"):
        noise.kit_files(str(tmp_path), corner="nokit")


# failures reach the exit status

def test_failed_simulation_raises(tmp_path):
    deck = "* broken\nv1 a 0 1\nr1 a 0 1k\n.control\ntran 1n 10n\nmeas tran level find v(b) at=5n\n.endc\n.end\n"
    with pytest.raises(ValueError, match="ngspice failed on broken.sp"):
        noise.ngspice(str(tmp_path), "broken", deck)


def test_bench_exits_non_zero_on_a_bad_netlist(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(cell_text().replace(" dp ", " dq "))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise.main(["noise.py"]) == 1
    output = capsys.readouterr()
    assert output.out == "" and "input device" in output.err


# the source against .noise on the static case (runs ngspice, about 10 s)

def test_source_against_noise(tmp_path):
    header, netlist = noise.kit_files(str(tmp_path))
    result = noise.crosscheck(header, netlist, str(tmp_path))
    # the held samples' density, 2 NA^2 NT sinc^2(f NT), and the output variance in the band within 10 %
    assert result["source_ratio"] == pytest.approx(1, abs=0.1)
    assert result["variance_ratio"] == pytest.approx(1, abs=0.1)
    assert 1 < result["density_nv"] < 100


# the clocked decks on the tt schematic (runs ngspice, a few seconds)

def test_pilot_and_record_decks(tmp_path):
    folder = str(tmp_path)
    header, netlist = noise.kit_files(folder)
    output = noise.ngspice(folder, "pilot", noise.pilot_deck(header, netlist, 1, 4 * LSB))
    integration, threshold = noise.printed(output, "integration"), noise.printed(output, "threshold")
    assert 50e-12 < integration < 400e-12
    assert abs(threshold) < LSB

    cycles = noise.schedule([threshold + step * 1e-3 for step in (-2, -1, 0, 1, 2)], 4, 1)
    noise.ngspice(folder, "record", noise.record_deck(header, netlist, 1, cycles, 1e-6))
    decisions = noise.decisions(noise.read_record(os.path.join(folder, "record.txt")), cycles)
    assert decisions[:4] == [0] * 4 and decisions[-4:] == [1] * 4
