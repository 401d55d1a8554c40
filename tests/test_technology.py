import klayout.db as kdb
import pytest
from laygo2.object.database import Design

from pocketarray.tech.sg13g2.export import export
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
