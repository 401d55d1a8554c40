import klayout.db as kdb
import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Instance, Text

from .. import sequence
from ..design import BUILD, ROOT
from ..primitives import guard_ring
from ..tech.sg13g2.draw import add_pin, rect, via
from ..tech.sg13g2.layers import drawing, gds
from ..tech.sg13g2.technology import PITCH, track_width
from . import unit_cell

NAME = "dac8_array"
PORTS = ["VDDA", "VSS", "VB", "VCAS"] + sequence.SOURCES
MAP_FILE = ROOT / "designs" / "dac8_map.txt"
LIBRARY = "pocketarray"

# ROW TRACKS
# Seven Metal3 slots a unit row: up to six source nets, the top slot kept free for a VDDA strap.
TRACK_OFFSET = 295
TRACK_SLOTS = 7
SOURCE_TRACKS = 6

# RINGS AND STRAPS (nm from the array edge)
NTAP_GAP = 1400
WELL_REACH = 620
PTAP_GAP = 1000
STRAP_X = {"VCAS": -400, "VB": -950}
RAIL_REACH = NTAP_GAP + guard_ring.METAL_INSET + 100  # VDDA rails run into the ntap ring's Metal1
PIN_LENGTH = 500


class ArrayError(ValueError):
    pass


def devices(unit):
    return {}


def merged(build):
    return [build / "gds" / "unit_cell.gds"]


def load_map(path=MAP_FILE):
    return sequence.read_table(path)


def context(params):
    grid = load_map()
    return {"sites": [[(row, col, name) for col, name in enumerate(line)] for row, line in enumerate(grid)]}


def unit_geometry(unit, layout_path):
    """Pitch of one unit cell and its port boxes, read from its built layout."""
    layout = kdb.Layout()
    try:
        layout.read(str(layout_path))
    except RuntimeError as error:
        raise ArrayError(f"cannot read the unit cell layout {layout_path}: {error}") from None
    cell = layout.cell(unit_cell.NAME)
    if cell is None:
        raise ArrayError(f"{layout_path} has no cell {unit_cell.NAME}")
    boxes = {}
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype != 2:
            continue
        shapes = list(cell.shapes(index).each())
        for text in (shape for shape in shapes if shape.is_text()):
            point = text.text_pos
            for shape in shapes:
                if shape.is_box() and shape.box.contains(point):
                    box = shape.box
                    boxes[text.text_string] = (box.left, box.bottom, box.right, box.top)
    missing = [port for port in unit_cell.PORTS if port not in boxes]
    if missing:
        raise ArrayError(f"{layout_path}: unit cell ports without a pin box: {' '.join(missing)}")
    return {
        "pitch": unit_cell.size(unit),
        "drain": boxes["D"],
        "rails": {net: (boxes[net][1], boxes[net][3]) for net in ("VDDA", "VB", "VCAS")},
    }


def row_tracks(rows):
    """Track slot of every source net in every row, checked against the room a row has."""
    tracks = []
    for row, nets in enumerate(rows):
        if len(nets) > SOURCE_TRACKS:
            raise ArrayError(f"row {row} carries {len(nets)} source nets, more than its {SOURCE_TRACKS} tracks")
        tracks.append({net: slot for slot, net in enumerate(nets)})
    return tracks


def bus_x(index, width):
    count = len(sequence.SOURCES)
    x = round((index + 0.5) * width / count)
    return x - x % 10


def rings(unit, grid):
    """Boxes (inner edges) of the ntap and ptap rings and of the well, from the array size."""
    (px, py) = unit_cell.size(unit)
    width, height = px * len(grid[0]), py * len(grid)
    ntap = (-NTAP_GAP, -NTAP_GAP, width + NTAP_GAP, height + NTAP_GAP)
    reach = NTAP_GAP + guard_ring.WIDTH + WELL_REACH
    well = (-reach, -reach, width + reach, height + reach)
    reach += PTAP_GAP
    ptap = (-reach, -reach, width + reach, height + reach)
    return {"ntap": ntap, "well": well, "ptap": ptap}


def generate(unit, templates, name=NAME, grid=None, unit_layout=None):
    """Place the unit map with its Metal3 row tracks and Metal4 source buses. The rings come from extra."""
    grid = grid if grid is not None else load_map()
    sequence.validate(grid)
    geometry = unit_geometry(unit, unit_layout or merged(BUILD)[0])
    px, py = geometry["pitch"]
    rows, cols = len(grid), len(grid[0])
    width, height = px * cols, py * rows
    d_x0, _, d_x1, _ = geometry["drain"]
    d_x = (d_x0 + d_x1) // 2
    m3 = track_width("Metal3") // 2
    m4 = track_width("Metal4") // 2
    tracks = row_tracks(sequence.nets_per_row(grid))
    if TRACK_OFFSET + (TRACK_SLOTS - 1) * PITCH + m3 + unit_cell.DRAIN_GAP > py:
        raise ArrayError(f"{TRACK_SLOTS} Metal3 tracks do not fit a unit row of {py} nm")
    design = Design(name=name, libname=LIBRARY)

    # UNITS AND LABELS
    vdda_y = sum(geometry["rails"]["VDDA"]) // 2
    for row in range(rows):
        for col in range(cols):
            x, y = col * px, row * py
            design.append(Instance(xy=np.array([x, y]), libname=LIBRARY, cellname=unit_cell.NAME,
                                   name=f"XU_{row}_{col}"))
            design.append(Text(xy=np.array([x + px // 2, y + py // 2]), layer=drawing("TEXT"),
                               text=grid[row][col], name=f"label_{row}_{col}"))
            if grid[row][col] not in sequence.SOURCES:
                via(design, "via1", x + d_x, y + vdda_y)

    # ROW TRACKS ON METAL3
    buses = {net: bus_x(index, width) for index, net in enumerate(sequence.SOURCES)}
    reach = {net: [] for net in sequence.SOURCES}
    for row in range(rows):
        for net, slot in tracks[row].items():
            y = row * py + TRACK_OFFSET + slot * PITCH
            xs = [col * px + d_x for col in range(cols) if grid[row][col] == net]
            for x in xs:
                via(design, "via2", x, y)
            x0 = min(xs + [buses[net]]) - m3
            x1 = max(xs + [buses[net]]) + m3
            rect(design, "Metal3", x0, y - m3, x1, y + m3)
            via(design, "via3", buses[net], y)
            reach[net].append(y)

    # SOURCE BUSES ON METAL4, PINS BELOW THE RINGS
    bottom = rings(unit, grid)["ptap"][1] - guard_ring.WIDTH
    for net, x in buses.items():
        if not reach[net]:
            raise ArrayError(f"source net {net} has no unit in the map")
        rect(design, "Metal4", x - m4, bottom, x + m4, max(reach[net]) + m4)
        add_pin(design, net, "Metal4", x - m4, bottom, x + m4, bottom + PIN_LENGTH)

    # GATE STRAPS ON METAL2 AT THE LEFT EDGE
    m2 = track_width("Metal2") // 2
    for net, x in STRAP_X.items():
        y0, y1 = geometry["rails"][net]
        for row in range(rows):
            rect(design, "Metal1", x - m2, row * py + y0, 0, row * py + y1)
            via(design, "via1", x, row * py + (y0 + y1) // 2)
        strap = (x - m2, y0, x + m2, (rows - 1) * py + y1)
        rect(design, "Metal2", *strap)
        add_pin(design, net, "Metal2", *strap)

    # VDDA RAILS INTO THE NTAP RING
    y0, y1 = geometry["rails"]["VDDA"]
    for row in range(rows):
        rect(design, "Metal1", -RAIL_REACH, row * py + y0, 0, row * py + y1)
        rect(design, "Metal1", width, row * py + y0, width + RAIL_REACH, row * py + y1)
    return design


def extra(unit, grid=None):
    """klayout.db hook for the export: the well, the NWell tie ring and the ptap ring."""
    grid = grid if grid is not None else load_map()
    boxes = rings(unit, grid)

    def draw(layout, cell):
        guard_ring.draw(layout, cell, boxes["ntap"], "ntap", "VDDA")
        for layer in ("NWell", "ThickGateOx"):
            cell.shapes(layout.layer(*gds(drawing(layer)))).insert(kdb.Box(*boxes["well"]))
        guard_ring.draw(layout, cell, boxes["ptap"], "ptap", "VSS")

    return draw
