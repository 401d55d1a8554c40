from .draw import rect
from .technology import VIA_SIZE, VIA_MARGIN

# VIA LEVELS
# Cut layer and the metals below and above it.
LEVELS = {
    1: ("Via1", "Metal1", "Metal2"),
    2: ("Via2", "Metal2", "Metal3"),
    3: ("Via3", "Metal3", "Metal4"),
}

# Least side enclosure of a cut when the other pair of sides carries the endcap (V1.c, M2.c, Vn.c)
SIDE = {"Metal1": 10, "Metal2": 5, "Metal3": 5, "Metal4": 5}
LANDINGS = ("x", "y", None)


def landing(metal, x, y, endcap):
    """Box of a metal landing round a cut at (x, y), with the endcap along x or y."""
    half = VIA_SIZE // 2
    side = SIDE[metal]
    reach_x, reach_y = (VIA_MARGIN, side) if endcap == "x" else (side, VIA_MARGIN)
    return (x - half - reach_x, y - half - reach_y, x + half + reach_x, y + half + reach_y)


def via(design, level, x, y, below="x", above="x"):
    """One cut centred on (x, y) with its landings; None leaves a landing to the wire that is drawn there."""
    if level not in LEVELS:
        raise ValueError(f"no via level {level}")
    for endcap in (below, above):
        if endcap not in LANDINGS:
            raise ValueError(f"a landing has its endcap along 'x' or 'y', or is None, not {endcap!r}")
    cut, lower, upper = LEVELS[level]
    half = VIA_SIZE // 2
    rect(design, cut, x - half, y - half, x + half, y + half)
    for metal, endcap in ((lower, below), (upper, above)):
        if endcap is not None:
            rect(design, metal, *landing(metal, x, y, endcap))
