import re
import tomllib
from collections import Counter
from pathlib import Path

import klayout.db as kdb
import pytest

from pocketarray import build as build_module
from pocketarray import design as design_file
from pocketarray.cells import bias, dac8_array, unit_cell
from pocketarray.design import DesignError, um_text
from pocketarray.netlist import render
from pocketarray.tech.sg13g2 import devices
from pocketarray.tech.sg13g2.export import export

from layout_helpers import pins, region, section_with

ROOT = Path(__file__).resolve().parent.parent
UNIT = {"w_um": 1.03, "l_um": 1.83, "l_cas_um": 0.4}
SECTION = {"w_mirror_um": 1.0, "l_mirror_um": 3.0, "w_diode_um": 0.5, "l_diode_um": 3.5, "w_cap_vb_um": 4.0,
           "w_cap_vcas_um": 23.9, "l_cap_um": 5.19}
WIDTH = 31640
HEIGHT = 6610


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """Device templates and a unit cell built from them, as the build makes them."""
    folder = tmp_path_factory.mktemp("bias")
    requests = list(unit_cell.devices(UNIT).values()) + list(bias.devices(SECTION).values())
    templates = devices.templates(devices.draw(requests, folder / "devices"))
    export(unit_cell.generate(UNIT, templates), folder / "unit_cell.gds", merged=[folder / "devices" / "devices.gds"])
    return folder, templates


@pytest.fixture(scope="module")
def size(drawn):
    return lambda section: bias.size(section, UNIT, unit_layout=drawn[0] / "unit_cell.gds")


def test_rows_by_hand(drawn):
    # Nine fingers of 3 um at a pitch of 3380 nm from x = 620 end at 31340, 300 nm in from the edge.
    # A ptap from 300 to 600, fingers from 1030 to 2030, the IREF bar 180 higher, NWell 620 above the
    # fingers and the units 370 above that, 3590 tall.
    p = bias.plan(bias.device_sizes(SECTION), UNIT, drawn[0] / "unit_cell.gds")
    x, y = p["x"], p["y"]
    assert x["diffusions"][0] == 770 and x["diffusions"][-1] == 31190
    assert x["row_end"] == 31340
    assert x["units"] == 620 + 4180 + 260 - 110
    assert y["tap"] == (300, 600)
    assert (y["row"], y["row_top"]) == (1030, 2030)
    assert y["bar"] == (2210, 2550)
    assert (y["well"], y["units"], y["top"]) == (2650, 3020, 6610)
    assert (p["width"], p["height"]) == (WIDTH, HEIGHT)


def test_mirror_row_nets():
    assert bias.diffusion_nets() == ["VCAS", "VSS", "IREF", "VSS", "VB", "VSS", "VB", "VSS", "IREF", "VSS"]
    assert Counter(bias.ORDER) == {"V": bias.FINGERS["vcas"], "D": bias.FINGERS["diode"], "B": bias.FINGERS["vb"]}


def test_row_whose_pair_differs_is_refused():
    with pytest.raises(bias.BiasError, match="fingers 1 and 2"):
        bias.diffusion_nets("VDBB")


@pytest.fixture(scope="module")
def built(drawn):
    folder, templates = drawn
    design = bias.generate(SECTION, templates, unit=UNIT, unit_layout=folder / "unit_cell.gds")
    layout = export(design, folder / "bias.gds", merged=[folder / "devices" / "devices.gds", folder / "unit_cell.gds"])
    return layout, layout.cell("bias")


def test_size(built):
    layout, cell = built
    box = cell.bbox()
    assert (box.left, box.bottom, box.right, box.top) == (0, 0, WIDTH, HEIGHT)
    assert WIDTH <= bias.CELL_WIDTH


def test_ports_on_metal1(built):
    layout, cell = built
    found = pins(layout, cell, layers=("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"))
    assert sorted(found) == sorted(bias.PORTS)
    assert {layer for layer, _ in found.values()} == {"Metal1"}
    # VSS at the bottom, the IREF bar above the fingers, the units' rails above that
    heights = {net: box.center().y for net, (_, box) in found.items()}
    assert heights["VSS"] < heights["IREF"] < heights["VDDA"] < heights["VB"] < heights["VCAS"]


def test_reference_units_are_placed_unit_cells(built):
    layout, cell = built
    units = [inst for inst in cell.each_inst() if layout.cell(inst.cell_index).name == unit_cell.NAME]
    assert len(units) == bias.REFERENCES == 4
    origins = sorted((inst.trans.disp.x, inst.trans.disp.y) for inst in units)
    pitch, _ = unit_cell.size(UNIT)
    assert [x - origins[0][0] for x, _ in origins] == [0, pitch, 2 * pitch, 3 * pitch]
    assert {y for _, y in origins} == {3020}
    assert all(inst.trans.rot == 0 and not inst.trans.is_mirror() for inst in units)


def test_capacitors_cover_the_devices(built):
    layout, cell = built
    mim = region(layout, cell, "MIM")
    areas = sorted(polygon.area() for polygon in mim.each())
    assert areas == [4000 * 5190, 23900 * 5190]
    edge = bias.EDGE_METAL
    assert region(layout, cell, "Metal5").bbox() == kdb.Box(edge, edge, WIDTH - edge, HEIGHT - edge)
    # one TopMetal1 plate over both, at VDDA
    assert region(layout, cell, "TopMetal1").count() == 1


def test_well_keeps_the_units_and_diode_apart_from_the_fingers(built):
    layout, cell = built
    well = region(layout, cell, "NWell")
    assert well.count() == 1
    nmos_active = region(layout, cell, "Activ") & kdb.Region(kdb.Box(0, 1030, WIDTH, 2030))
    assert well.separation_check(nmos_active, 620).is_empty()


# LIMITS
# Each is drawn at the last value the generator takes and refused one step past it.
@pytest.mark.parametrize("key, last, past, words", [
    ("l_mirror_um", 7.37, 7.375, "wider than the 71000 nm"),
    ("w_cap_vcas_um", 63.26, 63.265, "wider than the 71000 nm"),
    ("w_cap_vcas_um", 17.94, 17.935, "VDDA island over the reference units"),
    ("w_diode_um", 1.03, 1.035, "wider than the unit's source"),
])
def test_size_limits(size, key, last, past, words):
    size(dict(SECTION, **{key: last}))
    with pytest.raises(bias.BiasError, match=words):
        size(dict(SECTION, **{key: past}))


def test_mim_area_limit():
    bias.device_sizes(dict(SECTION, l_cap_um=235.35))
    with pytest.raises(DesignError, match="MIM.g"):
        bias.device_sizes(dict(SECTION, l_cap_um=235.36))


def test_width_is_the_wider_of_devices_and_capacitors(size):
    assert size(SECTION)[0] == WIDTH
    wide = dict(SECTION, w_cap_vcas_um=30.0)
    assert size(wide)[0] == 2 * 710 + 30000 + 2320 + 4000 > WIDTH


def test_height_is_the_taller_of_devices_and_capacitors(size):
    assert size(dict(SECTION, l_cap_um=4.0))[1] == HEIGHT
    assert size(dict(SECTION, l_cap_um=8.0))[1] == 2 * 710 + 8000


@pytest.mark.parametrize("key, value, words", [
    ("l_cap_um", None, "positive number"),
    ("w_mirror_um", 0, "positive number"),
    ("l_diode_um", -3.5, "positive number"),
    ("w_cap_vb_um", "4u", "positive number"),
    ("l_mirror_um", True, "positive number"),
    ("w_diode_um", 0.5005, "not a whole number of nm"),
])
def test_bad_sizes_are_refused(key, value, words):
    with pytest.raises(DesignError, match=words):
        bias.devices(section_with(SECTION, key, value))


def test_missing_unit_layout_fails(tmp_path):
    with pytest.raises(dac8_array.ArrayError, match="cannot read"):
        bias.size(SECTION, UNIT, unit_layout=tmp_path / "unit_cell.gds")


# THE CIRCUIT
def netlist_lines(text, prefix):
    """Instance lines of the bias subcircuit alone, split into words."""
    body = text.split(".subckt bias", 1)[1].split(".ends bias", 1)[0]
    return [line.split() for line in body.splitlines() if line.startswith(prefix)]


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    params = {"bias": SECTION, "unit": UNIT, **bias.context({})}
    return render("bias", params, tmp_path_factory.mktemp("netlist")).read_text()


def test_netlist_follows_the_design_section(netlist):
    mos = {words[0]: words for words in netlist_lines(netlist, "XM")}
    nmos = [words for words in mos.values() if words[5] == "sg13_hv_nmos"]
    assert len(nmos) == sum(bias.FINGERS.values()) == 9
    assert {(w, l) for *_, w, l, _ in nmos} == {(f"w={um_text(1.0)}", f"l={um_text(3.0)}")}
    assert Counter(words[1] for words in nmos) == {"IREF": 4, "VB": 4, "VCAS": 1}
    assert {tuple(words[2:5]) for words in nmos} == {("IREF", "VSS", "VSS")}
    assert mos["XMp"][1:6] == ["VCAS", "VCAS", "VDDA", "VDDA", "sg13_hv_pmos"]
    assert mos["XMp"][6:8] == [f"w={um_text(0.5)}", f"l={um_text(3.5)}"]
    units = netlist_lines(netlist, "XU")
    assert [words[1:] for words in units] == [["VB", "VB", "VCAS", "VDDA", "unit_cell"]] * 4
    caps = {words[0]: words[1:] for words in netlist_lines(netlist, "XC")}
    # top plate first, at VDDA
    assert caps["XCb"] == ["VDDA", "VB", "cap_cmim", f"w={um_text(4.0)}", f"l={um_text(5.19)}"]
    assert caps["XCc"] == ["VDDA", "VCAS", "cap_cmim", f"w={um_text(23.9)}", f"l={um_text(5.19)}"]


def test_netlist_has_the_devices_of_the_layout(built, netlist):
    layout, cell = built
    drawn = Counter(layout.cell(inst.cell_index).name for inst in cell.each_inst()
                    if layout.cell(inst.cell_index).name.startswith(("sg13_", "cap_", unit_cell.NAME)))
    listed = Counter()
    for words in netlist_lines(netlist, "X"):
        values = dict(word.split("=") for word in words if "=" in word)
        kind = next(word for word in words[1:] if "=" not in word and word.startswith(("sg13_", "cap_", "unit_")))
        if kind == unit_cell.NAME:
            listed[kind] += 1
        elif kind == "cap_cmim":
            listed[devices.device_name(kind, {"w": values["w"], "l": values["l"]})] += 1
        else:
            listed[devices.device_name(kind, {"w": values["w"], "l": values["l"], "ng": values["ng"]})] += 1
    assert drawn == listed


def test_netlist_ports_follow_the_configuration(netlist):
    header = next(line for line in netlist.splitlines() if line.startswith(".subckt bias"))
    config = tomllib.loads((ROOT / "signoff" / "dac8.toml").read_text())
    ports = next(cell["ports"] for cell in config["cell"] if cell["name"] == "bias")
    assert header.split()[2:] == ports.split() == bias.PORTS
    assert "bias" in config["library"]["cells"]
    assert not re.search(r"\bm=", netlist)


def test_registered_after_the_unit_cell():
    cells = list(build_module.CELLS)
    assert build_module.CELLS["bias"] is bias
    assert build_module.NEEDS["bias"] == ["unit_cell"]
    assert cells.index("unit_cell") < cells.index("bias")


def test_design_file_section_is_drawable():
    section = design_file.load()["bias"]
    assert set(section) == {key for key in bias.SIZES}
    assert bias.device_sizes(section)
