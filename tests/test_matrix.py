import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from pocketarray import sequence
from pocketarray.blocks import dac8_matrix
from pocketarray.netlist import render
from pocketarray.tech.sg13g2.export import export
from pocketarray.tech.sg13g2.layers import NUMBERS

from layout_helpers import region

ROOT = Path(__file__).resolve().parent.parent
PITCH = 3740
HEIGHT = 45605
BUFFER_HEIGHT = 15110

# PINS OF THE BUILT CELLS, IN THEIR OWN COORDINATES
RAILS = [("VSS", 185, 485), ("VDDD", 3070, 3370), ("VDDD", 8705, 9205), ("VDDA", 15575, 17085),
         ("VSS", 17305, 17515), ("VDDA", 20175, 20495), ("VDDA", 43355, 44085)]
LINES = [("CLK", 2640, 2930), ("CLKB", 3510, 3800), ("OUTN", 30605, 31605), ("OUTP", 31845, 32845)]
TRACKS = [("D", 1775, 0, 1975, 400), ("SW", 1730, HEIGHT - 500, 2020, HEIGHT)]


def write_cell(folder, name, width, height, pins):
    """A stand-in for a built cell: a boundary shape and labelled pin boxes."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(NUMBERS["Metal1"], 0)).insert(kdb.Box(0, 0, width, height))
    for net, layer, box in pins:
        shapes = cell.shapes(layout.layer(NUMBERS[layer], 2))
        shapes.insert(kdb.Box(*box))
        shapes.insert(kdb.Text(net, kdb.Trans(kdb.Box(*box).center().x, kdb.Box(*box).center().y)))
        cell.shapes(layout.layer(NUMBERS[layer], 0)).insert(kdb.Box(*box))
    layout.write(str(folder / "gds" / f"{name}.gds"))


def write_row(folder, output_width=1000, buffer_height=BUFFER_HEIGHT, buffer_width=PITCH, vdda=RAILS[3]):
    (folder / "gds").mkdir(parents=True, exist_ok=True)
    channel = [(net, "Metal1", (0, bottom, PITCH, top)) for net, bottom, top in RAILS if (net, bottom, top) != RAILS[3]]
    channel.append((vdda[0], "Metal1", (0, vdda[1], PITCH, vdda[2])))
    channel += [(net, "Metal3", (0, bottom, PITCH, top)) for net, bottom, top in LINES if net.startswith("CLK")]
    channel += [(net, "Metal3", (0, bottom, PITCH, bottom + output_width))
                for net, bottom, top in LINES if net.startswith("OUT")]
    channel += [(net, "Metal2", box) for net, *box in TRACKS]
    for cell in dac8_matrix.variants():
        write_cell(folder, cell, PITCH, HEIGHT, channel)
    buffer = [("CLK", "Metal2", (550, 0, 750, 600)), ("VSS", "Metal4", (2600, buffer_height - 400, 2800, buffer_height)),
              ("VSS", "Metal1", (0, 185, buffer_width, 485))]
    write_cell(folder, "clock_buffer", buffer_width, buffer_height, buffer)
    return folder


@pytest.fixture(scope="module")
def row_build(tmp_path_factory):
    return write_row(tmp_path_factory.mktemp("row"))


@pytest.fixture(scope="module")
def built(row_build):
    design = dac8_matrix.generate({}, {}, build=row_build)
    layout = export(design, row_build / "dac8_matrix.gds", merged=dac8_matrix.merged(row_build / "."))
    return layout, layout.cell("dac8_matrix")


# ORDER AND PORTS
def test_channels_follow_the_source_buses():
    row = dac8_matrix.channels()
    assert [source for source, _, _, _ in row] == sequence.SOURCES
    assert [cell for _, cell, _, _ in row] == ["channel_unary"] * 15 + ["channel_b3", "channel_b2", "channel_b1",
                                                                        "channel_b0"]
    assert [data for _, _, data, _ in row] == [f"T{k}" for k in range(15)] + ["B3", "B2", "B1", "B0"]
    assert [node for _, _, _, node in row] == [f"SU{k}" for k in range(1, 16)] + ["SB3", "SB2", "SB1", "SB0"]


def test_port_order():
    assert dac8_matrix.PORTS == (["CLK"] + [f"T{k}" for k in range(15)] + ["B3", "B2", "B1", "B0"]
                                 + [f"SU{k}" for k in range(1, 16)] + ["SB3", "SB2", "SB1", "SB0"]
                                 + ["OUTP", "OUTN", "VDDD", "VDDA", "VSS"])
    config = tomllib.loads((ROOT / "signoff" / "dac8.toml").read_text())
    entry = next(cell for cell in config["cell"] if cell["name"] == "dac8_matrix")
    assert entry["ports"].split() == dac8_matrix.PORTS
    assert "joined" not in entry


# LAYOUT
def test_width_is_nineteen_pitches_and_the_buffer(built):
    layout, cell = built
    box = cell.bbox()
    assert (box.left, box.bottom, box.right, box.top) == (0, 0, 19 * PITCH + PITCH, HEIGHT)


def test_cells_in_row_order(built):
    layout, cell = built
    placed = sorted((inst.trans.disp.x, layout.cell(inst.cell_index).name) for inst in cell.each_inst())
    assert placed == [(index * PITCH, name) for index, (_, name, _, _) in enumerate(dac8_matrix.channels())] + [
        (19 * PITCH, "clock_buffer")]


def top_pins(layout, cell):
    found = []
    for layer in ("Metal1", "Metal2", "Metal3"):
        shapes = list(cell.shapes(layout.layer(NUMBERS[layer], 2)).each())
        for text in (shape for shape in shapes if shape.is_text()):
            boxes = [shape.box for shape in shapes if shape.is_box() and shape.box.contains(text.text_pos)]
            found.append((text.text_string, layer, boxes[0]))
    return found


def test_every_port_labelled_once_on_its_metal(built):
    layout, cell = built
    found = top_pins(layout, cell)
    assert sorted(name for name, _, _ in found) == sorted(dac8_matrix.PORTS)
    layers = {name: layer for name, layer, _ in found}
    assert {layers[name] for name in ("OUTP", "OUTN")} == {"Metal3"}
    assert {layers[name] for name in ("VDDD", "VDDA", "VSS")} == {"Metal1"}
    assert {layers[name] for name in dac8_matrix.PORTS[:-5]} == {"Metal2"}


def test_data_at_the_bottom_and_switch_nodes_at_the_top_of_their_channels(built):
    layout, cell = built
    boxes = {name: box for name, _, box in top_pins(layout, cell)}
    for index, (_, _, data, node) in enumerate(dac8_matrix.channels()):
        assert boxes[data].bottom == 0 and index * PITCH < boxes[data].center().x < (index + 1) * PITCH
        assert boxes[node].top == HEIGHT and index * PITCH < boxes[node].center().x < (index + 1) * PITCH
    assert boxes["CLK"].bottom == 0 and boxes["CLK"].left > 19 * PITCH


def test_outputs_run_on_to_the_right_edge_wide_enough(built):
    layout, cell = built
    metal3 = region(layout, cell, "Metal3")
    for net, bottom, top in LINES[2:]:
        line = kdb.Region(kdb.Box(0, bottom, 20 * PITCH, top))
        assert (line - metal3).is_empty(), net
        assert top - bottom >= dac8_matrix.OUTPUT_WIDTH
    assert not (region(layout, cell, "Via2") & kdb.Region(kdb.Box(19 * PITCH, 30000, 20 * PITCH, 33000))).count()


def test_supplies_join_over_the_buffer_column(built):
    layout, cell = built
    column = kdb.Region(kdb.Box(19 * PITCH, BUFFER_HEIGHT, 20 * PITCH, HEIGHT))
    metal1 = region(layout, cell, "Metal1") & column
    for net, bottom, top in RAILS[3:]:
        assert (kdb.Region(kdb.Box(19 * PITCH, bottom, 20 * PITCH, top)) - metal1).is_empty(), (net, bottom)
    strap = region(layout, cell, "Metal2") & column
    assert strap.bbox().bottom == RAILS[3][1] and strap.bbox().top == RAILS[-1][2]
    assert strap.bbox().width() >= dac8_matrix.STRAP
    via1 = region(layout, cell, "Via1") & column
    assert via1.count() == 2 * 3 + 1
    metal4 = region(layout, cell, "Metal4") & column
    assert metal4.bbox().center().x == 19 * PITCH + 2700 and metal4.bbox().top >= sum(RAILS[4][1:]) // 2


# LIMITS AND REFUSALS
def test_outputs_narrower_than_their_current_allows_are_refused(tmp_path):
    dac8_matrix.generate({}, {}, build=write_row(tmp_path / "last", output_width=510))
    with pytest.raises(dac8_matrix.MatrixError, match="under the 510 nm"):
        dac8_matrix.generate({}, {}, build=write_row(tmp_path / "past", output_width=505))


def test_buffer_as_tall_as_the_channels_is_taken_and_taller_refused(tmp_path):
    dac8_matrix.plan(write_row(tmp_path / "last", buffer_height=HEIGHT))
    with pytest.raises(dac8_matrix.MatrixError, match="taller than"):
        dac8_matrix.plan(write_row(tmp_path / "past", buffer_height=HEIGHT + 5))


def test_vdda_rail_too_near_the_buffer_is_refused(tmp_path):
    near = ("VDDA", BUFFER_HEIGHT + 220, 17085)
    dac8_matrix.generate({}, {}, build=write_row(tmp_path / "last", vdda=near))
    with pytest.raises(dac8_matrix.MatrixError, match="VDDA rails and one VSS rail above"):
        dac8_matrix.generate({}, {}, build=write_row(tmp_path / "past", vdda=("VDDA", BUFFER_HEIGHT + 215, 17085)))


def test_buffer_of_another_width_or_missing_cells_are_refused(tmp_path):
    with pytest.raises(dac8_matrix.MatrixError, match="not one pitch"):
        dac8_matrix.plan(write_row(tmp_path / "wide", buffer_width=PITCH + 10))
    from pocketarray.cells.channel import ChannelError
    folder = write_row(tmp_path / "missing")
    (folder / "gds" / "channel_b2.gds").unlink()
    with pytest.raises(ChannelError, match="channel_b2"):
        dac8_matrix.plan(folder)


# SCHEMATIC
@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    params = tomllib.loads((ROOT / "designs" / "dac8.toml").read_text())
    path = render("dac8_matrix", {**params, **dac8_matrix.context(params)}, tmp_path_factory.mktemp("netlist"))
    return path.read_text()


def test_schematic_row_and_ports(netlist):
    lines = netlist.splitlines()
    header = next(line for line in lines if line.startswith(".subckt dac8_matrix"))
    assert header.split()[2:] == dac8_matrix.PORTS
    body = lines[lines.index(header) + 1:lines.index(".ends dac8_matrix")]
    instances = [line.split() for line in body]
    assert [words[0] for words in instances] == [f"X{source}" for source in sequence.SOURCES] + ["XBUFFER"]
    for words, (source, cell, data, node) in zip(instances, dac8_matrix.channels()):
        assert words[1:] == [data, "CK", "CKB", node, "OUTP", "OUTN", "VDDD", "VDDA", "VSS", cell]
    assert instances[-1][1:] == ["CLK", "CK", "CKB", "VDDD", "VSS", "clock_buffer"]


def test_schematic_defines_each_cell_once(netlist):
    names = [line.split()[1] for line in netlist.splitlines() if line.startswith(".subckt")]
    assert len(names) == len(set(names))
    assert set(names) == {"dac8_matrix", "channel_unary", "channel_b3", "channel_b2", "channel_b1", "channel_b0",
                          "switch_pair", "switch_pair_b3", "switch_pair_b2", "switch_pair_b1", "switch_pair_b0",
                          "retimer", "latch", "level_shifter", "driver", "clock_buffer"}
    assert " m=" not in netlist


# MATRIX TESTBENCH
# The extracted netlist is flat, so channel XU1's node GP is xu1_gp there. Each channel is probed at
# its own gate nodes in both directions, and its delay printed under the name the skew script reads.
def test_bench_probes_every_channel_once_under_its_own_name():
    deck = (ROOT / "benches" / "matrix.sp").read_text().lower()
    for source in sequence.SOURCES:
        net = source.lower()
        for direction, edge in (("up", "clk3"), ("down", "clk4")):
            probe = f"meas tran {direction}_{net} when v(xdut.x{net}_gp)=v(xdut.x{net}_gn) td=$&{edge}"
            assert deck.count(probe) == 1, probe
            assert deck.count(f"let delay_ns_{net}_{direction} = ({direction}_{net} - {edge}) * 1e9") == 1
    assert deck.count("meas tran up_") == deck.count("meas tran down_") == len(sequence.SOURCES)


def test_bench_loads_each_switch_node_with_its_weight():
    deck = (ROOT / "benches" / "matrix.sp").read_text().lower()
    for source in sequence.SOURCES:
        net, units = source.lower(), sequence.WEIGHTS[source]
        assert f"i{net[0]}{net[1:]} vdda s{net} {{{units}*iunit}}" in deck
        assert f"c{net[0]}{net[1:]} s{net} vdda {{{units}*cunit}}" in deck
