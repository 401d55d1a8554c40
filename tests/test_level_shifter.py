import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest
from laygo2.object.database import Design

from pocketarray.cells import level_shifter
from pocketarray.design import DesignError
from pocketarray.floorplan import WELL_EDGE, column_tracks
from pocketarray.netlist import render
from pocketarray.primitives import tap_strip
from pocketarray.tech.sg13g2 import devices
from pocketarray.tech.sg13g2.export import export

from layout_helpers import pins, region, section_with

ROOT = Path(__file__).resolve().parent.parent
SECTION = {"w_input_um": 2.0, "l_input_um": 0.13, "w_cascode_um": 4.0, "l_cascode_um": 0.45,
           "w_load_um": 0.3, "l_load_um": 0.4, "cload_ff": 10}
PITCH = 3750
HALF_SPACE = {"Activ": 105, "GatPoly": 90, "Cont": 90, "pSD": 155, "Metal2": 105}


def test_rows_by_hand():
    # VSS rail to 435, input via at 760, input fingers 1085 to 2085, gap 860 under the cascodes
    # (2945 to 6945), link lines at 7270 and 7675, loads 8185 to 8485, ntap 8915 to 9215,
    # NWell 7565 to 9835, and 900 nm above it
    y = level_shifter.rows(level_shifter.device_sizes(SECTION))
    assert y["input"] == (1085, 2085)
    assert y["cascode"] == (2945, 6945)
    assert (y["out_line"], y["outb_line"]) == (7270, 7675)
    assert y["load"] == (8185, 8485)
    assert y["well"] == (7565, 9835)
    assert level_shifter.size(SECTION, PITCH) == (3750, 10735)


@pytest.fixture(scope="module")
def templates(tmp_path_factory):
    folder = tmp_path_factory.mktemp("shifter")
    report = devices.draw(list(level_shifter.devices(SECTION).values()), folder / "devices")
    return folder, devices.templates(report)


def build(templates, pitch):
    folder, drawn = templates
    design = level_shifter.generate(SECTION, drawn, pitch=pitch)
    layout = export(design, folder / f"level_shifter_{pitch}.gds", merged=[folder / "devices" / "devices.gds"])
    return layout, layout.cell("level_shifter")


@pytest.fixture(scope="module")
def built(templates):
    return build(templates, PITCH)


def test_width_is_the_pitch(built):
    layout, cell = built
    box = cell.bbox()
    assert (box.left, box.right) == (0, PITCH)
    assert (box.bottom, box.top) == (0, 10735)


def test_side_edges_keep_half_the_spacing(built):
    layout, cell = built
    for layer, half in HALF_SPACE.items():
        shapes = region(layout, cell, layer)
        inside = kdb.Region(kdb.Box(half, -1, PITCH - half, 20000))
        assert not shapes.is_empty() and (shapes - inside).is_empty(), layer


def test_only_rails_reach_the_side_edges_on_metal1(built):
    layout, cell = built
    rails = kdb.Region([box for name, (layer, box) in pins(layout, cell).items() if layer == "Metal1"])
    inside = kdb.Region(kdb.Box(90, 0, PITCH - 90, 20000))
    assert (region(layout, cell, "Metal1") - rails - inside).is_empty()


def test_ports_and_pins_at_the_edges(built):
    layout, cell = built
    found = pins(layout, cell)
    height = cell.bbox().top
    tracks = column_tracks(PITCH)
    assert sorted(found) == sorted(level_shifter.PORTS)
    for net, track in (("IN", "left"), ("INB", "right"), ("OUT", "left"), ("OUTB", "right")):
        layer, box = found[net]
        assert layer == "Metal2"
        assert box.center().x == tracks[track]
        assert (box.bottom == 0) == net.startswith("IN")
        assert (box.top == height) == net.startswith("OUT")
    for net in ("VSS", "VDDD", "VDDA"):
        layer, box = found[net]
        assert layer == "Metal1" and (box.left, box.right) == (0, PITCH)


def test_well_and_metal_clear_of_top_and_bottom(built):
    layout, cell = built
    height = cell.bbox().top
    well = region(layout, cell, "NWell")
    assert not well.is_empty()
    assert well.bbox().bottom >= WELL_EDGE and well.bbox().top <= height - WELL_EDGE
    metal = region(layout, cell, "Metal1").bbox()
    assert metal.bottom >= 90 and metal.top <= height - 90


def test_halves_are_mirror_images_below_metal(built):
    layout, cell = built
    mirror = kdb.Trans(kdb.Trans.M90, kdb.Vector(PITCH, 0))
    for layer in ("Activ", "GatPoly", "Cont", "pSD", "NWell", "ThickGateOx"):
        shapes = region(layout, cell, layer)
        assert not shapes.is_empty() and (shapes ^ shapes.transformed(mirror)).is_empty(), layer


def test_follows_a_wider_pitch(templates):
    layout, cell = build(templates, 3760)
    found = pins(layout, cell)
    assert cell.bbox().width() == 3760
    assert found["IN"][1].center().x == column_tracks(3760)["left"] == 1380
    assert found["VDDA"][1].right == 3760


def test_narrow_pitch_is_refused(templates):
    with pytest.raises(level_shifter.ShifterError, match="do not fit"):
        level_shifter.generate(SECTION, templates[1], pitch=3000)


@pytest.mark.parametrize("key, value, words", [
    ("w_input_um", None, "positive number"),
    ("w_cascode_um", 0, "positive number"),
    ("l_load_um", -0.4, "positive number"),
    ("w_load_um", "0.3u", "positive number"),
    ("w_input_um", 2.005, "does not split"),
    ("l_input_um", 0.1305, "not a whole number of nm"),
])
def test_bad_sizes_are_refused(key, value, words):
    section = section_with(SECTION, key, value)
    with pytest.raises(DesignError, match=words):
        level_shifter.devices(section)


def test_narrow_input_finger_is_refused():
    section = dict(SECTION, w_input_um=0.5)
    with pytest.raises(level_shifter.ShifterError, match="narrower than the via"):
        level_shifter.rows(level_shifter.device_sizes(section))


def test_tap_strip_contacts_and_refusals():
    assert tap_strip.contact_starts(0, 300) == [70]
    assert tap_strip.contact_starts(0, 640) == [70, 410]
    assert tap_strip.contact_starts(0, 639) == [235]
    design = Design(name="tap", libname="test")
    with pytest.raises(tap_strip.TapError, match="no room"):
        tap_strip.draw(design, "ptap", 0, 0, 299, 300)
    with pytest.raises(tap_strip.TapError, match="height"):
        tap_strip.draw(design, "ntap", 0, 0, 600, 299)
    with pytest.raises(tap_strip.TapError, match="unknown"):
        tap_strip.draw(design, "ntap1", 0, 0, 600, 300)


def test_netlist_ports_follow_the_configuration(tmp_path):
    path = render("level_shifter", {"level_shifter": SECTION}, tmp_path)
    text = path.read_text()
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    config = tomllib.loads((ROOT / "signoff" / "dac8.toml").read_text())
    ports = next(cell["ports"] for cell in config["cell"] if cell["name"] == "level_shifter")
    assert header.split()[2:] == ports.split() == level_shifter.PORTS
    assert "m=" not in text
    assert "level_shifter" in config["library"]["cells"]
