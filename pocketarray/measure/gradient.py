import argparse
import math
import os
import re
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import design as design_file
from .. import sequence
from ..tech.sg13g2.layers import drawing, gds

TOP_CELL = "dac8_array"
LABEL_LAYER = gds(drawing("TEXT"))
DEVICE = "sg13_hv_pmos"
GATE_NET = "VCAS"
SUPPLY_NET = "VDDA"
LENGTH_TOLERANCE = 0.01

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
SPICE_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    l_um: float


# LAYOUT LABELS

def read_labels(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"layout not found: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise BenchError(f"{path} does not read as a layout: {error}") from None

    cell = layout.cell(TOP_CELL)
    if cell is None or not cell.is_top():
        tops = ", ".join(top.name for top in layout.top_cells()) or "none"
        raise BenchError(f"{path} has no top cell {TOP_CELL} (top cells: {tops})")
    layer = layout.find_layer(*LABEL_LAYER)
    if layer is None:
        raise BenchError(f"{path} has no layer {LABEL_LAYER[0]}/{LABEL_LAYER[1]}")

    labels = [(shape.text.x, shape.text.y, shape.text_string)
              for shape in cell.shapes(layer).each(db.Shapes.STexts)]
    if not labels:
        raise BenchError(f"{TOP_CELL} has no labels on {LABEL_LAYER[0]}/{LABEL_LAYER[1]}")
    return labels


def regular_pitch(positions, axis):
    pitches = {after - before for before, after in zip(positions, positions[1:])}
    if len(pitches) != 1:
        raise BenchError(f"label {axis} positions are not on a regular grid: {positions}")
    return pitches.pop()


def site_grid(labels):
    size = sequence.SIZE
    columns = sorted({x for x, _, _ in labels})
    rows = sorted({y for _, y, _ in labels})
    if len(columns) != size or len(rows) != size:
        raise BenchError(f"labels fall in {len(columns)} columns and {len(rows)} rows, "
                         f"not {size} x {size}")
    pitch = (regular_pitch(columns, "x"), regular_pitch(rows, "y"))

    grid = [[None] * size for _ in range(size)]
    for x, y, text in labels:
        row, column = rows.index(y), columns.index(x)
        if grid[row][column] is not None:
            raise BenchError(f"two labels at row {row}, column {column}: "
                             f"{grid[row][column]} and {text}")
        grid[row][column] = text
    empty = [(row, column) for row in range(size) for column in range(size) if grid[row][column] is None]
    if empty:
        raise BenchError(f"no label at row {empty[0][0]}, column {empty[0][1]} ({len(empty)} sites empty)")

    try:
        sequence.validate(grid)
    except sequence.MapError as error:
        raise BenchError(f"label map rejected: {error}") from None
    return grid, pitch


# NETLIST

def spice_number(text):
    match = SPICE_NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    value = float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise ValueError(f"not a finite number: {text!r}")
    return value


def logical_lines(text, path):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.sub(r"\s\$.*$", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {line[1:].strip()}")
        else:
            lines.append((number, line))
    return lines


def parse_device(line):
    tokens = line.split()
    nodes, parameters = [], {}
    for token in tokens[1:]:
        key, equals, value = token.partition("=")
        if equals:
            if not key or not value:
                raise ValueError(f"broken parameter {token!r}")
            parameters[key.lower()] = value
        elif parameters:
            raise ValueError(f"{token!r} follows the parameters")
        else:
            nodes.append(token)
    if len(nodes) < 2:
        raise ValueError("no node or no model")

    model = nodes.pop()
    if model.lower() != DEVICE:
        return None
    if len(nodes) != 4:
        raise ValueError(f"{DEVICE} needs 4 nodes, not {len(nodes)}")
    for key in ("w", "l"):
        if key not in parameters:
            raise ValueError(f"no {key}=")
        if spice_number(parameters[key]) <= 0:
            raise ValueError(f"{key}={parameters[key]} is not positive")
    drain, gate, source, _ = nodes
    return Device(tokens[0], drain, gate, source, spice_number(parameters["l"]) * 1e6)


def read_devices(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"netlist not found: {path}")

    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"netlist does not read as text: {path}: {error}") from None

    devices = []
    subcircuits = 0
    for number, line in logical_lines(text, path):
        element = line[0].upper()
        if element == ".":
            if line.split()[0].lower() == ".subckt":
                subcircuits += 1
            continue
        if element in "CR":
            continue
        if element not in "XM":
            raise BenchError(f"{path}:{number}: unexpected element {line.split()[0]}")
        try:
            device = parse_device(line)
        except ValueError as error:
            raise BenchError(f"{path}:{number}: device line does not parse ({error}): {line}") from None
        if device is not None:
            devices.append(device)

    if subcircuits != 1:
        raise BenchError(f"{path} holds {subcircuits} subcircuits, expected one flat {TOP_CELL}")
    return devices


def is_cascode(device, l_cas_um):
    return (device.gate.upper() == GATE_NET
            and abs(device.l_um / l_cas_um - 1) <= LENGTH_TOLERANCE)


def count_units(devices, l_cas_um):
    nets = {net.upper(): net for net in (*sequence.SOURCES, SUPPLY_NET)}
    counts = Counter()
    stray = []
    for device in devices:
        if not is_cascode(device, l_cas_um):
            continue

        # Magic may write drain and source either way round
        named = {nets[end.upper()] for end in (device.drain, device.source) if end.upper() in nets}
        if len(named) > 1:
            raise BenchError(f"cascode {device.name} joins {' and '.join(sorted(named))}")
        if named:
            counts[named.pop()] += 1
        else:
            stray.append(device.name)
    return counts, stray


# COMPARISON

def expected_units(grid):
    sites = Counter(name for row in grid for name in row)
    expected = {source: sites[source] for source in sequence.SOURCES}
    expected[SUPPLY_NET] = sites[sequence.DUMMY] + sites[sequence.SPARE]
    return expected


def compare(expected, counts, stray):
    problems = []
    for net, units in expected.items():
        if counts[net] != units:
            problems.append(f"{net} counts {units} in the layout and {counts[net]} in the netlist")
    if stray:
        problems.append(f"cascodes on no source net: {', '.join(stray)}")
    total = sum(counts.values()) + len(stray)
    if total != sequence.SIZE ** 2:
        problems.append(f"the netlist has {total} cascodes, not {sequence.SIZE ** 2}")
    return problems


# GRADIENT PEAK

def gradient_peak(environ):
    text = environ.get("SIGNOFF_GRADIENT", "").strip()
    if not text:
        raise BenchError("SIGNOFF_GRADIENT is not set")
    try:
        peak = float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_GRADIENT is not a number: {text!r}") from None
    if not 0 < peak < 1:
        raise BenchError(f"SIGNOFF_GRADIENT must lie between 0 and 1, not {text}")
    return peak


# COMMAND LINE

def run(options, environ):
    design = design_file.load(options.design)
    l_cas_um = design_file.unit(design)["l_cas_um"]

    gds = options.gds or environ.get("PA_ARRAY_GDS") or design_file.BUILD / "gds" / f"{TOP_CELL}.gds"
    grid, pitch = site_grid(read_labels(gds))
    print(f"layout {gds}: {sequence.SIZE} x {sequence.SIZE} sites at {pitch[0]} x {pitch[1]} dbu")

    netlist = environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise BenchError("SIGNOFF_NETLIST is not set")
    counts, stray = count_units(read_devices(netlist), l_cas_um)
    problems = compare(expected_units(grid), counts, stray)
    if problems:
        raise BenchError("layout and netlist disagree:\n  " + "\n  ".join(problems))
    print(f"netlist {netlist}: unit counts match the layout on all {len(sequence.SOURCES)} sources and {SUPPLY_NET}")

    peak = gradient_peak(environ)
    inl, worst = sequence.worst_inl(grid, peak)
    print(f"worst gradient at peak {peak:g}: {worst}")
    print(f"inl_lsb = {inl:.6g}")


def main(argv=None, environ=None):
    parser = argparse.ArgumentParser(prog="python -m pocketarray.measure.gradient")
    parser.add_argument("--gds", help="array layout, else $PA_ARRAY_GDS or the built dac8_array")
    parser.add_argument("--design", default=str(design_file.DESIGN_FILE))
    options = parser.parse_args(argv)
    environ = os.environ if environ is None else environ

    try:
        run(options, environ)
    except (BenchError, design_file.DesignError) as error:
        print(f"gradient bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
