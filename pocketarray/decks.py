import argparse
import sys
from pathlib import Path

from . import design as design_file
from .netlist import environment

# Benches whose values follow the design file. The build writes them to build/bench, and the
# committed copies in benches/ are held equal to those by the sign-off run.
DECKS = ("unit_mc",)


def number(params, section, key):
    value = params.get(section, {}).get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise design_file.DesignError(f"[{section}] {key} must be a number, not {value!r}")
    return value


def render(name, params):
    vb, vcas = number(params, "unit", "vb_v"), number(params, "unit", "vcas_v")
    vdd = number(params, "sizing", "vdd")
    number(params, "sizing", "vd_sw")
    if not 0 < vcas < vb < vdd:
        raise design_file.DesignError(f"[unit] needs 0 < vcas_v < vb_v < vdd, not {vcas}, {vb} and {vdd}")
    return environment().get_template(f"{name}.sp.j2").render(**params)


# LIMITS OF THE UNIT MISMATCH ROW
# The unit_sigma row of signoff/dac8.toml takes 0.85 and 1.15 times the predicted sigma, written
# with six significant digits.
SIGMA_ROW = "unit_sigma"
SIGMA_BAND = (0.85, 1.15)


def sigma_limits(params):
    value = params.get("unit", {}).get("sigma_pred")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise design_file.DesignError(f"[unit] sigma_pred must be a positive number, not {value!r}")
    return tuple(float(f"{factor * value:.6g}") for factor in SIGMA_BAND)


def stale_limits(config, params):
    """What in the unit_sigma row of a sign-off configuration differs from the design's sigma_pred."""
    rows = [row for row in config.get("spec", []) if row.get("name") == SIGMA_ROW]
    if len(rows) != 1:
        return [f"{len(rows)} rows named {SIGMA_ROW}"]
    problems = []
    for key, expected in zip(("min", "max"), sigma_limits(params)):
        if rows[0].get(key) != expected:
            problems.append(f"{SIGMA_ROW} {key} is {rows[0].get(key)!r}, not {expected!r}")
    return problems


def write(folder, params):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for name in DECKS:
        path = folder / f"{name}.sp"
        path.write_text(render(name, params))
        paths.append(path)
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pocketarray.decks")
    parser.add_argument("--write", required=True, help="folder for the decks, benches to commit them")
    parser.add_argument("--design", default=str(design_file.DESIGN_FILE))
    args = parser.parse_args(argv)
    try:
        paths = write(args.write, design_file.load(args.design))
    except design_file.DesignError as error:
        print(f"decks: {error}", file=sys.stderr)
        return 1
    for path in paths:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
