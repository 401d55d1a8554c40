from laygo2.object.database import Design

from ..design import lengths_nm, um_text
from ..floorplan import channel_pitch, column_tracks
from ..primitives import tap_strip
from ..tech.sg13g2.devices import device_name
from ..tech.sg13g2.draw import add_pin, box, centre_x, rect, via
from ..tech.sg13g2.technology import RESOLUTION, VIA_MARGIN, VIA_SIZE, placement_grid, track_width

NAME = "driver"
SECTION = "driver"
PORTS = ["INP", "INN", "GP", "GN", "VDDA", "VSS"]
SIZES = ["w_inv_p_um", "w_inv_n_um", "l_inv_um", "w_pullup_um", "l_pullup_um", "w_pulldown_um",
         "l_pulldown_um", "w_hold_um", "l_hold_um"]

# PCELL GEOMETRY AT NG = 1 (nm)
GATE_OFFSET = 340  # active start to gate, and gate to active end
SHARED = 300  # source or drain diffusion that two neighbouring devices share
BAR = 150  # active end to the centre of its contact column
BAR_HALF = 80
GATE_EXTENSION = 180  # poly past active
PMOS_SELECT = 400  # pSD past the hv pmos active across the gate

# RULES (nm)
CONTACT = 160
POLY_ENCLOSURE = 70  # Cnt.d
CONTACT_TO_ACTIVE = 140  # Cnt.e
PAD = CONTACT + 2 * POLY_ENCLOSURE
NECK = 160  # poly joining a pad beside a gate, over Gat.a
PAD_REACH = CONTACT_TO_ACTIVE + CONTACT + POLY_ENCLOSURE  # active edge to the far side of a gate pad
METAL_SPACE = 180  # M1.b
POLY_SPACE = 180  # Gat.b
GATE_TO_ACTIVE = 70  # Gat.d
WELL_ENCLOSURE = 620  # NW.c1 and NW.e1
WELL_TO_NPLUS = 620  # NW.d1
OXIDE_ENCLOSURE = 270  # TGO.a
NMOS_OXIDE_Y = 520  # ThickGateOx that the hv nmos PCell draws past its active along the gate
SELECT_TO_NPLUS = 30  # pSD.d1
SELECT_TO_NMOS = 180  # pSD.d
SELECT_AREA = 250000  # pSD.k, nm2

# COLUMN EDGES (nm)
# The oxide and the well end at the side edges in a lone cell, so the hv devices keep their
# enclosures from the edges even though the neighbouring channel continues both.
EDGE_METAL = 90
EDGE_METAL2 = 105
EDGE_NMOS = OXIDE_ENCLOSURE
EDGE_PMOS = WELL_ENCLOSURE

TAP_HEIGHT = 300
RAIL_HEIGHT = 210
RAIL_EDGE = 130  # half of M1.e
SUBSTRATE_TAP = (330, 380)  # ptap width and height that meet Act.d
TIE_WIDTH = 420  # ntap of 300 nm height that meets Act.d
PIN_LENGTH = 500
LINE_HALF = 80  # Metal1 line of one contact height
CONTACT_ENDCAP = 50  # M1.c1
MIDDLE_LENGTH = 565  # Metal1 bar of 160 nm that meets M1.d
DIAGONAL_SPACE = 115  # Metal1 offset that keeps M1.b to a corner 140 nm above or below
VIA_HALF = VIA_SIZE // 2 + VIA_MARGIN
LANDING_HALF = 165  # Metal1 round a lone via along its long side, for the area rule
STRAP_HALF = 250  # Metal2 under a lone via2, for the area rule
TRACK = 500  # through-track pitch; the outer tracks of this cell lie 1000 and 1500 nm off centre


class DriverError(ValueError):
    pass


def device_sizes(section):
    """Device sizes in nm from the design section, refused unless every one is a positive length."""
    values = lengths_nm(section, SECTION, SIZES)
    return values


def devices(section):
    sizes = device_sizes(section)

    def request(kind, w, l):
        return kind, {"w": um_text(sizes[w] / 1000), "l": um_text(sizes[l] / 1000), "ng": "1"}

    return {
        "inv_p": request("sg13_hv_pmos", "w_inv_p", "l_inv"),
        "inv_n": request("sg13_hv_nmos", "w_inv_n", "l_inv"),
        "pullup": request("sg13_hv_pmos", "w_pullup", "l_pullup"),
        "pulldown": request("sg13_hv_nmos", "w_pulldown", "l_pulldown"),
        "hold": request("sg13_hv_nmos", "w_hold", "l_hold"),
    }


def active_length(length):
    return 2 * GATE_OFFSET + length


def tracks(pitch):
    """x of the seven Metal2 through-tracks of the cell, by the net that runs on each."""
    centre = column_tracks(pitch)["centre"]
    names = ["xn", "gn", "inn", "centre", "inp", "gp", "xp"]
    return {name: centre + (index - 3) * TRACK for index, name in enumerate(names)}


def plan(sizes, pitch):
    """x and y of every band and line of the cell in nm, checked against the pitch."""
    x = tracks(pitch)
    centre = x["centre"]
    inv, pullup = active_length(sizes["l_inv"]), active_length(sizes["l_pullup"])
    pulldown, hold = active_length(sizes["l_pulldown"]), active_length(sizes["l_hold"])
    m2 = track_width("Metal2") // 2
    p = {"x": x, "pitch": pitch, "centre": centre}

    # NMOS PAIRS, EACH SHARING ITS VSS SOURCE ON THE CENTRE LINE
    for name, length in (("inverter", inv), ("pulldown", pulldown), ("hold", hold)):
        left = centre + SHARED // 2 - length
        if left < EDGE_NMOS:
            raise DriverError(f"the {name} pair of {2 * length - SHARED} nm of active does not fit "
                              f"a pitch of {pitch} nm")
        p[name + "_x"] = left
    if x["xn"] - m2 < EDGE_METAL2:
        raise DriverError(f"a pitch of {pitch} nm has no room for the outer tracks")

    # PULL-UP STACKS AT THE SIDES, INVERTER PMOS BETWEEN THEM
    stack_inner = EDGE_PMOS + sizes["w_pullup"]
    inverter_left = centre - inv // 2
    inverter_left -= inverter_left % RESOLUTION
    if inverter_left - stack_inner < GATE_EXTENSION + GATE_TO_ACTIVE:
        raise DriverError(f"pull-ups {sizes['w_pullup']} nm wide leave no room for the inverter pmos "
                          f"of {inv} nm between them at a pitch of {pitch} nm")
    p["stack_x"] = (stack_inner, pitch - EDGE_PMOS)  # R90 origins: active right edges
    p["inverter_p_x"] = inverter_left

    # SUBSTRATE TAPS BESIDE THE HOLD PAIR
    tap_right = EDGE_NMOS + SUBSTRATE_TAP[0]
    if p["hold_x"] - tap_right < tap_strip.SELECT_REACH + SELECT_TO_NMOS:
        raise DriverError(f"the hold pair of {2 * hold - SHARED} nm of active leaves no room for the "
                          f"substrate taps at a pitch of {pitch} nm")
    p["tap_x"] = (EDGE_NMOS, tap_right)
    # The tap's own pSD falls short of pSD.k, so it grows downwards, away from every gate.
    select_width = SUBSTRATE_TAP[0] + 2 * tap_strip.SELECT_REACH
    select_height = -(-SELECT_AREA // select_width)
    extension = select_height - SUBSTRATE_TAP[1] - 2 * tap_strip.SELECT_REACH
    p["select_extension"] = max(0, extension + -extension % RESOLUTION)

    y = {}
    p["y"] = y
    # The rail keeps more than the usual 90 nm from the bottom edge, so that it meets M1.e against
    # the wide VDDA rail along the top of the level shifter.
    y["vss"] = (RAIL_EDGE, RAIL_EDGE + RAIL_HEIGHT)

    # INVERTER NMOS, INPUT PADS ABOVE
    bottom = max(y["vss"][1] + METAL_SPACE, NMOS_OXIDE_Y)
    y["inverter_n"] = (bottom, bottom + sizes["w_inv_n"])
    y["input_pad"] = y["inverter_n"][1] + CONTACT_TO_ACTIVE + CONTACT // 2

    # PULL-DOWN PAIR
    # Its gate pads take the inverter drains from below. A gate that reaches over the drain takes
    # its pad there, clear of the input pad. A shorter one takes a pad beside its gate, right over
    # the drain, with the contact lowered to keep the metal space from the pull-down drain.
    x_bar = p["inverter_x"] + BAR
    input_gate = p["inverter_x"] + GATE_OFFSET + sizes["l_inv"] // 2
    p["input_pad_x"] = input_gate - input_gate % RESOLUTION
    gate = (p["pulldown_x"] + GATE_OFFSET, p["pulldown_x"] + GATE_OFFSET + sizes["l_pulldown"])
    drain_edge = p["pulldown_x"] + BAR + BAR_HALF
    pad_x = min(x_bar, p["input_pad_x"] - PAD - POLY_SPACE)
    half_pad = CONTACT // 2 + CONTACT_ENDCAP
    on_gate = (gate[0] + CONTACT // 2 <= pad_x <= gate[1] - CONTACT // 2
               and x_bar - pad_x <= half_pad + BAR_HALF
               and pad_x - half_pad - drain_edge >= DIAGONAL_SPACE)
    if on_gate:
        gap = PAD_REACH + POLY_SPACE + GATE_EXTENSION
        drop = CONTACT_TO_ACTIVE + CONTACT // 2
    else:
        pad_x = x_bar
        gap = 2 * PAD_REACH + POLY_SPACE
        drop = METAL_SPACE + CONTACT // 2
    p["pulldown_pad_x"] = pad_x
    bottom = y["inverter_n"][1] + gap
    y["pulldown"] = (bottom, bottom + sizes["w_pulldown"])
    y["pulldown_pad"] = bottom - drop
    # The drain line to the outer tracks runs low, clear of the pull-down pads above it.
    y["x_line"] = y["pulldown_pad"] - CONTACT // 2 - METAL_SPACE - VIA_HALF
    y["g_line"] = y["pulldown"][1] + VIA_HALF
    nmos_top = max(y["pulldown"][1], y["inverter_n"][1])

    # PULL-UP STACKS, VDDA RAIL AND NTAP AT THEIR FOOT
    stack_bottom = nmos_top + WELL_TO_NPLUS + WELL_ENCLOSURE
    y["well"] = [stack_bottom - WELL_ENCLOSURE, None]
    y["stack"] = stack_bottom
    y["vdda"] = (stack_bottom - EDGE_METAL, stack_bottom + BAR + BAR_HALF)
    y["tie"] = (stack_bottom, stack_bottom + TAP_HEIGHT)
    middle = stack_bottom + pullup - SHARED
    y["stack_top"] = middle + pullup
    bars = [(stack_bottom + BAR - BAR_HALF, stack_bottom + BAR + BAR_HALF),
            (middle + BAR - BAR_HALF, middle + BAR + BAR_HALF),
            (y["stack_top"] - BAR - BAR_HALF, y["stack_top"] - BAR + BAR_HALF)]
    gates = [(stack_bottom + GATE_OFFSET, stack_bottom + GATE_OFFSET + sizes["l_pullup"]),
             (middle + GATE_OFFSET, middle + GATE_OFFSET + sizes["l_pullup"])]
    p["stack_bars"], p["stack_gates"] = bars, gates

    # Every line across a stack ends in a via1 on a track beside or over the stack, so the via's
    # Metal1, not the line's, sets the clearance to the stack's bars. The top bar carries a via of
    # its own on the gate track.
    clearance = VIA_HALF + METAL_SPACE
    top = (bars[2][0] + bars[2][1]) // 2
    bars = bars[:2] + [(top - VIA_HALF, top + VIA_HALF)]

    def over_gate(line, pad=False, among=gates):
        """True if a line at height line crosses a stack clear of its bars, over one of the gates
        among, with room for a gate pad if asked."""
        clear = all(line + clearance <= bar[0] or line - clearance >= bar[1] for bar in bars)
        reach = PAD // 2 if pad else LINE_HALF
        return clear and any(g[0] + reach <= line <= g[1] - reach for g in among)

    def first_over_gate(low, pad=False, among=gates):
        steps = [bar[1] + clearance for bar in bars] + [g[0] + PAD // 2 for g in gates]
        for line in sorted([low] + [step for step in steps if step > low]):
            line += -line % RESOLUTION
            if over_gate(line, pad, among):
                return line
        raise DriverError(f"a pull-up of L {sizes['l_pullup']} nm leaves no room for a line above y {low} nm")

    # INVERTER PMOS
    # The INN pmos sits low with its pad below, the INP pmos above it with its pad on top. Each
    # drain line runs out over the lower pull-up gate on its own side, so the two are mirror images
    # at different heights. The INP pmos takes VDDA from the INN source through a bridge between them.
    pad_low = y["vdda"][1] + METAL_SPACE + LANDING_HALF
    bottom = max(y["tie"][1] + SELECT_TO_NPLUS + PMOS_SELECT, pad_low + CONTACT // 2 + CONTACT_TO_ACTIVE)
    y["inverter_pn"] = (bottom, bottom + sizes["w_inv_p"])
    y["inn_pad"] = bottom - CONTACT_TO_ACTIVE - CONTACT // 2
    bottom = y["inverter_pn"][1] + max(2 * GATE_EXTENSION + POLY_SPACE, 2 * (METAL_SPACE + LINE_HALF))
    y["inverter_pp"] = (bottom, bottom + sizes["w_inv_p"])
    y["inp_pad"] = y["inverter_pp"][1] + CONTACT_TO_ACTIVE + CONTACT // 2
    y["inp_shield"] = y["inp_pad"] + LANDING_HALF + METAL_SPACE + LINE_HALF
    y["bridge"] = (y["inverter_pn"][1] + bottom) // 2
    y["bridge"] -= y["bridge"] % RESOLUTION
    for net, device in (("xn", "inverter_pn"), ("xp", "inverter_pp")):
        line = (y[device][0] + y[device][1]) // 2
        y[net + "_line"] = line - line % RESOLUTION
        if not over_gate(y[net + "_line"], pad=True, among=gates[:1]):
            raise DriverError(f"the drain line of the {net.upper()} inverter does not cross the lower pull-up gate")

    # CROSS LINES TO THE UPPER GATES
    # They sit in the middle of the upper gates, as far from the middle bars as from the drains.
    step = VIA_HALF + METAL_SPACE + LINE_HALF
    line = first_over_gate(y["inp_shield"] + 2 * LINE_HALF + METAL_SPACE, pad=True, among=gates[1:])
    middle = (gates[1][0] + gates[1][1] - step) // 2
    middle -= middle % RESOLUTION
    if middle > line and all(over_gate(height, pad=True, among=gates[1:]) for height in (middle, middle + step)):
        line = middle
    y["gp_line"] = line
    y["gn_line"] = first_over_gate(y["gp_line"] + step, pad=True, among=gates[1:])
    y["well"][1] = y["stack_top"] + WELL_ENCLOSURE

    # HOLD PAIR ABOVE THE WELL
    bottom = y["well"][1] + WELL_TO_NPLUS
    y["hold"] = (bottom, bottom + sizes["w_hold"])
    y["hold_via"] = bottom + VIA_HALF
    y["tap"] = (y["hold"][1] - SUBSTRATE_TAP[1], y["hold"][1])
    y["tap_via"] = y["hold"][1] - SUBSTRATE_TAP[1] // 2
    if y["tap"][0] - VIA_HALF < y["hold_via"] + VIA_HALF + METAL_SPACE:
        raise DriverError(f"a hold pair {sizes['w_hold']} nm wide is too narrow for its substrate taps")
    # The cross links pass the shared source bar, so they keep the metal space from the pair.
    y["gn_hold_line"] = bottom - METAL_SPACE - LINE_HALF
    y["gp_hold_line"] = y["hold"][1] + METAL_SPACE + LINE_HALF
    y["height"] = y["hold"][1] + NMOS_OXIDE_Y
    y["jog"] = y["height"] - EDGE_METAL2 - track_width("Metal2") // 2
    y["well"] = tuple(y["well"])
    return p


def landing(design, x, y):
    """Via1 with enough Metal1 round it for the area rule, the long side along y."""
    via(design, "via1", x, y)
    rect(design, "Metal1", x - VIA_HALF, y - LANDING_HALF, x + VIA_HALF, y + LANDING_HALF)


def contact_pad(design, x, y, gate):
    """Poly pad with one contact centred at (x, y), joined to the gate box it lies beside."""
    half = PAD // 2
    rect(design, "GatPoly", x - half, y - half, x + half, y + half)
    if y - half > gate[3]:
        x0, x1 = max(gate[0], x - half), min(gate[2], x + half)
        rect(design, "GatPoly", x0, gate[3] - RESOLUTION, x1, y)
    elif y + half < gate[1]:
        x0, x1 = max(gate[0], x - half), min(gate[2], x + half)
        rect(design, "GatPoly", x0, y, x1, gate[1] + RESOLUTION)
    if x - half > gate[2] or x + half < gate[0]:
        # A neck along the endcap, grown away from the gate when the endcap is shorter than a neck.
        y0, y1 = max(gate[1], y - half), min(gate[3], y + half)
        if y1 - y0 < NECK:
            y0, y1 = (y1 - NECK, y1) if y0 == gate[1] else (y0, y0 + NECK)
        x0, x1 = (gate[2] - NECK, x) if x > gate[2] else (x, gate[0] + NECK)
        rect(design, "GatPoly", x0, y0, x1, y1)
    rect(design, "Cont", x - CONTACT // 2, y - CONTACT // 2, x + CONTACT // 2, y + CONTACT // 2)
    rect(design, "Metal1", x - CONTACT // 2 - CONTACT_ENDCAP, y - CONTACT // 2,
         x + CONTACT // 2 + CONTACT_ENDCAP, y + CONTACT // 2)


def span(design, layer, xa, xb, y, half):
    rect(design, layer, min(xa, xb), y - half, max(xa, xb), y + half)


def column(design, layer, x, ya, yb, half):
    rect(design, layer, x - half, min(ya, yb), x + half, max(ya, yb))


def elbow(design, x, y0, x1, y1, half=LINE_HALF):
    """Metal1 up or down a contact column at x from y0 to a line at y1 that runs to x1, corner filled."""
    column(design, "Metal1", x, y0, y1, BAR_HALF)
    rect(design, "Metal1", min(x - BAR_HALF, x1), y1 - half, max(x + BAR_HALF, x1), y1 + half)


def line_to_via(design, x0, track, line):
    """Metal1 line from x0 to a via1 on the track at the height line."""
    reach = track - VIA_HALF if track < x0 else track + VIA_HALF
    span(design, "Metal1", x0, reach, line, LINE_HALF)
    via(design, "via1", track, line)


def generate(section, templates, name=NAME, pitch=None):
    """Draw the switch driver as one section of the channel column."""
    sizes = device_sizes(section)
    parts = devices(section)
    by_role = {role: templates[device_name(kind, params)] for role, (kind, params) in parts.items()}
    pitch = pitch if pitch is not None else channel_pitch()
    p = plan(sizes, pitch)
    x, y, centre = p["x"], p["y"], p["centre"]
    height = y["height"]
    m2 = track_width("Metal2") // 2
    m3 = track_width("Metal3") // 2
    grid = placement_grid()
    design = Design(name=name, libname="pocketarray")

    def place(role, label, px, py, transform="R0"):
        instance = by_role[role].generate(name=label, transform=transform)
        design.place(inst=instance, grid=grid, mn=[px // RESOLUTION, py // RESOLUTION])
        return design.instances[label]

    def pair(role, labels, left, bottom, length):
        return (place(role, labels[0], left, bottom), place(role, labels[1], left + length - SHARED, bottom))

    def mirror(value):
        return 2 * centre - value

    # DEVICES
    inv = active_length(sizes["l_inv"])
    inverter_n = pair("inv_n", ("MN1_N", "MN1_P"), p["inverter_x"], y["inverter_n"][0], inv)
    pulldown = pair("pulldown", ("MNA_N", "MNA_P"), p["pulldown_x"], y["pulldown"][0],
                    active_length(sizes["l_pulldown"]))
    hold = pair("hold", ("MNB_N", "MNB_P"), p["hold_x"], y["hold"][0], active_length(sizes["l_hold"]))
    inverter_pn = place("inv_p", "MP1_N", p["inverter_p_x"], y["inverter_pn"][0])
    inverter_pp = place("inv_p", "MP1_P", p["inverter_p_x"], y["inverter_pp"][0])
    pullup = active_length(sizes["l_pullup"])
    stacks = []
    for half, origin in zip("NP", p["stack_x"]):
        stacks.append((place("pullup", f"MPA_{half}", origin, y["stack"], "R90"),
                       place("pullup", f"MPB_{half}", origin, y["stack"] + pullup - SHARED, "R90")))
    (mpa_n, mpb_n), (mpa_p, mpb_p) = stacks

    # VSS RAIL AND THE NMOS SOURCES
    rect(design, "Metal1", 0, y["vss"][0], pitch, y["vss"][1])
    add_pin(design, "VSS", "Metal1", 0, y["vss"][0], pitch, y["vss"][1])
    column(design, "Metal1", centre, y["vss"][1] - RESOLUTION, y["pulldown"][0] + RESOLUTION, BAR_HALF)

    # INPUTS
    # Each input climbs its track from the bottom edge, lands on the nmos gate of its inverter
    # between the nmos pairs, and jogs to the centre at the gate pad of its inverter pmos. Both
    # tracks run up to the higher pad, so that OUT and OUTB see the same wire.
    input_top = max(y["inn_pad"], y["inp_pad"]) + m2
    for net, track, nmos, pmos, pmos_pad in (("INN", x["inn"], inverter_n[0], inverter_pn, y["inn_pad"]),
                                              ("INP", x["inp"], inverter_n[1], inverter_pp, y["inp_pad"])):
        pad_x = p["input_pad_x"] if track < centre else mirror(p["input_pad_x"])
        contact_pad(design, pad_x, y["input_pad"], box(nmos, "G"))
        landing(design, pad_x, y["input_pad"])
        span(design, "Metal2", track, pad_x, y["input_pad"], m2)
        contact_pad(design, centre, pmos_pad, box(pmos, "G"))
        landing(design, centre, pmos_pad)
        span(design, "Metal2", track, centre, pmos_pad, m2)
        column(design, "Metal2", track, 0, input_top, m2)
        add_pin(design, net, "Metal2", track - m2, 0, track + m2, PIN_LENGTH)

    # INVERTER DRAINS TO THE PULL-DOWN GATES AND OUT TO THE OUTER TRACKS
    pad_y = y["pulldown_pad"]
    for nmos, load, bar, track, pad_x in ((inverter_n[0], pulldown[0], "S", x["xn"], p["pulldown_pad_x"]),
                                          (inverter_n[1], pulldown[1], "D", x["xp"], mirror(p["pulldown_pad_x"]))):
        bx = centre_x(nmos, bar)
        contact_pad(design, pad_x, pad_y, box(load, "G"))
        elbow(design, bx, y["inverter_n"][1] - RESOLUTION, pad_x, pad_y)
        elbow(design, bx, y["inverter_n"][1] - RESOLUTION, track + (VIA_HALF if track > bx else -VIA_HALF),
              y["x_line"], VIA_HALF)
        via(design, "via1", track, y["x_line"])

    # PULL-DOWN DRAINS TO THE GATE TRACKS
    for device, bar, track in ((pulldown[0], "S", x["gn"]), (pulldown[1], "D", x["gp"])):
        bx = centre_x(device, bar)
        elbow(design, bx, y["pulldown"][1] - RESOLUTION, track + (VIA_HALF if track > bx else -VIA_HALF),
              y["g_line"], VIA_HALF)
        via(design, "via1", track, y["g_line"])

    # VDDA RAIL, NTAP AND INVERTER PMOS SOURCES
    rect(design, "Metal1", 0, y["vdda"][0], pitch, y["vdda"][1])
    add_pin(design, "VDDA", "Metal1", 0, y["vdda"][0], pitch, y["vdda"][1])
    tap_strip.draw(design, "ntap", centre - TIE_WIDTH // 2, y["tie"][0], centre + TIE_WIDTH // 2, y["tie"][1])
    source_n, source_p = centre_x(inverter_pn, "D"), centre_x(inverter_pp, "S")
    column(design, "Metal1", source_n, y["vdda"][1] - RESOLUTION, y["bridge"] + LINE_HALF, BAR_HALF)
    span(design, "Metal1", source_p - BAR_HALF, source_n + BAR_HALF, y["bridge"], LINE_HALF)
    column(design, "Metal1", source_p, y["bridge"] - LINE_HALF, y["inverter_pp"][0] + RESOLUTION, BAR_HALF)

    # The INN pad lies a metal space above the VDDA rail, so the INP pad gets a VDDA line as
    # close above it, to load OUT and OUTB alike.
    column(design, "Metal1", source_p, y["inverter_pp"][1] - RESOLUTION, y["inp_shield"], BAR_HALF)
    span(design, "Metal1", source_p - BAR_HALF, mirror(source_p) + BAR_HALF, y["inp_shield"], LINE_HALF)

    # INVERTER PMOS DRAINS AND THE OUTER GATE PADS
    # The XN track runs on past its via to the height of the XP via, to match the XP track.
    outer_n = box(mpa_n, "G")[0] + GATE_EXTENSION - CONTACT_TO_ACTIVE - CONTACT // 2
    contact_pad(design, outer_n, y["xn_line"], box(mpa_n, "G"))
    contact_pad(design, mirror(outer_n), y["xp_line"], box(mpa_p, "G"))
    line_to_via(design, centre_x(inverter_pn, "S") + BAR_HALF, x["xn"], y["xn_line"])
    line_to_via(design, centre_x(inverter_pp, "D") - BAR_HALF, x["xp"], y["xp_line"])
    x_top = max(y["xn_line"], y["xp_line"]) + m2
    column(design, "Metal2", x["xn"], y["x_line"] - m2, x_top, m2)
    column(design, "Metal2", x["xp"], y["x_line"] - m2, x_top, m2)

    # STACK MIDDLE NODES
    # Their bars join nothing, so each is lengthened outwards to meet the Metal1 area rule.
    x0, y0, x1, y1 = box(mpa_n, "D")
    rect(design, "Metal1", min(x0, x1 - MIDDLE_LENGTH), y0, x1, y1)
    x0, y0, x1, y1 = box(mpa_p, "D")
    rect(design, "Metal1", x0, y0, max(x1, x0 + MIDDLE_LENGTH), y1)

    # CROSS-COUPLED UPPER GATES
    inner_n = box(mpb_n, "G")[2] - GATE_EXTENSION + CONTACT_TO_ACTIVE + CONTACT // 2
    contact_pad(design, inner_n, y["gp_line"], box(mpb_n, "G"))
    line_to_via(design, inner_n - CONTACT // 2, x["gp"], y["gp_line"])
    contact_pad(design, mirror(inner_n), y["gn_line"], box(mpb_p, "G"))
    line_to_via(design, mirror(inner_n) + CONTACT // 2, x["gn"], y["gn_line"])

    # STACK DRAINS TO THE GATE TRACKS
    for device, track in ((mpb_n, x["gn"]), (mpb_p, x["gp"])):
        x0, y0, x1, y1 = box(device, "D")
        bar_y = (y0 + y1) // 2
        rect(design, "Metal1", min(x0, track - VIA_HALF), y0, max(x1, track + VIA_HALF), y1)
        via(design, "via1", track, bar_y)

    # HOLD PAIR
    # MNB_P takes GN through a pad below the pair and MNB_N takes GP through a pad above it, so
    # that the two cross links never meet.
    mnb_n, mnb_p = hold
    for device, bar, track in ((mnb_n, "S", x["gn"]), (mnb_p, "D", x["gp"])):
        bx0, _, bx1, _ = box(device, bar)
        rect(design, "Metal1", min(bx0, track - VIA_HALF), y["hold_via"] - VIA_HALF,
             max(bx1, track + VIA_HALF), y["hold_via"] + VIA_HALF)
        via(design, "via1", track, y["hold_via"])
    for device, other, bar, line in ((mnb_p, mnb_n, "S", y["gn_hold_line"]), (mnb_n, mnb_p, "D", y["gp_hold_line"])):
        gate = box(device, "G")
        pad_x = (gate[0] + gate[2]) // 2
        pad_x -= pad_x % RESOLUTION
        contact_pad(design, pad_x, line, gate)
        edge = box(other, bar)
        elbow(design, centre_x(other, bar), edge[1] if line < edge[1] else edge[3], pad_x, line)

    # SUBSTRATE TAPS AND VSS STRAP
    # The only ptaps of the cell sit beside the hold pair. They and the pair's source reach the
    # VSS rail on Metal3, over every track of the column.
    strap_bottom = EDGE_METAL2 + STRAP_HALF
    for tap_x0, tap_x1 in (p["tap_x"], (pitch - p["tap_x"][1], pitch - p["tap_x"][0])):
        metal = tap_strip.draw(design, "ptap", tap_x0, y["tap"][0], tap_x1, y["tap"][1])
        reach = tap_strip.SELECT_REACH
        rect(design, "pSD", tap_x0 - reach, y["tap"][0] - reach - p["select_extension"], tap_x1 + reach, y["tap"][1])
        track = x["xn"] if tap_x0 < centre else x["xp"]
        rect(design, "Metal1", min(metal[0], track - VIA_HALF), y["tap_via"] - VIA_HALF,
             max(metal[2], track + VIA_HALF), y["tap_via"] + VIA_HALF)
    for strap_x, strap_y in ((centre, strap_bottom), (centre, y["tap_via"]), (x["xn"], y["tap_via"]),
                             (x["xp"], y["tap_via"])):
        via(design, "via1", strap_x, strap_y)
        via(design, "via2", strap_x, strap_y)
        column(design, "Metal2", strap_x, strap_y - STRAP_HALF, strap_y + STRAP_HALF, VIA_HALF)
    column(design, "Metal3", centre, strap_bottom - VIA_HALF, y["tap_via"] + VIA_HALF, m3)
    span(design, "Metal3", x["xn"] - VIA_HALF, x["xp"] + VIA_HALF, y["tap_via"], m3)

    # GATE TRACKS AND OUTPUT PINS
    for net, track, pin in (("GN", x["gn"], x["inn"]), ("GP", x["gp"], x["inp"])):
        column(design, "Metal2", track, y["g_line"] - m2, y["jog"] + m2, m2)
        span(design, "Metal2", track, pin, y["jog"], m2)
        column(design, "Metal2", pin, min(y["jog"] - m2, height - PIN_LENGTH), height, m2)
        add_pin(design, net, "Metal2", pin - m2, height - PIN_LENGTH, pin + m2, height)

    # WELL AND OXIDE
    rect(design, "NWell", 0, y["well"][0], pitch, y["well"][1])
    rect(design, "ThickGateOx", 0, 0, pitch, height)
    return design


def size(section, pitch=None):
    """Width and height of the cell in nm."""
    pitch = pitch if pitch is not None else channel_pitch()
    return pitch, plan(device_sizes(section), pitch)["y"]["height"]
