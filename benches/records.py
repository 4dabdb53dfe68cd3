"""Readers shared by the bench scripts: sizing/values.tcl and ngspice wrdata tables."""
import math
import os
import re
import sys

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VALUES = os.path.join(ROOT, "sizing", "values.tcl")


def sizing(path=VALUES):
    """The sizing's values by key, as the words that follow them."""
    values = {}
    with open(path) as handle:
        for line in handle:
            found = re.match(r"\s*set sizing\((\w+)\)\s+(\S+)\s*$", line)
            if found:
                values[found[1]] = found[2]
    return values


def number(values, key, where):
    if key not in values:
        raise ValueError(f"{where} has no {key}")
    try:
        value = float(values[key])
    except ValueError:
        raise ValueError(f"{where}: {key} = {values[key]!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{where}: {key} = {values[key]!r} is not a finite number")
    return value


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    with open(path) as handle:
        lines = handle.read().strip().splitlines()
    if len(lines) < 2:
        raise ValueError(f"{path}: no rows")

    header = lines[0].split()
    rows = []
    for line_number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(header):
            raise ValueError(f"{path}: line {line_number} has {len(words)} columns where the header has {len(header)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise ValueError(f"{path}: line {line_number} holds a word that is not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise ValueError(f"{path}: line {line_number} holds a value that is not finite")
        rows.append(row)

    # the first column is the scale, a copy of the first vector
    table = numpy.array(rows)
    columns = {}
    for index, name in enumerate(header[1:], 1):
        columns[name] = table[:, index]
    missing = [name for name in names if name not in columns]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    return {name: columns[name] for name in names}


def post(argv, name, columns, figures, printed):
    """Main of a post script: TABLE [VALUES] in, the named figures out as 'name = value' lines."""
    if len(argv) not in (2, 3):
        print(f"usage: python3 benches/{name} TABLE [VALUES]", file=sys.stderr)
        return 2
    try:
        values = sizing(argv[2]) if len(argv) == 3 else sizing()
        lsb = number(values, "lsb_mv", "the sizing values") * 1e-3
        full_scale = number(values, "vfs", "the sizing values")
        result = figures(read_table(argv[1], columns), lsb, full_scale)
    except (OSError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for key in printed:
        print(f"{key} = {result[key]:.6g}")
    return 0


def kit_section(section):
    """The lines of the kit's library section, written out, because ngspice reads a .lib for seconds
    where the same files as includes take a fraction of one."""
    if not os.environ.get("PDK_ROOT"):
        raise ValueError("PDK_ROOT is not set, so the kit's models cannot be found")
    folder = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined")
    path = os.path.join(folder, "sky130.lib.spice")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ValueError(f"cannot read the kit's library {path}: {error.strerror}") from None
    found = re.search(rf"(?ms)^\.lib {section}\s*$(.*?)^\.endl", text)
    if not found:
        raise ValueError(f"{path} has no section {section}")
    lines = []
    for line in found[1].splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            name = words[1].strip("\"'")
            lines.append(f".include {os.path.join(folder, name)}")
        elif words and words[0].startswith("."):
            lines.append(line)
    return lines

