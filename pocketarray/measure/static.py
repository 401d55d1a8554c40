import argparse
import math
import os
import sys
import tomllib
from pathlib import Path

import numpy as np

from .. import sequence
from ..design import ROOT

CURRENTS_FILE = "currents.txt"
LIMITS_FILE = ROOT / "signoff" / "dac8.limits.toml"
ROWS = {"inl": "static.inl_lsb", "dnl": "static.dnl_lsb"}


class BenchError(Exception):
    pass


# SOURCE CURRENTS

def column(source):
    return f"i(v{source.lower()})"


def read_currents(path):
    """The 19 source currents that the deck wrote with wrdata, in the order of sequence.SOURCES."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"currents not found: {path}")
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{path} does not read as text: {error}") from None
    if len(lines) != 2:
        raise BenchError(f"{path} holds {len(lines)} lines, expected a header and one operating point")

    names, values = [name.lower() for name in lines[0]], lines[1]
    if len(values) != len(names):
        raise BenchError(f"{path}: {len(names)} names but {len(values)} values")
    currents = []
    for source in sequence.SOURCES:
        found = [index for index, name in enumerate(names) if name == column(source)]
        if len(found) != 1:
            raise BenchError(f"{path}: column {column(source)} appears {len(found)} times")
        try:
            value = float(values[found[0]])
        except ValueError:
            raise BenchError(f"{path}: {column(source)} is not a number: {values[found[0]]!r}") from None
        if not math.isfinite(value) or value <= 0:
            raise BenchError(f"{path}: {column(source)} = {values[found[0]]} is not a positive current")
        currents.append(value)
    return np.array(currents)


# LINEARITY

def linearity(currents):
    """INL against the end-point line and DNL, in LSB, for all 256 codes."""
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (len(sequence.SOURCES),):
        raise BenchError(f"expected {len(sequence.SOURCES)} source currents, found shape {currents.shape}")
    if not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise BenchError("every source current must be positive and finite")
    inl = sequence.inl_from_currents(currents)
    dnl = np.diff(inl)
    return inl, dnl


def worst(values):
    index = int(np.argmax(np.abs(values)))
    return float(abs(values[index])), index


# LIMITS

def limits(path=LIMITS_FILE):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"limits not found: {path}")
    try:
        rows = tomllib.loads(path.read_text()).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"{path}: {error}") from None

    found = {}
    for name, figure in ROWS.items():
        matches = [row for row in rows if row.get("name") == name and row.get("figure") == figure]
        if len(matches) != 1 or not isinstance(matches[0].get("max"), (int, float)):
            raise BenchError(f"{path}: no single row {name} with figure {figure} and a max")
        found[name] = float(matches[0]["max"])
    return found


# COMMAND LINE

def run(folder, limits_path):
    currents = read_currents(Path(folder) / CURRENTS_FILE)
    bounds = limits(limits_path)
    inl, dnl = linearity(currents)
    inl_lsb, inl_code = worst(inl)
    dnl_lsb, dnl_step = worst(dnl)
    passed = inl_lsb <= bounds["inl"] and dnl_lsb <= bounds["dnl"]

    print(f"full scale {currents.sum() * 1e3:.6g} mA, worst INL at code {inl_code}, "
          f"worst DNL from code {dnl_step} to {dnl_step + 1}")
    print(f"i_lsb_ua = {currents.sum() / (sequence.CODES - 1) * 1e6:.6g}")
    print(f"inl_lsb = {inl_lsb:.6g}")
    print(f"dnl_lsb = {dnl_lsb:.6g}")
    print(f"pass = {int(passed)}")


def main(argv=None, environ=None):
    parser = argparse.ArgumentParser(prog="python -m pocketarray.measure.static")
    parser.add_argument("--folder", help="run folder holding currents.txt, else $SIGNOFF_DIR")
    parser.add_argument("--limits", default=str(LIMITS_FILE))
    options = parser.parse_args(argv)
    environ = os.environ if environ is None else environ

    try:
        folder = options.folder or environ.get("SIGNOFF_DIR")
        if not folder:
            raise BenchError("SIGNOFF_DIR is not set and no --folder was given")
        run(folder, options.limits)
    except BenchError as error:
        print(f"static bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
