from dataclasses import dataclass, field

import numpy as np
from klayout import db as kdb
from laygo2.object.database import Design
from laygo2.object.physical import Pin as LayoutPin

from . import channel
from ..design import BUILD, DesignError, lengths_nm, um_text
from ..primitives import tap_strip
from ..tech.sg13g2.devices import device_name
from ..tech.sg13g2.draw import add_pin, rect
from ..tech.sg13g2.layers import NUMBERS, pin as pin_layer
from ..tech.sg13g2.technology import RESOLUTION, VIA_SIZE, placement_grid

NAME = "clock_buffer"
SECTION = "clock_buffer"
PORTS = ["CLK", "CK", "CKB", "VDDD", "VSS"]
LIBRARY = "pocketarray"

# DEVICES
# Role, kind, design key and finger count. The input pmos shares a strip with the pre-driver pmos,
# and the three front-end nmos share one strip, so each of those groups has one finger width.
DEVICES = {
    "input_n": ("sg13_lv_nmos", "w_input_n_um", 1),
    "input_p": ("sg13_lv_pmos", "w_input_p_um", 1),
    "split_n": ("sg13_lv_nmos", "w_split_n_um", 1),
    "split_p": ("sg13_lv_pmos", "w_split_p_um", 1),
    "pass_n": ("sg13_lv_nmos", "w_pass_n_um", 1),
    "pass_p": ("sg13_lv_pmos", "w_pass_p_um", 1),
    "pre_n": ("sg13_lv_nmos", "w_pre_n_um", 1),
    "pre_p": ("sg13_lv_pmos", "w_pre_p_um", 2),
    "driver_n": ("sg13_lv_nmos", "w_driver_n_um", 2),
    "driver_p": ("sg13_lv_pmos", "w_driver_p_um", 5),
}
SHARED_WIDTHS = (("input_p", "pre_p"), ("input_n", "split_n"), ("input_n", "pass_n"))
SIZES = ["l_um"] + sorted({key for _, key, _ in DEVICES.values()})

# PCELL GEOMETRY OF THE LV DEVICES AT NG = 1 (nm)
GATE_OFFSET = 340  # active start to gate
SHARED = 300  # two fingers that share a diffusion overlap by this much
STRIP = 150  # active edge to the centre of a source or drain strip
STRIP_HALF = 80
PMOS_SELECT = 300  # pSD past the lv pmos active along the gate

# RULES (nm)
METAL_SPACE = 180  # M1.b
WIDE_SPACE = 220  # M1.e, to the wide VDDA rail of the channels above
POLY_SPACE = 180  # Gat.b
GATE_TO_ACTIVE = 70  # Gat.d
WELL_REACH = 310  # NW.c and NW.d
TAP_REACH = 240  # NW.e and NW.f
SELECT_TO_TIE = 30  # pSD.d1
GATE_SELECT = 300  # pSD of a tap to an nmos gate (pSD.j)
ACTIVE_SPACE = 210  # Act.b
CONTACT = 160

# EDGES (nm), half of each spacing rule unless a neighbour asks for more
EDGE_POLY = 90
EDGE_ACTIVE = 105
TAP_EDGE = 185  # tap actives keep the retimer's distance from the side edges
WELL_TO_TIE = 240  # NW.f
TIE_INSET = WELL_TO_TIE - TAP_EDGE  # well from the left edge beside the neighbour's ties

# NEIGHBOUR ON THE LEFT
# The B0 channel's edge carries its substrate taps beside the VSS rails, slave B's VDDD well up to
# its upper VDDD rail and, from the level shifter up, hv nmos inside ThickGateOx 385 nm from the edge
# and a VDDA well. Above the driver pmos the well therefore keeps 250 nm from the left edge (NW.d1
# against the cascodes and NW.f against the taps) except beside slave B's well, actives keep 270 nm
# (TGO.b), and rows that reach the VDDA well's height keep their nmos 310 nm away (NW.d).
WELL_INSET = 250
OXIDE_INSET = 270

# GATE CONTACTS (nm)
BAR = (70, 200)  # poly bar joining a gate group, its near and far edge from the active
PAD = 300  # poly pad round a contact
END_PAD = (210, 430)  # Metal1 of a pad beside a row, width and height, for M1.d
INNER_PAD = (290, 330)  # Metal1 of a pad below or above a row
INNER_DEPTH = METAL_SPACE + INNER_PAD[1] // 2  # active edge to the centre of an inner pad

# VIAS (nm)
LANDING = (210, 290)  # Metal1 round a via1 on a strip, with its endcap along the strip
WIRE = 200  # Metal2 to Metal4 jogs and trunks

# RAILS (nm)
RAIL = 300  # the buffer's own VSS rail
TAP = 300

# PLACES THAT THE WIRING FIXES (nm)
# The rows are placed so that their pins meet the nine Metal4 trunks below with room for the jogs.
PITCH = 3740
DRIVER_X = 810  # puts the CK drain of the driver nmos on its trunk
PASS_X = 2000  # leaves a Metal2 column between the splitting inverter and the pass gate for VDDD
WIRING_LEVEL = 200  # extra height under the nmos rows, for one more level of jogs
INPUT_LENGTH = 600  # CLK pin on Metal2 up from the bottom edge
PIN_LENGTH = 400


class ClockBufferError(ValueError):
    pass


# SIZES
def device_sizes(section):
    """Sizes in nm from the design section, each finger on the 5 nm grid, with the shared strips
    of one finger width and the length that the layout is drawn for."""
    values = lengths_nm(section, SECTION, SIZES)
    fingers = {}
    for role, (_, key, count) in DEVICES.items():
        width = values[key[:-3]]
        if width % (count * RESOLUTION):
            raise DesignError(f"[{SECTION}] {key} = {section[key]} does not split into {count} fingers "
                              f"on the {RESOLUTION} nm grid")
        fingers[role] = width // count
    for first, second in SHARED_WIDTHS:
        if fingers[first] != fingers[second]:
            raise ClockBufferError(f"{first} and {second} share a strip and need one finger width, "
                                   f"not {fingers[first]} and {fingers[second]} nm")
    if values["l"] != 130:
        raise ClockBufferError(f"the clock buffer is drawn at the least length of 130 nm, not {values['l']} nm")
    return {"length": values["l"], "fingers": fingers}


def devices(section):
    sizes = device_sizes(section)
    requests = {}
    for role, (kind, _, _) in DEVICES.items():
        params = {"w": um_text(sizes["fingers"][role] / 1000), "l": um_text(sizes["length"] / 1000), "ng": "1"}
        requests[role] = (kind, params)
    return requests


def context(params):
    if SECTION not in params:
        raise DesignError(f"designs/dac8.toml has no [{SECTION}] section")
    device_sizes(params[SECTION])
    return {}


# FRAME FROM THE CHANNEL
def frame(build=BUILD, name="channel_unary"):
    """Rails and clock lines that the clock buffer meets at its left edge, from the built channel."""
    layout, cell = channel.read_cell(name, build)
    found = channel.pins(layout, cell)
    pitch = cell.bbox().width()

    def rails(net):
        boxes = [box for pin, layer, box in found
                 if pin == net and layer == "Metal1" and (box.left, box.right) == (0, pitch)]
        return sorted((box.bottom, box.top) for box in boxes)

    def line(net):
        boxes = [box for pin, layer, box in found if pin == net and layer == "Metal3"]
        if len(boxes) != 1:
            raise ClockBufferError(f"{name} has {len(boxes)} {net} lines on Metal3, not one")
        return boxes[0].bottom, boxes[0].top

    vss, vddd, vdda = rails("VSS"), rails("VDDD"), rails("VDDA")
    if not vss or len(vddd) < 2 or not vdda:
        raise ClockBufferError(f"{name} needs a VSS rail, two VDDD rails and a VDDA rail on Metal1, "
                               f"not {len(vss)}, {len(vddd)} and {len(vdda)}")
    wells = kdb.Region(cell.begin_shapes_rec(layout.layer(NUMBERS["NWell"], 0))).merged()
    edge_wells = sorted((box.bottom, box.top) for box in (shape.bbox() for shape in wells.each()) if box.right == pitch)
    if len(vss) < 2:
        raise ClockBufferError(f"{name} needs a second VSS rail on Metal1 above its clock lines")
    result = {"pitch": pitch, "vss": vss[0], "vss_middle": vss[1], "vddd": vddd[0], "vddd_upper": vddd[1], "vdda": vdda[0][0],
              "clk": line("CLK"), "clkb": line("CLKB"), "wells": edge_wells}
    if not result["vss"][1] < result["clk"][0] < result["vddd"][0] < result["vddd"][1] < result["clkb"][0]:
        raise ClockBufferError(f"{name} does not stack VSS, CLK, VDDD and CLKB upwards as the buffer expects")
    return result


# ROWS
@dataclass
class Chain:
    """Fingers that share their diffusions, of one width, aligned to a rail on one side."""
    kind: str
    roles: list
    nets: list  # diffusion nets, one more than fingers
    gates: list  # gate net of each finger
    x0: int
    edge: int  # the rail-side edge of the active
    width: int
    rail_below: bool
    name: str = ""
    contacts: list = field(default_factory=list)  # (net, first finger, last finger, style, x)
    lift: int = 0  # end pads moved this far from the bar towards the rail, beside the row

    @property
    def bottom(self):
        return self.edge if self.rail_below else self.edge - self.width

    @property
    def top(self):
        return self.bottom + self.width

    @property
    def right(self):
        return self.x0 + len(self.roles) * step() + SHARED

    def diffusion(self, index):
        return self.x0 + STRIP + index * step()

    def gate(self, index):
        return self.x0 + GATE_OFFSET + 65 + index * step()

    @property
    def far(self):
        """y of the active edge away from the rail, and the direction away from it."""
        return (self.top, 1) if self.rail_below else (self.bottom, -1)


def step():
    return 2 * GATE_OFFSET + 130 - SHARED


def length_of(count):
    return count * step() + SHARED


def end_pad_x(chain, side):
    return chain.x0 - GATE_TO_ACTIVE - PAD // 2 if side == "left" else chain.right + GATE_TO_ACTIVE + PAD // 2


def pad_centre(chain, contact):
    """Centre of the contact of one gate group: beside the row for an end pad, past the far edge
    of the active for an inner pad."""
    net, first, last, style, x = contact
    edge, away = chain.far
    if style == "inner":
        return x, edge + away * INNER_DEPTH
    return end_pad_x(chain, style), edge + away * ((BAR[0] + BAR[1]) // 2 - chain.lift)


def pad_floor(chains, x0, x1):
    """Lowest y above every shape that the pmos rows below put between x0 and x1: their actives,
    bars and pads, each with its spacing."""
    floor = 0
    for chain in chains:
        if x1 > chain.x0 - GATE_TO_ACTIVE and x0 < chain.right + GATE_TO_ACTIVE:
            floor = max(floor, chain.top + BAR[1] + POLY_SPACE)
        for contact in chain.contacts:
            px, py = pad_centre(chain, contact)
            half = END_PAD if contact[3] != "inner" else INNER_PAD
            if x1 > px - half[0] // 2 - METAL_SPACE and x0 < px + half[0] // 2 + METAL_SPACE:
                floor = max(floor, py + half[1] // 2 + METAL_SPACE)
    return floor


def plan(section, frame_):
    """Coordinates of every chain, rail, tap and well of the buffer in nm."""
    sizes = device_sizes(section)
    finger = sizes["fingers"]
    pitch = frame_["pitch"]
    vss, vddd, upper = frame_["vss"], frame_["vddd"], frame_["vddd_upper"]
    if pitch != PITCH:
        raise ClockBufferError(f"the buffer's tracks are laid out for a pitch of {PITCH} nm, not {pitch} nm")
    p = {"pitch": pitch, "frame": frame_, "ties": {}}

    # DRIVER PMOS ON BOTH SIDES OF THE LOWER VDDD RAIL
    # Five fingers a row with the gate pad at the row end: CK's row below the rail and CKB's above,
    # so that their drains reach the clock lines straight up and down.
    # The lower VSS rail carries no substrate tap, so the CK row comes down to a Metal1 space from it
    # and its well reaches under the rail.
    pad_room = GATE_TO_ACTIVE + PAD + EDGE_POLY
    top_a = vddd[0] - PMOS_SELECT - SELECT_TO_TIE
    least = vss[1] + METAL_SPACE
    if top_a - finger["driver_p"] < least:
        raise ClockBufferError(f"driver pmos fingers of {finger['driver_p']} nm do not fit between the VSS "
                               f"rail and the VDDD rail; the most is {top_a - least} nm")
    p["driver_a_p"] = Chain("p", ["driver_p"] * 5, ["CK", "VDDD"] * 3, ["A2"] * 5, pad_room, top_a,
                            finger["driver_p"], False, "driver_a_p", [("A2", 0, 4, "left", None)])
    # Its gate pad rises beside the row, clear of the VSS rail.
    _, pad_y = pad_centre(p["driver_a_p"], p["driver_a_p"].contacts[0])
    p["driver_a_p"].lift = max(0, vss[1] + METAL_SPACE + END_PAD[1] // 2 - pad_y)
    p["driver_b_p"] = Chain("p", ["driver_p"] * 5, ["VDDD", "CKB"] * 3, ["B2"] * 5,
                            pitch - pad_room - length_of(5), vddd[1] + PMOS_SELECT + SELECT_TO_TIE,
                            finger["driver_p"], True, "driver_b_p", [("B2", 0, 4, "right", None)])
    lower_well = (p["driver_a_p"].bottom - WELL_REACH, p["driver_b_p"].top + WELL_REACH)

    # PRE-DRIVER AND INPUT PMOS BELOW THE UPPER VDDD RAIL
    left = WELL_INSET + WELL_REACH
    middle = (upper[0] + upper[1]) // 2
    tie = (middle - TAP // 2, middle + TAP // 2)
    p["ties"]["upper"] = tie
    pre = Chain("p", ["pre_p"] * 4 + ["input_p"], ["VDDD", "A2", "VDDD", "B2", "VDDD", "IN_N"],
                ["A1", "A1", "B1", "B1", "CLK"], left, tie[0] - PMOS_SELECT - SELECT_TO_TIE, finger["pre_p"],
                False, "pre_p")
    pre.contacts = [("A1", 0, 1, "inner", pre.diffusion(1)), ("B1", 2, 3, "inner", pre.diffusion(3)),
                    ("CLK", 4, 4, "inner", pre.gate(4))]
    if pre.right + WELL_REACH > pitch:
        raise ClockBufferError(f"the pre-driver row ends at {pre.right} nm, too near the edge of a {pitch} nm pitch")
    reach = pre.bottom - INNER_DEPTH - INNER_PAD[1] // 2
    if reach < p["driver_b_p"].top + (BAR[0] + BAR[1]) // 2 + END_PAD[1] // 2 + METAL_SPACE:
        raise ClockBufferError(f"pre-driver pmos fingers of {finger['pre_p']} nm reach down to the gate pad "
                               f"of the CKB driver")
    p["pre_p"] = pre

    # SPLITTING INVERTER AND PASS GATE PMOS ABOVE THE UPPER RAIL
    first = tie[1] + SELECT_TO_TIE + PMOS_SELECT
    split = Chain("p", ["split_p"], ["A1", "VDDD"], ["IN_N"], left, first, finger["split_p"], True, "split_p",
                  [("IN_N", 0, 0, "left", None)])
    passing = Chain("p", ["pass_p"], ["IN_N", "B1"], ["VSS"], PASS_X, first, finger["pass_p"], True, "pass_p",
                    [("VSS", 0, 0, "right", None)])
    if passing.x0 < split.right + 2 * GATE_TO_ACTIVE + PAD:
        raise ClockBufferError("the pass gate pmos runs into the splitting inverter")
    p["split_p"], p["pass_p"] = split, passing
    upper_well = (lower_well[1], max(split.top, passing.top) + WELL_REACH)

    # FRONT-END AND PRE-DRIVER NMOS BELOW THE MIDDLE VSS RAIL
    # The inner pads below this row face the end pads and bars above the pmos, so the row sits high
    # enough that every pad clears them, and a little higher to leave a level for the wiring.
    front = Chain("n", ["split_n", "input_n", "pass_n"], ["A1", "VSS", "IN_N", "B1"], ["IN_N", "CLK", "VDDD"],
                  OXIDE_INSET, 0, finger["input_n"], False, "front_n")
    pre_n = Chain("n", ["pre_n", "pre_n"], ["A2", "VSS", "B2"], ["A1", "B1"], front.right + ACTIVE_SPACE, 0,
                  finger["pre_n"], False, "pre_n")
    if pre_n.right + EDGE_ACTIVE > pitch:
        raise ClockBufferError(f"the pre-driver nmos end at {pre_n.right} nm, past the edge of a {pitch} nm pitch")
    front.contacts = [("IN_N", 0, 0, "inner", front.gate(0)), ("CLK", 1, 1, "inner", front.gate(1)),
                      ("VDDD", 2, 2, "inner", front.gate(2))]
    pre_n.contacts = [("A1", 0, 0, "inner", pre_n.gate(0)), ("B1", 1, 1, "inner", pre_n.gate(1))]
    top = upper_well[1] + WELL_REACH + max(front.width, pre_n.width)
    for chain in (front, pre_n):
        for net, _, _, _, x in chain.contacts:
            lowest = pad_floor([split, passing], x - INNER_PAD[0] // 2, x + INNER_PAD[0] // 2)
            top = max(top, lowest + INNER_DEPTH + INNER_PAD[1] // 2 + chain.width)
    front.edge = pre_n.edge = top + WIRING_LEVEL
    p["front_n"], p["pre_n"] = front, pre_n

    # MIDDLE VSS RAIL AND ITS TAP, DRIVER NMOS ABOVE IT
    # The buffer's substrate ties are all here, within the 20 um of LU.b from every nmos.
    p["vss_rail"] = (front.edge + SELECT_TO_TIE + GATE_SELECT, front.edge + SELECT_TO_TIE + GATE_SELECT + TAP)
    p["ties"]["middle"] = p["vss_rail"]
    drivers = Chain("n", ["driver_n"] * 4, ["VSS", "CK", "VSS", "CKB", "VSS"], ["A2", "A2", "B2", "B2"],
                    DRIVER_X, p["vss_rail"][1] + SELECT_TO_TIE + GATE_SELECT, finger["driver_n"], True, "driver_n",
                    [("A2", 0, 1, "left", None), ("B2", 2, 3, "right", None)])
    neighbour_well = min((bottom for bottom, _ in frame_["wells"] if bottom > upper[1]), default=None)
    if neighbour_well is None:
        raise ClockBufferError("the channel has no well above its upper VDDD rail where its VDDA well should be")
    if drivers.top > neighbour_well - WELL_REACH and drivers.x0 < WELL_REACH:
        raise ClockBufferError("the driver nmos come too near the neighbour's VDDA well")
    p["driver_n"] = drivers
    p["height"] = drivers.top + (BAR[0] + BAR[1]) // 2 + END_PAD[1] // 2
    ceiling = frame_["vdda"] - WIDE_SPACE
    if p["height"] > ceiling:
        raise ClockBufferError(f"driver nmos fingers of {finger['driver_n']} nm reach past {ceiling} nm, "
                               f"where the channel's VDDA rail runs")
    # Beside the neighbour's ties, TAP_EDGE inside its edge next to its VSS rails, the lower well keeps
    # TIE_INSET from the left edge.
    low, high = vss[1] + WELL_TO_TIE, frame_["vss_middle"][0] - WELL_TO_TIE
    p["wells"] = [(0, max(lower_well[0], low), pitch, min(lower_well[1], high)),
                  (WELL_INSET, upper_well[0], pitch, upper_well[1])]
    if lower_well[0] < low:
        p["wells"].append((TIE_INSET, lower_well[0], pitch, low))
    if lower_well[1] > high:
        p["wells"].append((TIE_INSET, high, pitch, lower_well[1]))
    # Where the neighbour's VDDD well meets the left edge beside the upper well, the inset is filled,
    # which would otherwise leave a notch under NW.b.
    for bottom, top in frame_["wells"]:
        low, high = max(bottom, upper_well[0]), min(top, upper_well[1])
        if low < high and bottom < upper[0] < top:
            p["wells"].append((0, low, WELL_INSET, high))
    return p


def chains(p):
    return [value for value in p.values() if isinstance(value, Chain)]


# WIRING
# Every net but VDDD runs on a Metal4 trunk of its own. A pin reaches its trunk on a Metal3 jog at
# the height given, or on a Metal2 jog where Metal3 is taken there.
TRUNKS = {"A2": 240, "CLK": 650, "IN_N": 1060, "CK": 1470, "A1": 1880, "CKB": 2290, "VSS": 2700, "B2": 3110,
          "B1": 3520}
EDGE_STRAP = 205  # VDDD from the lower to the upper rail on Metal2, along the left edge
AREA = 144000  # M2.d and M3.d, nm2
SPACE_FILL = {"Metal1": 90, "Metal2": 105, "Metal3": 105, "Metal4": 105}  # half the least space
LEAST_LENGTH = 720  # a lone 200 nm wire on Metal2 or Metal3 meets M2.d and M3.d at this length
VIA_REACH = 145  # via centre to the end of its landing along the endcap


@dataclass
class Pin:
    net: str
    x: int
    y: int  # via1, or the Metal2 start of an input
    jog: int  # height of the jog to the trunk
    layer: int  # 3 for a Metal3 jog, 2 for a Metal2 jog
    kind: str  # strip, pad, rail or metal2
    grow: int = 0  # which way a Metal2 stub shorter than LEAST_LENGTH grows: down, both or up


def pins(p):
    """Every pin of every net, placed against the plan."""
    pre, split, passing = p["pre_p"], p["split_p"], p["pass_p"]
    front, pre_n, drivers = p["front_n"], p["pre_n"], p["driver_n"]
    pads = {(chain.name, contact[0]): pad_centre(chain, contact) for chain in chains(p) for contact in chain.contacts}

    def pad(chain, net, rise=0, layer=3, grow=0):
        x, y = pads[(chain.name, net)]
        return Pin(net, x, y, y + rise, layer, "pad", grow)

    def strip(chain, index, above_bottom, rise=0, grow=0):
        y = chain.bottom + above_bottom
        return Pin(chain.nets[index], chain.diffusion(index), y, y + rise, 3, "strip", grow)

    # The via and jog heights below were set against one another for the committed sizes, so that
    # no two nets come within the least space; DRC of the built cell holds them.
    vss_low = sum(p["frame"]["vss"]) // 2
    vss_mid = sum(p["vss_rail"]) // 2
    found = [
        Pin("CLK", TRUNKS["CLK"], INPUT_LENGTH - VIA_REACH, INPUT_LENGTH - VIA_REACH, 3, "metal2", 1),
        Pin("VSS", TRUNKS["VSS"], vss_low, vss_low, 3, "rail", 1),
        pad(p["driver_a_p"], "A2"),
        pad(p["driver_b_p"], "B2"),
        # below and in the pre-driver pmos
        pad(pre, "CLK", -500), pad(pre, "A1"), pad(pre, "B1", 450),
        strip(pre, 1, 425, grow=1), strip(pre, 3, 605, grow=1), strip(pre, 5, 1320),
        # the splitting inverter and pass gate pmos
        strip(split, 0, 265), strip(passing, 1, 145), strip(passing, 0, 795),
        pad(passing, "VSS", -270, 2), pad(split, "IN_N", grow=-1),
        # below and in the front-end and pre-driver nmos
        pad(front, "IN_N", pads[("split_p", "IN_N")][1] + 580 - pads[("front_n", "IN_N")][1]),
        pad(pre_n, "A1", grow=1), pad(pre_n, "B1", 0, 2), pad(front, "CLK", 220, grow=-1),
        strip(pre_n, 0, 805, grow=1), strip(pre_n, 2, 445),
        strip(front, 0, 395, 460), strip(front, 2, 395, 920), strip(front, 3, 370, 1185),
        Pin("VSS", TRUNKS["VSS"] + 300, vss_mid, vss_mid, 3, "rail"),
        # the driver nmos and their gate pads
        strip(drivers, 3, 845), strip(drivers, 1, 945),
        pad(drivers, "A2", grow=-1), pad(drivers, "B2", grow=-1),
    ]
    return found


def wire(design, layer, x0, y0, x1, y1):
    rect(design, layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


class Sketch:
    """Wiring shapes by layer and net, kept apart so that each net's pieces can be merged alone."""

    def __init__(self):
        self.boxes = {}

    def box(self, layer, net, x0, y0, x1, y1):
        self.boxes.setdefault((layer, net), []).append((min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def via(self, level, net, x, y):
        half = VIA_SIZE // 2
        self.box(f"Via{level}", net, x - half, y - half, x + half, y + half)

    def vertical(self, layer, net, x, y0, y1, grow=0):
        """A 200 nm wire along y between two vias with their endcaps, at least LEAST_LENGTH long."""
        low, high = min(y0, y1) - VIA_REACH, max(y0, y1) + VIA_REACH
        short = LEAST_LENGTH - (high - low)
        if short > 0:
            if grow > 0:
                high += short
            elif grow < 0:
                low -= short
            else:
                low, high = low - short // 2, high + short - short // 2
        self.box(layer, net, x - WIRE // 2, low, x + WIRE // 2, high)

    def horizontal(self, layer, net, x0, x1, y):
        """A wire along x between two vias that keep their endcaps along y, thickened where it is too
        short for the area rule."""
        length = abs(x1 - x0) + WIRE
        half = max(WIRE // 2, -(-(-(-AREA // length)) // 2))
        half = -(-half // RESOLUTION) * RESOLUTION
        self.box(layer, net, min(x0, x1) - WIRE // 2, y - half, max(x0, x1) + WIRE // 2, y + half)
        for x in (x0, x1):
            self.box(layer, net, x - WIRE // 2, y - VIA_REACH, x + WIRE // 2, y + VIA_REACH)


def connect(sketch, pin, trunk):
    """Via1 on the pin, a Metal2 stub to the jog, the jog and a via3 onto the trunk."""
    net = pin.net
    if pin.kind == "strip":
        sketch.box("Metal1", net, pin.x - LANDING[0] // 2, pin.y - LANDING[1] // 2, pin.x + LANDING[0] // 2,
                   pin.y + LANDING[1] // 2)
    if pin.kind != "metal2":
        sketch.via(1, net, pin.x, pin.y)
    if pin.layer == 3:
        sketch.vertical("Metal2", net, pin.x, pin.y, pin.jog, pin.grow)
        sketch.via(2, net, pin.x, pin.jog)
        if pin.x == trunk:
            sketch.vertical("Metal3", net, trunk, pin.jog, pin.jog, pin.grow)
        else:
            sketch.horizontal("Metal3", net, pin.x, trunk, pin.jog)
    else:
        if pin.jog != pin.y:
            sketch.vertical("Metal2", net, pin.x, pin.y, pin.jog, pin.grow)
        sketch.horizontal("Metal2", net, pin.x, trunk, pin.jog)
        sketch.via(2, net, trunk, pin.jog)
        sketch.vertical("Metal3", net, trunk, pin.jog, pin.jog)
    sketch.via(3, net, trunk, pin.jog)


def wiring(p, table=None):
    """Every wire and via above Metal1, with the Metal1 landings on the strips, by net."""
    sketch = Sketch()
    frame_ = p["frame"]
    clk, clkb, lower, upper = frame_["clk"], frame_["clkb"], frame_["vddd"], frame_["vddd_upper"]

    # DRIVER DRAINS TO THE CLOCK LINES
    # Each Metal2 stub runs from its via into the row, away from the other rails.
    for chain, (bottom, top), near, away in ((p["driver_a_p"], clk, p["driver_a_p"].top - VIA_REACH, -1),
                                             (p["driver_b_p"], clkb, p["driver_b_p"].bottom + VIA_REACH, 1)):
        line = (bottom + top) // 2
        for index, net in enumerate(chain.nets):
            if net not in ("CK", "CKB"):
                continue
            x = chain.diffusion(index)
            sketch.box("Metal1", net, x - LANDING[0] // 2, near - LANDING[1] // 2, x + LANDING[0] // 2,
                       near + LANDING[1] // 2)
            sketch.via(1, net, x, near)
            far = line - away * VIA_REACH
            sketch.box("Metal2", net, x - WIRE // 2, far, x + WIRE // 2, far + away * LEAST_LENGTH)
            sketch.via(2, net, x, line)

    # VDDD STRAPS ON METAL2
    # The lower and upper rails meet along the left edge, and the upper rail feeds the gate of the
    # pass nmos straight up through the gap left between the splitting inverter and the pass gate.
    for y in (sum(lower) // 2, sum(upper) // 2):
        sketch.via(1, "VDDD", EDGE_STRAP, y)
    sketch.vertical("Metal2", "VDDD", EDGE_STRAP, sum(lower) // 2, sum(upper) // 2)
    gate_x, gate_y = pad_centre(p["front_n"], p["front_n"].contacts[2])
    sketch.via(1, "VDDD", gate_x, gate_y)
    sketch.via(1, "VDDD", gate_x, sum(upper) // 2)
    sketch.vertical("Metal2", "VDDD", gate_x, sum(upper) // 2, gate_y)

    # SIGNALS ON THEIR TRUNKS
    reach = {net: [] for net in TRUNKS}
    for pin in pins(p) if table is None else table:
        connect(sketch, pin, TRUNKS[pin.net])
        reach[pin.net].append(pin.jog)
    for net, (bottom, top) in (("CK", clk), ("CKB", clkb)):
        sketch.via(3, net, TRUNKS[net], (bottom + top) // 2)
        reach[net].append((bottom + top) // 2)
    reach["VSS"].append(p["height"] - VIA_REACH)
    for net, heights in reach.items():
        if len(heights) < 2:
            continue
        x = TRUNKS[net]
        sketch.box("Metal4", net, x - WIRE // 2, min(heights) - VIA_REACH, x + WIRE // 2, max(heights) + VIA_REACH)
    x = TRUNKS["CLK"]
    sketch.box("Metal2", "CLK", x - WIRE // 2, 0, x + WIRE // 2, INPUT_LENGTH)
    return sketch


def extra(section, build=BUILD):
    """Wiring drawn with klayout.db after export: each net's pieces on a layer are merged and their
    gaps under the least space filled, which laygo2's rectangles cannot express."""

    def draw(layout, cell):
        sketch = wiring(plan(section, frame(build)))
        for (layer, net), boxes in sketch.boxes.items():
            region = kdb.Region([kdb.Box(*box) for box in boxes]).merged()
            if layer in SPACE_FILL:
                region = region.sized(SPACE_FILL[layer]).sized(-SPACE_FILL[layer]).merged()
            cell.shapes(layout.layer(NUMBERS[layer], 0)).insert(region)
    return draw


# LAYOUT
def generate(section, templates, name=NAME, pitch=None, build=BUILD):
    """Draw the clock buffer as one more column at the right end of the channel row."""
    frame_ = frame(build)
    if pitch is not None and pitch != frame_["pitch"]:
        raise ClockBufferError(f"the buffer takes the pitch of the built channels, {frame_['pitch']} nm, not {pitch} nm")
    p = plan(section, frame_)
    pitch = p["pitch"]
    parts = devices(section)
    by_role = {role: templates[device_name(kind, params)] for role, (kind, params) in parts.items()}
    grid = placement_grid()
    design = Design(name=name, libname=LIBRARY)
    device = 2 * GATE_OFFSET + 130

    # FINGERS
    # Odd fingers are mirrored so that each shares its left diffusion with the finger before it.
    for chain in chains(p):
        for index, role in enumerate(chain.roles):
            x = chain.x0 + index * step()
            mirrored = index % 2 == 1
            instance = by_role[role].generate(name=f"M{chain.name.upper()}{index}", transform="MY" if mirrored else "R0")
            design.place(inst=instance, grid=grid, mn=[(x + device if mirrored else x) // RESOLUTION,
                                                      chain.bottom // RESOLUTION])

    # GATE BARS, PADS AND CONTACTS
    for chain in chains(p):
        edge, away = chain.far
        for contact in chain.contacts:
            net, first, last, style, _ = contact
            x, y = pad_centre(chain, contact)
            bar = (edge + away * BAR[0], edge + away * BAR[1])
            low, high = chain.gate(first) - 65, chain.gate(last) + 65
            if style == "left":
                low = x - PAD // 2
            elif style == "right":
                high = x + PAD // 2
            wire(design, "GatPoly", low, bar[0], high, bar[1])
            if style == "inner":
                wire(design, "GatPoly", x - PAD // 2, bar[0], x + PAD // 2, y + away * PAD // 2)
                metal = INNER_PAD
            else:
                wire(design, "GatPoly", x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2)
                wire(design, "GatPoly", x - PAD // 2, bar[0], x + PAD // 2, y)
                metal = END_PAD
            rect(design, "Cont", x - CONTACT // 2, y - CONTACT // 2, x + CONTACT // 2, y + CONTACT // 2)
            rect(design, "Metal1", x - metal[0] // 2, y - metal[1] // 2, x + metal[0] // 2, y + metal[1] // 2)

    # RAILS AND TAPS
    frame_vss, lower, upper = frame_["vss"], frame_["vddd"], frame_["vddd_upper"]
    rails = {"VSS": [frame_vss, p["vss_rail"]], "VDDD": [lower, upper]}
    for net, spans in rails.items():
        for bottom, top in spans:
            rect(design, "Metal1", 0, bottom, pitch, top)
    add_pin(design, "VSS", "Metal1", 0, frame_vss[0], pitch, frame_vss[1])
    add_pin(design, "VDDD", "Metal1", 0, lower[0], pitch, lower[1])
    tie = p["ties"]["middle"]
    tap_strip.draw(design, "ptap", OXIDE_INSET, tie[0], pitch - TAP_EDGE, tie[1])
    tap_strip.draw(design, "ntap", TAP_REACH, lower[0], pitch - TAP_REACH, lower[1])
    tie = p["ties"]["upper"]
    tap_strip.draw(design, "ntap", WELL_INSET + TAP_REACH, tie[0], pitch - TAP_REACH, tie[1])
    for x0, y0, x1, y1 in p["wells"]:
        rect(design, "NWell", x0, y0, x1, y1)

    # pSD between the two upper pmos, closed up so that no gap under pSD.b remains
    split, passing = p["split_p"], p["pass_p"]
    rect(design, "pSD", split.right, split.bottom - PMOS_SELECT, passing.x0,
         min(split.top, passing.top) + PMOS_SELECT)

    # SOURCES TO THEIR RAILS
    # Each chain's supply strips run on Metal1 from the active to the rail beside it.
    beside = {"driver_a_p": lower[0], "driver_b_p": lower[1], "pre_p": upper[0], "split_p": upper[1],
              "front_n": p["vss_rail"][0], "pre_n": p["vss_rail"][0], "driver_n": p["vss_rail"][1]}
    for chain in chains(p):
        rail = beside.get(chain.name)
        for index, net in enumerate(chain.nets):
            if rail is None or net not in ("VDDD", "VSS"):
                continue
            x = chain.diffusion(index)
            wire(design, "Metal1", x - STRIP_HALF, rail, x + STRIP_HALF, chain.edge)

    for net, (bottom, top) in (("CK", frame_["clk"]), ("CKB", frame_["clkb"])):
        rect(design, "Metal3", 0, bottom, pitch, top)
        add_pin(design, net, "Metal3", 0, bottom, pitch, top)

    # INPUT AND THE VSS TRUNK'S TOP END
    x = TRUNKS["CLK"]
    add_pin(design, "CLK", "Metal2", x - WIRE // 2, 0, x + WIRE // 2, INPUT_LENGTH)
    x = TRUNKS["VSS"]
    design.append(LayoutPin(xy=np.array([[x - WIRE // 2, p["height"] - PIN_LENGTH], [x + WIRE // 2, p["height"]]]),
                      layer=pin_layer("Metal4"), netname="VSS", name="VSS_top"))
    return design


def size(section, pitch=None, build=BUILD):
    """Width and height of the buffer in nm."""
    p = plan(section, frame(build))
    return p["pitch"], p["height"]


def merged(build):
    return [build / "devices" / "devices.gds"]
