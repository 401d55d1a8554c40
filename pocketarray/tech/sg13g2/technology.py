import numpy as np
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid, RoutingGrid
from laygo2.object.template import NativeInstanceTemplate

from .layers import drawing

# Coordinates are integer nm, the kit's database unit.
RESOLUTION = 5
VIA_LIBRARY = "pocketarray_vias"

# WIRE RULES (nm)
WIRE = {
    "Metal1": {"width": 160, "space": 180},
    "Metal2": {"width": 200, "space": 210},
    "Metal3": {"width": 200, "space": 210},
    "Metal4": {"width": 200, "space": 210},
    "Metal5": {"width": 200, "space": 210},
}
PITCH = 500  # a track of routed width plus the Metal2 to Metal5 space

# VIA CELLS
# Cut size and the enclosure of the metal below and above, all sides alike so a via fits any direction.
VIA_SIZE = 190
VIA_MARGIN = 50
VIAS = {
    "via1": {"cut": "Via1", "size": VIA_SIZE, "below": ("Metal1", VIA_MARGIN), "above": ("Metal2", VIA_MARGIN)},
    "via2": {"cut": "Via2", "size": VIA_SIZE, "below": ("Metal2", VIA_MARGIN), "above": ("Metal3", VIA_MARGIN)},
    "via3": {"cut": "Via3", "size": VIA_SIZE, "below": ("Metal3", VIA_MARGIN), "above": ("Metal4", VIA_MARGIN)},
    "via4": {"cut": "Via4", "size": VIA_SIZE, "below": ("Metal4", VIA_MARGIN), "above": ("Metal5", VIA_MARGIN)},
}
CONTACT = {"cut": "Cont", "size": 160}


def track_width(metal):
    """Width of a routed track, wide enough to enclose a via cut with the via cells' margin."""
    return max(WIRE[metal]["width"], VIA_SIZE + 2 * VIA_MARGIN)


def via_shapes(name):
    """Rectangles of a via cell, centred on its origin, as (layer, box)."""
    via = VIAS[name]
    half = via["size"] // 2
    shapes = [(drawing(via["cut"]), [[-half, -half], [half, half]])]
    for metal, enclosure in (via["below"], via["above"]):
        reach = half + enclosure
        shapes.append((drawing(metal), [[-reach, -reach], [reach, reach]]))
    return shapes


def via_template(name):
    reach = VIAS[name]["size"] // 2 + max(VIAS[name]["below"][1], VIAS[name]["above"][1])
    return NativeInstanceTemplate(libname=VIA_LIBRARY, cellname=name, bbox=np.array([[-reach, -reach], [reach, reach]]))


def placement_grid(x_pitch=RESOLUTION, y_pitch=RESOLUTION):
    gx = OneDimGrid(name="placement_x", scope=[0, x_pitch], elements=[0])
    gy = OneDimGrid(name="placement_y", scope=[0, y_pitch], elements=[0])
    return PlacementGrid(name="placement", vgrid=gx, hgrid=gy)


def routing_grid(vertical, horizontal, x_tracks, y_tracks, x_period=None, y_period=None, name=None):
    """A grid of vertical wires on one metal and horizontal wires on the next one up or down.

    x_tracks and y_tracks are track centres in nm within one period; the period defaults to
    one pitch past the last track, so a single track gives a plain pitch.
    """
    metals = sorted([vertical, horizontal])
    lower = int(metals[0][-1])
    if int(metals[1][-1]) != lower + 1:
        raise ValueError(f"a routing grid joins neighbouring metals, not {vertical} and {horizontal}")
    x_tracks = list(x_tracks)
    y_tracks = list(y_tracks)
    x_period = x_period or x_tracks[-1] + PITCH
    y_period = y_period or y_tracks[-1] + PITCH
    gv = OneDimGrid(name=f"{vertical}_x", scope=[0, x_period], elements=x_tracks)
    gh = OneDimGrid(name=f"{horizontal}_y", scope=[0, y_period], elements=y_tracks)
    template = via_template(f"via{lower}")
    v_width = track_width(vertical)
    h_width = track_width(horizontal)
    nx, ny = len(x_tracks), len(y_tracks)
    return RoutingGrid(
        name=name or f"routing_{vertical}_{horizontal}",
        vgrid=gv,
        hgrid=gh,
        vwidth=CircularMapping([v_width] * nx),
        hwidth=CircularMapping([h_width] * ny),
        vextension=CircularMapping([v_width // 2] * nx),
        hextension=CircularMapping([h_width // 2] * ny),
        vlayer=CircularMapping([drawing(vertical)] * nx, dtype=object),
        hlayer=CircularMapping([drawing(horizontal)] * ny, dtype=object),
        pin_vlayer=CircularMapping([[vertical, "pin"]] * nx, dtype=object),
        pin_hlayer=CircularMapping([[horizontal, "pin"]] * ny, dtype=object),
        viamap=CircularMappingArray(elements=np.array([[template] * ny] * nx, dtype=object), dtype=object),
        primary_grid="vertical",
        vextension0=CircularMapping([v_width // 2] * nx),
        hextension0=CircularMapping([h_width // 2] * ny),
    )


def standard_grids():
    """Plain track grids of the technology, Metal1 to Metal4 on one pitch."""
    return {
        "placement": placement_grid(),
        "routing_12": routing_grid("Metal1", "Metal2", [0], [0]),
        "routing_23": routing_grid("Metal2", "Metal3", [0], [0]),
        "routing_34": routing_grid("Metal4", "Metal3", [0], [0]),
    }
