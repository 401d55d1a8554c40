import argparse
import sys
from pathlib import Path

from . import design as design_file
from .netlist import environment

# Benches whose values follow the design file. The build writes them to build/bench, and the
# committed copies in benches/ are held equal to those by the sign-off run.
DECKS = {"unit_mc": ("unit", ("vb_v", "vcas_v"))}
SIZING_KEYS = ("vdd", "vd_sw")


def render(name, params):
    section, keys = DECKS[name]
    values = params.get(section, {})
    sizing = params.get("sizing", {})
    for key in keys:
        if isinstance(values.get(key), bool) or not isinstance(values.get(key), (int, float)):
            raise design_file.DesignError(f"[{section}] {key} must be a number, not {values.get(key)!r}; "
                                          "run make sizing")
    for key in SIZING_KEYS:
        if isinstance(sizing.get(key), bool) or not isinstance(sizing.get(key), (int, float)):
            raise design_file.DesignError(f"[sizing] {key} must be a number, not {sizing.get(key)!r}")
    if not 0 < values["vcas_v"] < values["vb_v"] < sizing["vdd"]:
        raise design_file.DesignError(f"[{section}] needs 0 < vcas_v < vb_v < vdd, not {values['vcas_v']}, "
                                      f"{values['vb_v']} and {sizing['vdd']}")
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
