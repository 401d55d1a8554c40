import ast
from pathlib import Path

import pytest
from laygo2.object.database import Design

from pocketarray.tech.sg13g2 import pads

CELLS = Path(__file__).resolve().parent.parent / "pocketarray" / "cells"
GATE = (0, 1000, 450, 1300)  # x0, y0, x1, y1 of a gate box in nm


def shapes(design, layer):
    return sorted(tuple(int(value) for value in shape.xy.flatten())
                  for shape in design.rects.values() if shape.layer[0] == layer)


def drawn(x, y, gate=GATE):
    design = Design(name="pad", libname="test")
    pads.gate_pad(design, x, y, gate)
    return design


# GATE PADS
def test_pad_above_the_gate_by_hand():
    # pad 300 nm square round the contact, neck from 5 nm inside the gate end up to the contact
    design = drawn(225, 1600)
    assert shapes(design, "GatPoly") == [(75, 1295, 375, 1600), (75, 1450, 375, 1750)]
    assert shapes(design, "Cont") == [(145, 1520, 305, 1680)]


def test_pad_below_the_gate_by_hand():
    design = drawn(225, 700)
    assert shapes(design, "GatPoly") == [(75, 550, 375, 850), (75, 700, 375, 1005)]
    assert shapes(design, "Cont") == [(145, 620, 305, 780)]


@pytest.mark.parametrize("x, neck", [(595, (445, 450)), (-145, (0, 5))])
def test_pad_one_step_over_a_gate_edge_is_drawn(x, neck):
    necks = [shape for shape in shapes(drawn(x, 1600), "GatPoly") if shape[3] == 1600]
    assert [(shape[0], shape[2]) for shape in necks] == [neck]


@pytest.mark.parametrize("x", [600, -150])
def test_pad_that_only_touches_the_gate_is_refused(x):
    with pytest.raises(pads.PadError, match="does not reach"):
        drawn(x, 1600)


# VIA1 LANDINGS
def test_landing_by_hand():
    design = Design(name="landing", libname="test")
    pads.landing(design, 1000, 2000)
    assert shapes(design, "Metal1") == [(835, 1855, 1165, 2145)]
    assert [(instance.cellname, instance.xy.tolist()) for instance in design.instances.values()] == [
        ("via1", [1000, 2000])]


# SIBLING IMPORTS
def sibling_imports(name):
    """Sibling cell modules that a cell module imports."""
    found = set()
    for node in ast.walk(ast.parse((CELLS / f"{name}.py").read_text())):
        if isinstance(node, ast.ImportFrom) and node.level == 1:
            found |= {node.module} if node.module else {alias.name for alias in node.names}
    return found


def test_sibling_imports_are_found():
    assert sibling_imports("retimer") == {"latch"}
    assert sibling_imports("bias") == {"dac8_array", "unit_cell"}


@pytest.mark.parametrize("name", ["unit_cell", "latch", "level_shifter", "driver", "switch_pair"])
def test_cell_that_places_no_cell_imports_none(name):
    assert sibling_imports(name) == set()
