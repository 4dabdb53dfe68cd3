#!/usr/bin/env python3
"""Usage: python3 benches/noise.py [--long] [--crosscheck] [--folder DIR]

As a signoff command bench it reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_SEED.
Without them it builds the tt schematic of the comparator from PDK_ROOT into DIR (build/noise/tt).
"""
import argparse
import math
import os
import re
import subprocess
import sys

import numpy

import records

CELL = "comparator"
OUTPUTS = ("dn", "dp")
INPUTS = ("vinp", "vinn")
KIT_CELLS = "sky130_fd_sc_hd"

# the noise source steps a quarter STEP past each multiple of STEP, the clock and input corners half a STEP
# past, and runs end on a multiple, because ngspice stops with a tiny time step where two breakpoints nearly meet
STEP = 40e-12
EDGE = 2 * STEP
RESET = 1.5e-9
DECIDE = 2 * RESET
PERIOD = RESET + DECIDE
LOAD = 2e-15

BAND = (0.5e9, 5e9)
FLATNESS = 1.25
LEVELS = 5
SHORT = 200
LONG = 2000
UNRESOLVED = 0.01
SPAN_LSB = 4.0
HALVINGS = 13
CROSSCHECK_NS = 300
SEGMENT = 20e-9


def normal_cdf(z):
    if z < 0:
        return 0.5 * math.erfc(-z / math.sqrt(2))
    return 1 - 0.5 * math.erfc(z / math.sqrt(2))


def normal_pdf(z):
    return math.exp(-z * z / 2) / math.sqrt(2 * math.pi)


# probit fit

def likelihood(x, ones, counts, offset, slope):
    total = 0.0
    for xi, one, count in zip(x, ones, counts):
        eta = offset + slope * xi
        total += one * math.log(max(normal_cdf(eta), 1e-300)) + (count - one) * math.log(max(normal_cdf(-eta), 1e-300))
    return total


def probit(levels, ones, counts):
    """Threshold mu and sigma of p = Phi((v - mu) / sigma), by maximum likelihood (Fisher scoring)."""
    levels = [float(level) for level in levels]
    if len(levels) != len(ones) or len(levels) != len(counts):
        raise ValueError("levels, ones and counts differ in length")
    if any(count <= 0 or not 0 <= one <= count for one, count in zip(ones, counts)):
        raise ValueError("a level has no decisions, or more ones than decisions")
    if sum(ones) == 0 or sum(ones) == sum(counts):
        raise ValueError("every decision is the same, so the record says nothing about sigma")
    mixed = sum(1 for one, count in zip(ones, counts) if 0 < one < count)
    if mixed < 2:
        raise ValueError(f"{mixed} input(s) between all zeros and all ones, where the fit needs two or more")

    # inputs scaled to about +-1, so that the fit's steps are of order one
    centre = sum(levels) / len(levels)
    scale = max(abs(level - centre) for level in levels)
    x = [(level - centre) / scale for level in levels]
    offset, slope = 0.0, 1.0
    best = likelihood(x, ones, counts, offset, slope)
    for _ in range(100):
        info = [[0.0, 0.0], [0.0, 0.0]]
        score = [0.0, 0.0]
        for xi, one, count in zip(x, ones, counts):
            eta = max(-30.0, min(30.0, offset + slope * xi))
            p = min(max(normal_cdf(eta), 1e-300), 1 - 1e-16)
            density = normal_pdf(eta)
            weight = count * density * density / (p * (1 - p))
            residual = (one - count * p) * density / (p * (1 - p))
            for row, a in enumerate((1.0, xi)):
                score[row] += residual * a
                for column, b in enumerate((1.0, xi)):
                    info[row][column] += weight * a * b
        determinant = info[0][0] * info[1][1] - info[0][1] * info[1][0]
        if not determinant > 0:
            raise ValueError("the fit is singular")
        step_offset = (info[1][1] * score[0] - info[0][1] * score[1]) / determinant
        step_slope = (info[0][0] * score[1] - info[1][0] * score[0]) / determinant

        # halved until the likelihood does not fall
        for _ in range(30):
            trial = likelihood(x, ones, counts, offset + step_offset, slope + step_slope)
            if trial >= best - 1e-12:
                break
            step_offset, step_slope = step_offset / 2, step_slope / 2
        offset, slope, best = offset + step_offset, slope + step_slope, trial
        if abs(step_offset) < 1e-9 and abs(step_slope) < 1e-9 * abs(slope):
            if slope <= 0:
                raise ValueError("fewer ones at higher inputs, so the comparator's polarity is reversed")
            return centre - offset / slope * scale, scale / slope
    raise ValueError("the fit does not converge")


def worst(fits):
    """The fit with the largest sigma, of (name, mu, sigma, decisions) tuples."""
    if not fits:
        raise ValueError("no record to report")
    return max(fits, key=lambda fit: fit[2])


# netlist edits

def joined(text):
    return re.sub(r"[ \t]*\n\s*\+\s*", " ", text)


def body(text, cell=CELL):
    """Words of each line of subcircuit cell, its port line first."""
    lines = []
    inside = False
    for line in joined(text).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
            if inside:
                lines.append(words)
        elif words[0].lower() == ".ends":
            if inside:
                return lines
            inside = False
        elif inside:
            lines.append(words)
    raise ValueError(f"the netlist has no complete subcircuit {cell}")


def open_outputs(text, cell=CELL, nets=OUTPUTS):
    """The netlist with subcircuit cell renamed cell_open and nets added to the end of its ports."""
    words = body(text, cell)
    ports = [word for word in words[0][2:] if "=" not in word]
    settings = [word for word in words[0][2:] if "=" in word]
    for net in nets:
        if net in (port.lower() for port in ports):
            raise ValueError(f"{net} is a port of {cell} already")
        if not any(net in (word.lower() for word in line[1:]) for line in words[1:]):
            raise ValueError(f"subcircuit {cell} has no net {net}")

    lines = joined(text).splitlines()
    inside = False
    for index, line in enumerate(lines):
        head = line.split()
        if len(head) > 1 and head[0].lower() == ".subckt" and head[1].lower() == cell:
            lines[index] = " ".join([".subckt", f"{cell}_open"] + ports + list(nets) + settings)
            inside = True
        elif inside and head and head[0].lower() == ".ends":
            lines[index] = f".ends {cell}_open"
            inside = False
    return "\n".join(lines) + "\n"


def input_devices(text, cell=CELL):
    """Name and model of each transistor with a gate on vinp or vinn and a drain or source on dn or dp."""
    devices = []
    for words in body(text, cell)[1:]:
        if words[0][0].lower() not in "xm" or len(words) < 6:
            continue
        nodes = [word.lower() for word in words[1:5]]
        model = next((word for word in words[5:] if "=" not in word), None)
        if model and nodes[1] in INPUTS and {nodes[0], nodes[2]} & set(OUTPUTS):
            devices.append((words[0].lower(), model.lower()))
    if len(devices) < 2:
        raise ValueError(f"{len(devices)} input device(s) found between {'/'.join(INPUTS)} and {'/'.join(OUTPUTS)}")
    return devices


def kit_files(folder, corner="tt", temperature=27, supply=1.8):
    """Header and netlist of the schematic at corner, as signoff would give them."""
    if not os.environ.get("PDK_ROOT"):
        raise ValueError("PDK_ROOT is not set, so the kit's models cannot be found")
    kit = os.path.join(os.environ["PDK_ROOT"], "sky130A")
    combined = os.path.join(kit, "libs.tech", "combined")
    with open(os.path.join(combined, "sky130.lib.spice")) as handle:
        library = handle.read()
    section = re.search(rf"^\.lib {corner}\s*\n(.*?)^\.endl {corner}\b", library, re.M | re.S)
    if not section:
        raise ValueError(f"the kit's model library has no section {corner}")
    # the kit's own .lib call parses the whole file, which costs seconds, so its section is copied
    header = re.sub(r"^\.include\s+(\S+)", lambda m: f".include {os.path.join(combined, m[1])}", section[1], flags=re.M)
    header += f".temp {temperature}\n.param vdd={supply}\n"

    with open(os.path.join(records.ROOT, "cells", f"{CELL}.spice")) as handle:
        cell = handle.read()
    with open(os.path.join(kit, "libs.ref", KIT_CELLS, "spice", f"{KIT_CELLS}.spice")) as handle:
        standard = joined(handle.read())
    used = sorted(set(re.findall(rf"\b({KIT_CELLS}__\w+)", cell)))
    blocks = []
    for name in used:
        block = re.search(rf"^\.subckt {name}\b.*?^\.ends\b[^\n]*", standard, re.M | re.S | re.I)
        if not block:
            raise ValueError(f"the kit has no cell {name}")
        blocks.append(block[0])

    os.makedirs(folder, exist_ok=True)
    paths = os.path.join(folder, "header.spice"), os.path.join(folder, "cells.spice")
    with open(paths[0], "w") as handle:
        handle.write(f"* {corner}\n" + header)
    with open(paths[1], "w") as handle:
        handle.write("\n".join(blocks) + "\n" + cell)
    return paths


# simulation

def ngspice(folder, name, deck):
    """Runs deck in folder with one thread; any error fails."""
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(deck)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    output = run.stdout + run.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(output)
    trouble = re.search(r"^.*(error|aborted|timestep too small).*$", output, re.I | re.M)
    if run.returncode != 0 or trouble:
        reason = trouble[0].strip() if trouble else f"exit {run.returncode}"
        raise ValueError(f"ngspice failed on {name}.sp ({reason}), see {folder}/{name}.log")
    return output


def preamble(title, header, netlist, seed, klu=True):
    # seed before the header, because ngspice keeps the first .option seed
    lines = [f"* {title}", f".option seed={seed}", f".include {header}", f".include {netlist}"]
    if klu:
        # noise is not available with klu, and sparse was five times slower on these transients
        lines.append(".options klu interp")
    lines += [".csparam rail={vdd}", "vdd vdd 0 {vdd}", "vss vss 0 0", "vcm cm 0 {vdd/2}",
              "ep vinp cm d 0 0.5", "en vinn cm d 0 -0.5"]
    return lines


def held_noise(amplitude):
    # trnoise draws differ from run to run whatever the seed, while trrandom follows .option seed
    return f"trrandom(2 {STEP:g} {STEP / 4:g} {amplitude:.6e} 0)"


def static_deck(header, netlist, devices, seed, amplitude=None, length=None):
    """The preamplifier at a static point of its integration: .noise, or a transient with the source."""
    transient = amplitude is not None
    lines = preamble("comparator preamplifier at a static bias", header, netlist, seed, klu=transient)
    source = f" {held_noise(amplitude)}" if transient else ""
    lines += [
        "vclk clk 0 {vdd}",
        f"vd d 0 dc 0 ac 1{source}",
        "* dn and dp are held at 2/3 vdd, midway in their fall from vdd to where the latch NMOS let go, with the",
        "* pair saturated. The inductors set that bias and are open circuits in the noise band.",
        "vhold hold 0 {2*vdd/3}",
        "lhold_n dn hold 1",
        "lhold_p dp hold 1",
        f"xstatic vinp vinn clk outp outn vdd vss dn dp {CELL}_open",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    if transient:
        lines += [
            f"tran {STEP / 2:g} {length:g} 0 {STEP / 2:g}",
            "let source = v(d)",
            "let output = v(dn) - v(dp)",
            "wrdata static_tran.txt source output",
        ]
    else:
        lines.append("op")
        for name, model in devices:
            lines.append(f"print @m.xstatic.{name}.m{model}[vds] @m.xstatic.{name}.m{model}[vdsat]")
        lines += [
            "noise v(dn,dp) vd dec 50 10meg 50g",
            "setplot noise1",
            "wrdata static_noise.txt frequency inoise_spectrum onoise_spectrum",
        ]
    return "\n".join(lines + [".endc", ".end", ""])


def clock_lines():
    return [
        f"vclk clk 0 pulse(0 {{vdd}} {RESET + STEP / 2:g} {EDGE:g} {EDGE:g} {DECIDE - EDGE:g} {PERIOD:g})",
        f"xdut vinp vinn clk outp outn vdd vss {CELL}",
        "* outputs loaded as by a flip-flop input",
        f"cloadp outp vss {LOAD:g}",
        f"cloadn outn vss {LOAD:g}",
    ]


def pilot_deck(header, netlist, seed, span):
    """Noiseless: the integration time, then the threshold by halving within +-span."""
    lines = preamble("comparator threshold and integration time, noiseless", header, netlist, seed)
    lines += ["vlevel d 0 dc 0"] + clock_lines()
    end = 2 * PERIOD
    lines += [
        ".control",
        "* vectors made before the first analysis live in const, so every later plot sees them",
        "let half = rail / 2",
        "let timing = vector(2)",
        "let bounds = vector(2)",
        f"let bounds[0] = {-span:.6e}",
        f"let bounds[1] = {span:.6e}",
        f"tran {STEP:g} {end:g} 0 {STEP:g}",
        "meas tran edge when v(clk)=$&half rise=2",
        "meas tran fall_n when v(xdut.dn)=$&half fall=2",
        "meas tran fall_p when v(xdut.dp)=$&half fall=2",
        "let timing[0] = (fall_n + fall_p) / 2 - edge",
        f"repeat {HALVINGS}",
        "  let middle = (bounds[0] + bounds[1]) / 2",
        "  alter vlevel dc = $&middle",
        f"  tran {STEP:g} {end:g} 0 {STEP:g}",
        f"  meas tran side_p find v(xdut.lp) at={end:g}",
        f"  meas tran side_n find v(xdut.ln) at={end:g}",
        "  if side_p > side_n",
        "    let bounds[1] = (bounds[0] + bounds[1]) / 2",
        "  else",
        "    let bounds[0] = (bounds[0] + bounds[1]) / 2",
        "  end",
        "end",
        "let integration = timing[0]",
        "let threshold = (bounds[0] + bounds[1]) / 2",
        "print integration threshold",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def placed(density, integration, threshold, span):
    """The inputs, one expected sigma apart around the threshold, and that sigma."""
    if not 0 < integration < DECIDE:
        raise ValueError(f"an integration time of {integration * 1e12:.0f} ps does not fit the high phase")
    if abs(threshold) > span * (1 - 2 ** (2 - HALVINGS)):
        raise ValueError(f"the threshold lies at the end of the search, +-{span * 1e3:.4g} mV")
    # white noise integrated over T has a noise bandwidth of 1 / (2 T)
    expected = density / math.sqrt(2 * integration)
    return [threshold + expected * (index - LEVELS // 2) for index in range(LEVELS)], expected


def schedule(levels, count, runs):
    """Input of every cycle: run 0 upward, run 1 downward, each level held for count cycles."""
    order = sorted(levels)
    cycles = []
    for run in range(runs):
        for level in order if run % 2 == 0 else order[::-1]:
            cycles += [level] * count
    return cycles


def record_deck(header, netlist, seed, cycles, amplitude):
    lines = preamble("comparator decisions with input noise", header, netlist, seed)
    points = [f"0 {cycles[0]:.9e}"]
    for index in range(1, len(cycles)):
        if cycles[index] != cycles[index - 1]:
            start = index * PERIOD + 5.5 * STEP
            points += [f"{start:.6e} {cycles[index - 1]:.9e}", f"{start + STEP:.6e} {cycles[index]:.9e}"]
    lines += [
        "vlevel level 0 pwl(" + " ".join(points) + ")",
        f"vnoise d level dc 0 {held_noise(amplitude)}",
    ] + clock_lines()
    lines += [
        ".control",
        f"tran {RESET:g} {len(cycles) * PERIOD:g} 0 {STEP:g}",
        "let level = v(level)",
        "let supply = v(vdd)",
        "let dn = v(xdut.dn)",
        "let dp = v(xdut.dp)",
        "let lp = v(xdut.lp)",
        "let ln = v(xdut.ln)",
        "let out_p = v(outp)",
        "let out_n = v(outn)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata record.txt " + " ".join(RECORD),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# records

SPECTRUM = ["frequency", "inoise_spectrum", "onoise_spectrum"]
RECORD = ["level", "supply", "dn", "dp", "lp", "ln", "out_p", "out_n"]


def white_density(spectrum, band=BAND):
    """Power mean of the input-referred density over band, which must be flat there within FLATNESS."""
    frequency, density = spectrum["frequency"], spectrum["inoise_spectrum"]
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 5:
        raise ValueError(f"{inside.sum()} noise points in {band[0] / 1e9:g} GHz to {band[1] / 1e9:g} GHz")
    values = density[inside]
    if numpy.any(values <= 0):
        raise ValueError("the input-referred density is not positive in the band")
    spread = values.max() / values.min()
    if spread > FLATNESS:
        raise ValueError(f"the input-referred density varies {spread:.3f} times over the band, so it is not white there")
    return math.sqrt(numpy.mean(values**2))


def saturation(output, devices):
    """Checks vds > vdsat for every input device from the printed op values."""
    found = {}
    for name, probe, value in re.findall(r"^@m\.xstatic\.(\w+)\.\w+\[(vds|vdsat)\]\s*=\s*(\S+)\s*$", output, re.M):
        found[name, probe] = float(value)
    for name, _ in devices:
        if (name, "vds") not in found or (name, "vdsat") not in found:
            raise ValueError(f"the static run printed no vds or vdsat for {name}")
        if abs(found[name, "vds"]) <= abs(found[name, "vdsat"]):
            raise ValueError(f"{name} is not saturated at the static bias (vds {found[name, 'vds']:.3f} V, "
                             f"vdsat {found[name, 'vdsat']:.3f} V)")
    return found


def printed(output, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", output, re.M)
    if len(found) != 1:
        raise ValueError(f"the run printed {len(found)} values of {name}")
    value = float(found[0])
    if not math.isfinite(value):
        raise ValueError(f"{name} = {found[0]} is not a finite number")
    return value


def decisions(table, cycles):
    """One entry per cycle: 1, 0, or None where the latch had not resolved at the falling edge."""
    time = table["time"]
    if len(time) != 3 * len(cycles) + 1:
        raise ValueError(f"{(len(time) - 1) / 3:g} cycles in the record where the plan has {len(cycles)}")
    grid = numpy.arange(len(time)) * RESET
    if numpy.max(numpy.abs(time - grid)) > 1e-12:
        raise ValueError("the record is not sampled every reset phase")

    result = []
    for cycle, planned in enumerate(cycles):
        reset, decided = 3 * cycle + 1, 3 * cycle + 3
        supply = table["supply"][decided]
        if abs(table["level"][decided] - planned) > 1e-7:
            raise ValueError(f"cycle {cycle} ran at {table['level'][decided]:.6g} V where the plan has {planned:.6g} V")

        # fully reset before the rising edge
        dn, dp, lp, ln = (table[name][reset] for name in ("dn", "dp", "lp", "ln"))
        if min(dn, dp) < 0.97 * supply or max(lp, ln) > 0.03 * supply:
            raise ValueError(f"the comparator did not reset in cycle {cycle} (dn {dn:.3f} V, dp {dp:.3f} V, "
                             f"lp {lp:.3f} V, ln {ln:.3f} V)")

        # a decision still under way at the falling edge is counted apart, one that went the wrong way fails
        latch = [table[name][decided] / supply for name in ("lp", "ln")]
        output = [table[name][decided] / supply for name in ("out_p", "out_n")]
        if not (resolved(latch) and resolved(output)):
            result.append(None)
        elif (latch[0] > latch[1]) != (output[0] > output[1]):
            raise ValueError(f"outp and outn do not follow the latch in cycle {cycle}")
        else:
            result.append(1 if latch[0] > latch[1] else 0)
    return result


def resolved(pair):
    return max(pair) >= 0.9 and min(pair) <= 0.1


def tally(cycles, decided, runs):
    """Per run: levels in ascending order, ones and resolved decisions at each."""
    if len(cycles) % runs or len(decided) != len(cycles):
        raise ValueError("the decisions do not split into the runs")
    length = len(cycles) // runs
    result = []
    for run in range(runs):
        part = range(run * length, (run + 1) * length)
        levels = sorted(set(cycles[index] for index in part))
        ones = [sum(1 for index in part if cycles[index] == level and decided[index] == 1) for level in levels]
        counts = [sum(1 for index in part if cycles[index] == level and decided[index] is not None) for level in levels]
        result.append((levels, ones, counts))
    return result


def figures(table, cycles, runs, lsb):
    decided = decisions(table, cycles)
    unresolved = sum(1 for value in decided if value is None)
    if unresolved > UNRESOLVED * len(decided):
        raise ValueError(f"{unresolved} of {len(decided)} decisions unresolved at the falling edge")
    fits = []
    for run, (levels, ones, counts) in enumerate(tally(cycles, decided, runs)):
        if len(levels) != LEVELS:
            raise ValueError(f"run {run} holds {len(levels)} inputs where the bench needs {LEVELS}")
        mu, sigma = probit(levels, ones, counts)
        fits.append(("upward" if run % 2 == 0 else "downward", mu, sigma, sum(counts)))
    name, mu, sigma, count = worst(fits)
    result = {"sigma_lsb": sigma / lsb, "sigma_mv": sigma * 1e3, "offset_lsb": mu / lsb, "decisions": count,
              "unresolved": unresolved}
    if runs > 1:
        for fit in fits:
            result[f"sigma_{fit[0]}_lsb"] = fit[2] / lsb
    return result


# cross-check of the source against .noise

def static_cells(netlist, folder):
    """The netlist with dn and dp opened, written into folder, and the input devices."""
    with open(netlist) as handle:
        text = handle.read()
    devices = input_devices(text)
    cells = os.path.join(folder, "static_cells.spice")
    with open(cells, "w") as handle:
        handle.write(open_outputs(text))
    return cells, devices


def welch(values, step, segment=SEGMENT):
    """One-sided density of values sampled every step, Hann windows overlapped by half."""
    length = int(round(segment / step))
    if len(values) < 2 * length:
        raise ValueError(f"{len(values)} samples, fewer than two segments of {length}")
    window = numpy.hanning(length)
    starts = range(0, len(values) - length + 1, length // 2)
    power = numpy.zeros(length // 2 + 1)
    for start in starts:
        piece = values[start:start + length]
        piece = piece - numpy.polyval(numpy.polyfit(numpy.arange(length), piece, 1), numpy.arange(length))
        power += numpy.abs(numpy.fft.rfft(piece * window)) ** 2
    density = 2 * power / len(starts) * step / numpy.sum(window**2)
    return numpy.fft.rfftfreq(length, step), density


def crosscheck(header, netlist, folder, seed=1, length=CROSSCHECK_NS * 1e-9):
    """The static case's output variance in the band from .noise and from a transient with the source."""
    os.makedirs(folder, exist_ok=True)
    cells, devices = static_cells(netlist, folder)

    ngspice(folder, "static_noise", static_deck(header, cells, devices, seed))
    spectrum = records.read_table(os.path.join(folder, "static_noise.txt"), SPECTRUM)
    density = white_density(spectrum)
    amplitude = density / math.sqrt(2 * STEP)
    ngspice(folder, "static_tran", static_deck(header, cells, devices, seed, amplitude, length))
    wave = records.read_table(os.path.join(folder, "static_tran.txt"), ["source", "output"])

    frequency, source = welch(wave["source"], STEP / 2)
    _, output = welch(wave["output"], STEP / 2)
    inside = (frequency >= BAND[0]) & (frequency <= BAND[1])
    expected_source = 2 * amplitude**2 * STEP * numpy.sinc(frequency[inside] * STEP) ** 2
    logarithm = numpy.log(spectrum["frequency"])
    expected_output = numpy.exp(2 * numpy.interp(numpy.log(frequency[inside]), logarithm, numpy.log(spectrum["onoise_spectrum"])))
    return {
        "density_nv": density * 1e9,
        "amplitude_uv": amplitude * 1e6,
        "source_ratio": source[inside].sum() / expected_source.sum(),
        "noise_uv": math.sqrt(expected_output.sum() * (frequency[1] - frequency[0])) * 1e6,
        "tran_uv": math.sqrt(output[inside].sum() * (frequency[1] - frequency[0])) * 1e6,
        "variance_ratio": output[inside].sum() / expected_output.sum(),
    }


# bench

def bench(header, netlist, folder, seed, count, runs, lsb):
    cells, devices = static_cells(netlist, folder)

    output = ngspice(folder, "static_noise", static_deck(header, cells, devices, seed))
    saturation(output, devices)
    density = white_density(records.read_table(os.path.join(folder, "static_noise.txt"), SPECTRUM))

    span = SPAN_LSB * lsb
    output = ngspice(folder, "pilot", pilot_deck(header, netlist, seed, span))
    integration, threshold = printed(output, "integration"), printed(output, "threshold")
    levels, expected = placed(density, integration, threshold, span)
    cycles = schedule(levels, count, runs)
    ngspice(folder, "record", record_deck(header, netlist, seed, cycles, density / math.sqrt(2 * STEP)))
    result = figures(read_record(os.path.join(folder, "record.txt")), cycles, runs, lsb)
    result.update({"density_nv": density * 1e9, "integration_ps": integration * 1e12, "expected_lsb": expected / lsb})
    return result


def read_record(path):
    """The record's columns, with its scale as time."""
    table = records.read_table(path, RECORD)
    with open(path) as handle:
        lines = handle.read().strip().splitlines()
    table["time"] = numpy.array([float(line.split()[0]) for line in lines[1:]])
    return table


ORDER = ["sigma_lsb", "sigma_mv", "density_nv", "offset_lsb", "decisions", "unresolved", "integration_ps", "expected_lsb",
         "sigma_upward_lsb", "sigma_downward_lsb"]


def main(argv):
    parser = argparse.ArgumentParser(prog="noise.py")
    parser.add_argument("--long", action="store_true", help="2000 decisions at each input, upward and downward")
    parser.add_argument("--crosscheck", action="store_true", help="the source against .noise on the static case")
    parser.add_argument("--folder", default=None)
    options = parser.parse_args(argv[1:])

    try:
        header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
        folder = options.folder or os.environ.get("SIGNOFF_DIR") or os.path.join(records.ROOT, "build", "noise", "tt")
        os.makedirs(folder, exist_ok=True)
        if not header or not netlist:
            header, netlist = kit_files(folder)
        seed = int(os.environ.get("SIGNOFF_SEED") or 1)
        lsb = records.number(records.sizing(), "lsb_mv", "the sizing values") * 1e-3

        if options.crosscheck:
            result = crosscheck(header, netlist, folder, seed)
            names = list(result)
        else:
            count, runs = (LONG, 2) if options.long else (SHORT, 1)
            result = bench(header, netlist, folder, seed, count, runs, lsb)
            names = [name for name in ORDER if name in result]
    except (OSError, ValueError) as error:
        print(f"noise.py: {error}", file=sys.stderr)
        return 1
    for name in names:
        print(f"{name} = {result[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
