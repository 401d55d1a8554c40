import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from pocketarray import build as build_module
from pocketarray.cells import switch_pair
from pocketarray.design import DesignError
from pocketarray.floorplan import WELL_EDGE, column_tracks
from pocketarray.netlist import render
from pocketarray.tech.sg13g2 import devices
from pocketarray.tech.sg13g2.export import export

from layout_helpers import pins, region, section_with

ROOT = Path(__file__).resolve().parent.parent
SECTION = {"w_unary_um": 12.0, "l_um": 0.45}
PITCH = 3750
HEIGHT = 16520
HALF_SPACE = {"Activ": 105, "GatPoly": 90, "Cont": 90, "pSD": 155, "Metal2": 105, "Via1": 110, "Via2": 110}
BUILT = ["switch_pair", "switch_pair_b0"]


def test_rows_by_hand():
    # Switch fingers from 1520, gate contacts at 1165, four fingers of 12 um in all and three gaps
    # of 250 up to 14270, ntap 14700 to 15000, NWell 900 to 15620, and 900 nm above it
    y = switch_pair.rows(switch_pair.device_sizes(SECTION))
    assert (y["active"], y["gate"], y["top"]) == (1520, 1165, 14270)
    assert y["tie"] == (14700, 15000)
    assert y["well"] == (900, 15620)
    assert (y["outn"], y["outp"]) == ((1520, 2520), (2760, 3760))
    assert switch_pair.size(SECTION, PITCH) == (PITCH, HEIGHT)


def test_one_unit_sets_the_height():
    sizes = switch_pair.device_sizes(SECTION)
    one = switch_pair.finger_rows(sizes, 1)
    assert one == [("switch", 1520, 375), ("switch", 2145, 375), ("dummy", 2770, 5625), ("dummy", 8645, 5625)]
    assert one[-1][1] + one[-1][2] == switch_pair.rows(sizes)["top"]
    for units in switch_pair.UNITS.values():
        role, bottom, width = switch_pair.finger_rows(sizes, units)[-1]
        assert bottom + width <= switch_pair.rows(sizes)["top"]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("switch")
    requests = [request for name in BUILT for request in switch_pair.variant(name).devices(SECTION).values()]
    drawn = devices.templates(devices.draw(requests, folder / "devices"))
    layouts = {}
    for name in BUILT:
        design = switch_pair.variant(name).generate(SECTION, drawn, pitch=PITCH)
        layout = export(design, folder / f"{name}.gds", merged=[folder / "devices" / "devices.gds"])
        layouts[name] = (layout, layout.cell(name))
    return layouts


@pytest.mark.parametrize("name", BUILT)
def test_width_is_the_pitch(built, name):
    layout, cell = built[name]
    box = cell.bbox()
    assert (box.left, box.right, box.bottom, box.top) == (0, PITCH, 0, HEIGHT)


@pytest.mark.parametrize("name", BUILT)
def test_side_edges_keep_half_the_spacing(built, name):
    layout, cell = built[name]
    for layer, half in HALF_SPACE.items():
        shapes = region(layout, cell, layer)
        inside = kdb.Region(kdb.Box(half, -1, PITCH - half, HEIGHT + 1))
        assert not shapes.is_empty() and (shapes - inside).is_empty(), layer


@pytest.mark.parametrize("name", BUILT)
def test_only_rails_and_lines_reach_the_side_edges(built, name):
    layout, cell = built[name]
    found = pins(layout, cell)
    for layer, half in (("Metal1", 90), ("Metal3", 105)):
        full = kdb.Region([box for layer_of, box in found.values() if layer_of == layer])
        inside = kdb.Region(kdb.Box(half, 0, PITCH - half, HEIGHT))
        assert (region(layout, cell, layer) - full - inside).is_empty(), layer


@pytest.mark.parametrize("name", BUILT)
def test_ports_and_pins_at_the_edges(built, name):
    layout, cell = built[name]
    found = pins(layout, cell)
    tracks = column_tracks(PITCH)
    assert sorted(found) == sorted(switch_pair.PORTS)
    for net, track in (("GN", "left"), ("GP", "right"), ("SW", "centre")):
        layer, box = found[net]
        assert layer == "Metal2" and box.center().x == tracks[track]
        assert (box.bottom == 0) == (net != "SW")
        assert (box.top == HEIGHT) == (net == "SW")
    for net, layer in (("OUTP", "Metal3"), ("OUTN", "Metal3"), ("VDDA", "Metal1")):
        assert found[net][0] == layer and (found[net][1].left, found[net][1].right) == (0, PITCH)
    assert found["OUTP"][1].height() == found["OUTN"][1].height() == 1000


@pytest.mark.parametrize("name", BUILT)
def test_well_and_metal_clear_of_top_and_bottom(built, name):
    layout, cell = built[name]
    well = region(layout, cell, "NWell").bbox()
    assert well.bottom >= WELL_EDGE and well.top <= HEIGHT - WELL_EDGE
    metal = region(layout, cell, "Metal1").bbox()
    assert metal.bottom >= 90 and metal.top <= HEIGHT - 90


@pytest.mark.parametrize("name", BUILT)
def test_halves_are_mirror_images_below_metal(built, name):
    layout, cell = built[name]
    mirror = kdb.Trans(kdb.Trans.M90, kdb.Vector(PITCH, 0))
    for layer in ("Activ", "GatPoly", "Cont", "pSD", "NWell", "ThickGateOx"):
        shapes = region(layout, cell, layer)
        assert (shapes ^ shapes.transformed(mirror)).is_empty(), layer


@pytest.mark.parametrize("name", BUILT)
def test_drawn_switch_width_in_the_layout(built, name):
    # Gates left of the centre are GN's, switch fingers first from the bottom.
    layout, cell = built[name]
    units = switch_pair.UNITS[name]
    channels = region(layout, cell, "Activ") & region(layout, cell, "GatPoly")
    heights = [box.height() for box in sorted((p.bbox() for p in channels.each()), key=lambda b: b.bottom)
               if box.right < PITCH // 2]
    assert sum(heights[:2]) == 12000 * units // 16
    assert sum(heights) == 12000
    assert len(heights) == (2 if units == 16 else 4)


@pytest.mark.parametrize("name, units", switch_pair.UNITS.items())
def test_drawn_switch_width_in_the_device_table(name, units):
    parts = switch_pair.variant(name).devices(SECTION)
    switch = devices.to_um(parts["switch"][1]["w"])
    assert switch * switch_pair.FINGERS == pytest.approx(12.0 * units / 16)
    assert ("dummy" in parts) == (units < 16)
    if units < 16:
        assert devices.to_um(parts["dummy"][1]["w"]) * switch_pair.FINGERS == pytest.approx(12.0 * (16 - units) / 16)


@pytest.mark.parametrize("units", [0, 3, 32, True])
def test_unit_count_outside_the_table_is_refused(units):
    with pytest.raises(switch_pair.SwitchError, match="units"):
        switch_pair.devices(SECTION, units=units)


def test_unknown_variant_is_refused():
    with pytest.raises(switch_pair.SwitchError, match="no switch pair"):
        switch_pair.variant("switch_pair_b4")


@pytest.mark.parametrize("key, value, words", [
    ("w_unary_um", None, "positive number"),
    ("w_unary_um", 0, "positive number"),
    ("l_um", -0.45, "positive number"),
    ("w_unary_um", "12u", "positive number"),
    ("w_unary_um", 9.44, "under the least width of 300 nm"),
    ("w_unary_um", 12.08, "off the 5 nm grid"),
    ("l_um", 0.452, "off the 5 nm grid"),
    ("l_um", 0.4505, "not a whole number of nm"),
])
def test_bad_sizes_are_refused(key, value, words):
    section = section_with(SECTION, key, value)
    with pytest.raises(DesignError, match=words):
        switch_pair.devices(section, units=1)


def test_least_unary_width_is_taken():
    assert switch_pair.devices(dict(SECTION, w_unary_um=9.6), units=1)["switch"][1]["w"] == "0.3u"


@pytest.mark.parametrize("pitch, section", [(3190, SECTION), (PITCH, dict(SECTION, l_um=0.73))])
def test_row_wider_than_the_pitch_is_refused(pitch, section):
    with pytest.raises(switch_pair.SwitchError, match="do not fit"):
        switch_pair.generate(section, {}, pitch=pitch)


@pytest.mark.parametrize("name", BUILT)
def test_netlist_follows_the_configuration(tmp_path, name):
    module = build_module.CELLS[name]
    params = {"switch": SECTION, **module.context({"switch": SECTION})}
    text = render(name, params, tmp_path, template=module.TEMPLATE).read_text()
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    config = tomllib.loads((ROOT / "signoff" / "dac8.toml").read_text())
    ports = next(cell["ports"] for cell in config["cell"] if cell["name"] == name)
    assert header.split()[1] == name and text.rstrip().endswith(f".ends {name}")
    assert header.split()[2:] == ports.split() == switch_pair.PORTS
    assert name in config["library"]["cells"]
    dummies = [line for line in text.splitlines() if line.startswith("XMdum")]
    assert len(dummies) == (0 if module.UNITS == 16 else 4)
    assert all(line.split()[1] == line.split()[3] == line.split()[4] == "VDDA" for line in dummies)
