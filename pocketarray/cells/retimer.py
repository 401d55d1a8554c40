import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Instance, Pin

from . import latch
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


class RetimerError(ValueError):
    pass


def devices(section):
    return {}


def merged(build):
    return [build / "gds" / f"{latch.NAME}.gds"]


def size(section, pitch=None):
    layout = latch.plan(section, pitch)
    return layout["pitch"], 2 * layout["seam"]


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


def generate(section, templates, name=NAME, pitch=None):
    """Stack the master latch and the mirrored slave on one VDDD rail, then wire the column ports."""
    layout = latch.plan(section, pitch)
    pitch, tracks, columns, gates = layout["pitch"], layout["tracks"], layout["columns"], layout["gates"]
    seam = layout["seam"]
    height = 2 * seam
    n_middle = sum(layout["n_row"]) // 2
    tap_middle = sum(layout["tap"]) // 2
    high, bridge, clock, step = layout["high"], layout["bridge"], layout["clock"], layout["step"]
    design = Design(name=name, libname=LIBRARY)

    def mirror(y):
        return height - y

    # MASTER AND SLAVE
    # The slave is mirrored about the seam, so both share the VDDD rail, the ntap and one NWell.
    design.append(Instance(xy=np.array([0, 0]), libname=LIBRARY, cellname=latch.NAME, name="XMASTER"))
    design.append(Instance(xy=np.array([0, height]), libname=LIBRARY, cellname=latch.NAME, name="XSLAVE",
                           transform="MX"))

    # RAILS
    tap_bottom, tap_top = layout["tap"]
    add_pin(design, "VSS", "Metal1", 0, tap_bottom, pitch, tap_top)
    design.append(Pin(xy=np.array([[0, mirror(tap_top)], [pitch, mirror(tap_bottom)]]), layer=pin("Metal1"),
                      netname="VSS", name="VSS_top"))
    rail_bottom, rail_top = layout["rail"]
    add_pin(design, "VDDD", "Metal1", 0, rail_bottom, pitch, rail_top)

    # The two VSS rails meet on a Metal2 strap between the QB and Q wires.
    strap, link = wire_columns(layout)
    for y in (tap_middle, mirror(tap_middle)):
        via(design, 1, strap, y, below=None, above=None)
    rect(design, "Metal2", strap - WIRE_HALF, tap_middle - LANDING_HALF, strap + WIRE_HALF,
         mirror(tap_middle) + LANDING_HALF)

    # CLOCK LINES
    # CLK runs over the master's clock contacts and CLKB over the slave's. The slave takes the clocks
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

    # D FROM THE BOTTOM EDGE
    centre = tracks["centre"]
    rect(design, "Metal2", centre - WIRE_HALF, 0, centre + WIRE_HALF, high)
    add_pin(design, "D", "Metal2", centre - WIRE_HALF, 0, centre + WIRE_HALF, PIN_LENGTH)

    # MASTER Q TO SLAVE D
    # It leaves the master's PMOS bridge to the right and rises past the slave's bridge end.
    outer = columns["outer"]
    rect(design, "Metal2", outer, bridge - WIRE_HALF, link + WIRE_HALF, bridge + WIRE_HALF)
    rect(design, "Metal2", link - WIRE_HALF, bridge - WIRE_HALF, link + WIRE_HALF, mirror(high) + WIRE_HALF)
    rect(design, "Metal2", outer, mirror(high) - WIRE_HALF, link + WIRE_HALF, mirror(high) + WIRE_HALF)

    # SLAVE Q AND QB TO THE TOP EDGE
    left, right = tracks["left"], tracks["right"]
    rect(design, "Metal2", left - WIRE_HALF, mirror(n_middle), left + WIRE_HALF, height)
    add_pin(design, "Q", "Metal2", left - WIRE_HALF, height - PIN_LENGTH, left + WIRE_HALF, height)
    qb, y = columns["qb"], mirror(n_middle)
    via(design, 2, qb, y, below=None, above=None)
    via(design, 2, right, y, below=None, above=None)
    rect(design, "Metal3", qb - LANDING_HALF, y - WIRE_HALF, right + LANDING_HALF, y + WIRE_HALF)
    rect(design, "Metal2", right - WIRE_HALF, y - LANDING_HALF, right + WIRE_HALF, height)
    add_pin(design, "QB", "Metal2", right - WIRE_HALF, height - PIN_LENGTH, right + WIRE_HALF, height)
    return design
