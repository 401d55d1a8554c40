import re
import tomllib
from collections import Counter
from pathlib import Path

import klayout.db as kdb
import pytest

from pocketarray.cells import clock_buffer
from pocketarray.design import DesignError
from pocketarray.netlist import render
from pocketarray.tech.sg13g2 import devices
from pocketarray.tech.sg13g2.export import export
from pocketarray.tech.sg13g2.layers import NUMBERS

from layout_helpers import pins, region, section_with

ROOT = Path(__file__).resolve().parent.parent
SECTION = {"l_um": 0.13, "w_input_n_um": 0.55, "w_input_p_um": 1.5, "w_split_n_um": 0.55, "w_split_p_um": 1.4,
           "w_pass_n_um": 0.55, "w_pass_p_um": 1.1, "w_pre_n_um": 1.0, "w_pre_p_um": 3.0,
           "w_driver_n_um": 4.0, "w_driver_p_um": 10.375}
PITCH = 3740
HEIGHT = 16790

# RAILS, CLOCK LINES AND WELLS OF THE BUILT CHANNEL, IN ITS COORDINATES
CHANNEL = [("VSS", "Metal1", 185, 485), ("CLK", "Metal3", 2640, 2930), ("VDDD", "Metal1", 3070, 3370),
           ("CLKB", "Metal3", 3510, 3800), ("VSS", "Metal1", 5955, 6925), ("VDDD", "Metal1", 9510, 9810),
           ("VSS", "Metal1", 10200, 10545), ("VDDD", "Metal1", 12375, 12875), ("VDDA", "Metal1", 19245, 20755)]
WELLS = [(1690, 4750), (8130, 10050), (17675, 19945)]


def write_channel(folder, rails=CHANNEL, width=PITCH, wells=WELLS):
    """A stand-in for the built channel_unary: its rails and clock lines, labelled, and its wells."""
    (folder / "gds").mkdir(parents=True, exist_ok=True)
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("channel_unary")
    cell.shapes(layout.layer(NUMBERS["Metal1"], 0)).insert(kdb.Box(0, 0, width, 49275))
    for net, layer, bottom, top in rails:
        shapes = cell.shapes(layout.layer(NUMBERS[layer], 2))
        shapes.insert(kdb.Box(0, bottom, width, top))
        shapes.insert(kdb.Text(net, kdb.Trans(width // 2, (bottom + top) // 2)))
    for bottom, top in wells:
        cell.shapes(layout.layer(NUMBERS["NWell"], 0)).insert(kdb.Box(0, bottom, width, top))
    layout.write(str(folder / "gds" / "channel_unary.gds"))
    return folder


@pytest.fixture(scope="module")
def channel_build(tmp_path_factory):
    return write_channel(tmp_path_factory.mktemp("channel"))


def plan(channel_build, section=SECTION):
    return clock_buffer.plan(section, clock_buffer.frame(channel_build))


# PLAN
def test_rows_by_hand(channel_build):
    # The CK driver pmos stops 330 under the lower VDDD rail's tie and starts 180 over the VSS rail,
    # 2.075 um tall, with its gate pad lifted 350 to clear the rail. The CKB driver mirrors it. The
    # pre-driver row stops under the upper tie, the front-end pmos start 330 above it, and the nmos
    # rows come 620 past the well's top at the least, higher where their pads meet the pmos rows'
    # pads. The middle VSS rail carries the tap, 330 from the nmos on both sides.
    p = plan(channel_build)
    assert (p["driver_a_p"].bottom, p["driver_a_p"].top, p["driver_a_p"].lift) == (665, 2740, 350)
    assert (p["driver_b_p"].bottom, p["driver_b_p"].top) == (3700, 5775)
    assert (p["pre_p"].bottom, p["pre_p"].top) == (7680, 9180)
    assert (p["split_p"].bottom, p["split_p"].top, p["pass_p"].top) == (10140, 11540, 11240)
    assert p["ties"]["upper"] == (9510, 9810)
    # the lower well keeps 55 from the left edge within 240 of the neighbour's VSS rails, and the
    # neighbour's VDDD well beside the upper well fills the inset
    assert p["wells"] == [(0, 725, PITCH, 5715), (250, 6085, PITCH, 11850), (55, 355, PITCH, 725),
                          (55, 5715, PITCH, 6085), (0, 8130, 250, 10050)]
    assert (p["pre_n"].bottom, p["front_n"].bottom, p["pre_n"].top) == (12480, 12930, 13480)
    assert p["vss_rail"] == p["ties"]["middle"] == (13810, 14110)
    assert (p["driver_n"].bottom, p["driver_n"].top) == (14440, 16440)
    assert p["height"] == HEIGHT
    assert clock_buffer.size(SECTION, build=channel_build) == (PITCH, HEIGHT)


def test_fingers_from_the_sizes():
    sizes = clock_buffer.device_sizes(SECTION)
    assert sizes["length"] == 130
    assert sizes["fingers"]["driver_p"] == 2075 and sizes["fingers"]["driver_n"] == 2000
    assert sizes["fingers"]["pre_p"] == sizes["fingers"]["input_p"] == 1500
    assert sizes["fingers"]["input_n"] == sizes["fingers"]["split_n"] == sizes["fingers"]["pass_n"] == 550


def test_drivers_mirror_each_other(channel_build):
    p = plan(channel_build)
    low, high = p["driver_a_p"], p["driver_b_p"]
    assert low.x0 - clock_buffer.GATE_TO_ACTIVE - clock_buffer.PAD == PITCH - (high.right + clock_buffer.GATE_TO_ACTIVE
                                                                            + clock_buffer.PAD)
    assert low.top - clock_buffer.frame(channel_build)["vddd"][0] == -(high.bottom - p["frame"]["vddd"][1])
    drivers = p["driver_n"]
    assert drivers.nets == ["VSS", "CK", "VSS", "CKB", "VSS"]
    assert drivers.gates == ["A2", "A2", "B2", "B2"]


# LIMITS
# Each size is planned at the last value the generator takes and refused one step past it. The
# input pmos shares its strip with the pre-driver pmos and moves with it.
@pytest.mark.parametrize("changes, past, words", [
    ({"w_driver_p_um": 10.375}, {"w_driver_p_um": 10.4}, "do not fit between the VSS rail and the VDDD rail"),
    ({"w_pre_p_um": 4.73, "w_input_p_um": 2.365}, {"w_pre_p_um": 4.74, "w_input_p_um": 2.37},
     "reach down to the gate pad of the CKB driver"),
    ({"w_driver_n_um": 8.47}, {"w_driver_n_um": 8.48}, "where the channel's VDDA rail runs"),
])
def test_size_limits(channel_build, changes, past, words):
    plan(channel_build, dict(SECTION, **changes))
    with pytest.raises(clock_buffer.ClockBufferError, match=words):
        plan(channel_build, dict(SECTION, **past))


# REFUSALS
@pytest.mark.parametrize("key, value, error, words", [
    ("w_driver_p_um", 10.38, DesignError, "does not split into 5 fingers"),
    ("w_input_p_um", 1.4, clock_buffer.ClockBufferError, "share a strip"),
    ("w_pass_n_um", 0.6, clock_buffer.ClockBufferError, "share a strip"),
    ("l_um", 0.15, clock_buffer.ClockBufferError, "least length of 130 nm"),
    ("w_pre_n_um", -1.0, DesignError, "must be a positive number"),
    ("w_split_p_um", None, DesignError, "must be a positive number"),
    ("w_pass_p_um", 1.0001, DesignError, "whole number of nm"),
])
def test_bad_sizes_are_refused(key, value, error, words):
    with pytest.raises(error, match=words):
        clock_buffer.device_sizes(section_with(SECTION, key, value))


def test_channel_that_is_missing_or_misshapen_is_refused(tmp_path):
    from pocketarray.cells.channel import ChannelError
    with pytest.raises(ChannelError, match="missing"):
        clock_buffer.frame(tmp_path)
    write_channel(tmp_path / "no_clkb", [rail for rail in CHANNEL if rail[0] != "CLKB"])
    with pytest.raises(clock_buffer.ClockBufferError, match="0 CLKB lines"):
        clock_buffer.frame(tmp_path / "no_clkb")
    write_channel(tmp_path / "one_vddd", [rail for rail in CHANNEL if rail[0] != "VDDD" or rail[2] == 3070])
    with pytest.raises(clock_buffer.ClockBufferError, match="two VDDD rails"):
        clock_buffer.frame(tmp_path / "one_vddd")
    write_channel(tmp_path / "one_vss", [rail for rail in CHANNEL if rail[0] != "VSS" or rail[2] == 185])
    with pytest.raises(clock_buffer.ClockBufferError, match="second VSS rail"):
        clock_buffer.frame(tmp_path / "one_vss")
    swapped = [("CLK", "Metal3", 3510, 3800) if rail[0] == "CLKB" else ("CLKB", "Metal3", 2640, 2930)
               if rail[0] == "CLK" else rail for rail in CHANNEL]
    write_channel(tmp_path / "swapped", swapped)
    with pytest.raises(clock_buffer.ClockBufferError, match="stack VSS, CLK, VDDD and CLKB"):
        clock_buffer.frame(tmp_path / "swapped")
    write_channel(tmp_path / "wide", width=3750)
    with pytest.raises(clock_buffer.ClockBufferError, match="pitch of 3740 nm, not 3750"):
        clock_buffer.plan(SECTION, clock_buffer.frame(tmp_path / "wide"))


# BUILT
@pytest.fixture(scope="module")
def built(tmp_path_factory, channel_build):
    folder = tmp_path_factory.mktemp("buffer")
    report = devices.draw(list(clock_buffer.devices(SECTION).values()), folder / "devices")
    design = clock_buffer.generate(SECTION, devices.templates(report), build=channel_build)
    layout = export(design, folder / "clock_buffer.gds", merged=[folder / "devices" / "devices.gds"],
                    extra=clock_buffer.extra(SECTION, build=channel_build))
    return layout, layout.cell("clock_buffer")


def test_size_is_one_pitch(built):
    layout, cell = built
    box = cell.bbox()
    assert (box.left, box.bottom, box.right, box.top) == (0, 0, PITCH, HEIGHT)


def labelled(layout, cell):
    """(label, layer) of every pin of the top level, with its box."""
    found = {}
    for layer in ("Metal1", "Metal2", "Metal3", "Metal4"):
        for name, (_, box) in pins(layout, cell, (layer,)).items():
            found[(name, layer)] = box
    return found


def test_ports_on_the_channel_lines_and_rails(built):
    layout, cell = built
    found = labelled(layout, cell)
    assert sorted(found) == sorted([("CLK", "Metal2"), ("CK", "Metal3"), ("CKB", "Metal3"), ("VDDD", "Metal1"),
                                    ("VSS", "Metal1"), ("VSS", "Metal4")])
    for port, net, layer in (("CK", "CLK", "Metal3"), ("CKB", "CLKB", "Metal3"), ("VSS", "VSS", "Metal1")):
        box = found[(port, layer)]
        assert (layer, box.bottom, box.top) == next((l, b, t) for n, l, b, t in CHANNEL if n == net)
        assert (box.left, box.right) == (0, PITCH)
    box = found[("VDDD", "Metal1")]
    assert (box.bottom, box.top, box.left, box.right) == (3070, 3370, 0, PITCH)
    box = found[("CLK", "Metal2")]
    assert box.bottom == 0 and box.center().x == clock_buffer.TRUNKS["CLK"]
    box = found[("VSS", "Metal4")]
    assert box.top == HEIGHT and box.center().x == clock_buffer.TRUNKS["VSS"]


def test_both_vddd_rails_and_the_vss_trunk_top(built):
    layout, cell = built
    metal1 = region(layout, cell, "Metal1")
    for bottom, top in ((3070, 3370), (9510, 9810), (185, 485)):
        assert (kdb.Region(kdb.Box(0, bottom, PITCH, top)) - metal1).is_empty()
    trunk = region(layout, cell, "Metal4") & kdb.Region(kdb.Box(0, HEIGHT - 10, PITCH, HEIGHT))
    assert trunk.bbox().center().x == clock_buffer.TRUNKS["VSS"]


def test_side_edges_keep_half_the_spacing(built):
    # Rails, the clock lines and the driver pmos well run to the edges; everything else keeps half a
    # space, and the well above the driver pmos keeps its inset from the left edge.
    layout, cell = built
    rails = [(185, 485), (3070, 3370), (9510, 9810), (13810, 14110)]
    lines = [(2640, 2930), (3510, 3800)]
    through = kdb.Region([kdb.Box(0, bottom, PITCH, top) for bottom, top in rails + lines])
    half = {"Activ": 105, "GatPoly": 90, "Cont": 90, "Metal2": 105, "Metal3": 105, "Metal4": 105, "Metal1": 90}
    for layer, space in half.items():
        shapes = region(layout, cell, layer) - through
        assert (shapes - kdb.Region(kdb.Box(space, -1, PITCH - space, HEIGHT + 1))).is_empty(), layer
    well = region(layout, cell, "NWell")
    upper = well & kdb.Region(kdb.Box(0, 10050, PITCH, HEIGHT))
    assert upper.bbox().left == clock_buffer.WELL_INSET
    # beside the neighbour's VDDD well the inset is filled
    beside = well & kdb.Region(kdb.Box(0, 8130, PITCH, 10050))
    assert beside.bbox().left == 0


def test_thin_oxide_only(built):
    layout, cell = built
    assert region(layout, cell, "ThickGateOx").is_empty()


# SCHEMATIC
def schematic(tmp_path, section=SECTION):
    params = tomllib.loads((ROOT / "designs" / "dac8.toml").read_text())
    params["clock_buffer"] = section
    return render("clock_buffer", params, tmp_path).read_text()


def test_schematic_devices(tmp_path):
    text = schematic(tmp_path)
    lines = [line.split() for line in text.splitlines() if line.startswith("XM")]
    assert len(lines) == 14
    models = Counter(words[5] for words in lines)
    assert models == {"sg13_lv_nmos": 7, "sg13_lv_pmos": 7}
    by_name = {words[0]: words for words in lines}
    assert by_name["XMdrv_a_p"][1:5] == ["CK", "A2", "VDDD", "VDDD"] and "w=10.375u" in by_name["XMdrv_a_p"]
    assert by_name["XMdrv_b_n"][1:5] == ["CKB", "B2", "VSS", "VSS"] and "w=4u" in by_name["XMdrv_b_n"]
    assert by_name["XMpass_n"][1:5] == ["B1", "VDDD", "IN_N", "VSS"]
    assert by_name["XMpass_p"][1:5] == ["B1", "VSS", "IN_N", "VDDD"]
    assert all("l=0.13u" in words for words in lines)
    assert not re.search(r"\bm=", text)


def test_schematic_and_layout_fingers_agree(tmp_path):
    text = schematic(tmp_path)
    widths = {}
    for line in text.splitlines():
        if line.startswith("XM"):
            words = line.split()
            widths[words[0]] = round(float(re.search(r"w=([\d.]+)u", line).group(1)) * 1000)
    sizes = clock_buffer.device_sizes(SECTION)["fingers"]
    counts = {role: count for role, (_, _, count) in clock_buffer.DEVICES.items()}
    assert widths["XMdrv_a_p"] == sizes["driver_p"] * counts["driver_p"]
    assert widths["XMdrv_a_n"] == sizes["driver_n"] * counts["driver_n"]
    assert widths["XMpre_b_p"] == sizes["pre_p"] * counts["pre_p"]
    assert widths["XMsplit_n"] == sizes["split_n"]


def test_channel_without_a_vdda_well_is_refused_and_one_without_a_vddd_well_gets_no_fill(tmp_path):
    write_channel(tmp_path / "no_vdda_well", wells=WELLS[:2])
    with pytest.raises(clock_buffer.ClockBufferError, match="no well above its upper VDDD rail"):
        plan(tmp_path / "no_vdda_well")
    write_channel(tmp_path / "no_vddd_well", wells=[WELLS[0], WELLS[2]])
    assert plan(tmp_path / "no_vddd_well")["wells"] == [(0, 725, PITCH, 5715), (250, 6085, PITCH, 11850),
                                                         (55, 355, PITCH, 725), (55, 5715, PITCH, 6085)]
