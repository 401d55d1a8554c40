import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest
from laygo2.object.database import Design

from pocketarray import design as design_file
from pocketarray import floorplan
from pocketarray.cells import latch, retimer
from pocketarray.netlist import render
from pocketarray.primitives import tap_strip
from pocketarray.tech.sg13g2 import cuts
from pocketarray.tech.sg13g2 import devices
from pocketarray.tech.sg13g2.export import ExportError, export

ROOT = Path(__file__).resolve().parent.parent
SECTION = {"wn_um": 0.3, "wp_um": 0.5, "l_um": 0.13}
PITCH = 3750
HEIGHT = 10110
METAL1, METAL2, METAL3, NWELL = 8, 10, 30, 31


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("retimer")
    report = devices.draw(list(latch.devices(SECTION).values()), folder / "devices")
    templates = devices.templates(report)
    export(latch.generate(SECTION, templates, pitch=PITCH), folder / "latch.gds",
           merged=[folder / "devices" / "devices.gds"])
    drawn = retimer.generate(SECTION, templates, pitch=PITCH)
    return export(drawn, folder / "retimer.gds", merged=[folder / "latch.gds"])


def pins(layout, cell, layer):
    """Pin boxes by label on one metal."""
    shapes = list(cell.shapes(layout.layer(layer, 2)).each())
    found = {}
    for text in (shape for shape in shapes if shape.is_text()):
        for shape in shapes:
            if shape.is_box() and shape.box.contains(text.text_pos):
                found.setdefault(text.text_string, []).append(shape.box)
    return found


def test_height_by_hand():
    # 185 + 300 tap, 30 + 300 pSD to the NMOS gates, 300 NMOS, 260 + 365 + 260 gap, 500 PMOS,
    # 285 to the clock pads, 105 + 180 to the rail, half the 300 rail
    assert latch.plan(SECTION, PITCH)["seam"] == 3220
    # two seams, then slave B's well to 3220 + 150 + 240, and NW.f of 240 less the 185 of the next
    # cell's ties: 10105, rounded up to 10110
    assert retimer.size(SECTION, PITCH) == (PITCH, HEIGHT)


def test_retimer_fills_the_pitch_exactly(built):
    top = built.cell("retimer")
    box = kdb.Region(top.begin_shapes_rec(built.layer(METAL1, 0))).bbox()
    assert (box.left, box.right) == (0, PITCH)
    assert top.bbox().left >= 0 and top.bbox().right <= PITCH
    assert (top.bbox().bottom, top.bbox().top) == (0, HEIGHT)


def test_column_pins_reach_their_edges(built):
    top = built.cell("retimer")
    tracks = floorplan.column_tracks(PITCH)
    metal2 = pins(built, top, METAL2)
    assert set(metal2) == {"D", "Q", "QB"}
    (d,), (q,), (qb,) = metal2["D"], metal2["Q"], metal2["QB"]
    assert d.bottom == 0 and d.center().x == tracks["centre"]
    assert q.top == HEIGHT and q.center().x == tracks["left"]
    assert qb.top == HEIGHT and qb.center().x == tracks["right"]


def test_rails_and_clocks_run_the_full_width(built):
    top = built.cell("retimer")
    metal1, metal3 = pins(built, top, METAL1), pins(built, top, METAL3)
    assert set(metal1) == {"VSS", "VDDD"} and set(metal3) == {"CLK", "CLKB"}
    assert len(metal1["VSS"]) == 2 and len(metal1["VDDD"]) == 2
    for box in metal1["VSS"] + metal1["VDDD"] + metal3["CLK"] + metal3["CLKB"]:
        assert (box.left, box.right) == (0, PITCH)
    for box in metal1["VSS"]:
        assert box.bottom >= 90 and box.top <= HEIGHT - 90


def test_wells_keep_clear_of_bottom_and_of_the_next_cells_ties(built):
    wells = kdb.Region(built.cell("retimer").begin_shapes_rec(built.layer(NWELL, 0))).merged()
    lower, upper = sorted((shape.bbox() for shape in wells.each()), key=lambda box: box.bottom)
    assert wells.count() == 2
    assert lower.bottom >= floorplan.WELL_EDGE
    assert upper.top + retimer.WELL_TO_TIE <= HEIGHT + retimer.TIE_EDGE


def test_link_pins_meet_the_shifter_on_metal4(built):
    metal4 = pins(built, built.cell("retimer"), 50)
    assert set(metal4) == {"VDDD", "VSS"}
    assert [box.center().x for box in metal4["VDDD"]] == [floorplan.LINK_VDDD_X]
    assert [box.center().x for box in metal4["VSS"]] == [floorplan.column_tracks(PITCH)["centre"]]
    assert all(box.top == HEIGHT for box in metal4["VDDD"] + metal4["VSS"])


def test_slave_a_is_mirrored_on_the_master_and_slave_b_sits_on_it(built):
    placed = {inst.cell.name: [] for inst in built.cell("retimer").each_inst()}
    for inst in built.cell("retimer").each_inst():
        placed[inst.cell.name].append((inst.trans.disp.y, inst.trans.is_mirror()))
    assert sorted(placed["latch"]) == [(0, False), (6440, False), (6440, True)]


@pytest.mark.parametrize("section, words", [
    ({"wn_um": 0.3, "l_um": 0.13}, "wp_um must be a positive number"),
    ({"wn_um": 0.3, "wp_um": 0.0, "l_um": 0.13}, "wp_um must be a positive number"),
    ({"wn_um": -0.3, "wp_um": 0.5, "l_um": 0.13}, "wn_um must be a positive number"),
    ({"wn_um": 0.3, "wp_um": "0.5", "l_um": 0.13}, "wp_um must be a positive number"),
])
def test_bad_sizes_are_refused(section, words):
    with pytest.raises(design_file.DesignError, match=words):
        latch.plan(section, PITCH)


@pytest.mark.parametrize("key", ["wn_um", "wp_um"])
def test_device_too_narrow_for_a_landing_is_refused(key):
    # 290 nm is a via cut with its landing; 285 is just under it
    latch.plan({**SECTION, key: 0.29}, PITCH)
    with pytest.raises(latch.LatchError, match="at least 290 nm"):
        latch.plan({**SECTION, key: 0.285}, PITCH)


@pytest.mark.parametrize("pitch, words", [
    (floorplan.LEAST_PITCH - 10, "too near the rail strip"),  # left track at 1330, its landing 175 from the rail strip
    (4200, "too near the X strap"),  # centre track at 2100, its landing 175 from the X strap
])
def test_pitch_that_moves_the_tracks_off_the_strips_is_refused(pitch, words):
    latch.plan(SECTION, floorplan.LEAST_PITCH)
    latch.plan(SECTION, 4190)
    with pytest.raises(latch.LatchError, match=words):
        latch.plan(SECTION, pitch)


def test_long_gate_that_leaves_no_well_room_is_refused():
    # l = 0.205 ends the strips at 3450, 10 nm too far for the 310 of NWell
    with pytest.raises(latch.LatchError, match="no NWell room"):
        latch.plan({**SECTION, "l_um": 0.205}, PITCH)
    with pytest.raises(latch.LatchError, match="misses it"):
        latch.plan({**SECTION, "l_um": 0.2}, PITCH)


def moved(column, x):
    layout = latch.plan(SECTION, PITCH)
    return {**layout, "columns": {**layout["columns"], column: x}}


def test_wires_of_the_retimer_between_their_neighbours():
    assert retimer.wire_columns(latch.plan(SECTION, PITCH)) == (915, 3465)
    # QB at 555 puts the strap centre 410 from it, as two half wires and a space need; at 560 it is 405
    retimer.wire_columns(moved("qb", 555))
    with pytest.raises(retimer.RetimerError, match="VSS strap"):
        retimer.wire_columns(moved("qb", 560))
    # the D strip at 3090 puts the wire's edge 105 inside the right edge; at 3095 it is 100
    retimer.wire_columns(moved("outer", 3090))
    with pytest.raises(retimer.RetimerError, match="does not fit"):
        retimer.wire_columns(moved("outer", 3095))


def test_bad_via_and_tap_requests_are_refused():
    drawn = Design(name="scratch", libname="pocketarray")
    with pytest.raises(ValueError, match="no via level 4"):
        cuts.via(drawn, 4, 0, 0)
    with pytest.raises(ValueError, match="endcap"):
        cuts.via(drawn, 1, 0, 0, below="z")
    with pytest.raises(tap_strip.TapError, match="unknown tap kind"):
        tap_strip.draw(drawn, "nwell", 0, 0, 1000, 300)
    with pytest.raises(tap_strip.TapError, match="no room for a contact"):
        tap_strip.draw(drawn, "ptap", 0, 0, 1000, 295)


def test_missing_latch_layout_fails(tmp_path):
    drawn = retimer.generate(SECTION, {}, pitch=PITCH)
    with pytest.raises(ExportError, match="missing"):
        export(drawn, tmp_path / "retimer.gds", merged=[tmp_path / "latch.gds"])


@pytest.mark.parametrize("cell, module", [("latch", latch), ("retimer", retimer)])
def test_netlist_ports_follow_the_configuration(tmp_path, cell, module):
    path = render(cell, {"latch": SECTION}, tmp_path)
    header = next(line for line in path.read_text().splitlines() if line.startswith(f".subckt {cell}"))
    config = tomllib.loads((ROOT / "signoff" / "dac8.toml").read_text())
    ports = next(entry["ports"] for entry in config["cell"] if entry["name"] == cell)
    assert header.split()[2:] == ports.split() == module.PORTS
    assert "m=" not in path.read_text()
