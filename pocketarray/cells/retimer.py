import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Instance, Pin

from . import latch
from ..floorplan import LINK_HALF, LINK_LANDING, LINK_VDDD_X
from ..tech.sg13g2.cuts import via
from ..tech.sg13g2.draw import add_pin, rect
from ..tech.sg13g2.layers import pin

NAME = "retimer"
SECTION = "latch"
PORTS = ["D", "CLK", "CLKB", "Q", "QB", "VDDD", "VSS"]
LIBRARY = "pocketarray"

WIRE_HALF = 100  # Metal2 and Metal3 wires 200 wide
LINE_HALF = 145  # clock lines on Metal3 carry a full via landing
LANDING_HALF = 145
STACK_LENGTH = 500  # Metal2 under a stacked via, long enough for the least Metal2 area
METAL2_SPACE = 210
PIN_LENGTH = 400
WELL_TO_TIE = 240  # NW.f
TIE_EDGE = 185  # every column cell keeps its substrate ties this far inside its bottom edge
TOP_CLEAR = 15  # Metal3 landing of QB's exit below the top edge
LINK_EXTRA = 215  # Metal4 of the VDDD link below its via, for the least area in the retimer alone
EDGE_METAL = 105  # half the Metal2 to Metal4 space, at the side edges


class RetimerError(ValueError):
    pass


def devices(section):
    return {}


def merged(build):
    return [build / "gds" / f"{latch.NAME}.gds"]


def wire_columns(layout):
    """x of the VSS strap and of the master-to-slave wire, checked against their neighbours."""
    columns, tracks, pitch = layout["columns"], layout["tracks"], layout["pitch"]
    strap = (columns["qb"] + tracks["left"]) // 2
    strap -= strap % 5
    low_limit = columns["qb"] + 2 * WIRE_HALF + METAL2_SPACE
    high_limit = tracks["left"] - 2 * WIRE_HALF - METAL2_SPACE
    if not low_limit <= strap <= high_limit:
        raise RetimerError(f"no room for the VSS strap between x {low_limit} and {high_limit} nm")
    link = columns["outer"] + LANDING_HALF + METAL2_SPACE + WIRE_HALF
    if link + WIRE_HALF > pitch - METAL2_SPACE // 2:
        raise RetimerError(f"the master-to-slave wire at x {link} nm does not fit the {pitch} nm pitch")
    return strap, link


def height(layout):
    """Top edge of the retimer: the next cell's substrate ties keep NW.f from slave B's VDDD well."""
    top = 2 * layout["seam"] + layout["well"][1] + WELL_TO_TIE - TIE_EDGE
    return top + -top % 10


def size(section, pitch=None):
    layout = latch.plan(section, pitch)
    return layout["pitch"], height(layout)


def generate(section, templates, name=NAME, pitch=None):
    """Stack the master latch and the two slaves, then wire the column ports."""
    layout = latch.plan(section, pitch)
    pitch, tracks, columns, gates = layout["pitch"], layout["tracks"], layout["columns"], layout["gates"]
    seam = layout["seam"]
    base = 2 * seam  # slave B's origin
    top = height(layout)
    n_middle = sum(layout["n_row"]) // 2
    tap_middle = sum(layout["tap"]) // 2
    high, bridge, clock, step = layout["high"], layout["bridge"], layout["clock"], layout["step"]
    left, right, centre = tracks["left"], tracks["right"], tracks["centre"]
    qb, outer = columns["qb"], columns["outer"]
    design = Design(name=name, libname=LIBRARY)

    def mirror(y):
        return base - y

    # The two clock straps up to slave B run 6 um side by side, so they are kept as far apart as its
    # pads allow: CLK at the left end of its pad, as near Q's wire as the landing can come, and CLKB
    # at the right end of its pad. QB rises to the right of CLKB.
    strap, link = wire_columns(layout)
    clk_strap = left + WIRE_HALF + METAL2_SPACE + LANDING_HALF
    clkb_strap = layout["clock_pads"]["CLK"][1] - LANDING_HALF - TOP_CLEAR
    if clk_strap + LANDING_HALF > layout["clock_pads"]["CLKB"][1]:
        raise RetimerError(f"slave B's CLK strap at x {clk_strap} nm misses its pad")
    riser = pitch - EDGE_METAL - LANDING_HALF
    riser -= riser % 10
    if riser - clkb_strap < 2 * LANDING_HALF + METAL2_SPACE:
        raise RetimerError(f"QB's riser at x {riser} nm comes too near slave B's CLKB strap at {clkb_strap} nm")
    if strap - qb < 2 * WIRE_HALF + METAL2_SPACE:
        raise RetimerError(f"the VSS riser at x {strap} nm comes too near the MB strap at {qb} nm")
    drop = (centre + outer) // 2

    # MASTER AND SLAVES
    # Slave A is mirrored about the seam and shares the master's VDDD rail, ntap and NWell. Slave B
    # sits on slave A's VSS rail. Each slave's output is its QB, one inverter from the node that its
    # input gate writes, so Q and QB leave at the same time.
    design.append(Instance(xy=np.array([0, 0]), libname=LIBRARY, cellname=latch.NAME, name="XMASTER"))
    design.append(Instance(xy=np.array([0, base]), libname=LIBRARY, cellname=latch.NAME, name="XSLAVEA",
                           transform="MX"))
    design.append(Instance(xy=np.array([0, base]), libname=LIBRARY, cellname=latch.NAME, name="XSLAVEB"))

    # RAILS
    tap_bottom, tap_top = layout["tap"]
    rail_bottom, rail_top = layout["rail"]
    add_pin(design, "VSS", "Metal1", 0, tap_bottom, pitch, tap_top)
    rect(design, "Metal1", 0, mirror(tap_top), pitch, base + tap_top)
    design.append(Pin(xy=np.array([[0, mirror(tap_top)], [pitch, base + tap_top]]), layer=pin("Metal1"),
                      netname="VSS", name="VSS_middle"))
    add_pin(design, "VDDD", "Metal1", 0, rail_bottom, pitch, rail_top)
    design.append(Pin(xy=np.array([[0, base + rail_bottom], [pitch, base + rail_top]]), layer=pin("Metal1"),
                      netname="VDDD", name="VDDD_top"))

    # Slave B's VDDD rail cannot meet the master's between the clock lines, so it meets the level
    # shifter's VDDD rail instead, on a Metal4 link that the shifter continues from its bottom edge.
    link_y = base + (rail_bottom + rail_top) // 2
    for level in (1, 2, 3):
        via(design, level, LINK_VDDD_X, link_y, below=None, above=None)
    across, along = LINK_LANDING
    for metal in ("Metal2", "Metal3"):
        rect(design, metal, LINK_VDDD_X - along // 2, link_y - across // 2, LINK_VDDD_X + along // 2,
             link_y + across // 2)
    rect(design, "Metal4", LINK_VDDD_X - LINK_HALF, link_y - across // 2 - LINK_EXTRA, LINK_VDDD_X + LINK_HALF, top)
    design.append(Pin(xy=np.array([[LINK_VDDD_X - LINK_HALF, top - PIN_LENGTH], [LINK_VDDD_X + LINK_HALF, top]]),
                      layer=pin("Metal4"), netname="VDDD", name="VDDD_link"))

    # The shifter's VSS rail faces slave B's VDDD rail, so it is reached on Metal4 from the middle VSS
    # rail: up the column of the Metal2 VSS strap, clear of the clock straps, and over to the shifter's
    # column at the top. The strap's own via to the rail lies too near for a second one, so the riser
    # lands on the strap.
    middle = base
    for level in (2, 3):
        via(design, level, strap, middle, below=None, above=None)
    for metal in ("Metal2", "Metal3"):
        rect(design, metal, strap - LANDING_HALF, middle - STACK_LENGTH // 2, strap + LANDING_HALF,
             middle + STACK_LENGTH // 2)
    turn = top - WIRE_HALF - TOP_CLEAR - WIRE_HALF
    rect(design, "Metal4", strap - WIRE_HALF, middle - LANDING_HALF, strap + WIRE_HALF, turn + WIRE_HALF)
    rect(design, "Metal4", strap - WIRE_HALF, turn - WIRE_HALF, centre + WIRE_HALF, turn + WIRE_HALF)
    rect(design, "Metal4", centre - LINK_HALF, turn - WIRE_HALF, centre + LINK_HALF, top)
    design.append(Pin(xy=np.array([[centre - LINK_HALF, turn - WIRE_HALF], [centre + LINK_HALF, top]]),
                      layer=pin("Metal4"), netname="VSS", name="VSS_link"))

    # The master's VSS rail meets the middle one on a Metal2 strap between the QB and Q wires.
    for y in (tap_middle, mirror(tap_middle)):
        via(design, 1, strap, y, below=None, above=None)
    rect(design, "Metal2", strap - WIRE_HALF, tap_middle - LANDING_HALF, strap + WIRE_HALF,
         mirror(tap_middle) + LANDING_HALF)

    # CLOCK LINES
    # CLK runs over the master's clock contacts and CLKB over slave A's. A slave takes the clocks
    # swapped, so the CLKB gate of each latch is wired to the far line by a Metal2 stub. The master's
    # stub lands one device step to the left on its pad, clear of the slave's.
    lines = {"CLK": clock, "CLKB": mirror(clock)}
    for net, y in lines.items():
        rect(design, "Metal3", 0, y - LINE_HALF, pitch, y + LINE_HALF)
        add_pin(design, net, "Metal3", 0, y - LINE_HALF, pitch, y + LINE_HALF)
    clk = gates["clk"]
    for y in lines.values():
        via(design, 1, clk, y, below=None, above=None)
        via(design, 2, clk, y, below=None, above=None)
        rect(design, "Metal2", clk - LANDING_HALF, y - LANDING_HALF, clk - LANDING_HALF + STACK_LENGTH,
             y + LANDING_HALF)
    stubs = {gates["clkb"] - step: (lines["CLK"], lines["CLKB"]), gates["clkb"]: (lines["CLKB"], lines["CLK"])}
    for x, (gate_y, line_y) in stubs.items():
        via(design, 1, x, gate_y, below=None, above=None)
        via(design, 2, x, line_y, below=None, above=None)
        rect(design, "Metal2", x - WIRE_HALF, lines["CLK"] - LANDING_HALF, x + WIRE_HALF, lines["CLKB"] + LANDING_HALF)

    # Slave B's clock contacts lie a latch height above the lines, so each reaches its line on
    # Metal4: its CLKB pad takes CLK and its CLK pad takes CLKB.
    pad_y = base + clock
    for x, line_y in ((clk_strap, lines["CLK"]), (clkb_strap, lines["CLKB"])):
        via(design, 1, x, pad_y, below=None, above=None)
        via(design, 2, x, pad_y, below=None, above=None)
        via(design, 3, x, pad_y, below=None, above=None)
        for metal in ("Metal2", "Metal3"):
            rect(design, metal, x - LANDING_HALF, pad_y - LANDING_HALF, x + LANDING_HALF,
                 pad_y - LANDING_HALF + STACK_LENGTH)
        via(design, 3, x, line_y, below=None, above=None)
        rect(design, "Metal4", x - WIRE_HALF, line_y - LANDING_HALF, x + WIRE_HALF, pad_y + LANDING_HALF)

    # D FROM THE BOTTOM EDGE
    rect(design, "Metal2", centre - WIRE_HALF, 0, centre + WIRE_HALF, high)
    add_pin(design, "D", "Metal2", centre - WIRE_HALF, 0, centre + WIRE_HALF, PIN_LENGTH)

    # MASTER Q TO SLAVE A
    # It leaves the master's PMOS bridge to the right and rises past slave A's bridge end.
    rect(design, "Metal2", outer, bridge - WIRE_HALF, link + WIRE_HALF, bridge + WIRE_HALF)
    rect(design, "Metal2", link - WIRE_HALF, bridge - WIRE_HALF, link + WIRE_HALF, mirror(high) + WIRE_HALF)
    rect(design, "Metal2", outer, mirror(high) - WIRE_HALF, link + WIRE_HALF, mirror(high) + WIRE_HALF)

    # MASTER QB TO SLAVE B
    # Up from the master's QB wire on Metal4, over slave A, and onto slave B's D wire.
    landing_y = base + high
    via(design, 2, qb, bridge, below=None, above=None)
    via(design, 3, qb, bridge, below=None, above=None)
    rect(design, "Metal3", qb - LANDING_HALF, bridge + LANDING_HALF - STACK_LENGTH, qb + LANDING_HALF,
         bridge + LANDING_HALF)
    rect(design, "Metal4", qb - WIRE_HALF, bridge - LANDING_HALF, qb + WIRE_HALF, landing_y + LANDING_HALF)
    via(design, 3, qb, landing_y, below=None, above=None)
    rect(design, "Metal3", qb - LANDING_HALF, landing_y - WIRE_HALF, drop + LANDING_HALF, landing_y + WIRE_HALF)
    via(design, 2, drop, landing_y, below=None, above=None)

    # Q: SLAVE B'S QB TO THE LEFT TRACK AT THE TOP EDGE
    jog = base + bridge + LANDING_HALF + METAL2_SPACE + WIRE_HALF
    rect(design, "Metal2", qb - WIRE_HALF, base + bridge, qb + WIRE_HALF, jog + WIRE_HALF)
    rect(design, "Metal2", qb - WIRE_HALF, jog - WIRE_HALF, left + WIRE_HALF, jog + WIRE_HALF)
    rect(design, "Metal2", left - WIRE_HALF, jog - WIRE_HALF, left + WIRE_HALF, top)
    add_pin(design, "Q", "Metal2", left - WIRE_HALF, top - PIN_LENGTH, left + WIRE_HALF, top)

    # QB: SLAVE A'S QB TO THE RIGHT TRACK AT THE TOP EDGE
    # Slave B's D and bridge wires cross the right track, so QB passes them on Metal4.
    y = mirror(n_middle)
    exit_y = top - LANDING_HALF - TOP_CLEAR
    via(design, 2, qb, y, below=None, above=None)
    via(design, 3, riser, y, below=None, above=None)
    rect(design, "Metal3", qb - LANDING_HALF, y - WIRE_HALF, riser + LANDING_HALF, y + WIRE_HALF)
    rect(design, "Metal4", riser - WIRE_HALF, y - LANDING_HALF, riser + WIRE_HALF,
         exit_y + LANDING_HALF)
    via(design, 3, riser, exit_y, below=None, above=None)
    via(design, 2, riser, exit_y, below=None, above=None)
    rect(design, "Metal3", riser - LANDING_HALF, exit_y + LANDING_HALF - STACK_LENGTH, riser + LANDING_HALF,
         exit_y + LANDING_HALF)
    # The exit runs up to the edge under the whole of the shifter's wider INB track, which leaves no notch.
    rect(design, "Metal2", right - LANDING_HALF, exit_y - WIRE_HALF, riser + LANDING_HALF, top)
    add_pin(design, "QB", "Metal2", right - WIRE_HALF, exit_y - WIRE_HALF, right + WIRE_HALF, top)
    return design
