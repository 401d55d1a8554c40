from .draw import rect, via
from .technology import CONTACT as CONTACT_CUT
from .technology import RESOLUTION, VIA_MARGIN, VIA_SIZE

CONTACT = CONTACT_CUT["size"]
POLY_ENCLOSURE = 70  # Cnt.d
VIA_HALF = VIA_SIZE // 2 + VIA_MARGIN
PAD_HALF = 165  # Metal1 round a lone via, wider than the via cell's to meet M1.d


class PadError(ValueError):
    pass


def landing(design, x, y):
    """Via1 on a gate contact, with enough Metal1 round it for the area rule."""
    via(design, "via1", x, y)
    rect(design, "Metal1", x - PAD_HALF, y - VIA_HALF, x + PAD_HALF, y + VIA_HALF)


def gate_pad(design, x, y, gate):
    """Poly pad with one contact centred at (x, y) past the end of the gate box, and a neck to the gate."""
    half = CONTACT // 2 + POLY_ENCLOSURE
    x0, x1 = max(gate[0], x - half), min(gate[2], x + half)
    if x1 <= x0:
        raise PadError(f"a gate contact at x {x} does not reach its gate at {gate[0]} to {gate[2]}")
    rect(design, "GatPoly", x - half, y - half, x + half, y + half)
    if y > gate[3]:
        rect(design, "GatPoly", x0, gate[3] - RESOLUTION, x1, y)
    else:
        rect(design, "GatPoly", x0, y, x1, gate[1] + RESOLUTION)
    rect(design, "Cont", x - CONTACT // 2, y - CONTACT // 2, x + CONTACT // 2, y + CONTACT // 2)
