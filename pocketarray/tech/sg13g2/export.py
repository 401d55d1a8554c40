from pathlib import Path

import klayout.db as kdb
import numpy as np

from .layers import gds
from .technology import VIA_LIBRARY, VIAS, via_shapes

# laygo2 transform names as KLayout rotation and mirror (mirror first, about the x axis)
TRANSFORMS = {
    "R0": (0, False),
    "R90": (1, False),
    "R180": (2, False),
    "R270": (3, False),
    "MX": (0, True),
    "MY": (2, True),
}


class ExportError(RuntimeError):
    pass


def rect_box(rect):
    (x0, y0), (x1, y1) = rect.bbox
    return kdb.Box(int(x0 - rect.hextension), int(y0 - rect.vextension),
                   int(x1 + rect.hextension), int(y1 + rect.vextension))


def layer_index(layout, layer):
    number, datatype = gds(layer)
    return layout.layer(number, datatype)


def via_cell(layout, name):
    cell = layout.cell(name)
    if cell is None:
        cell = layout.create_cell(name)
        for layer, ((x0, y0), (x1, y1)) in via_shapes(name):
            cell.shapes(layer_index(layout, layer)).insert(kdb.Box(x0, y0, x1, y1))
    return cell


def master_cell(layout, instance):
    if instance.libname == VIA_LIBRARY and instance.cellname in VIAS:
        return via_cell(layout, instance.cellname)
    cell = layout.cell(instance.cellname)
    if cell is None:
        raise ExportError(f"no cell {instance.cellname} ({instance.libname}) among the merged layouts")
    return cell


def fingerprint(layout, cell):
    """Bounding box and shape count on every layer of a cell and its children."""
    counts = {}
    for index in layout.layer_indexes():
        count = sum(1 for _ in cell.begin_shapes_rec(index).each())
        if count:
            info = layout.get_info(index)
            counts[(info.layer, info.datatype)] = count
    return cell.bbox(), counts


def read_merged(layout, source):
    """Read one merged layout. A cell that an earlier file brought in already (a via or a kit device
    under two sub-cells) is kept once, and it must be the same cell in both."""
    incoming = kdb.Layout()
    incoming.read(str(source))
    for cell in incoming.each_cell():
        known = layout.cell(cell.name)
        if known is not None and fingerprint(layout, known) != fingerprint(incoming, cell):
            raise ExportError(f"{source} brings a cell {cell.name} that differs from the one merged before")
    options = kdb.LoadLayoutOptions()
    options.cell_conflict_resolution = kdb.LoadLayoutOptions.SkipNewCell
    layout.read(str(source), options)


def export(design, path, merged=(), extra=None):
    """Write a laygo2 design to GDS, merged with the device and sub-cell layouts it instantiates.

    extra(layout, cell) may draw what laygo2 can't express, with klayout.db.
    """
    layout = kdb.Layout()
    layout.dbu = 0.001
    for source in merged:
        if not Path(source).exists():
            raise ExportError(f"layout to merge is missing: {source}")
        read_merged(layout, source)
    if layout.cell(design.name) is not None:
        raise ExportError(f"{design.name} is already a cell of the merged layouts")
    top = layout.create_cell(design.name)

    for rect in design.rects.values():
        top.shapes(layer_index(layout, rect.layer)).insert(rect_box(rect))

    for instance in design.instances.values():
        master = master_cell(layout, instance)
        x, y = (int(v) for v in instance.xy)
        rotation, mirror = TRANSFORMS[instance.transform]
        trans = kdb.Trans(rotation, mirror, x, y)
        shape = np.asarray(instance.shape) if instance.shape is not None else np.array([1, 1])
        if np.all(shape == 1):
            top.insert(kdb.CellInstArray(master.cell_index(), trans))
        else:
            px, py = (int(v) for v in instance.pitch)
            top.insert(kdb.CellInstArray(master.cell_index(), trans, kdb.Vector(px, 0), kdb.Vector(0, py),
                                         int(shape[0]), int(shape[1])))

    # PINS AND LABELS
    for pin in design.pins.values():
        name, _ = pin.layer
        box = kdb.Box(*[int(v) for v in np.ravel(pin.bbox)])
        index = layout.layer(*gds([name, "pin"]))
        top.shapes(index).insert(box)
        top.shapes(index).insert(kdb.Text(pin.netname, kdb.Trans(box.center().x, box.center().y)))

    text_layer = layout.layer(*gds(["TEXT", "drawing"]))
    for text in design.texts.values():
        x, y = (int(v) for v in np.ravel(text.xy)[:2])
        top.shapes(text_layer).insert(kdb.Text(text.text, kdb.Trans(x, y)))

    if extra is not None:
        extra(layout, top)

    # KEEP THE TOP AND WHAT IT USES
    used = set(top.called_cells()) | {top.cell_index()}
    for cell_index in [c.cell_index() for c in layout.each_cell()]:
        if cell_index not in used:
            layout.delete_cell(cell_index)
    if len(list(layout.top_cells())) != 1:
        raise ExportError(f"{design.name}: the layout has more than one top cell")

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return layout
