import klayout.db as kdb

from ..tech.sg13g2.layers import drawing, gds, pin

WIDTH = 520  # active band, as the kit's tap PCells draw it
CONTACT = 160
CONTACT_PITCH = 340
METAL_INSET = 130  # Metal1 band over the contact row, as in the tap PCells
SELECT_REACH = 30  # pSD past the ptap active
KINDS = ("ntap", "ptap")


class RingError(ValueError):
    pass


def sides(box, width):
    """The four bands of a ring whose inner edge is box: bottom, top, left, right."""
    x0, y0, x1, y1 = box
    return [
        (x0 - width, y0 - width, x1 + width, y0),
        (x0 - width, y1, x1 + width, y1 + width),
        (x0 - width, y0, x0, y1),
        (x1, y0, x1 + width, y1),
    ]


def contact_row(start, stop):
    """Contact starts along one band, centred in the room between start and stop."""
    count = (stop - start - CONTACT) // CONTACT_PITCH + 1
    if count < 1:
        raise RingError(f"a ring side of {stop - start} nm has no room for a contact")
    used = (count - 1) * CONTACT_PITCH + CONTACT
    first = start + (stop - start - used) // 2
    first -= first % 5
    return [first + i * CONTACT_PITCH for i in range(count)]


def draw(layout, cell, box, kind, net):
    """Draw a closed tap ring of kind ntap or ptap whose inner edge is box (x0, y0, x1, y1) in nm.

    Returns the outer box. The caller places the well round an ntap ring.
    """
    if kind not in KINDS:
        raise RingError(f"unknown ring kind {kind!r}")
    x0, y0, x1, y1 = box
    if x1 - x0 < 4 * WIDTH or y1 - y0 < 4 * WIDTH:
        raise RingError(f"ring box {box} is too small")

    def layer(name, purpose=drawing):
        return layout.layer(*gds(purpose(name)))

    active, contact, metal = layer("Activ"), layer("Cont"), layer("Metal1")
    bands = sides(box, WIDTH)
    for band in bands:
        cell.shapes(active).insert(kdb.Box(*band))

    # CONTACT ROWS
    # The bottom and top rows run through the corners, so the side rows keep a pitch clear of them.
    half = (WIDTH - CONTACT) // 2
    for index, (bx0, by0, bx1, by1) in enumerate(bands):
        if index < 2:
            for x in contact_row(bx0 + half, bx1 - half):
                cell.shapes(contact).insert(kdb.Box(x, by0 + half, x + CONTACT, by0 + half + CONTACT))
        else:
            for y in contact_row(by0 + CONTACT_PITCH, by1 - CONTACT_PITCH):
                cell.shapes(contact).insert(kdb.Box(bx0 + half, y, bx0 + half + CONTACT, y + CONTACT))

    # METAL1 RING
    grown = (x0 - METAL_INSET, y0 - METAL_INSET, x1 + METAL_INSET, y1 + METAL_INSET)
    metal_bands = sides(grown, WIDTH - 2 * METAL_INSET)
    for band in metal_bands:
        cell.shapes(metal).insert(kdb.Box(*band))
    label_band = metal_bands[0]
    cell.shapes(layer("Metal1", pin)).insert(kdb.Box(*label_band))
    centre = kdb.Box(*label_band).center()
    cell.shapes(layer("Metal1", pin)).insert(kdb.Text(net, kdb.Trans(centre.x, centre.y)))

    if kind == "ptap":
        select = layer("pSD")
        region = kdb.Region()
        for band in bands:
            region.insert(kdb.Box(*band).enlarged(SELECT_REACH, SELECT_REACH))
        cell.shapes(select).insert(region.merged())
    return (x0 - WIDTH, y0 - WIDTH, x1 + WIDTH, y1 + WIDTH)
