import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

LV_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
GROUND = ("0", "gnd")
RAW_FILE = "bench.raw"


class TerminalError(Exception):
    pass


# NETLISTS

def logical_lines(text):
    """SPICE lines with continuations joined, comments and blank lines dropped, lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise TerminalError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def element(line):
    """(name, nets, model) of an X line: the nets run up to the model, the last word before key=value."""
    words = [word for word in re.split(r"\s+", line) if word]
    plain = []
    for word in words[1:]:
        if "=" in word:
            break
        plain.append(word)
    if len(plain) < 2:
        raise TerminalError(f"cannot read the element line {line!r}")
    return words[0], plain[:-1], plain[-1]


def read_subcircuits(text):
    cells = {}
    current = None
    for line in logical_lines(text):
        if line.startswith(".subckt"):
            words = line.split()
            if len(words) < 2:
                raise TerminalError(f"subcircuit without a name: {line!r}")
            current = {"ports": [w for w in words[2:] if "=" not in w], "elements": []}
            cells[words[1]] = current
        elif line.startswith(".ends"):
            current = None
        elif current is not None and line.startswith("x"):
            current["elements"].append(element(line))
    if not cells:
        raise TerminalError("no subcircuit in the cell netlist")
    return cells


def top_instances(deck_text, cells):
    """X lines of the deck outside any subcircuit that place a cell of the netlist or an sg13_lv device."""
    found = []
    depth = 0
    for line in logical_lines(deck_text):
        if line.startswith(".subckt"):
            depth += 1
        elif line.startswith(".ends"):
            depth -= 1
        elif depth == 0 and line.startswith("x"):
            name, nets, model = element(line)
            if model in cells or model in LV_MODELS:
                found.append((name, nets, model))
    return found


def lv_devices(deck_text, cells_text):
    """Every sg13_lv device under the deck's cell instances, as (path, model, node names d g s b)."""
    cells = read_subcircuits(cells_text)
    devices = []

    def walk(path, cell, binding):
        definition = cells[cell]
        for name, nets, model in definition["elements"]:
            nodes = [binding.get(net, net if net in GROUND else f"{path}.{net}") for net in nets]
            if model in LV_MODELS:
                if len(nodes) != 4:
                    raise TerminalError(f"{path}.{name}: {model} with {len(nodes)} terminals, expected 4")
                devices.append((f"{path}.{name}", model, nodes))
            elif model in cells:
                ports = cells[model]["ports"]
                if len(ports) != len(nodes):
                    raise TerminalError(f"{path}.{name}: {len(nodes)} nets for the {len(ports)} ports of {model}")
                walk(f"{path}.{name}", model, dict(zip(ports, nodes)))

    for name, nets, model in top_instances(deck_text, cells):
        if model in LV_MODELS:
            if len(nets) != 4:
                raise TerminalError(f"{name}: {model} with {len(nets)} terminals, expected 4")
            devices.append((name, model, nets))
            continue
        ports = cells[model]["ports"]
        if len(ports) != len(nets):
            raise TerminalError(f"{name}: {len(nets)} nets for the {len(ports)} ports of {model}")
        walk(name, model, dict(zip(ports, nets)))
    if not devices:
        raise TerminalError("the deck places no sg13_lv device")
    return devices


# NGSPICE RAW FILE

def read_raw(path):
    """Vectors of a binary ngspice raw file with real data, keyed by lower-case node name."""
    path = Path(path)
    if not path.is_file():
        raise TerminalError(f"raw file not found: {path}")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise TerminalError(f"{path} is not a binary ngspice raw file")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            words = line.split()
            if len(words) >= 3 and words[0].isdigit():
                names.append(words[1].lower())
            continue
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
        if key.strip() == "Variables":
            in_variables = True
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise TerminalError(f"{path}: header lacks the variable or point count") from None
    if fields.get("Flags", "").split()[:1] != ["real"]:
        raise TerminalError(f"{path}: only real data is read, not {fields.get('Flags')!r}")
    if len(names) != count:
        raise TerminalError(f"{path}: {len(names)} variables listed, {count} announced")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points or points < 1:
        raise TerminalError(f"{path}: {len(body)} bytes of data for {points} points of {count} variables")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    vectors = {}
    for index, name in enumerate(names):
        match = re.fullmatch(r"v\((.+)\)", name)
        vectors[match.group(1) if match else name] = values[:, index]
    if not all(np.isfinite(values).ravel()):
        raise TerminalError(f"{path}: the data hold a value that is not finite")
    return vectors


# WORST TERMINAL PAIR

def worst_pair(devices, vectors):
    """Largest voltage between two terminals of any device over the run: (volts, device, pair, time index)."""
    points = len(next(iter(vectors.values())))
    best = None
    for path, model, nodes in devices:
        waves = []
        for node in nodes:
            if node in GROUND:
                waves.append(np.zeros(points))
            elif node in vectors:
                waves.append(vectors[node])
            else:
                raise TerminalError(f"{path}: node {node} is not in the raw file")
        waves = np.array(waves)
        for first in range(4):
            for second in range(first + 1, 4):
                spread = np.abs(waves[first] - waves[second])
                index = int(np.argmax(spread))
                if best is None or spread[index] > best[0]:
                    best = (float(spread[index]), path, "dgsb"[first] + "dgsb"[second], index)
    return best


def main(argv=None, environ=os.environ):
    parser = argparse.ArgumentParser(prog="python -m pocketarray.measure.lv_terminals")
    parser.add_argument("--folder", help="run folder holding run.sp, cells.spice and the raw file, else $SIGNOFF_DIR")
    parser.add_argument("--raw", default=RAW_FILE)
    options = parser.parse_args(argv)
    try:
        folder = options.folder or environ.get("SIGNOFF_DIR")
        if not folder:
            raise TerminalError("SIGNOFF_DIR is not set and no --folder was given")
        folder = Path(folder)
        for name in ("run.sp", "cells.spice"):
            if not (folder / name).is_file():
                raise TerminalError(f"{folder / name} is missing")
        devices = lv_devices((folder / "run.sp").read_text(), (folder / "cells.spice").read_text())
        vectors = read_raw(folder / options.raw)
        if "time" not in vectors:
            raise TerminalError(f"{options.raw} holds no time vector")
        volts, device, pair, index = worst_pair(devices, vectors)
    except (TerminalError, OSError, UnicodeDecodeError) as error:
        print(f"lv_terminals: {error}", file=sys.stderr)
        return 1
    print(f"sg13_lv devices read: {len(devices)}")
    print(f"worst pair: {device} {pair[0]}-{pair[1]} at {vectors['time'][index] * 1e9:.3f} ns")
    print(f"lv_vmax_v = {volts:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
