import klayout.db as kdb
import pytest

from pocketarray.tech.sg13g2 import devices

PMOS = ("sg13_hv_pmos", {"w": "1.03u", "l": "1.83u", "ng": "1"})
TAP = ("ntap1", {"w": "3.29u", "l": "0.52u"})
LV_PMOS = ("sg13_lv_pmos", {"w": "0.5u", "l": "0.13u", "ng": "1"})
CAP = ("cap_cmim", {"w": "4u", "l": "5.19u"})


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("devices")
    report = devices.draw([PMOS, TAP, LV_PMOS, CAP], folder)
    layout = kdb.Layout()
    layout.read(str(folder / "devices.gds"))
    return report, devices.templates(report), layout


def shapes(layout, cell_name, layer, datatype):
    cell = layout.cell(cell_name)
    region = kdb.Region(cell.begin_shapes_rec(layout.layer(layer, datatype))).merged()
    return sorted(([[b.left, b.bottom], [b.right, b.top]] for b in (p.bbox() for p in region.each())),
                  key=lambda box: box[0])


def test_pmos_template_matches_pcell(drawn):
    _, templates, layout = drawn
    name = devices.device_name(*PMOS)
    template = templates[name]
    box = layout.cell(name).bbox()
    assert template.bbox().tolist() == [[box.left, box.bottom], [box.right, box.top]]

    metal = shapes(layout, name, 8, 2)
    assert len(metal) == 2
    assert template.pins()["S"].bbox.tolist() == metal[0]
    assert template.pins()["D"].bbox.tolist() == metal[1]
    assert template.pins()["G"].bbox.tolist() == shapes(layout, name, 5, 2)[0]

    # W along y and L along x, as the unit cell expects
    (x0, y0), (x1, y1) = shapes(layout, name, 1, 0)[-1]
    assert y1 - y0 == 1030
    (g0, _), (g1, _) = shapes(layout, name, 5, 0)[0]
    assert g1 - g0 == 1830


def test_lv_pmos_pins_come_from_drawn_shapes(drawn):
    # The lv pmos PCell draws no pin shapes, so S, D and G are its Metal1 strips and its poly.
    _, templates, layout = drawn
    name = devices.device_name(*LV_PMOS)
    assert shapes(layout, name, 8, 2) == []
    pins = templates[name].pins()
    metal = shapes(layout, name, 8, 0)
    assert len(metal) == 2
    assert pins["S"].bbox.tolist() == metal[0]
    assert pins["D"].bbox.tolist() == metal[1]
    (g0, _), (g1, _) = pins["G"].bbox.tolist()
    assert g1 - g0 == 130


def test_tap_template_matches_pcell(drawn):
    _, templates, layout = drawn
    name = devices.device_name(*TAP)
    (x0, y0), (x1, y1) = shapes(layout, name, 1, 0)[0]
    assert (x1 - x0, y1 - y0) == (3290, 520)
    tie = templates[name].pins()["TIE"].bbox.tolist()
    metal = shapes(layout, name, 8, 0)[0]
    assert metal[0][0] <= tie[0][0] and tie[1][0] <= metal[1][0]


def test_cap_template_matches_pcell(drawn):
    # MIM of the requested size, the Metal5 plate 600 nm round it, the TopMetal1 plate over it
    _, templates, layout = drawn
    name = devices.device_name(*CAP)
    assert shapes(layout, name, 36, 0) == [[[0, 0], [4000, 5190]]]
    pins = templates[name].pins()
    assert pins["MINUS"].bbox.tolist() == shapes(layout, name, 67, 0)[0] == [[-600, -600], [4600, 5790]]
    assert pins["PLUS"].bbox.tolist() == shapes(layout, name, 126, 0)[0]
    (x0, y0), (x1, y1) = pins["PLUS"].bbox.tolist()
    assert -600 < x0 and x1 < 4600 and 0 < y0 and y1 < 5190


def test_cap_least_size_and_just_under():
    devices.check("cap_cmim", {"w": "1.14u", "l": "1.14u"})
    with pytest.raises(devices.DeviceError, match="under the kit's least"):
        devices.check("cap_cmim", {"w": "1.14u", "l": "1.135u"})
    with pytest.raises(devices.DeviceError, match="needed"):
        devices.check("cap_cmim", {"w": "4u", "l": "4u", "ng": "1"})


def test_cap_without_plates_fails():
    entry = {"kind": "cap_cmim", "params": {"w": "4u", "l": "4u"}, "pins": [], "layers": {"MIM": [[0, 0], [4000, 4000]]}}
    with pytest.raises(devices.DeviceError, match="no TopMetal1 or Metal5"):
        devices.pin_names(entry)


def test_cap_drawn_at_another_size_fails():
    entry = {"kind": "cap_cmim", "params": {"w": "4u", "l": "4u"}, "layers": {"MIM": [[0, 0], [4000, 3990]]}}
    with pytest.raises(devices.DeviceError, match="4000 x 3990"):
        devices.confirm("cap_cmim_l4u_w4u", entry)


@pytest.mark.parametrize("params, words", [
    ({"w": "1x", "l": "2u", "ng": "1"}, "'1x' is not a length"),
    ({"w": 1.0, "l": "2u", "ng": "1"}, "must be a string"),
    ({"w": "0.2u", "l": "2u", "ng": "1"}, "under the kit's least"),
    ({"w": "1.003u", "l": "2u", "ng": "1"}, "off the 5 nm grid"),
    ({"w": "1u", "l": "2u", "ng": "0"}, "whole number"),
    ({"w": "1u", "l": "2u"}, "needed"),
])
def test_garbled_parameter_fails_clearly(params, words):
    with pytest.raises(devices.DeviceError, match=words):
        devices.check("sg13_hv_pmos", params)


def test_least_size_passes_and_just_under_fails():
    devices.check("sg13_hv_pmos", {"w": "0.3u", "l": "0.4u", "ng": "1"})
    with pytest.raises(devices.DeviceError, match="under"):
        devices.check("sg13_hv_pmos", {"w": "0.3u", "l": "395n", "ng": "1"})


def test_unknown_kind_fails():
    with pytest.raises(devices.DeviceError, match="unknown device kind 'nokit_pmos'"):
        devices.check("nokit_pmos", {"w": "1u", "l": "1u", "ng": "1"})


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(devices.DeviceError, match="no KLayout set-up"):
        devices.draw([PMOS], tmp_path / "out")
