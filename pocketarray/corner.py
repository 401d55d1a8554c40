import argparse
import sys
import tomllib
from pathlib import Path

from .design import ROOT

LIMITS = ROOT / "signoff" / "dac8.limits.toml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = {None: "typ", "wcs": "wcs", "bcs": "bcs"}


class CornerError(ValueError):
    pass


def corners(path=LIMITS):
    """The [[corner]] tables of the specification, by name."""
    path = Path(path)
    if not path.exists():
        raise CornerError(f"the corners are missing: {path}")
    try:
        found = tomllib.loads(path.read_text()).get("corner")
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}") from None
    if not isinstance(found, list) or not found:
        raise CornerError(f"{path} has no [[corner]] table")
    return {corner.get("name"): corner for corner in found}


def number(corner, key):
    value = corner.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CornerError(f"corner {corner.get('name')}: {key} must be a number, not {value!r}")
    return value


def header(name, path=LIMITS):
    """ngspice lines that put a design-time deck at one corner of the specification: model sections,
    temperature, and vdd with the corner's other parameters."""
    table = corners(path)
    if name not in table:
        raise CornerError(f"no corner {name!r}; the specification has {', '.join(str(key) for key in table)}")
    corner = table[name]
    process = corner.get("process")
    if process not in PROCESSES:
        raise CornerError(f"corner {name}: process {process!r} is none of {', '.join(PROCESSES)}")
    passives = {}
    for key in ("res", "cap"):
        if corner.get(key) not in PASSIVES:
            raise CornerError(f"corner {name}: {key} = {corner.get(key)!r} is neither wcs nor bcs")
        passives[key] = PASSIVES[corner.get(key)]
    temp = number(corner, "temp")
    params = {"vdd": number(corner, "vdd"), **corner.get("params", {})}
    lines = [
        f"* corner {name}",
        f".lib cornerMOShv.lib mos_{process}",
        f".lib cornerMOSlv.lib mos_{process}",
        f".lib cornerRES.lib res_{passives['res']}",
        f".lib cornerCAP.lib cap_{passives['cap']}",
        f".temp {temp:g}",
    ]
    lines += [f".param {key} = {value}" for key, value in params.items()]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pocketarray.corner")
    parser.add_argument("name")
    parser.add_argument("--limits", default=str(LIMITS))
    args = parser.parse_args(argv)
    try:
        sys.stdout.write(header(args.name, args.limits))
    except CornerError as error:
        sys.stderr.write(f"{error}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
