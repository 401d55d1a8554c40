from laygo2.object.database import Design

from .. import floorplan
from ..design import DesignError, um_text
from ..primitives import tap_strip
from ..tech.sg13g2.cuts import SIDE, via
from ..tech.sg13g2.devices import device_name
from ..tech.sg13g2.draw import add_pin, rect
from ..tech.sg13g2.technology import RESOLUTION, VIA_SIZE, placement_grid

NAME = "latch"
SECTION = "latch"
PORTS = ["D", "CLK", "CLKB", "Q", "QB", "VDDD", "VSS"]
SIZES = ("wn_um", "wp_um", "l_um")


class LatchError(ValueError):
    pass


# PCELL GEOMETRY AT ONE FINGER (nm)
GATE_OFFSET = 340  # active start to gate
STRIP_CENTRE = 150  # active edge to the centre of a source or drain strip
STRIP_HALF = 80
SHARED = 300  # two devices that share a diffusion overlap by this much

# RULES (nm)
ACTIVE_SPACE = 210
METAL1_SPACE = 180
WELL_REACH = 310  # NWell round P+ active (NW.c)
TAP_REACH = 240  # NWell round an ntap (NW.e)
SELECT_REACH = 30
GATE_SELECT = 300  # pSD to an NFET gate (pSD.j)
EDGE_SELECT = 155  # half the pSD space, to the top and bottom edges
LANDING = 290  # via cut with 50 of metal a side
TIGHT_HALF = VIA_SIZE // 2 + SIDE["Metal1"]  # half a Metal1 landing across its endcap
WIRE_HALF = 100  # Metal2 wires 200 wide

# VERTICAL PLAN (nm)
# Metal1 tracks in the gap sit 260 off the active rows, so a 160 line clears the diffusion strips
# by 180. The upper track carries the D landing 210 high, hence the 365 between the tracks.
TAP_HEIGHT = 300
TRACK_CLEAR = 260
TRACK_PITCH = 365
CLOCK_CLEAR = 285  # PMOS row to the clock contacts, whose 210 high pads then clear the strips
PAD_HALF = 105
RAIL = 300

CONTACT_HALF = 80
POLY_PAD_HALF = 150
ENDCAP = 130  # Metal1 past a contact along its track, 50 beyond the contact
PAD_WIDE = 155
CLK_PAD_EXTRA = 140  # brings the CLK pad to the least Metal1 area


def sizes(section):
    """Device sizes of the latch in nm, refused when missing or not positive."""
    values = {}
    for key in SIZES:
        value = section.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
            raise DesignError(f"[latch] {key} must be a positive number, not {value!r}")
        um_text(value)
        values[key] = round(value * 1000)
    return values["wn_um"], values["wp_um"], values["l_um"]


def devices(section):
    wn, wp, length = sizes(section)
    common = {"l": um_text(length / 1000), "ng": "1"}
    return {
        "nmos": ("sg13_lv_nmos", {"w": um_text(wn / 1000), **common}),
        "pmos": ("sg13_lv_pmos", {"w": um_text(wp / 1000), **common}),
    }


def plan(section, pitch=None):
    """Coordinates of the latch in nm, shared with the retimer that stacks two of them."""
    wn, wp, length = sizes(section)
    if min(wn, wp) < LANDING:
        raise LatchError(f"the latch needs devices at least {LANDING} nm wide to land a via on a strip")
    pitch = pitch or floorplan.channel_pitch()
    tracks = floorplan.column_tracks(pitch)

    # COLUMNS ALONG X
    # Two strips of two devices: Mfwd and Mout share the rail, then the transmission gates share X.
    device = length + 2 * GATE_OFFSET
    step = device - SHARED
    origins = [WELL_REACH, WELL_REACH + step]
    origins += [origins[1] + device + ACTIVE_SPACE, origins[1] + device + ACTIVE_SPACE + step]
    right_end = origins[3] + device
    if right_end + WELL_REACH > pitch:
        raise LatchError(f"the latch strips end at {right_end} nm and leave no NWell room in a {pitch} nm pitch")
    columns = {
        "qb": origins[0] + STRIP_CENTRE,
        "rail": origins[1] + STRIP_CENTRE,
        "q": origins[1] + device - STRIP_CENTRE,
        "inner": origins[2] + STRIP_CENTRE,  # Q in the NMOS row, D in the PMOS row
        "x": origins[3] + STRIP_CENTRE,
        "outer": origins[3] + device - STRIP_CENTRE,  # D in the NMOS row, Q in the PMOS row
    }
    gates = {name: origin + GATE_OFFSET + length // 2 for name, origin in zip(("x", "qb", "clkb", "clk"), origins)}

    # ROWS ALONG Y
    tap_bottom = EDGE_SELECT + SELECT_REACH
    n_bottom = tap_bottom + TAP_HEIGHT + SELECT_REACH + GATE_SELECT
    low = n_bottom + wn + TRACK_CLEAR
    high = low + TRACK_PITCH
    p_bottom = high + TRACK_CLEAR
    clock = p_bottom + wp + CLOCK_CLEAR
    rail_bottom = clock + PAD_HALF + METAL1_SPACE
    plan = {
        "pitch": pitch,
        "tracks": tracks,
        "length": length,
        "step": step,
        "origins": origins,
        "columns": columns,
        "gates": gates,
        "tap": (tap_bottom, tap_bottom + TAP_HEIGHT),
        "n_row": (n_bottom, n_bottom + wn),
        "p_row": (p_bottom, p_bottom + wp),
        "low": low,
        "high": high,
        "bridge": p_bottom + wp // 2,
        "clock": clock,
        "rail": (rail_bottom, rail_bottom + RAIL),
        "seam": rail_bottom + RAIL // 2,
        "well": (p_bottom - WELL_REACH, rail_bottom + RAIL + TAP_REACH),
        "clock_pads": {
            "CLKB": (gates["clkb"] - step - LANDING // 2, gates["clkb"] + LANDING // 2),
            "CLK": (gates["clk"] - LANDING // 2, gates["clk"] + LANDING // 2 + CLK_PAD_EXTRA),
        },
    }
    check(plan)
    return plan


def check(plan):
    """The Q and D landings on the fixed column tracks must still reach their strips."""
    columns, tracks = plan["columns"], plan["tracks"]
    for name, track in (("q", "left"), ("inner", "centre")):
        reach = abs(tracks[track] - columns[name])
        if reach > TIGHT_HALF + STRIP_HALF:
            raise LatchError(f"the {track} track is {reach} nm from its strip and misses it")

    # The Q landing sits in the NMOS row beside the rail strip, the D landing in the gap before the X strap.
    if tracks["left"] - TIGHT_HALF - (columns["rail"] + STRIP_HALF) < METAL1_SPACE:
        raise LatchError("a via on the left track comes too near the rail strip")
    if columns["x"] - STRIP_HALF - (tracks["centre"] + LANDING // 2) < METAL1_SPACE:
        raise LatchError("a via on the centre track comes too near the X strap")


def generate(section, templates, name=NAME, pitch=None):
    """Draw the latch: an NMOS row over the VSS rail, a PMOS row under the VDDD rail, wiring between."""
    layout = plan(section, pitch)
    parts = devices(section)
    by_role = {role: templates[device_name(kind, params)] for role, (kind, params) in parts.items()}
    pitch, columns, gates = layout["pitch"], layout["columns"], layout["gates"]
    tracks = layout["tracks"]
    n_bottom, n_top = layout["n_row"]
    p_bottom, p_top = layout["p_row"]
    low, high, bridge, clock = layout["low"], layout["high"], layout["bridge"], layout["clock"]
    length = layout["length"]
    n_middle = (n_bottom + n_top) // 2
    grid = placement_grid()
    design = Design(name=name, libname="pocketarray")

    # DEVICES
    for index, x in enumerate(layout["origins"]):
        for role, y in (("nmos", n_bottom), ("pmos", p_bottom)):
            instance = by_role[role].generate(name=f"{role.upper()}{index}")
            design.place(inst=instance, grid=grid, mn=[x // RESOLUTION, y // RESOLUTION])

    # SUPPLY RAILS AND TAPS
    tap_bottom, tap_top = layout["tap"]
    rail_bottom, rail_top = layout["rail"]
    tap_strip.draw(design, "ptap", EDGE_SELECT + SELECT_REACH, tap_bottom, pitch - EDGE_SELECT - SELECT_REACH, tap_top)
    tap_strip.draw(design, "ntap", TAP_REACH, rail_bottom, pitch - TAP_REACH, rail_top)
    for net, (y0, y1) in (("VSS", layout["tap"]), ("VDDD", layout["rail"])):
        rect(design, "Metal1", 0, y0, pitch, y1)
        add_pin(design, net, "Metal1", 0, y0, pitch, y1)
    well_bottom, well_top = layout["well"]
    rect(design, "NWell", 0, well_bottom, pitch, well_top)
    rail_x = columns["rail"]
    rect(design, "Metal1", rail_x - STRIP_HALF, tap_top, rail_x + STRIP_HALF, n_bottom)
    rect(design, "Metal1", rail_x - STRIP_HALF, p_top, rail_x + STRIP_HALF, rail_bottom)

    # GATES
    # Every gate runs from one row to the other. Mfwd and Mout take their contacts in the gap,
    # the clock gates above the PMOS row.
    half_gate = length // 2
    for x in gates.values():
        rect(design, "GatPoly", x - half_gate, n_top, x + half_gate, p_bottom)
    contacts = [(gates["x"], low), (gates["qb"], high), (gates["clkb"], clock), (gates["clk"], clock)]
    for x, y in contacts:
        rect(design, "GatPoly", x - POLY_PAD_HALF, y - POLY_PAD_HALF, x + POLY_PAD_HALF, y + POLY_PAD_HALF)
        rect(design, "Cont", x - CONTACT_HALF, y - CONTACT_HALF, x + CONTACT_HALF, y + CONTACT_HALF)
    for key in ("clkb", "clk"):
        rect(design, "GatPoly", gates[key] - half_gate, p_top, gates[key] + half_gate, clock)

    # CLOCK PADS
    for net, (x0, x1) in layout["clock_pads"].items():
        rect(design, "Metal1", x0, clock - PAD_HALF, x1, clock + PAD_HALF)
        add_pin(design, net, "Metal1", x0, clock - PAD_HALF, x1, clock + PAD_HALF)

    # The QB and D strips of the NMOS row carry nothing but their via, so they are widened to the
    # least Metal1 area.
    for x in (columns["qb"], columns["outer"]):
        rect(design, "Metal1", x - PAD_WIDE, n_bottom, x + PAD_WIDE, n_top)

    # X TO THE MFWD GATE
    x_strap = columns["x"]
    rect(design, "Metal1", x_strap - STRIP_HALF, n_top, x_strap + STRIP_HALF, p_bottom)
    rect(design, "Metal1", gates["x"] - ENDCAP, low - CONTACT_HALF, x_strap + STRIP_HALF, low + CONTACT_HALF)

    # QB TO THE MOUT GATE, ROWS JOINED ON METAL2
    qb = columns["qb"]
    rect(design, "Metal1", qb - STRIP_HALF, high - CONTACT_HALF, qb + STRIP_HALF, p_bottom)
    rect(design, "Metal1", qb - STRIP_HALF, high - CONTACT_HALF, gates["qb"] + ENDCAP, high + CONTACT_HALF)
    for y in (n_middle, bridge):
        via(design, 1, qb, y, below="y", above=None)
    rect(design, "Metal2", qb - WIRE_HALF, n_middle - LANDING // 2, qb + WIRE_HALF, bridge + LANDING // 2)
    add_pin(design, "QB", "Metal2", qb - WIRE_HALF, n_middle, qb + WIRE_HALF, bridge)

    # Q ON THE LEFT TRACK
    # The NMOS row joins its two Q strips on Metal1; the PMOS row joins them on Metal2 through the bridge.
    left, outer = tracks["left"], columns["outer"]
    rect(design, "Metal1", columns["q"] - STRIP_HALF, n_middle - CONTACT_HALF, columns["inner"] + STRIP_HALF,
         n_middle + CONTACT_HALF)
    via(design, 1, left, n_middle, below="y", above=None)
    via(design, 1, left, bridge, below="y", above=None)
    via(design, 1, outer, bridge, below="y", above=None)
    rect(design, "Metal2", left - WIRE_HALF, n_middle - LANDING // 2, left + WIRE_HALF, bridge + WIRE_HALF)
    rect(design, "Metal2", left - LANDING // 2, bridge - WIRE_HALF, outer + LANDING // 2, bridge + WIRE_HALF)
    add_pin(design, "Q", "Metal2", left - WIRE_HALF, n_middle, left + WIRE_HALF, bridge)

    # D ON THE CENTRE TRACK
    centre, inner = tracks["centre"], columns["inner"]
    rect(design, "Metal1", inner - STRIP_HALF, high - PAD_HALF, inner + STRIP_HALF, p_bottom)
    via(design, 1, centre, high, below="x", above=None)
    via(design, 1, outer, n_middle, below="y", above=None)
    rect(design, "Metal2", centre - LANDING // 2, high - WIRE_HALF, outer + WIRE_HALF, high + WIRE_HALF)
    rect(design, "Metal2", outer - WIRE_HALF, n_middle - LANDING // 2, outer + WIRE_HALF, high + WIRE_HALF)
    add_pin(design, "D", "Metal2", centre, high - WIRE_HALF, outer, high + WIRE_HALF)
    return design
