import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Instance

from .. import design as design_file
from ..design import BUILD, DesignError, lengths_nm, um_text
from ..primitives import tap_strip
from ..tech.sg13g2 import cuts
from ..tech.sg13g2.devices import device_name
from ..tech.sg13g2.draw import add_pin, box, rect
from ..tech.sg13g2.technology import RESOLUTION, VIA_MARGIN, VIA_SIZE, placement_grid
from . import dac8_array, unit_cell

NAME = "bias"
SECTION = "bias"
PORTS = ["IREF", "VB", "VCAS", "VDDA", "VSS"]
SIZES = ["w_mirror_um", "l_mirror_um", "w_diode_um", "l_diode_um", "w_cap_vb_um", "w_cap_vcas_um", "l_cap_um"]
LIBRARY = "pocketarray"

# MIRROR ROW
# One row of sg13_hv_nmos fingers of 4 uA that share their diffusions, the VCAS finger (V) at the left
# end under the VCAS diode, and the IREF diode fingers (D) and VB fingers (B) about one centre.
ORDER = "VDDBBBBDD"
DRAINS = {"V": "VCAS", "D": "IREF", "B": "VB"}
FINGERS = {"diode": 4, "vb": 4, "vcas": 1}
REFERENCES = 4  # unit cells in diode connection on VB

# PCELL GEOMETRY AT NG = 1 (nm)
GATE_OFFSET = 340  # active start to gate, and gate to active end
SHARED = 300  # diffusion that two neighbouring fingers share
BAR = 150  # active end to the centre of its contact column
BAR_HALF = 80
GATE_EXTENSION = 180  # poly past active

# RULES (nm)
CONTACT = 160
POLY_ENCLOSURE = 70  # Cnt.d
ACTIVE_SPACE = 260  # Act.b with some slack
SELECT_TO_NMOS_GATE = 400  # pSD.j1
WELL_TO_NPLUS = 620  # NW.d1
EDGE = 300  # actives from the side and bottom edges, past TGO.a
EDGE_METAL = 110  # Metal1 to Metal5 from the edges, half the wide-metal space
TAP_HEIGHT = 300
RAIL_HEIGHT = 340
VIA_HALF = VIA_SIZE // 2 + VIA_MARGIN
VIA_COLUMN = VIA_SIZE // 2 + 10  # half the Metal1 under a via1 on a diffusion, V1.c each side
STUB_HALF = 100  # Metal2 stub that takes vias along its length
LANDING = 500  # long side of a lone Metal2 to Metal4 landing, for the area rules
CELL_WIDTH = 71000  # widest bias that the planned dac8_core takes

# CAPACITORS (nm)
# Both plates of MIM sit over the devices. The TopMetal1 plates are VDDA and are joined across the gap
# between the two capacitors, where a Metal5 island under a TopVia1 takes them down to the VDDA rail.
# The Metal5 plates are VB and VCAS.
PLATE_ENCLOSURE = 600  # Metal5 past MIM, as the PCell draws it (MIM.c)
PLATE_SPACE = 250  # Metal5 wide-metal space
TOP_VIA = 420  # TV1.a
ISLAND = TOP_VIA + 2 * 100  # TV1.c
BRIDGE_REACH = 1000  # TopMetal1 bridge into each top plate
MIM_AREA = 5625e6  # MIM.g, nm2


class BiasError(ValueError):
    pass


def device_sizes(section):
    """Sizes in nm from the design section, refused unless every one is a positive whole number of nm."""
    sizes = lengths_nm(section, SECTION, SIZES)
    for key in ("w_cap_vb", "w_cap_vcas"):
        if sizes[key] * sizes["l_cap"] > MIM_AREA:
            raise DesignError(f"[{SECTION}] {key}_um x l_cap_um is {sizes[key] * sizes['l_cap'] / 1e6:g} um2, "
                              f"over the {MIM_AREA / 1e6:g} um2 of one MIM (MIM.g)")
    return sizes


def devices(section):
    sizes = device_sizes(section)

    def request(kind, w, l, ng=True):
        params = {"w": um_text(sizes[w] / 1000), "l": um_text(sizes[l] / 1000)}
        return kind, {**params, "ng": "1"} if ng else params

    return {
        "mirror": request("sg13_hv_nmos", "w_mirror", "l_mirror"),
        "diode": request("sg13_hv_pmos", "w_diode", "l_diode"),
        "cap_vb": request("cap_cmim", "w_cap_vb", "l_cap", ng=False),
        "cap_vcas": request("cap_cmim", "w_cap_vcas", "l_cap", ng=False),
    }


def merged(build):
    return [build / "devices" / "devices.gds", build / "gds" / f"{unit_cell.NAME}.gds"]


def context(params):
    return {"fingers": FINGERS, "references": REFERENCES}


def diffusion_nets(order=ORDER):
    """Net of every diffusion of the mirror row, left to right. Fingers share their VSS diffusions and,
    in pairs, their drains, so only the first finger has a drain of its own."""
    nets = []
    for index in range(len(order) + 1):
        if index % 2:
            nets.append("VSS")
            continue
        kinds = {order[i] for i in (index - 1, index) if 0 <= i < len(order)}
        if len(kinds) != 1:
            raise BiasError(f"fingers {index - 1} and {index} of the mirror row {order} share a drain "
                            "but are not of one kind")
        nets.append(DRAINS[kinds.pop()])
    return nets


def plan(sizes, unit, unit_layout):
    """x and y of every band of the cell in nm, checked against the width the core can take."""
    geometry = dac8_array.unit_geometry(unit, unit_layout)
    unit_width, unit_height = geometry["pitch"]
    p = {"unit": geometry}
    pitch = 2 * GATE_OFFSET + sizes["l_mirror"] - SHARED
    diode = 2 * GATE_OFFSET + sizes["l_diode"]
    if sizes["w_diode"] > round(unit["w_um"] * 1000):
        raise BiasError(f"a VCAS diode {sizes['w_diode']} nm wide is wider than the unit's source "
                        f"({round(unit['w_um'] * 1000)} nm) and reaches its VB rail")

    # COLUMNS
    # The VCAS diode's VCAS diffusion sits right over the VCAS finger's, so one Metal2 stub joins them.
    x = {"row": WELL_TO_NPLUS}
    x["diffusions"] = [x["row"] + BAR + index * pitch for index in range(len(ORDER) + 1)]
    x["row_end"] = x["row"] + len(ORDER) * pitch + SHARED
    x["diode"] = x["row"]
    x["units"] = x["diode"] + diode + ACTIVE_SPACE - unit_cell.SIDE_MARGIN
    x["units"] += -x["units"] % RESOLUTION
    x["well"] = x["units"] + REFERENCES * unit_width + unit_cell.WELL_REACH - unit_cell.SIDE_MARGIN
    devices_width = max(x["row_end"] + EDGE, x["well"])

    # ROWS, BOTTOM UP
    y = {}
    y["tap"] = (EDGE, EDGE + TAP_HEIGHT)
    y["vss"] = (y["tap"][0] + (TAP_HEIGHT - RAIL_HEIGHT) // 2, y["tap"][1] - (TAP_HEIGHT - RAIL_HEIGHT) // 2)
    y["row"] = y["tap"][1] + tap_strip.SELECT_REACH + SELECT_TO_NMOS_GATE
    y["row_top"] = y["row"] + sizes["w_mirror"]
    y["bar"] = (y["row_top"] + GATE_EXTENSION, y["row_top"] + GATE_EXTENSION + RAIL_HEIGHT)
    y["well"] = y["row_top"] + WELL_TO_NPLUS
    y["units"] = y["well"] + unit_cell.WELL_REACH - unit_cell.TAP_BOTTOM
    y["line"] = (y["bar"][1] + y["units"] + unit_cell.DRAIN_GAP) // 2
    y["line"] -= y["line"] % RESOLUTION
    y["diode"] = y["units"] + unit_cell.TAP_BOTTOM + unit_cell.TAP_TO_ACTIVE
    y["top"] = y["units"] + unit_height
    p["x"], p["y"] = x, y

    # CAPACITORS OVER THE DEVICES
    margin = EDGE_METAL + PLATE_ENCLOSURE
    gap = 2 * (PLATE_ENCLOSURE + PLATE_SPACE) + ISLAND
    caps_width = 2 * margin + sizes["w_cap_vcas"] + gap + sizes["w_cap_vb"]
    width = max(devices_width, caps_width)
    height = max(y["top"], 2 * margin + sizes["l_cap"])
    width += -width % (2 * RESOLUTION)
    height += -height % (2 * RESOLUTION)
    if width > CELL_WIDTH:
        raise BiasError(f"the bias is {width} nm wide, wider than the {CELL_WIDTH} nm that dac8_core takes")
    x["cap_vcas"] = margin
    x["cap_vb"] = width - margin - sizes["w_cap_vb"]
    x["island"] = x["cap_vcas"] + sizes["w_cap_vcas"] + PLATE_ENCLOSURE + PLATE_SPACE + ISLAND // 2
    if x["island"] - ISLAND // 2 < x["well"]:
        raise BiasError(f"a VCAS capacitor {sizes['w_cap_vcas']} nm wide puts the VDDA island over the reference "
                        f"units, whose drains it would short; it must reach to x = {x['well']} nm")
    y["cap"] = margin
    p["width"], p["height"] = width, height
    return p


def generate(section, templates, name=NAME, unit=None, unit_layout=None):
    """Draw the bias: the mirror row over a ptap strip, the reference units and the VCAS diode above it,
    and the two capacitors over everything."""
    sizes = device_sizes(section)
    unit = unit if unit is not None else design_file.unit(design_file.load())
    p = plan(sizes, unit, unit_layout or BUILD / "gds" / f"{unit_cell.NAME}.gds")
    x, y, width, height = p["x"], p["y"], p["width"], p["height"]
    parts = devices(section)
    by_role = {role: templates[device_name(kind, params)] for role, (kind, params) in parts.items()}
    grid = placement_grid()
    design = Design(name=name, libname=LIBRARY)

    def place(role, label, px, py):
        instance = by_role[role].generate(name=label)
        design.place(inst=instance, grid=grid, mn=[px // RESOLUTION, py // RESOLUTION])
        return design.instances[label]

    def stack(px, py, low, high):
        """Vias from level low up to level high at one place, each metal between with a lone landing."""
        for level in range(low, high + 1):
            rect(design, f"Via{level}", px - VIA_SIZE // 2, py - VIA_SIZE // 2, px + VIA_SIZE // 2, py + VIA_SIZE // 2)
        for level in range(low, high):
            rect(design, f"Metal{level + 1}", px - VIA_HALF, py - LANDING // 2, px + VIA_HALF, py + LANDING // 2)

    nets = diffusion_nets()
    diffusions = x["diffusions"]
    mid = (y["row"] + y["row_top"]) // 2
    mid -= mid % RESOLUTION

    # SUBSTRATE TAP AND VSS RAIL
    tap_strip.draw(design, "ptap", x["row"], y["tap"][0], x["row_end"], y["tap"][1])
    rect(design, "Metal1", x["row"], y["vss"][0], x["row_end"], y["vss"][1])
    add_pin(design, "VSS", "Metal1", x["row"], y["vss"][0], x["row_end"], y["vss"][1])

    # MIRROR ROW
    pitch = 2 * GATE_OFFSET + sizes["l_mirror"] - SHARED
    fingers = [place("mirror", f"MN{index}", x["row"] + index * pitch, y["row"]) for index in range(len(ORDER))]
    for net, centre in zip(nets, diffusions):
        if net == "VSS":
            rect(design, "Metal1", centre - BAR_HALF, y["vss"][1] - RESOLUTION, centre + BAR_HALF, y["row"] + RESOLUTION)
        elif net == "IREF":
            rect(design, "Metal1", centre - BAR_HALF, y["row_top"] - RESOLUTION, centre + BAR_HALF, y["bar"][0] + RESOLUTION)
        else:
            rect(design, "Metal1", centre - VIA_COLUMN, mid - VIA_HALF, centre + VIA_COLUMN, mid + VIA_HALF)
            cuts.via(design, 1, centre, mid, below=None, above="y")

    # GATES TO THE IREF BAR
    bar_centre = (y["bar"][0] + y["bar"][1]) // 2
    for finger in fingers:
        g0, _, g1, g_top = box(finger, "G")
        rect(design, "GatPoly", g0, g_top - RESOLUTION, g1, y["bar"][1])
        centre = (g0 + g1) // 2
        centre -= centre % RESOLUTION
        rect(design, "Cont", centre - CONTACT // 2, bar_centre - CONTACT // 2, centre + CONTACT // 2, bar_centre + CONTACT // 2)
    rect(design, "Metal1", x["row"], y["bar"][0], x["row_end"], y["bar"][1])
    add_pin(design, "IREF", "Metal1", x["row"], y["bar"][0], x["row_end"], y["bar"][1])

    # REFERENCE UNITS
    geometry = p["unit"]
    unit_width, _ = geometry["pitch"]
    d_x0, _, d_x1, _ = geometry["drain"]
    drain_x = (d_x0 + d_x1) // 2
    drains = []
    for index in range(REFERENCES):
        ux = x["units"] + index * unit_width
        design.append(Instance(xy=np.array([ux, y["units"]]), libname=LIBRARY, cellname=unit_cell.NAME,
                               name=f"XU{index + 1}"))
        drains.append(ux + drain_x)
    rails = {net: (y["units"] + y0, y["units"] + y1) for net, (y0, y1) in geometry["rails"].items()}
    vb_centre = sum(rails["VB"]) // 2
    for drain in drains:
        cuts.via(design, 1, drain, vb_centre, below=None, above=None)

    # VCAS DIODE
    diode = place("diode", "MP", x["diode"], y["diode"])
    left = box(diode, "S")
    right = box(diode, "D")
    rect(design, "Metal1", left[0], left[1], left[2], rails["VCAS"][1])
    rect(design, "Metal1", right[0], rails["VDDA"][0], right[2], right[3])
    g0, _, g1, g_top = box(diode, "G")
    centre = (g0 + g1) // 2
    centre -= centre % RESOLUTION
    vcas_centre = sum(rails["VCAS"]) // 2
    half = CONTACT // 2 + POLY_ENCLOSURE
    rect(design, "GatPoly", centre - half, g_top - RESOLUTION, centre + half, vcas_centre + half)
    rect(design, "Cont", centre - CONTACT // 2, vcas_centre - CONTACT // 2, centre + CONTACT // 2, vcas_centre + CONTACT // 2)

    # RAILS
    # The units' rails run on to the diode and, for VDDA, on under the island.
    rect(design, "Metal1", left[0], rails["VCAS"][0], x["units"], rails["VCAS"][1])
    rect(design, "Metal1", right[0], rails["VDDA"][0], max(x["island"] + VIA_HALF, x["units"]), rails["VDDA"][1])
    units_right = x["units"] + REFERENCES * unit_width
    for net in ("VB", "VCAS", "VDDA"):
        add_pin(design, net, "Metal1", x["units"], rails[net][0], units_right, rails[net][1])

    # VB AND VCAS FROM THE MIRROR ROW
    # VB runs on a Metal2 line between the IREF bar and the units, into their drain strips and on to
    # the VB capacitor. The VCAS stub climbs from its finger to the diode straight above it.
    line = y["line"]
    vb_taps = [centre for net, centre in zip(nets, diffusions) if net == "VB"]
    vcas_tap = next(centre for net, centre in zip(nets, diffusions) if net == "VCAS")
    for tap in vb_taps:
        rect(design, "Metal2", tap - STUB_HALF, mid - VIA_HALF, tap + STUB_HALF, line + VIA_HALF)
    for drain in drains:
        rect(design, "Metal2", drain - VIA_HALF, line - VIA_HALF, drain + VIA_HALF, y["units"] + unit_cell.DRAIN_GAP + VIA_HALF)
    cap_vb_x = x["cap_vb"] + VIA_HALF + EDGE_METAL
    reach = vb_taps + drains + [cap_vb_x]
    rect(design, "Metal2", min(reach) - STUB_HALF, line - VIA_HALF, max(reach) + STUB_HALF, line + VIA_HALF)
    diode_via = (left[1] + left[3]) // 2
    rect(design, "Metal2", vcas_tap - STUB_HALF, mid - VIA_HALF, vcas_tap + STUB_HALF, diode_via + VIA_HALF)
    rect(design, "Metal1", vcas_tap - VIA_COLUMN, diode_via - VIA_HALF, vcas_tap + VIA_COLUMN, diode_via + VIA_HALF)
    cuts.via(design, 1, vcas_tap, diode_via, below=None, above=None)

    # CAPACITORS
    cap_vcas = place("cap_vcas", "CC", x["cap_vcas"], y["cap"])
    cap_vb = place("cap_vb", "CB", x["cap_vb"], y["cap"])
    stack(vcas_tap, diode_via, 2, 4)
    stack(cap_vb_x, line, 2, 4)
    top_vcas = box(cap_vcas, "PLUS")
    top_vb = box(cap_vb, "PLUS")
    rect(design, "TopMetal1", top_vcas[2] - BRIDGE_REACH, max(top_vcas[1], top_vb[1]),
         top_vb[0] + BRIDGE_REACH, min(top_vcas[3], top_vb[3]))
    island_y = sum(rails["VDDA"]) // 2
    half_island = ISLAND // 2
    rect(design, "Metal5", x["island"] - half_island, island_y - half_island, x["island"] + half_island, island_y + half_island)
    rect(design, "TopVia1", x["island"] - TOP_VIA // 2, island_y - TOP_VIA // 2, x["island"] + TOP_VIA // 2, island_y + TOP_VIA // 2)
    stack(x["island"], island_y, 1, 4)

    # WELL AND OXIDE
    rect(design, "NWell", 0, y["well"], x["well"], y["top"])
    rect(design, "ThickGateOx", 0, 0, width, height)
    return design


def size(section, unit=None, unit_layout=None):
    """Width and height of the cell in nm."""
    unit = unit if unit is not None else design_file.unit(design_file.load())
    p = plan(device_sizes(section), unit, unit_layout or BUILD / "gds" / f"{unit_cell.NAME}.gds")
    return p["width"], p["height"]
