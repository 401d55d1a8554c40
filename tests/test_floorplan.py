import klayout.db as kdb
import pytest

from pocketarray import floorplan


def array_file(path, width, name="dac8_array", dbu=0.001):
    layout = kdb.Layout()
    layout.dbu = dbu
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(8, 0)).insert(kdb.Box(-4090, 0, width - 4090, 1000))
    layout.write(str(path))
    return path


def test_pitch_is_array_width_over_19_rounded_down(tmp_path):
    # 71360 / 19 = 3755.8, so 3750
    assert floorplan.channel_pitch(array_file(tmp_path / "a.gds", 71360)) == 3750
    assert floorplan.channel_pitch(array_file(tmp_path / "b.gds", 19 * 3760)) == 3760
    assert floorplan.channel_pitch(array_file(tmp_path / "c.gds", 19 * 3760 - 1)) == 3750


def test_pitch_never_falls_below_the_least(tmp_path):
    least = floorplan.LEAST_PITCH
    assert floorplan.channel_pitch(array_file(tmp_path / "a.gds", 19 * (least + 10))) == least + 10
    assert floorplan.channel_pitch(array_file(tmp_path / "b.gds", 19 * least)) == least
    assert floorplan.channel_pitch(array_file(tmp_path / "c.gds", 19 * least - 1)) == least
    assert floorplan.channel_pitch(array_file(tmp_path / "d.gds", 68260)) == least


@pytest.mark.parametrize("make, words", [
    (lambda path: path / "missing.gds", "is missing"),
    (lambda path: array_file(path / "other.gds", 71360, name="unit_cell"), "has no cell dac8_array"),
    (lambda path: array_file(path / "dbu.gds", 71360, dbu=0.005), "database unit"),
])
def test_pitch_refuses_a_bad_array(tmp_path, make, words):
    with pytest.raises(floorplan.FloorplanError, match=words):
        floorplan.channel_pitch(make(tmp_path))


def test_pitch_refuses_a_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout")
    with pytest.raises(floorplan.FloorplanError, match="cannot read"):
        floorplan.channel_pitch(path)


def test_column_tracks_centre_and_room():
    assert floorplan.column_tracks(3750) == {"left": 1375, "centre": 1875, "right": 2375}
    assert floorplan.column_tracks(2000) == {"left": 500, "centre": 1000, "right": 1500}
    with pytest.raises(floorplan.FloorplanError, match="no room"):
        floorplan.column_tracks(1990)


# CORE PLAN

ARRAY = (71360, 72800)
MATRIX = (75000, 45605)


def test_core_plan_by_hand():
    # a flat bias under the matrix: 75.0 um wide, 72.8 + 5 + 45.605 + 10 um tall
    plan = floorplan.core_plan({"array": ARRAY, "matrix": MATRIX, "bias": (60000, 10000)})
    assert plan["place"] == "under the matrix"
    assert (plan["width"], plan["height"]) == (75000, 133405)
    assert plan["area"] == 75000 * 133405
    assert plan["boxes"]["beside the matrix"] == (135000, 123405)
    assert plan["boxes"]["beside the core"] == (135000, 123405)


def test_core_plan_takes_a_narrow_bias_beside_the_matrix():
    # the array is 20 um wider than this matrix, so a bias of 15 um fits beside it at no cost
    plan = floorplan.core_plan({"array": (95000, 72800), "matrix": MATRIX, "bias": (15000, 40000)})
    assert plan["place"] == "beside the matrix"
    assert (plan["width"], plan["height"]) == (95000, 123405)


def test_core_plan_picks_the_least_area_whichever_is_wider():
    # a tall narrow bias goes beside the core, a flat wide one under the matrix
    tall = floorplan.core_plan({"array": ARRAY, "matrix": MATRIX, "bias": (8000, 130000)})
    flat = floorplan.core_plan({"array": ARRAY, "matrix": MATRIX, "bias": (70000, 8000)})
    assert tall["place"] == "beside the core"
    assert (tall["width"], tall["height"]) == (83000, 130000)
    assert flat["place"] == "under the matrix"
    assert (flat["width"], flat["height"]) == (75000, 131405)


def test_core_plan_strip_counts_once():
    small = floorplan.core_plan({"array": ARRAY, "matrix": MATRIX, "bias": (60000, 10000)}, strip=0)
    large = floorplan.core_plan({"array": ARRAY, "matrix": MATRIX, "bias": (60000, 10000)}, strip=1000)
    assert large["height"] - small["height"] == 1000


@pytest.mark.parametrize("sizes, words", [
    ({"array": ARRAY, "matrix": MATRIX}, "size of the bias"),
    ({"array": ARRAY, "matrix": (0, 45605), "bias": (1000, 1000)}, "matrix is 0 x"),
    ({"array": ARRAY, "matrix": MATRIX, "bias": (1000, -1)}, "bias is 1000 x -1"),
])
def test_core_plan_refuses_bad_sizes(sizes, words):
    with pytest.raises(floorplan.FloorplanError, match=words):
        floorplan.core_plan(sizes)


def test_core_report_reads_the_built_cells(tmp_path):
    (tmp_path / "gds").mkdir()
    for name, width, height in (("dac8_array", 71360, 72800), ("dac8_matrix", 75000, 45605), ("bias", 60000, 10000)):
        layout = kdb.Layout()
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(8, 0)).insert(kdb.Box(-1000, 0, width - 1000, height))
        layout.write(str(tmp_path / "gds" / f"{name}.gds"))
    lines = floorplan.report(floorplan.built_sizes(tmp_path))
    assert lines[1] == "dac8_matrix: width = 75.000 um, height = 45.605 um, area = 3420.4 um2"
    assert lines[-1] == ("dac8_core planned, bias under the matrix: width = 75.000 um, height = 133.405 um, "
                         "area = 10005.4 um2")


def test_core_report_needs_every_part(tmp_path):
    (tmp_path / "gds").mkdir()
    array_file(tmp_path / "gds" / "dac8_array.gds", 71360)
    with pytest.raises(floorplan.FloorplanError, match="dac8_matrix, and .* is missing"):
        floorplan.built_sizes(tmp_path)
