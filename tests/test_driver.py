import re
import tomllib
from collections import Counter
from pathlib import Path

import klayout.db as kdb
import pytest

from pocketarray.cells import driver
from pocketarray.design import DesignError, um_text
from pocketarray.floorplan import WELL_EDGE, column_tracks
from pocketarray.netlist import render
from pocketarray.tech.sg13g2 import devices
from pocketarray.tech.sg13g2.export import export
from pocketarray.tech.sg13g2.layers import NUMBERS

from layout_helpers import pins, region, section_with

ROOT = Path(__file__).resolve().parent.parent
SECTION = {"w_inv_p_um": 0.3, "w_inv_n_um": 0.3, "l_inv_um": 0.45, "w_pullup_um": 0.3, "l_pullup_um": 2.0,
           "w_pulldown_um": 0.3, "l_pulldown_um": 1.0, "w_hold_um": 2.0, "l_hold_um": 0.45}
PITCH = 3750
HEIGHT = 11910
HALF_SPACE = {"Activ": 105, "GatPoly": 90, "Cont": 90, "pSD": 155, "Metal2": 105, "Metal3": 105}


def test_rows_by_hand():
    # Inverter nmos 520 to 820 over a VSS rail to 340, pull-down pair 730 higher, NWell 620 past
    # the nmos round pull-up stacks of 2 x 2680 - 300, hold pair 1240 above them, and the 520 nm
    # of oxide that its PCell draws above it
    y = driver.plan(driver.device_sizes(SECTION), PITCH)["y"]
    assert y["vss"] == (130, 340)
    assert y["inverter_n"] == (520, 820)
    assert y["pulldown"] == (1550, 1850)
    assert y["well"] == (2470, 8770)
    assert (y["stack"], y["stack_top"]) == (3090, 8150)
    assert y["hold"] == (9390, 11390)
    assert driver.size(SECTION, PITCH) == (3750, HEIGHT)


def test_inverter_pmos_by_hand():
    # INN pmos 220 nm over its pad, INP pmos 540 higher for two gate ends and the poly space, each
    # drain line at the middle of its pmos, the bridge halfway between them
    y = driver.plan(driver.device_sizes(SECTION), PITCH)["y"]
    assert (y["inverter_pn"], y["inverter_pp"]) == ((3885, 4185), (4725, 5025))
    assert (y["inn_pad"], y["inp_pad"]) == (3665, 5245)
    assert (y["xn_line"], y["xp_line"], y["bridge"]) == (4035, 4875, 4455)
    assert y["gn_line"] - y["gp_line"] == 405


@pytest.fixture(scope="module")
def templates(tmp_path_factory):
    folder = tmp_path_factory.mktemp("driver")
    report = devices.draw(list(driver.devices(SECTION).values()), folder / "devices")
    return folder, devices.templates(report)


def build(templates, pitch):
    folder, drawn = templates
    design = driver.generate(SECTION, drawn, pitch=pitch)
    layout = export(design, folder / f"driver_{pitch}.gds", merged=[folder / "devices" / "devices.gds"])
    return layout, layout.cell("driver")


@pytest.fixture(scope="module")
def built(templates):
    return build(templates, PITCH)


def test_width_is_the_pitch(built):
    layout, cell = built
    box = cell.bbox()
    assert (box.left, box.right) == (0, PITCH)
    assert (box.bottom, box.top) == (0, HEIGHT)


def test_side_edges_keep_half_the_spacing(built):
    layout, cell = built
    for layer, half in HALF_SPACE.items():
        shapes = region(layout, cell, layer)
        inside = kdb.Region(kdb.Box(half, -1, PITCH - half, HEIGHT + 1))
        assert not shapes.is_empty() and (shapes - inside).is_empty(), layer


def test_only_rails_reach_the_side_edges_on_metal1(built):
    layout, cell = built
    rails = kdb.Region([box for name, (layer, box) in pins(layout, cell).items() if layer == "Metal1"])
    inside = kdb.Region(kdb.Box(90, 0, PITCH - 90, HEIGHT))
    assert (region(layout, cell, "Metal1") - rails - inside).is_empty()


def test_ports_and_pins_at_the_edges(built):
    layout, cell = built
    found = pins(layout, cell)
    tracks = column_tracks(PITCH)
    assert sorted(found) == sorted(driver.PORTS)
    for net, track, at_bottom in (("INN", "left", True), ("INP", "right", True),
                                  ("GN", "left", False), ("GP", "right", False)):
        layer, box = found[net]
        assert layer == "Metal2"
        assert box.center().x == tracks[track]
        assert (box.bottom == 0) == at_bottom
        assert (box.top == HEIGHT) == (not at_bottom)
    for net in ("VSS", "VDDA"):
        layer, box = found[net]
        assert layer == "Metal1" and (box.left, box.right) == (0, PITCH)


def test_well_and_metal_clear_of_top_and_bottom(built):
    layout, cell = built
    well = region(layout, cell, "NWell")
    assert not well.is_empty()
    assert well.bbox().bottom >= WELL_EDGE and well.bbox().top <= HEIGHT - WELL_EDGE
    metal = region(layout, cell, "Metal1").bbox()
    assert metal.bottom >= 90 and metal.top <= HEIGHT - 90


def test_halves_are_mirror_images_below_the_gates(built):
    layout, cell = built
    mirror = kdb.Trans(kdb.Trans.M90, kdb.Vector(PITCH, 0))
    for layer in ("Activ", "pSD", "NWell", "ThickGateOx"):
        shapes = region(layout, cell, layer)
        assert not shapes.is_empty() and (shapes ^ shapes.transformed(mirror)).is_empty(), layer


def net_wire(layout, cell, probes):
    """Area and perimeter in nm of each probed net on every conducting layer, by name. A probe is
    (layer, x, y) on a shape of the net."""
    netlist = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    layers = {name: netlist.make_layer(layout.layer(NUMBERS[name], 0), name)
              for name in ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3")}
    layers["diffusion"] = layers["Activ"] - layers["GatPoly"]
    netlist.register(layers["diffusion"], "diffusion")
    for lower, upper in (("GatPoly", "Cont"), ("diffusion", "Cont"), ("Cont", "Metal1"), ("Metal1", "Via1"),
                         ("Via1", "Metal2"), ("Metal2", "Via2"), ("Via2", "Metal3")):
        netlist.connect(layers[lower], layers[upper])
    for name in ("GatPoly", "diffusion", "Metal1", "Metal2", "Metal3"):
        netlist.connect(layers[name])
    netlist.extract_netlist()
    found = {}
    for net, (layer, x, y) in probes.items():
        probed = netlist.probe_net(layers[layer], kdb.Point(x, y))
        assert probed is not None, net
        found[net] = {name: (shapes.area(), shapes.perimeter()) for name in ("GatPoly", "diffusion", "Metal1", "Metal2")
                      for shapes in [netlist.shapes_of_net(probed, layers[name], True)]}
    return found


def test_halves_carry_the_same_wire(built):
    layout, cell = built
    p = driver.plan(driver.device_sizes(SECTION), PITCH)
    x, y = p["x"], p["y"]
    middle = (p["stack_bars"][1][0] + p["stack_bars"][1][1]) // 2
    stack = p["stack_x"][0] - SECTION["w_pullup_um"] * 1000 // 2
    probes = {"XN": ("Metal2", x["xn"], y["x_line"]), "XP": ("Metal2", x["xp"], y["x_line"]),
              "GN": ("Metal2", x["gn"], y["g_line"]), "GP": ("Metal2", x["gp"], y["g_line"]),
              "INN": ("Metal2", x["inn"], 100), "INP": ("Metal2", x["inp"], 100),
              "MN": ("Metal1", stack, middle), "MP": ("Metal1", PITCH - stack, middle)}
    wire = net_wire(layout, cell, probes)
    for n_net, p_net in (("XN", "XP"), ("GN", "GP"), ("INN", "INP"), ("MN", "MP")):
        assert wire[n_net]["Metal1"][0] > 0, n_net
        assert wire[n_net] == wire[p_net], (n_net, p_net)


def test_follows_a_wider_pitch(templates):
    layout, cell = build(templates, 3760)
    found = pins(layout, cell)
    assert cell.bbox().width() == 3760
    assert found["INN"][1].center().x == column_tracks(3760)["left"] == 1380
    assert found["GP"][1].center().x == column_tracks(3760)["right"] == 2380
    assert found["VDDA"][1].right == 3760


def test_narrow_pitch_is_refused(templates):
    with pytest.raises(driver.DriverError, match="does not fit"):
        driver.generate(SECTION, templates[1], pitch=3000)


# LIMITS AT THE 3750 NM PITCH
# Each size is drawn at the last value the generator takes and refused one step past it.
@pytest.mark.parametrize("key, last, past, words", [
    ("w_pullup_um", 0.44, 0.445, "no room for the inverter pmos"),
    ("l_inv_um", 0.73, 0.735, "no room for the inverter pmos"),
    ("l_pulldown_um", 1.075, 1.08, "pulldown pair .* does not fit"),
    ("l_hold_um", 0.535, 0.54, "no room for the substrate taps"),
    ("w_hold_um", 0.995, 0.99, "too narrow for its substrate taps"),
    ("w_inv_p_um", 0.525, 0.53, "drain line of the XP inverter does not cross"),
    ("l_pullup_um", 1.66, 1.655, "drain line of the XP inverter does not cross"),
])
def test_size_limits(key, last, past, words):
    assert driver.size(dict(SECTION, **{key: last}), PITCH)[0] == PITCH
    with pytest.raises(driver.DriverError, match=words):
        driver.size(dict(SECTION, **{key: past}), PITCH)


def test_short_pull_up_is_refused_before_its_lines_are_placed():
    with pytest.raises(driver.DriverError, match="does not cross the lower pull-up gate"):
        driver.size(dict(SECTION, l_pullup_um=0.8), PITCH)


@pytest.mark.parametrize("key, value, words", [
    ("w_hold_um", None, "positive number"),
    ("w_pullup_um", 0, "positive number"),
    ("l_pullup_um", -2.0, "positive number"),
    ("l_inv_um", "0.45u", "positive number"),
    ("w_inv_n_um", True, "positive number"),
    ("l_pulldown_um", 1.0005, "not a whole number of nm"),
])
def test_bad_sizes_are_refused(key, value, words):
    section = section_with(SECTION, key, value)
    with pytest.raises(DesignError, match=words):
        driver.devices(section)


# THE CIRCUIT
def netlist_devices(text):
    """Each device line of the rendered netlist as (name, nodes, kind, w, l)."""
    found = []
    for line in text.splitlines():
        if line.startswith("X"):
            words = line.split()
            values = dict(word.split("=") for word in words[6:])
            found.append((words[0], words[1:5], words[5], values["w"], values["l"]))
    return found


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return render("driver", {"driver": SECTION}, tmp_path_factory.mktemp("netlist")).read_text()


def test_netlist_has_the_devices_of_the_layout(built, netlist):
    layout, cell = built
    drawn = Counter(layout.cell(inst.cell_index).name for inst in cell.each_inst()
                    if layout.cell(inst.cell_index).name.startswith("sg13_"))
    listed = Counter(devices.device_name(kind, {"w": w, "l": l, "ng": "1"})
                     for _, _, kind, w, l in netlist_devices(netlist))
    assert drawn == listed
    assert Counter(kind for _, _, kind, _, _ in netlist_devices(netlist)) == {"sg13_hv_pmos": 6, "sg13_hv_nmos": 6}
    sizes = {name: (w, l) for name, _, _, w, l in netlist_devices(netlist)}
    assert sizes["XMPB_p"] == sizes["XMPA_n"] == (um_text(0.3), um_text(2.0))
    assert sizes["XMNB_n"] == (um_text(2.0), um_text(0.45))
    assert sizes["XMNA_p"] == (um_text(0.3), um_text(1.0))


def test_netlist_couples_the_halves(netlist):
    nodes = {name: terminals for name, terminals, _, _, _ in netlist_devices(netlist)}
    # drain, gate, source, body
    assert nodes["XMNB_p"] == ["GP", "GN", "VSS", "VSS"]
    assert nodes["XMNB_n"] == ["GN", "GP", "VSS", "VSS"]
    assert nodes["XMPB_p"] == ["GP", "GN", "MP", "VDDA"]
    assert nodes["XMPB_n"] == ["GN", "GP", "MN", "VDDA"]
    assert nodes["XMPA_p"] == ["MP", "XP", "VDDA", "VDDA"]
    assert nodes["XMNA_n"] == ["GN", "XN", "VSS", "VSS"]
    assert nodes["XMN1_p"][:2] == ["XP", "INP"] and nodes["XMP1_n"][:2] == ["XN", "INN"]


def test_netlist_ports_follow_the_configuration(netlist):
    header = next(line for line in netlist.splitlines() if line.startswith(".subckt"))
    config = tomllib.loads((ROOT / "signoff" / "dac8.toml").read_text())
    ports = next(cell["ports"] for cell in config["cell"] if cell["name"] == "driver")
    assert header.split()[2:] == ports.split() == driver.PORTS
    assert "driver" in config["library"]["cells"]
    assert not re.search(r"\bm=", netlist)
