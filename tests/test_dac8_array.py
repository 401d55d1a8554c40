import tomllib
from collections import Counter
from pathlib import Path

import klayout.db as kdb
import pytest

from pocketarray import sequence
from pocketarray.cells import dac8_array, unit_cell
from pocketarray.netlist import render
from pocketarray.tech.sg13g2 import devices
from pocketarray.tech.sg13g2.export import export

ROOT = Path(__file__).resolve().parent.parent
UNIT = {"w_um": 1.03, "l_um": 1.83, "l_cas_um": 0.4}


@pytest.fixture(scope="module")
def grid():
    return sequence.read_table(ROOT / "designs" / "dac8_map.txt")


@pytest.fixture(scope="module")
def built(tmp_path_factory, grid):
    folder = tmp_path_factory.mktemp("array")
    report = devices.draw(list(unit_cell.devices(UNIT).values()), folder / "devices")
    templates = devices.templates(report)
    export(unit_cell.generate(UNIT, templates), folder / "unit_cell.gds", merged=[folder / "devices" / "devices.gds"])
    drawn = dac8_array.generate(UNIT, templates, grid=grid, unit_layout=folder / "unit_cell.gds")
    return export(drawn, folder / "dac8_array.gds", merged=[folder / "unit_cell.gds"],
                  extra=dac8_array.extra(UNIT, grid))


def test_size_by_hand(built):
    # 18 units of 3510 x 3590, then 1400 gap, 520 ntap, 620 well, 1000 gap, 520 ptap and 30 pSD a side
    box = built.cell("dac8_array").bbox()
    assert (box.width(), box.height()) == (18 * 3510 + 2 * 4090, 18 * 3590 + 2 * 4090)


def test_labels_follow_the_map(built, grid):
    top = built.cell("dac8_array")
    labels = {}
    for shape in top.shapes(built.layer(63, 0)).each():
        position = shape.text_pos
        labels[((position.y - 1795) // 3590, (position.x - 1755) // 3510)] = shape.text_string
    assert len(labels) == 18 * 18
    assert all(labels[row, col] == grid[row][col] for row in range(18) for col in range(18))


def test_every_site_holds_a_unit(built):
    top = built.cell("dac8_array")
    origins = {(inst.trans.disp.x, inst.trans.disp.y) for inst in top.each_inst() if inst.cell.name == "unit_cell"}
    assert origins == {(col * 3510, row * 3590) for row in range(18) for col in range(18)}


def test_source_pins_on_metal4(built):
    top = built.cell("dac8_array")
    names = Counter(shape.text_string for shape in top.shapes(built.layer(50, 2)).each() if shape.is_text())
    assert names == Counter(sequence.SOURCES)


def test_row_with_seven_nets_fails():
    rows = [[] for _ in range(18)]
    rows[3] = sequence.SOURCES[:7]
    with pytest.raises(dac8_array.ArrayError, match="row 3 carries 7"):
        dac8_array.row_tracks(rows)
    rows[3] = sequence.SOURCES[:6]
    assert dac8_array.row_tracks(rows)[3] == {net: slot for slot, net in enumerate(sequence.SOURCES[:6])}


def test_buses_are_apart():
    xs = [dac8_array.bus_x(index, 18 * 3510) for index in range(len(sequence.SOURCES))]
    gaps = [b - a for a, b in zip(xs, xs[1:])]
    assert min(gaps) > 3000 and 0 < xs[0] and xs[-1] < 18 * 3510


def test_schematic_follows_the_map(tmp_path, grid):
    params = {"unit": UNIT}
    path = render("dac8_array", {**params, **dac8_array.context(params)}, tmp_path)
    lines = path.read_text().splitlines()
    config = tomllib.loads((ROOT / "signoff" / "dac8.toml").read_text())
    ports = next(cell["ports"] for cell in config["cell"] if cell["name"] == "dac8_array").split()
    header = next(line for line in lines if line.startswith(".subckt dac8_array"))
    assert header.split()[2:] == ports == dac8_array.PORTS
    drains = Counter(line.split()[1] for line in lines if line.startswith("XU_"))
    assert drains == Counter({**sequence.WEIGHTS, "VDDA": 69})
    assert not any(" m=" in line for line in lines)


def test_unreadable_unit_layout_fails(tmp_path, grid):
    (tmp_path / "unit_cell.gds").write_bytes(b"not a layout")
    with pytest.raises(dac8_array.ArrayError, match="cannot read"):
        dac8_array.generate(UNIT, {}, grid=grid, unit_layout=tmp_path / "unit_cell.gds")


def test_unit_layout_without_ports_fails(tmp_path, grid):
    layout = kdb.Layout()
    layout.create_cell("unit_cell")
    layout.write(str(tmp_path / "unit_cell.gds"))
    with pytest.raises(dac8_array.ArrayError, match="without a pin box"):
        dac8_array.generate(UNIT, {}, grid=grid, unit_layout=tmp_path / "unit_cell.gds")
