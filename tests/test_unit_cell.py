import shutil
import subprocess
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from pocketarray import design as design_file
from pocketarray.cells import unit_cell
from pocketarray.netlist import render
from pocketarray.tech.sg13g2 import devices
from pocketarray.tech.sg13g2.export import ExportError, export

ROOT = Path(__file__).resolve().parent.parent
UNIT = {"w_um": 1.03, "l_um": 1.83, "l_cas_um": 0.4}


def test_size_by_hand():
    # strip 1830 + 680 + 400 + 680 - 300 = 3290, plus 110 a side
    # rows 250 + 1260 + 1030 + 180 + 300 + 180 + 300 + 90 = 3590
    assert unit_cell.size(UNIT) == (3510, 3590)
    assert unit_cell.tap_width(UNIT) == 3290


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("unit")
    report = devices.draw(list(unit_cell.devices(UNIT).values()), folder / "devices")
    drawn = unit_cell.generate(UNIT, devices.templates(report))
    return export(drawn, folder / "unit_cell.gds", merged=[folder / "devices" / "devices.gds"])


def test_ports_are_labelled_on_metal(built):
    top = built.cell("unit_cell")
    labels = {}
    for layer in (8, 10):
        for shape in top.shapes(built.layer(layer, 2)).each():
            if shape.is_text():
                labels[shape.text.string] = layer
    assert labels == {"D": 10, "VB": 8, "VCAS": 8, "VDDA": 8}


def test_well_covers_the_cell(built):
    top = built.cell("unit_cell")
    well = kdb.Region(top.begin_shapes_rec(built.layer(31, 0))).merged()
    assert (kdb.Region(kdb.Box(0, 0, 3510, 3590)) - well).is_empty()


def test_missing_device_layout_fails(tmp_path):
    drawn = unit_cell.generate(UNIT, fake_templates())
    with pytest.raises(ExportError, match="missing"):
        export(drawn, tmp_path / "unit_cell.gds", merged=[tmp_path / "devices.gds"])


def fake_templates():
    report = {}
    for kind, params in unit_cell.devices(UNIT).values():
        pins = [{"layer": "Metal1", "xy": [[70, 0], [230, 1030]]}, {"layer": "Metal1", "xy": [[2280, 0], [2440, 1030]]},
                {"layer": "GatPoly", "xy": [[340, -180], [2170, 1210]]}]
        report[devices.device_name(kind, params)] = {"kind": kind, "params": params, "pins": pins,
                                                     "bbox": [[0, 0], [100, 100]]}
    return devices.templates(report)


def test_netlist_ports_follow_the_configuration(tmp_path):
    path = render("unit_cell", {"unit": UNIT}, tmp_path)
    header = next(line for line in path.read_text().splitlines() if line.startswith(".subckt"))
    config = tomllib.loads((ROOT / "signoff" / "dac8.toml").read_text())
    ports = next(cell["ports"] for cell in config["cell"] if cell["name"] == "unit_cell")
    assert header.split()[2:] == ports.split() == unit_cell.PORTS
    assert "m=" not in path.read_text()


def test_missing_unit_section_fails(tmp_path):
    path = tmp_path / "dac8.toml"
    path.write_text("[dac]\nbits = 8\n")
    with pytest.raises(design_file.DesignError, match="no \\[unit\\]"):
        design_file.unit(design_file.load(path))


def test_fault_patches_apply(tmp_path):
    for patch in sorted((ROOT / "tests" / "faults").glob("*.patch")):
        copy = tmp_path / patch.stem
        shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".venv", "build", ".git"))
        run = subprocess.run(["patch", "-p1", "--dry-run", "--fuzz=0", "-i", str(patch)], cwd=copy,
                             capture_output=True, text=True)
        assert run.returncode == 0, run.stdout + run.stderr
        assert "offset" not in run.stdout, f"{patch.name} applies only at an offset: {run.stdout}"
