from functools import partial
from types import SimpleNamespace

from laygo2.object.database import Design

from ..design import DesignError, lengths_nm, um_text
from ..floorplan import WELL_EDGE, channel_pitch, column_tracks
from ..primitives import tap_strip
from ..tech.sg13g2 import cuts
from ..tech.sg13g2.devices import device_name
from ..tech.sg13g2.draw import add_pin, box, centre_x, rect
from ..tech.sg13g2.pads import gate_pad, landing
from ..tech.sg13g2.technology import RESOLUTION, VIA_MARGIN, VIA_SIZE, placement_grid, track_width

NAME = "switch_pair"
SECTION = "switch"
PORTS = ["SW", "GP", "GN", "OUTP", "OUTN", "VDDA"]
UNITS = {"switch_pair": 16, "switch_pair_b3": 8, "switch_pair_b2": 4, "switch_pair_b1": 2, "switch_pair_b0": 1}
FULL = 16  # units of a unary channel
FINGERS = 2  # each switch, and the dummy load on each gate
SLICES = FULL * FINGERS  # a finger is w_unary * n / 32

# PCELL GEOMETRY OF THE HV PMOS AT NG = 1 (nm)
GATE_OFFSET = 340  # active start to gate, and gate to active end
SHARED = 300  # diffusion that the two devices of a row share
SELECT_REACH = 400  # pSD past the active in y
DEVICE_WELL = 620  # NWell past the active on every side
DIFFUSION_METAL = 160  # Metal1 over a source or drain

# RULES (nm)
LEAST_FINGER = 300  # least sg13_hv_pmos width
ROW_GAP = 250  # Gat.b1 between the gates that one poly column makes in neighbouring rows
WELL_ENCLOSURE = 620  # NW.c1 and NW.e1, active inside ThickGateOx
SELECT_TO_NPLUS = 30  # pSD.d1
METAL2_SPACE = 210  # M2.b
WIDE_SPACE = 240  # M2.e and M3.e

TAP_HEIGHT = 300
LINE = 1000  # OUTP and OUTN on Metal3
VIA_COLUMN = VIA_SIZE + 2 * 10  # Metal1 over a diffusion that carries vias, V1.c each side
VIA_PITCH = VIA_SIZE + 220  # V1.b and V2.b
VIA_HALF = VIA_SIZE // 2 + VIA_MARGIN
STRAP = track_width("Metal2")  # SW carries 64 uA at 16 units
PIN_LENGTH = 500


class SwitchError(ValueError):
    pass


def unit_count(name=NAME, units=None):
    """The channel's unit count, from its cell name unless given."""
    if units is None:
        if name not in UNITS:
            raise SwitchError(f"no switch pair is named {name!r}; the variants are {', '.join(UNITS)}")
        return UNITS[name]
    if isinstance(units, bool) or units not in UNITS.values():
        counts = ", ".join(str(count) for count in UNITS.values())
        raise SwitchError(f"a switch pair has {counts} units, not {units!r}")
    return units


def device_sizes(section):
    """w_unary and l in nm from the design section, refused unless the least finger is drawable."""
    values = lengths_nm(section, SECTION, ("w_unary_um", "l_um"))
    if values["l"] % RESOLUTION:
        raise DesignError(f"[{SECTION}] l_um = {section['l_um']} is off the {RESOLUTION} nm grid")
    least = values["w_unary"] / SLICES
    if values["w_unary"] % (SLICES * RESOLUTION):
        raise DesignError(f"[{SECTION}] w_unary_um = {section['w_unary_um']} gives a one-unit finger of "
                          f"{least:g} nm, off the {RESOLUTION} nm grid")
    if least < LEAST_FINGER:
        raise DesignError(f"[{SECTION}] w_unary_um = {section['w_unary_um']} gives a one-unit finger of "
                          f"{least:g} nm, under the least width of {LEAST_FINGER} nm")
    return values


def finger_widths(sizes, units):
    """Width in nm of one switch finger and of one dummy finger."""
    step = sizes["w_unary"] // SLICES
    return step * units, step * (FULL - units)


def devices(section, units=FULL):
    sizes = device_sizes(section)
    switch, dummy = finger_widths(sizes, unit_count(units=units))

    def request(w):
        return "sg13_hv_pmos", {"w": um_text(w / 1000), "l": um_text(sizes["l"] / 1000), "ng": "1"}

    parts = {"switch": request(switch)}
    if dummy:
        parts["dummy"] = request(dummy)
    return parts


def rows(sizes):
    """y of every band of the cell, bottom to top, in nm. The height is the one-unit channel's."""
    y = {}
    y["active"] = WELL_EDGE + WELL_ENCLOSURE
    y["gate"] = y["active"] - METAL2_SPACE - VIA_HALF

    # two switch fingers and two dummy fingers, three gaps
    y["top"] = y["active"] + sizes["w_unary"] + 3 * ROW_GAP
    y["outn"] = (y["active"], y["active"] + LINE)
    y["outp"] = (y["outn"][1] + WIDE_SPACE, y["outn"][1] + WIDE_SPACE + LINE)

    # NTAP, VDDA RAIL AND WELL
    tie_bottom = y["top"] + SELECT_REACH + SELECT_TO_NPLUS
    y["tie"] = (tie_bottom, tie_bottom + TAP_HEIGHT)
    y["vdda"] = (y["top"], y["tie"][1])
    y["well"] = (WELL_EDGE, y["tie"][1] + WELL_ENCLOSURE)
    y["height"] = y["well"][1] + WELL_EDGE
    return y


def finger_rows(sizes, units):
    """(role, bottom, width) of each row of fingers, switches first."""
    switch, dummy = finger_widths(sizes, units)
    bottom = rows(sizes)["active"]
    found = []
    for role, width in (("switch", switch), ("switch", switch), ("dummy", dummy), ("dummy", dummy)):
        if width:
            found.append((role, bottom, width))
            bottom += width + ROW_GAP
    return found


def via_centres(low, high):
    """Centres of a column of vias, evenly filling low to high with VIA_HALF at each end."""
    count = max(1, (high - low - 2 * VIA_HALF) // VIA_PITCH + 1)
    first = (low + high - (count - 1) * VIA_PITCH) // 2
    first -= first % RESOLUTION
    return [first + index * VIA_PITCH for index in range(count)]


def generate(section, templates, name=NAME, pitch=None, units=None):
    """Draw the switch pair of a channel of the given unit count as the top section of its column."""
    units = unit_count(name, units)
    sizes = device_sizes(section)
    pitch = pitch if pitch is not None else channel_pitch()
    tracks = column_tracks(pitch)
    centre = tracks["centre"]
    length = 2 * GATE_OFFSET + sizes["l"]
    reach = length - SHARED // 2 + DEVICE_WELL
    if centre - reach < 0 or centre + reach > pitch:
        raise SwitchError(f"a row of {2 * length - SHARED} nm and its well do not fit a pitch of {pitch} nm")
    by_role = {role: templates[device_name(kind, params)] for role, (kind, params) in devices(section, units).items()}
    y = rows(sizes)
    height = y["height"]
    grid = placement_grid()
    design = Design(name=name, libname="pocketarray")

    # FINGERS
    # Four gates in one row would need 4 * 1130 - 3 * 300 = 3620 nm of active at L = 0.45 um, more than
    # the 3540 nm that the side edges leave. Every row is therefore OUTN | GN | SW | GP | OUTP with SW
    # shared, and the rows stack on two poly columns, so each gate is one continuous poly line.
    placed = []
    for index, (role, bottom, width) in enumerate(finger_rows(sizes, units)):
        pair = []
        for side, x, transform in (("N", centre + SHARED // 2, "MY"), ("P", centre - SHARED // 2, "R0")):
            instance = by_role[role].generate(name=f"M{role.upper()}_{side}{index}", transform=transform)
            design.place(inst=instance, grid=grid, mn=[x // RESOLUTION, bottom // RESOLUTION])
            pair.append(design.instances[instance.name])
        placed.append((role, bottom, width, pair))
    first = placed[0][3]
    columns = {"OUTN": centre_x(first[0], "D"), "SW": centre_x(first[0], "S"), "OUTP": centre_x(first[1], "D")}
    if columns["SW"] != centre or centre_x(first[1], "S") != centre:
        raise SwitchError(f"the shared diffusion at x {columns['SW']} is not on the centre track at {centre}")

    # GATE CONTACTS AND TRACKS TO THE BOTTOM EDGE
    for net, track, device in (("GN", tracks["left"], first[0]), ("GP", tracks["right"], first[1])):
        gate_pad(design, track, y["gate"], box(device, "G"))
        landing(design, track, y["gate"])
        rect(design, "Metal2", track - STRAP // 2, 0, track + STRAP // 2, y["gate"] + VIA_HALF)
        add_pin(design, net, "Metal2", track - STRAP // 2, 0, track + STRAP // 2, PIN_LENGTH)

    # SWITCH DIFFUSIONS ON METAL2
    # Metal1 is widened over each switch diffusion and its gap for a column of vias. OUTN and OUTP
    # straps reach their Metal3 line even where the switch is shorter than the line is high.
    switch_top = max(bottom + width for role, bottom, width, _ in placed if role == "switch")
    half = VIA_PITCH // 2 + VIA_HALF
    lines = {net: (y[net.lower()], sum(y[net.lower()]) // 2) for net in ("OUTN", "OUTP")}
    for net, x in columns.items():
        rect(design, "Metal1", x - VIA_COLUMN // 2, y["active"], x + VIA_COLUMN // 2, switch_top)
        for via_y in via_centres(y["active"], switch_top):
            cuts.via(design, 1, x, via_y, below=None, above=None)
        top = height if net == "SW" else max(switch_top, lines[net][1] + half)
        rect(design, "Metal2", x - STRAP // 2, y["active"], x + STRAP // 2, top)

    # OUTPUT LINES, FOUR VIAS AT EACH CROSSING
    for net, ((low, high), middle) in lines.items():
        x = columns[net]
        rect(design, "Metal2", x - half, middle - half, x + half, middle + half)
        for dx in (-VIA_PITCH // 2, VIA_PITCH // 2):
            for dy in (-VIA_PITCH // 2, VIA_PITCH // 2):
                cuts.via(design, 2, x + dx, middle + dy, below=None, above=None)
        rect(design, "Metal3", 0, low, pitch, high)
        add_pin(design, net, "Metal3", 0, low, pitch, high)
    add_pin(design, "SW", "Metal2", centre - STRAP // 2, height - PIN_LENGTH, centre + STRAP // 2, height)

    # DUMMY DIFFUSIONS UP TO THE VDDA RAIL
    dummy_rows = [bottom for role, bottom, _, _ in placed if role == "dummy"]
    if dummy_rows:
        for x in columns.values():
            rect(design, "Metal1", x - DIFFUSION_METAL // 2, dummy_rows[0], x + DIFFUSION_METAL // 2, y["vdda"][0])

    # NTAP AND VDDA RAIL
    tap_strip.draw(design, "ntap", WELL_ENCLOSURE, y["tie"][0], pitch - WELL_ENCLOSURE, y["tie"][1])
    rect(design, "Metal1", 0, y["vdda"][0], pitch, y["vdda"][1])
    add_pin(design, "VDDA", "Metal1", 0, y["vdda"][0], pitch, y["vdda"][1])

    # WELL AND OXIDE, FULL WIDTH TO MERGE WITH THE NEIGHBOURING CHANNELS
    rect(design, "NWell", 0, y["well"][0], pitch, y["well"][1])
    rect(design, "ThickGateOx", 0, y["well"][0], pitch, y["well"][1])
    return design


def size(section, pitch=None):
    """Width and height of the cell in nm, alike for every unit count."""
    pitch = pitch if pitch is not None else channel_pitch()
    return pitch, rows(device_sizes(section))["height"]


def context(params, name=NAME):
    """Cell name and finger widths in um for the shared schematic template."""
    if SECTION not in params:
        raise DesignError(f"designs/dac8.toml has no [{SECTION}] section")
    switch, dummy = finger_widths(device_sizes(params[SECTION]), unit_count(name))
    return {"cell": name, "finger_um": switch / 1000, "dummy_um": dummy / 1000}


def variant(name):
    """The generator bound to one unit count, in the shape build.py expects of a cell module."""
    units = unit_count(name)
    return SimpleNamespace(
        NAME=name,
        SECTION=SECTION,
        PORTS=PORTS,
        TEMPLATE=NAME,
        UNITS=units,
        devices=partial(devices, units=units),
        generate=partial(generate, name=name, units=units),
        size=size,
        context=partial(context, name=name),
    )
