from types import SimpleNamespace

import klayout.db as kdb
import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Instance, Pin

from . import switch_pair
from ..design import BUILD
from ..floorplan import channel_pitch
from ..tech.sg13g2.draw import add_pin, rect
from ..tech.sg13g2.layers import NUMBERS, pin as pin_layer

SECTION = "switch"
PORTS = ["D", "CLK", "CLKB", "SW", "OUTP", "OUTN", "VDDD", "VDDA", "VSS"]
LIBRARY = "pocketarray"

# channel cell, its switch pair and its unit count
VARIANTS = {
    "channel_unary": ("switch_pair", 16),
    "channel_b3": ("switch_pair_b3", 8),
    "channel_b2": ("switch_pair_b2", 4),
    "channel_b1": ("switch_pair_b1", 2),
    "channel_b0": ("switch_pair_b0", 1),
}
COLUMN = ["retimer", "level_shifter", "driver"]  # bottom to top, under the switch pair

# port of the channel, the cell that carries it and that cell's pin
EXPOSED = {
    "D": ("retimer", "D"),
    "CLK": ("retimer", "CLK"),
    "CLKB": ("retimer", "CLKB"),
    "SW": ("switch", "SW"),
    "OUTP": ("switch", "OUTP"),
    "OUTN": ("switch", "OUTN"),
}
SUPPLIES = ("VSS", "VDDD", "VDDA")

# SUPPLY RAILS
# Every supply rail runs the full pitch, so the rails of a row of channels join along the row, and
# the matrix joins the rails of one supply at the row's end. Inside the column a rail of one supply
# meets another only where two of them face each other across a seam, and there the gap is filled.
# The retimer's VDDD rail lies between its full-width clock lines on Metal3, and the driver's VDDA
# rail between Metal2 wires at their least spacing, so no via stack to a strap fits on either.
SEAM_GAP = 400  # two edge margins of 90 nm and some slack
WIDE_SPACE = 220  # M1.e, Metal1 wider than 0.15 um over a run of more than 1 um

# The column cells keep Metal1 90 nm inside their top and bottom edges, which leaves 180 nm where two
# rails of different nets face each other across a seam. The channel opens such a seam to 220 nm and
# bridges the Metal2 tracks that cross it.


class ChannelError(ValueError):
    pass


# SUB-CELLS AS BUILT
def read_cell(name, build=BUILD):
    path = build / "gds" / f"{name}.gds"
    if not path.exists():
        raise ChannelError(f"the channel needs the built {name}, and {path} is missing")
    layout = kdb.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    if cell is None:
        raise ChannelError(f"{path} has no cell {name}")
    return layout, cell


def pins(layout, cell, layers=("Metal1", "Metal2", "Metal3")):
    """Every labelled pin box of a cell's top level as (net, layer, box)."""
    found = []
    for layer in layers:
        shapes = list(cell.shapes(layout.layer(NUMBERS[layer], 2)).each())
        for text in (shape for shape in shapes if shape.is_text()):
            boxes = [shape.box for shape in shapes if shape.is_box() and shape.box.contains(text.text_pos)]
            if not boxes:
                raise ChannelError(f"{cell.name}: label {text.text_string} sits on no pin shape")
            found += [(text.text_string, layer, box) for box in boxes]
    return found


def spacer(lower, upper, pitch):
    """Gap to leave between two stacked cells, given their pins in their own coordinates, so that
    facing Metal1 rails of two nets keep the space of wide lines (M1.e)."""
    def edge_rails(found, pick):
        full = [(net, box) for net, layer, box in found if layer == "Metal1" and (box.left, box.right) == (0, pitch)]
        return pick(full, key=lambda item: item[1].top if pick is max else item[1].bottom) if full else None
    below = edge_rails(lower["pins"], max)
    above = edge_rails(upper["pins"], min)
    if below is None or above is None or below[0] == above[0]:
        return 0
    gap = lower["height"] - below[1].top + above[1].bottom
    return max(0, WIDE_SPACE - gap)


def plan(name, build=BUILD, pitch=None):
    """The column of one channel: each sub-cell with its y offset and its pins."""
    if name not in VARIANTS:
        raise ChannelError(f"unknown channel {name!r}; known: {', '.join(VARIANTS)}")
    switch, _ = VARIANTS[name]
    pitch = pitch if pitch is not None else channel_pitch()
    cells = []
    for role, cell_name in [(cell, cell) for cell in COLUMN] + [("switch", switch)]:
        layout, cell = read_cell(cell_name, build)
        box = cell.bbox()
        if (box.left, box.right, box.bottom) != (0, pitch, 0):
            raise ChannelError(f"{cell_name} spans x {box.left} to {box.right} from y {box.bottom}, "
                               f"not x 0 to {pitch} from y 0")
        cells.append({"role": role, "cell": cell_name, "height": box.top, "pins": pins(layout, cell)})

    parts = []
    y = 0
    for index, cell in enumerate(cells):
        if index:
            y += spacer(cells[index - 1], cell, pitch)
        shift = kdb.Trans(0, y)
        parts.append({**cell, "y": y, "pins": [(net, layer, box.transformed(shift)) for net, layer, box in cell["pins"]]})
        y += cell["height"]
    return {"pitch": pitch, "height": y, "parts": parts}


def rails(column):
    """Full-width Metal1 pins of the supplies, in channel coordinates, as (net, box, part index)."""
    found = []
    for index, part in enumerate(column["parts"]):
        for net, layer, box in part["pins"]:
            if net in SUPPLIES and layer == "Metal1" and (box.left, box.right) == (0, column["pitch"]):
                found.append((net, box, index))
    return sorted(found, key=lambda item: item[1].bottom)


def seam_joins(column):
    """Rails of one net that face each other across a seam, with only the edge margins between them.
    Each join is (net, lower rail, upper rail)."""
    seams = [part["y"] for part in column["parts"][1:]]
    found = rails(column)
    joins = []
    for (net_low, low, _), (net_high, high, _) in zip(found, found[1:]):
        facing = any(low.top <= seam <= high.bottom for seam in seams)
        if net_low == net_high and facing and high.bottom - low.top <= SEAM_GAP:
            joins.append((net_low, low, high))
    return joins


def groups(column, joins):
    """Rails of each supply in pieces, each piece a list of boxes. Every rail starts as a piece of its
    own, since a sub-cell need not join its rails of one net (the retimer's two VDDD rails lie apart),
    and a seam join merges two pieces. A rail that is joined elsewhere only carries one pin more."""
    pieces = {}
    for net, box, _ in rails(column):
        pieces.setdefault(net, []).append([box])
    for net, low, high in joins:
        joined = [piece for piece in pieces[net] if low in piece or high in piece]
        pieces[net] = [piece for piece in pieces[net] if piece not in joined] + [sum(joined, [])]
    return pieces


def generate(section, templates, name="channel_unary", pitch=None, build=BUILD):
    """Stack the channel column and join its supply rails."""
    column = plan(name, build, pitch)
    pitch = column["pitch"]
    design = Design(name=name, libname=LIBRARY)
    for part in column["parts"]:
        design.append(Instance(xy=np.array([0, part["y"]]), libname=LIBRARY, cellname=part["cell"],
                               name=f"X{part['role'].upper()}"))

    # TRACKS ACROSS AN OPENED SEAM
    for lower, upper in zip(column["parts"], column["parts"][1:]):
        seam_bottom, seam_top = lower["y"] + lower["height"], upper["y"]
        if seam_top == seam_bottom:
            continue
        for net, layer, box in lower["pins"]:
            if layer == "Metal2" and box.top == seam_bottom:
                rect(design, "Metal2", box.left, box.top, box.right, seam_top)

    # RAILS THAT MEET AT A SEAM
    joins = seam_joins(column)
    for _, low, high in joins:
        rect(design, "Metal1", 0, low.top, pitch, high.bottom)

    # ONE PIN ON EVERY PIECE OF A SUPPLY
    pieces = groups(column, joins)
    for net in SUPPLIES:
        for number, piece in enumerate(pieces.get(net, [])):
            box = piece[0]
            design.append(Pin(xy=np.array([[box.left, box.bottom], [box.right, box.top]]),
                              layer=pin_layer("Metal1"), netname=net, name=f"{net}_{number}"))

    # SIGNAL PORTS
    for port, (role, pin_name) in EXPOSED.items():
        part = next(part for part in column["parts"] if part["role"] == role)
        matches = [(layer, box) for net, layer, box in part["pins"] if net == pin_name]
        if not matches:
            raise ChannelError(f"{part['cell']} has no pin {pin_name} for the channel port {port}")
        layer, box = matches[0]
        add_pin(design, port, layer, box.left, box.bottom, box.right, box.top)
    return design


def size(name="channel_unary", build=BUILD, pitch=None):
    column = plan(name, build, pitch)
    return column["pitch"], column["height"]


def variant(name):
    """Build hooks of one channel cell, as a module-like object for pocketarray.build."""
    if name not in VARIANTS:
        raise ChannelError(f"unknown channel {name!r}; known: {', '.join(VARIANTS)}")
    switch, units = VARIANTS[name]
    return SimpleNamespace(
        NAME=name, SECTION=SECTION, PORTS=PORTS, TEMPLATE="channel",
        devices=lambda section: {},
        generate=lambda section, templates: generate(section, templates, name=name),
        merged=lambda build: [build / "gds" / f"{cell}.gds" for cell in COLUMN + [switch]],
        context=lambda params: {"cell": name, "units": units, "switch_cell": switch_pair.context(params, switch)},
        size=lambda section, pitch=None: size(name, pitch=pitch),
    )
