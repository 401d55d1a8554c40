import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin

from ..design import DesignError, lengths_nm, um_text
from ..floorplan import LINK_HALF, LINK_LANDING, LINK_VDDD_X, WELL_EDGE, channel_pitch, column_tracks
from ..primitives import tap_strip
from ..tech.sg13g2.devices import device_name
from ..tech.sg13g2.draw import add_pin, box, centre_x, rect, via
from ..tech.sg13g2.pads import CONTACT, PAD_HALF, POLY_ENCLOSURE, VIA_HALF, gate_pad, landing
from ..tech.sg13g2.layers import pin as pin_layer
from ..tech.sg13g2.technology import RESOLUTION, placement_grid, track_width

NAME = "level_shifter"
SECTION = "level_shifter"
PORTS = ["IN", "INB", "OUT", "OUTB", "VDDD", "VDDA", "VSS"]
SIZES = ["w_input_um", "l_input_um", "w_cascode_um", "l_cascode_um", "w_load_um", "l_load_um"]
INPUT_FINGERS = 2  # each input device is drawn as two parallel fingers of half its width

# PCELL GEOMETRY AT NG = 1 (nm)
GATE_OFFSET = 340  # active start to gate, and gate to active end
SHARED = 300  # source or drain diffusion that two neighbouring devices share
GATE_EXTENSION = 180  # poly past active
CASCODE_OXIDE = 520  # ThickGateOx past the hv nmos active in y
LOAD_SELECT = 400  # pSD past the hv pmos active in y

# RULES (nm)
METAL_SPACE = 180  # M1.b
LINE = 160  # Metal1 line that carries a contact row
GATE_TO_ACTIVE = 70  # Gat.d
POLY_SPACE = 180  # Gat.b
OXIDE_TO_THIN_GATE = 340  # TGO.d
WELL_TO_NPLUS = 620  # NW.d1, N+ active inside ThickGateOx
WELL_ENCLOSURE = 620  # NW.c1 and NW.e1, active inside ThickGateOx
SELECT_TO_NPLUS = 30  # pSD.d1

# COLUMN EDGES (nm), half of each spacing rule
EDGE_METAL = 90
EDGE_ACTIVE = 105
EDGE_SELECT = 155

TAP_HEIGHT = 300
TIE_WIDTH = 460  # the ntap between the load gate pads
PIN_LENGTH = 500
LINK_LENGTH = 720  # Metal4 of the VSS link, for the least area in the shifter alone
CONTACT_MARGIN = 20  # gate contact inside its rail, clear of the rail edge


class ShifterError(ValueError):
    pass


def device_sizes(section):
    """Device sizes in nm from the design section, refused unless every one is a positive length."""
    values = lengths_nm(section, SECTION, SIZES)
    if values["w_input"] % (INPUT_FINGERS * RESOLUTION):
        raise DesignError(f"[{SECTION}] w_input_um = {section['w_input_um']} does not split into "
                          f"{INPUT_FINGERS} fingers on the {RESOLUTION} nm grid")
    return values


def devices(section):
    sizes = device_sizes(section)

    def request(kind, w, l):
        return kind, {"w": um_text(w / 1000), "l": um_text(l / 1000), "ng": "1"}

    return {
        "input": request("sg13_lv_nmos", sizes["w_input"] // INPUT_FINGERS, sizes["l_input"]),
        "cascode": request("sg13_hv_nmos", sizes["w_cascode"], sizes["l_cascode"]),
        "load": request("sg13_hv_pmos", sizes["w_load"], sizes["l_load"]),
    }


def active_length(length):
    return 2 * GATE_OFFSET + length


def rows(sizes):
    """y of every band of the cell, bottom to top, in nm."""
    finger = sizes["w_input"] // INPUT_FINGERS
    if min(finger, sizes["w_cascode"]) < 2 * VIA_HALF:
        raise ShifterError(f"an input finger of {finger} nm or a cascode of {sizes['w_cascode']} nm "
                           f"is narrower than the via that joins them")
    y = {}
    y["tap"] = (EDGE_SELECT + tap_strip.SELECT_REACH, EDGE_SELECT + tap_strip.SELECT_REACH + TAP_HEIGHT)
    tap_contact_top = y["tap"][0] + (TAP_HEIGHT + CONTACT) // 2
    y["vss"] = (EDGE_METAL, tap_contact_top + CONTACT_MARGIN)

    # INPUT PAIR, GATE CONTACTS BELOW
    y["input_via"] = y["vss"][1] + METAL_SPACE + VIA_HALF
    input_bottom = y["input_via"] + VIA_HALF + METAL_SPACE
    y["input"] = (input_bottom, input_bottom + finger)

    # VDDD RAIL AND CASCODE GATE CONTACTS
    # The cascode PCell draws its ThickGateOx 520 nm below the active. That edge must stay 340 nm
    # from the thin input gates (TGO.d), and this sets the gap in most cases.
    pad_depth = METAL_SPACE + CONTACT_MARGIN + CONTACT + POLY_ENCLOSURE
    gap = max(CASCODE_OXIDE + OXIDE_TO_THIN_GATE,
              GATE_EXTENSION + POLY_SPACE + pad_depth,
              2 * METAL_SPACE + 2 * CONTACT_MARGIN + CONTACT)
    cascode_bottom = y["input"][1] + gap
    y["vddd"] = (y["input"][1] + METAL_SPACE, cascode_bottom - METAL_SPACE)
    y["cascode"] = (cascode_bottom, cascode_bottom + sizes["w_cascode"])
    y["oxide_bottom"] = y["input"][1] + OXIDE_TO_THIN_GATE

    # CROSS LINKS BETWEEN CASCODES AND LOADS
    y["out_line"] = y["cascode"][1] + METAL_SPACE + VIA_HALF
    y["outb_line"] = y["out_line"] + VIA_HALF + METAL_SPACE + LINE // 2
    y["jog"] = y["outb_line"] + VIA_HALF + METAL_SPACE
    well_bottom = y["cascode"][1] + WELL_TO_NPLUS
    load_bottom = max(y["jog"] + LINE, well_bottom + WELL_ENCLOSURE)
    y["load"] = (load_bottom, load_bottom + sizes["w_load"])

    # LOAD GATE CONTACTS, NTAP AND VDDA RAIL
    y["gate_via"] = y["load"][1] + METAL_SPACE + VIA_HALF
    tie_bottom = y["load"][1] + LOAD_SELECT + SELECT_TO_NPLUS
    y["tie"] = (tie_bottom, tie_bottom + TAP_HEIGHT)
    y["well"] = (well_bottom, y["tie"][1] + WELL_ENCLOSURE)
    y["height"] = y["well"][1] + WELL_EDGE
    y["vdda"] = (y["gate_via"] + VIA_HALF + METAL_SPACE, y["height"] - EDGE_METAL)
    return y


def generate(section, templates, name=NAME, pitch=None):
    """Draw the level shifter as one section of the channel column."""
    sizes = device_sizes(section)
    parts = devices(section)
    by_role = {role: templates[device_name(kind, params)] for role, (kind, params) in parts.items()}
    pitch = pitch if pitch is not None else channel_pitch()
    tracks = column_tracks(pitch)
    centre = tracks["centre"]
    y = rows(sizes)
    height = y["height"]
    m2 = track_width("Metal2") // 2
    grid = placement_grid()
    design = Design(name=name, libname="pocketarray")

    def place(role, label, x, bottom, transform="R0"):
        instance = by_role[role].generate(name=label, transform=transform)
        design.place(inst=instance, grid=grid, mn=[x // RESOLUTION, bottom // RESOLUTION])
        return design.instances[label]

    # INPUT FINGERS
    # Four fingers in one strip, S G D G S G D G S, so that the sources at VSS are shared and the
    # drains A and B sit in the middle of each half.
    length = active_length(sizes["l_input"])
    step = length - SHARED
    strip = 4 * length - 3 * SHARED
    left = centre - strip // 2
    if left < EDGE_ACTIVE:
        raise ShifterError(f"the input strip of {strip} nm does not fit a pitch of {pitch} nm")
    fingers = []
    for index in range(4):
        x = left + index * step
        mirrored = index % 2 == 1
        fingers.append(place("input", f"MIN{index}", x + length if mirrored else x, y["input"][0],
                             "MY" if mirrored else "R0"))

    # CASCODES, SOURCES OVER THE INPUT DRAINS
    cascode_length = active_length(sizes["l_cascode"])
    cascode_left = left + length - cascode_length
    if cascode_left < EDGE_ACTIVE:
        raise ShifterError(f"the cascodes of {cascode_length} nm do not fit a pitch of {pitch} nm")
    cascodes = [place("cascode", "MCAS_P", left + length, y["cascode"][0], "MY"),
                place("cascode", "MCAS_N", 2 * centre - left - length, y["cascode"][0])]

    # LOADS, ONE SHARED SOURCE AT VDDA
    load_length = active_length(sizes["l_load"])
    if centre + SHARED // 2 - load_length < WELL_ENCLOSURE:
        raise ShifterError(f"the loads of {load_length} nm do not fit a pitch of {pitch} nm")
    loads = [place("load", "MLOAD_P", centre + SHARED // 2, y["load"][0], "MY"),
             place("load", "MLOAD_N", centre - SHARED // 2, y["load"][0])]

    # VSS RAIL AND PTAP
    tap_strip.draw(design, "ptap", EDGE_SELECT + tap_strip.SELECT_REACH, y["tap"][0],
                   pitch - EDGE_SELECT - tap_strip.SELECT_REACH, y["tap"][1])
    rect(design, "Metal1", 0, y["vss"][0], pitch, y["vss"][1])
    add_pin(design, "VSS", "Metal1", 0, y["vss"][0], pitch, y["vss"][1])
    for finger in fingers:
        x0, y0, x1, _ = box(finger, "S")
        rect(design, "Metal1", x0, y["vss"][1] - RESOLUTION, x1, y0)

    # INPUT GATES FROM THE BOTTOM EDGE
    # The two gates of a half join in a poly bridge under the drain, contacted at the column track.
    bridge_top = y["input"][0] - GATE_TO_ACTIVE
    for net, track, pair in (("IN", tracks["left"], fingers[:2]), ("INB", tracks["right"], fingers[2:])):
        gates = [box(finger, "G") for finger in pair]
        x0, x1 = min(g[0] for g in gates), max(g[2] for g in gates)
        sources = sorted(centre_x(finger, "S") for finger in pair)
        clearance = LINE // 2 + METAL_SPACE + PAD_HALF
        if not sources[0] + clearance <= track <= sources[1] - clearance:
            raise ShifterError(f"{net}: track at x {track} is not clear of the input sources")
        half = CONTACT // 2 + POLY_ENCLOSURE
        rect(design, "GatPoly", x0, y["input_via"] - half, x1, bridge_top)
        rect(design, "Cont", track - CONTACT // 2, y["input_via"] - CONTACT // 2,
             track + CONTACT // 2, y["input_via"] + CONTACT // 2)
        landing(design, track, y["input_via"])
        rect(design, "Metal2", track - m2, 0, track + m2, y["input_via"] + VIA_HALF)
        add_pin(design, net, "Metal2", track - m2, 0, track + m2, PIN_LENGTH)

    # VDDD RAIL ON THE CASCODE GATES
    rect(design, "Metal1", 0, y["vddd"][0], pitch, y["vddd"][1])
    add_pin(design, "VDDD", "Metal1", 0, y["vddd"][0], pitch, y["vddd"][1])
    contact_y = y["vddd"][1] - CONTACT_MARGIN - CONTACT // 2
    for cascode in cascodes:
        gate = box(cascode, "G")
        gate_pad(design, (gate[0] + gate[2]) // 2, contact_y, gate)

    # LINKS FROM THE RETIMER
    # Its middle VSS rail and slave B's VDDD rail reach these two rails on Metal4 from the bottom edge.
    across, along = LINK_LANDING
    for net, x, rail, landing_size in (("VSS", centre, y["vss"], (across, along)),
                                       ("VDDD", LINK_VDDD_X, y["vddd"], (along, across))):
        link_y = sum(rail) // 2
        link_y -= link_y % 10
        for level in ("via1", "via2", "via3"):
            via(design, level, x, link_y)
        for metal in ("Metal2", "Metal3"):
            rect(design, metal, x - landing_size[0] // 2, link_y - landing_size[1] // 2, x + landing_size[0] // 2,
                 link_y + landing_size[1] // 2)
        rect(design, "Metal4", x - LINK_HALF, 0, x + LINK_HALF, max(link_y + across // 2, LINK_LENGTH))
        design.append(Pin(xy=np.array([[x - LINK_HALF, 0], [x + LINK_HALF, min(link_y, PIN_LENGTH)]]),
                          layer=pin_layer("Metal4"), netname=net, name=f"{net}_link"))

    # INPUT DRAINS UP TO THE CASCODE SOURCES, OVER THE VDDD RAIL
    for finger, cascode in ((fingers[0], cascodes[0]), (fingers[2], cascodes[1])):
        x = centre_x(finger, "D")
        if x != centre_x(cascode, "S"):
            raise ShifterError(f"cascode source at x {centre_x(cascode, 'S')} is not over the input drain at {x}")
        low = y["input"][1] - VIA_HALF
        high = y["cascode"][0] + VIA_HALF
        via(design, "via1", x, low)
        via(design, "via1", x, high)
        rect(design, "Metal2", x - m2, low - VIA_HALF, x + m2, high + VIA_HALF)

    # CASCODE DRAINS TO THE LOAD DRAINS
    jog = (y["jog"], y["jog"] + LINE)
    for cascode, load in zip(cascodes, loads):
        cx0, _, cx1, cy1 = box(cascode, "D")
        lx0, ly0, lx1, _ = box(load, "D")
        rect(design, "Metal1", cx0, cy1 - RESOLUTION, cx1, jog[1])
        rect(design, "Metal1", min(cx0, lx0), jog[0], max(cx1, lx1), jog[1])
        rect(design, "Metal1", lx0, jog[0], lx1, ly0 + RESOLUTION)

    # CROSS LINKS, LOAD GATES AND OUTPUT TRACKS
    # OUT is carried from the right cascode to the left track, where it meets the gate of load_p on
    # its way up, and OUTB mirrors it. OUT links one line below OUTB. The two links are alike in
    # length but not in height.
    links = (("OUT", tracks["left"], cascodes[1], loads[0], y["out_line"]),
             ("OUTB", tracks["right"], cascodes[0], loads[1], y["outb_line"]))
    for net, track, cascode, load, line_y in links:
        cx0, _, cx1, _ = box(cascode, "D")
        x0, x1 = min(cx0, track - VIA_HALF), max(cx1, track + VIA_HALF)
        rect(design, "Metal1", x0, line_y - LINE // 2, x1, line_y + LINE // 2)
        via(design, "via1", track, line_y)
        gate_pad(design, track, y["gate_via"], box(load, "G"))
        landing(design, track, y["gate_via"])
        rect(design, "Metal2", track - m2, line_y - VIA_HALF, track + m2, height)
        add_pin(design, net, "Metal2", track - m2, height - PIN_LENGTH, track + m2, height)

    # NTAP AND VDDA RAIL
    tie = (centre - TIE_WIDTH // 2, centre + TIE_WIDTH // 2)
    pad_edge = tracks["left"] + CONTACT // 2 + POLY_ENCLOSURE
    if tie[0] - pad_edge < GATE_TO_ACTIVE:
        raise ShifterError(f"the ntap at x {tie[0]} is too close to the load gate pad at {pad_edge}")
    tap_strip.draw(design, "ntap", tie[0], y["tie"][0], tie[1], y["tie"][1])
    sx0, _, sx1, sy1 = box(loads[0], "S")
    rect(design, "Metal1", sx0, sy1 - RESOLUTION, sx1, y["vdda"][0])
    rect(design, "Metal1", 0, y["vdda"][0], pitch, y["vdda"][1])
    add_pin(design, "VDDA", "Metal1", 0, y["vdda"][0], pitch, y["vdda"][1])

    # WELL AND OXIDE
    # Both run to the side edges and merge with those of the neighbouring channels. The cascodes'
    # own oxide would otherwise end nearer the side edges than half of TGO.e.
    rect(design, "NWell", 0, y["well"][0], pitch, y["well"][1])
    rect(design, "ThickGateOx", 0, y["oxide_bottom"], pitch, y["well"][1])
    return design


def size(section, pitch=None):
    """Width and height of the cell in nm."""
    pitch = pitch if pitch is not None else channel_pitch()
    return pitch, rows(device_sizes(section))["height"]
