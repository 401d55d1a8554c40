import argparse
import sys
import tomllib
from pathlib import Path

from ..design import DESIGN_FILE
from .section import number, result_lines, write_generated
from .solve import sigma_terms, size_unit


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m pocketarray.sizing")
    parser.add_argument("--design", type=Path, default=DESIGN_FILE)
    parser.add_argument("--write", type=Path)
    options = parser.parse_args(arguments)

    with open(options.design, "rb") as handle:
        design = tomllib.load(handle)
    result = size_unit(design)

    for name, value in result_lines(result):
        print(f"{name} = {value}")
    print(f"vsg_cs = {number(result.vsg_cs)}")
    print(f"cascode_clipped = {'yes' if result.cascode_clipped else 'no'}")
    terms = sigma_terms(result.constants, result.vov_cs, result.w_um, result.l_um)
    for term, sigma in terms.items():
        print(f"sigma_pred_{term} = {number(sigma)}")

    if options.write:
        write_generated(options.write, result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
