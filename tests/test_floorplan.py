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
