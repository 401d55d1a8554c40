import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from pocketarray import sequence
from pocketarray.tech.sg13g2.layers import drawing, gds

UNIT_CELL = "unit_cell"
GDS_HEADER = b"\x00\x06\x00\x02"  # HEADER record, the first of every GDS stream
ACTIVE_NAMES = set(sequence.SOURCES) | {sequence.SPARE}


class LayoutError(Exception):
    pass


@dataclass
class Grid:
    x0: int  # label of the lower left active site
    y0: int
    pitch_x: int
    pitch_y: int
    labels: list

    def site(self, row, col):
        return self.x0 + (col - 1) * self.pitch_x, self.y0 + (row - 1) * self.pitch_y


# READING

def load(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    with open(path, "rb") as handle:
        if handle.read(4) != GDS_HEADER:
            raise LayoutError(f"{path}: not a GDS file")

    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable GDS ({error})") from None

    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def flat(layout, top, name):
    index = layout.find_layer(*gds(drawing(name)))
    if index is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(index))


# ACTIVE SITES

def steps(values, axis):
    pitches = {b - a for a, b in zip(values, values[1:])}
    if len(pitches) != 1:
        raise LayoutError(f"active labels are not evenly spaced along {axis}")
    return pitches.pop()


def active_grid(layout, top):
    side = sequence.SIZE - 2
    labels = []
    index = layout.find_layer(*gds(drawing("TEXT")))
    if index is not None:
        for shape in top.shapes(index).each(kdb.Shapes.STexts):
            if shape.text.string in ACTIVE_NAMES:
                labels.append((shape.text.x, shape.text.y))

    places = set(labels)
    if len(labels) != side * side or len(places) != len(labels):
        raise LayoutError(f"{len(labels)} active site labels at {len(places)} places, expected {side * side}")
    xs = sorted({x for x, _ in places})
    ys = sorted({y for _, y in places})
    if len(xs) != side or len(ys) != side:
        raise LayoutError(f"active labels do not form a {side} x {side} grid")
    return Grid(xs[0], ys[0], steps(xs, "x"), steps(ys, "y"), labels)


# UNIT INSTANCES

def unit_instances(layout, top):
    cell = layout.cell(UNIT_CELL)
    if cell is None:
        raise LayoutError(f"no cell {UNIT_CELL}")

    origins = set()
    box = kdb.Box()
    iterator = top.begin_instances_rec()
    iterator.targets = [cell.cell_index()]
    while not iterator.at_end():
        trans = iterator.trans() * iterator.inst_trans()
        origins.add((trans.disp.x, trans.disp.y))
        box += cell.bbox().transformed(trans)
        iterator.next()
    if not origins:
        raise LayoutError(f"no {UNIT_CELL} instances")
    return origins, box


def label_offset(grid, origins):
    # Origins sit at or below and left of their label, within one pitch, as for R0 placement.
    common = None
    for x, y in grid.labels:
        near = {(x - ox, y - oy) for ox, oy in origins
                if 0 <= x - ox < grid.pitch_x and 0 <= y - oy < grid.pitch_y}
        common = near if common is None else common & near
    if len(common) != 1:
        raise LayoutError(f"no single offset places a {UNIT_CELL} instance at every active label")
    return common.pop()


def dummy_findings(grid, origins, offset):
    last = sequence.SIZE - 1
    findings = []
    for row in range(sequence.SIZE):
        for col in range(sequence.SIZE):
            if 0 < row < last and 0 < col < last:
                continue
            x, y = grid.site(row, col)
            if (x - offset[0], y - offset[1]) not in origins:
                findings.append(f"dummy site empty: row {row}, col {col}")
    return findings


# GUARD RINGS

def enclosing(region, box):
    for polygon in region.merged().each():
        for hole in range(polygon.holes()):
            inside = kdb.Region(kdb.Polygon(list(polygon.each_point_hole(hole))))
            if (kdb.Region(box) - inside).is_empty():
                return polygon
    return None


def ring_findings(layout, top, array_box):
    active = flat(layout, top, "Activ") - kdb.Region(array_box)
    select = flat(layout, top, "pSD")
    ntap = (active - select) & flat(layout, top, "NWell")
    ptap = active & select

    findings = []
    tie = enclosing(ntap, array_box)
    if tie is None:
        findings.append("guard ring open: ntap")
    inner = array_box + ntap.bbox() if tie is None else tie.bbox()
    if enclosing(ptap, inner) is None:
        findings.append("guard ring open: ptap")
    return findings


# COMMAND LINE

def check(path):
    layout, top = load(path)
    grid = active_grid(layout, top)
    origins, array_box = unit_instances(layout, top)
    offset = label_offset(grid, origins)
    return dummy_findings(grid, origins, offset) + ring_findings(layout, top, array_box)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m pocketarray.check.layout")
    parser.add_argument("gds", type=Path)
    options = parser.parse_args(arguments)

    try:
        findings = check(options.gds)
    except LayoutError as error:
        print(f"layout check could not run: {error}", file=sys.stderr)
        return 2

    for finding in findings:
        print(finding)
    if findings:
        return 1
    print(f"layout check passed: {options.gds}, {4 * (sequence.SIZE - 1)} dummy sites filled, ntap and ptap rings closed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
