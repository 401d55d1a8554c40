from ..tech.sg13g2.draw import rect
from ..tech.sg13g2.technology import RESOLUTION

CONTACT = 160
CONTACT_PITCH = 340
ACTIVE_ENCLOSURE = 70  # Cnt.c
METAL_END = 50  # M1.c1 past the end contacts of the row
SELECT_REACH = 30  # pSD past the ptap active
KINDS = ("ntap", "ptap")


class TapError(ValueError):
    pass


def contact_starts(start, stop):
    """Left edges of the contacts of one row, centred between start and stop."""
    room = stop - start - 2 * ACTIVE_ENCLOSURE
    if room < CONTACT:
        raise TapError(f"a tap of {stop - start} nm has no room for a contact")
    count = (room - CONTACT) // CONTACT_PITCH + 1
    used = (count - 1) * CONTACT_PITCH + CONTACT
    first = start + ACTIVE_ENCLOSURE + (room - used) // 2
    first -= first % RESOLUTION
    return [first + index * CONTACT_PITCH for index in range(count)]


def draw(design, kind, x0, y0, x1, y1):
    """Draw a straight tap of one contact row along x over the active box; return its Metal1 box.

    The caller places the NWell round an ntap.
    """
    if kind not in KINDS:
        raise TapError(f"unknown tap kind {kind!r}")
    if y1 - y0 < CONTACT + 2 * ACTIVE_ENCLOSURE:
        raise TapError(f"a tap of {y1 - y0} nm height has no room for a contact")
    starts = contact_starts(x0, x1)
    rect(design, "Activ", x0, y0, x1, y1)

    # CONTACT ROW AND METAL
    bottom = y0 + (y1 - y0 - CONTACT) // 2
    bottom -= bottom % RESOLUTION
    for x in starts:
        rect(design, "Cont", x, bottom, x + CONTACT, bottom + CONTACT)
    metal = (starts[0] - METAL_END, bottom, starts[-1] + CONTACT + METAL_END, bottom + CONTACT)
    rect(design, "Metal1", *metal)

    if kind == "ptap":
        rect(design, "pSD", x0 - SELECT_REACH, y0 - SELECT_REACH, x1 + SELECT_REACH, y1 + SELECT_REACH)
    return metal
