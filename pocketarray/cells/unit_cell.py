from laygo2.object.database import Design

from ..design import um_text
from ..tech.sg13g2.devices import device_name
from ..tech.sg13g2.draw import add_pin, rect, snap
from ..tech.sg13g2.technology import RESOLUTION, placement_grid, routing_grid, track_width

NAME = "unit_cell"
PORTS = ["D", "VB", "VCAS", "VDDA"]

# VERTICAL PLAN (nm)
# The ntap strip sits on the bottom edge. The kit's ntap1 grows nBuLay 240 nm round its active,
# and NBL.f keeps P+ active 500 nm from that, which sets the gap up to the PMOS strip.
TAP_BOTTOM = 250
TAP_HEIGHT = 520
TAP_TO_ACTIVE = TAP_HEIGHT + 240 + 500
GATE_EXTENSION = 180  # the PCell's poly end past active
RAIL_WIDTH = 300
RAIL_SPACE = 180
TOP_MARGIN = 90  # half the Metal1 space, so rails of abutted rows stay apart
SIDE_MARGIN = 110  # half the Activ space past the strip on each side
WELL_REACH = 620  # NWell round an ntap inside ThickGateOx
POLY_PAD = 300
CONTACT = 160

DRAIN_GAP = 105  # half the Metal2 space, so drains of a column stay apart

# PMOS pcell geometry, from its drawing at ng = 1
GATE_OFFSET = 340  # active start to gate
STRIP_OVERLAP = 300  # Mcas source shares the Mcs drain diffusion


def devices(unit):
    """The PCell requests that the unit cell needs."""
    return {
        "source": ("sg13_hv_pmos", {"w": um_text(unit["w_um"]), "l": um_text(unit["l_um"]), "ng": "1"}),
        "cascode": ("sg13_hv_pmos", {"w": um_text(unit["w_um"]), "l": um_text(unit["l_cas_um"]), "ng": "1"}),
        "tap": ("ntap1", {"w": um_text(tap_width(unit) / 1000), "l": um_text(TAP_HEIGHT / 1000)}),
    }


def merged(build):
    return [build / "devices" / "devices.gds"]


def extra(unit):
    return None


def context(params):
    return {}


def strip_length(unit):
    source = round(unit["l_um"] * 1000) + 2 * GATE_OFFSET
    cascode = round(unit["l_cas_um"] * 1000) + 2 * GATE_OFFSET
    return source + cascode - STRIP_OVERLAP


def size(unit):
    width = snap(strip_length(unit) + 2 * SIDE_MARGIN)
    active_bottom = TAP_BOTTOM + TAP_TO_ACTIVE
    w = round(unit["w_um"] * 1000)
    top_rail = active_bottom + w + GATE_EXTENSION + 2 * RAIL_WIDTH + RAIL_SPACE
    height = snap(top_rail + TOP_MARGIN)
    return width, height


def tap_width(unit):
    width, _ = size(unit)
    return width - 2 * SIDE_MARGIN


def generate(unit, templates, name=NAME):
    """Draw the cascode unit cell: Mcs and Mcas in one active strip along x, ntap strip below."""
    parts = devices(unit)
    by_role = {role: templates[device_name(kind, params)] for role, (kind, params) in parts.items()}
    width, height = size(unit)
    w = round(unit["w_um"] * 1000)
    l_source = round(unit["l_um"] * 1000)
    l_cascode = round(unit["l_cas_um"] * 1000)
    grid = placement_grid()
    design = Design(name=name, libname="pocketarray")

    # DEVICES
    active_bottom = TAP_BOTTOM + TAP_TO_ACTIVE
    x_source = SIDE_MARGIN
    x_cascode = x_source + l_source + 2 * GATE_OFFSET - STRIP_OVERLAP
    for role, x, y in (("tap", SIDE_MARGIN, TAP_BOTTOM), ("source", x_source, active_bottom),
                       ("cascode", x_cascode, active_bottom)):
        instance = by_role[role].generate(name=role.upper())
        design.place(inst=instance, grid=grid, mn=[x // RESOLUTION, y // RESOLUTION])
    source, cascode, tap = design.instances["SOURCE"], design.instances["CASCODE"], design.instances["TAP"]

    # VDDA RAIL ON THE TAP, SOURCE STRAP DOWN TO IT
    (_, tap_y0), (_, tap_y1) = tap.pins["TIE"].bbox
    rect(design, "Metal1", 0, tap_y0, width, tap_y1)
    (s_x0, _), (s_x1, s_y1) = source.pins["S"].bbox
    rect(design, "Metal1", s_x0, tap_y1 - 10, s_x1, s_y1)
    add_pin(design, "VDDA", "Metal1", 0, tap_y0, width, tap_y1)

    # GATE RAILS
    vb_y0 = active_bottom + w + GATE_EXTENSION
    vcas_y0 = vb_y0 + RAIL_WIDTH + RAIL_SPACE
    rails = {"VB": (source, vb_y0), "VCAS": (cascode, vcas_y0)}
    for net, (device, y0) in rails.items():
        rect(design, "Metal1", 0, y0, width, y0 + RAIL_WIDTH)
        add_pin(design, net, "Metal1", 0, y0, width, y0 + RAIL_WIDTH)
        (g_x0, g_y0), (g_x1, g_y1) = device.pins["G"].bbox
        centre_x = (g_x0 + g_x1) // 2
        centre_y = y0 + RAIL_WIDTH // 2
        half = POLY_PAD // 2
        rect(design, "GatPoly", centre_x - half, g_y1 - 10, centre_x + half, centre_y + half)
        if g_x1 - g_x0 < POLY_PAD:
            raise ValueError(f"{name}: gate of {g_x1 - g_x0} nm is narrower than its contact pad")
        rect(design, "Cont", centre_x - CONTACT // 2, centre_y - CONTACT // 2,
             centre_x + CONTACT // 2, centre_y + CONTACT // 2)

    # DRAIN UP TO METAL2
    (d_x0, d_y0), (d_x1, d_y1) = cascode.pins["D"].bbox
    d_x = (d_x0 + d_x1) // 2
    d_y = (d_y0 + d_y1) // 2
    end = DRAIN_GAP + track_width("Metal2") // 2
    wires = routing_grid("Metal2", "Metal1", [d_x], [end, d_y, height - end], x_period=width, y_period=height,
                         name="unit_drain")
    design.route(grid=wires, mn=[[0, 0], [0, 2]])
    design.via(grid=wires, mn=[0, 1])
    add_pin(design, "D", "Metal2", d_x - 100, DRAIN_GAP, d_x + 100, height - DRAIN_GAP)

    # WELL AND OXIDE OVER THE WHOLE CELL
    # They reach WELL_REACH past the tap, as NW.e1 asks of a lone cell; abutted units overlap
    # there and share one NWell and one ThickGateOx.
    reach_x = WELL_REACH - SIDE_MARGIN
    reach_y = WELL_REACH - TAP_BOTTOM
    rect(design, "NWell", -reach_x, -reach_y, width + reach_x, height)
    rect(design, "ThickGateOx", -reach_x, -reach_y, width + reach_x, height)
    return design

