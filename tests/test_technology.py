import klayout.db as kdb
import numpy as np
import pytest
from laygo2.object.database import Design
from laygo2.object.physical import Instance

from pocketarray.tech.sg13g2.export import ExportError, export
from pocketarray.tech.sg13g2.layers import NUMBERS
from pocketarray.tech.sg13g2.technology import VIAS, WIRE, routing_grid, standard_grids


@pytest.mark.parametrize("name", ["routing_12", "routing_23", "routing_34"])
def test_neighbouring_tracks_keep_width_and_space(name, tmp_path):
    grid = standard_grids()[name]
    design = Design(name="tracks", libname="test")
    for m in range(3):
        design.route(grid=grid, mn=[[m, 0], [m, 4]])
        design.via(grid=grid, mn=[m, m])
    for n in range(3, 5):
        design.route(grid=grid, mn=[[0, n], [2, n]])
    layout = export(design, tmp_path / "tracks.gds")
    top = layout.cell("tracks")
    for metal in (grid.vlayer[0][0], grid.hlayer[0][0]):
        region = kdb.Region(top.begin_shapes_rec(layout.layer(NUMBERS[metal], 0))).merged()
        assert not region.is_empty()
        assert region.width_check(WIRE[metal]["width"]).is_empty(), metal
        assert region.space_check(WIRE[metal]["space"]).is_empty(), metal


def test_via_cell_encloses_its_cut(tmp_path):
    grid = standard_grids()["routing_23"]
    design = Design(name="one_via", libname="test")
    design.via(grid=grid, mn=[0, 0])
    layout = export(design, tmp_path / "via.gds")
    top = layout.cell("one_via")
    cut = kdb.Region(top.begin_shapes_rec(layout.layer(NUMBERS["Via2"], 0)))
    assert cut.bbox().width() == VIAS["via2"]["size"]
    for metal in ("Metal2", "Metal3"):
        pad = kdb.Region(top.begin_shapes_rec(layout.layer(NUMBERS[metal], 0)))
        assert (cut.sized(50) - pad).is_empty()
        assert not (cut.sized(51) - pad).is_empty()


def test_grid_of_distant_metals_fails():
    with pytest.raises(ValueError, match="neighbouring"):
        routing_grid("Metal1", "Metal3", [0], [0])


# MERGED SUB-CELLS
def sub_cell_layout(path, name, width):
    """A GDS with a top cell NAME that places a shared cell 'block' of the given width."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    block = layout.create_cell("block")
    block.shapes(layout.layer(NUMBERS["Metal1"], 0)).insert(kdb.Box(0, 0, width, 200))
    top = layout.create_cell(name)
    top.insert(kdb.CellInstArray(block.cell_index(), kdb.Trans()))
    layout.write(str(path))


def stack(tmp_path, second_width):
    sub_cell_layout(tmp_path / "lower.gds", "lower", 500)
    sub_cell_layout(tmp_path / "upper.gds", "upper", second_width)
    design = Design(name="column", libname="test")
    design.append(Instance(xy=np.array([0, 0]), libname="test", cellname="lower", name="XLOWER"))
    design.append(Instance(xy=np.array([0, 1000]), libname="test", cellname="upper", name="XUPPER"))
    return export(design, tmp_path / "column.gds", merged=[tmp_path / "lower.gds", tmp_path / "upper.gds"])


def test_shared_sub_cell_is_merged_once(tmp_path):
    layout = stack(tmp_path, 500)
    block = layout.cell("block")
    assert len(list(block.shapes(layout.layer(NUMBERS["Metal1"], 0)).each())) == 1


def test_shared_sub_cell_that_differs_is_refused(tmp_path):
    with pytest.raises(ExportError, match="block"):
        stack(tmp_path, 505)
