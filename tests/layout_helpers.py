import klayout.db as kdb

from pocketarray.tech.sg13g2.layers import NUMBERS


def region(layout, cell, layer, purpose=0):
    """Merged shapes of one layer under a cell."""
    return kdb.Region(cell.begin_shapes_rec(layout.layer(NUMBERS[layer], purpose))).merged()


def pins(layout, cell, layers=("Metal1", "Metal2", "Metal3")):
    """(layer, box) of every labelled pin of a cell's top level, by label."""
    found = {}
    for layer in layers:
        shapes = list(cell.shapes(layout.layer(NUMBERS[layer], 2)).each())
        for text in (shape for shape in shapes if shape.is_text()):
            for shape in shapes:
                if shape.is_box() and shape.box.contains(text.text_pos):
                    found[text.text_string] = (layer, shape.box)
    return found


def section_with(section, key, value):
    """A copy of a design section with one key set, or dropped where the value is None."""
    changed = {name: size for name, size in section.items() if name != key}
    if value is not None:
        changed[key] = value
    return changed
