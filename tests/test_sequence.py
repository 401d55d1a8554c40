from pathlib import Path

import numpy as np
import pytest

from pocketarray import sequence


CASES = Path(__file__).parent / "cases"
TABLE = Path(__file__).resolve().parents[1] / "designs" / "dac8_map.txt"
ODD_UNITS = ("B1", "B0", sequence.SPARE)


def flat_field(value=0.0):
    return np.full((sequence.ACTIVE, sequence.ACTIVE), value)


def active_sites(grid, name):
    return [(row, col) for row, line in enumerate(grid) for col, site in enumerate(line) if site == name]


# GRADIENT STUDY

def test_row_map_fails_the_limit():
    inl, name = sequence.worst_inl(sequence.site_map("row"))
    assert inl > 0.5
    assert name == "linear 90 deg"


def test_searched_map_under_a_tenth():
    inl, _ = sequence.worst_inl(sequence.site_map("q2"))
    assert inl < 0.1


def test_sequential_split_map_near_plan():
    inl, _ = sequence.worst_inl(sequence.site_map("sequential"))
    assert 0.22 < inl < 0.34


def test_search_figure_matches_grid_figure():
    model = sequence.SlotModel()
    slots = sequence.q2_slots()
    assert model.worst(slots) == pytest.approx(sequence.worst_inl(sequence.site_map("q2"))[0], rel=1e-9)


def test_search_is_repeatable():
    assert sequence.search(starts=1, steps=200) == sequence.search(starts=1, steps=200)


def test_linear_gradient_cancels_in_split_map():
    # Only the single B0 unit is left unmirrored, one unit at most 0.8 % off.
    grid = sequence.site_map("sequential")
    for name, error in sequence.gradients():
        if name.startswith("linear") and "+" not in name:
            assert np.abs(sequence.inl_codes(grid, error)).max() < 0.008 + 1e-9


def test_gradient_peaks():
    fields = sequence.gradients(0.008)
    assert len(fields) == 2 * len(sequence.ANGLES) + 1
    for name, error in fields:
        assert error.shape == (16, 16)
        assert np.abs(error - error.mean()).max() == pytest.approx(0.008, rel=1e-12), name


def test_worst_of_unequal_fields_in_both_orders():
    grid = sequence.site_map("sequential")
    mild, strong = flat_field(), flat_field()
    mild[1, 2] = 0.01  # one unit of U1 in the sequential map
    strong[1, 2] = 0.02
    first = sequence.worst_over(grid, [("mild", mild), ("strong", strong)])
    second = sequence.worst_over(grid, [("strong", strong), ("mild", mild)])
    assert first == second
    assert first[1] == "strong"
    assert first[0] > sequence.worst_over(grid, [("mild", mild)])[0]


def test_worst_of_no_fields_fails():
    with pytest.raises(ValueError):
        sequence.worst_over(sequence.site_map("row"), [])


# INL

def test_inl_of_one_high_unary_source():
    # U1 is 16 units of 1.01, so the full scale is 255.16 and the LSB 255.16 / 255.
    # code 16: 16.16 * 255 / 255.16 - 16 = 38.24 / 255.16 = 0.149867
    # code 15: 15 * 255 / 255.16 - 15 = -2.4 / 255.16 = -0.009406
    # code 0 and code 255 lie on the end-point line.
    grid = sequence.site_map("row")
    error = flat_field()
    error[0, :] = 0.01  # active row 0 holds all of U1 in the row map
    inl = sequence.inl_codes(grid, error)
    assert inl.shape == (256,)
    assert inl[16] == pytest.approx(0.149867, abs=1e-6)
    assert inl[15] == pytest.approx(-0.009406, abs=1e-6)
    assert inl[0] == pytest.approx(0.0, abs=1e-12)
    assert inl[255] == pytest.approx(0.0, abs=1e-12)
    assert np.argmax(np.abs(inl)) == 16


def test_inl_ignores_spare_and_dummy():
    grid = sequence.site_map("q2")
    error = flat_field()
    for row, col in active_sites(grid, sequence.SPARE):
        error[row - 1, col - 1] = 0.5
    assert np.abs(sequence.inl_codes(grid, error)).max() < 1e-12


@pytest.mark.parametrize("error", [np.zeros((16, 15)), np.full((16, 16), np.nan)])
def test_bad_error_field_fails(error):
    with pytest.raises(ValueError):
        sequence.inl_codes(sequence.site_map("row"), error)


def test_dead_array_fails():
    with pytest.raises(ValueError, match="full-scale"):
        sequence.inl_codes(sequence.site_map("row"), flat_field(-1.0))


# MAPS

@pytest.mark.parametrize("order", sequence.ORDERS)
def test_counts(order):
    grid = sequence.site_map(order)
    sequence.validate(grid)
    names = [name for line in grid for name in line]
    for name, weight in sequence.WEIGHTS.items():
        assert names.count(name) == weight
    assert names.count(sequence.SPARE) == 1
    assert names.count(sequence.DUMMY) == 68


@pytest.mark.parametrize("order", ["q2", "sequential", "centroid"])
def test_split_map_is_mirrored(order):
    grid = sequence.site_map(order)
    kind = [["odd" if name in ODD_UNITS else name for name in line] for line in grid]
    for row in range(sequence.SIZE):
        for col in range(sequence.SIZE):
            assert kind[row][col] == kind[17 - row][col] == kind[row][17 - col]

    (b1_first, b1_second) = active_sites(grid, "B1")
    assert b1_second == (17 - b1_first[0], 17 - b1_first[1])


def test_unary_source_owns_one_quad_per_quadrant():
    grid = sequence.site_map("q2")
    for name in sequence.UNARY:
        sites = active_sites(grid, name)
        quadrants = {(row > 8, col > 8) for row, col in sites}
        corners = {(row - (row - 1) % 2, col - (col - 1) % 2) for row, col in sites}
        assert len(quadrants) == 4 and len(corners) == 4, name


@pytest.mark.parametrize("order", sequence.ORDERS)
def test_at_most_six_nets_per_row(order):
    rows = sequence.nets_per_row(sequence.site_map(order))
    assert len(rows) == 18
    assert rows[0] == [] and rows[17] == []
    assert max(len(nets) for nets in rows) <= 6


def test_binary_row_carries_six_nets():
    rows = sequence.nets_per_row(sequence.site_map("q2"))
    assert max(len(nets) for nets in rows) == 6


def test_unknown_order_fails():
    with pytest.raises(sequence.MapError, match="unknown order"):
        sequence.site_map("spiral")


@pytest.mark.parametrize("slots", [list(range(15)), list(range(15)) + [14]])
def test_bad_slot_order_fails(slots):
    with pytest.raises(sequence.MapError):
        sequence.split_map(slots)


def test_centroid_order_alternates_radius():
    slots = sequence.centroid_slots()
    radius = [np.hypot(*sequence.slot_centre(slot)) for slot in slots]
    assert radius[0] == min(radius) and radius[1] == max(radius)
    assert sorted(slots) == list(range(16))


# VALIDATION

def test_validate_one_unit_past_count_fails():
    grid = sequence.site_map("row")
    grid[1][1] = "U2"
    with pytest.raises(sequence.MapError, match="U1 has 15 units"):
        sequence.validate(grid)


def test_validate_ring_site_fails():
    grid = sequence.site_map("row")
    grid[0][5], grid[16][1] = grid[16][1], grid[0][5]
    with pytest.raises(sequence.MapError, match="ring site"):
        sequence.validate(grid)


@pytest.mark.parametrize("change", ["short", "long row", "unknown"])
def test_validate_shape_and_names_fail(change):
    grid = sequence.site_map("row")
    if change == "short":
        grid = grid[:17]
    elif change == "long row":
        grid[3].append(sequence.DUMMY)
    else:
        grid[3][3] = "U16"
    with pytest.raises(sequence.MapError):
        sequence.validate(grid)


# TABLE

def test_round_trip(tmp_path):
    path = tmp_path / "map.txt"
    for order in sequence.ORDERS:
        grid = sequence.site_map(order)
        sequence.write_table(grid, path)
        assert sequence.read_table(path) == grid


def test_table_reads_like_the_layout(tmp_path):
    path = tmp_path / "map.txt"
    sequence.write_table(sequence.site_map("row"), path)
    lines = path.read_text().splitlines()
    assert lines[0].startswith("#") and sequence.TABLE_COMMAND in lines[0]
    body = [line.split() for line in lines if not line.startswith("#")]
    assert len(body) == 18
    assert body[1][1:17] == ["B0", "B1", "B2", "B2"] + ["B3"] * 8 + ["B2", "B2", "B1", "SPARE"]
    assert body[16][1:17] == ["U1"] * 16


def test_committed_table_is_chosen_map():
    assert sequence.read_table(TABLE) == sequence.chosen()


def test_missing_table_fails(tmp_path):
    with pytest.raises(sequence.MapError, match="absent.txt"):
        sequence.read_table(tmp_path / "absent.txt")


@pytest.mark.parametrize("case, message", [
    ("dac8_map_garbled.txt", "expected 18 names, found 17"),
    ("dac8_map_counts.txt", "wrong counts"),
])
def test_bad_table_fails(case, message):
    with pytest.raises(sequence.MapError, match=message):
        sequence.read_table(CASES / case)


def test_table_with_unknown_name_fails(tmp_path):
    path = tmp_path / "map.txt"
    sequence.write_table(sequence.site_map("row"), path)
    path.write_text(path.read_text().replace("U7 ", "U7;", 1))
    with pytest.raises(sequence.MapError, match="unknown name 'U7;'"):
        sequence.read_table(path)


def test_table_with_extra_row_fails(tmp_path):
    path = tmp_path / "map.txt"
    sequence.write_table(sequence.site_map("row"), path)
    path.write_text(path.read_text() + " ".join([sequence.DUMMY] * 18) + "\n")
    with pytest.raises(sequence.MapError, match="18 rows, found 19"):
        sequence.read_table(path)


def test_empty_table_fails(tmp_path):
    path = tmp_path / "map.txt"
    path.write_text("# nothing\n")
    with pytest.raises(sequence.MapError, match="18 rows, found 0"):
        sequence.read_table(path)


# COMMAND

def test_command_without_option_fails():
    with pytest.raises(SystemExit) as exit:
        sequence.main([])
    assert exit.value.code != 0


def test_command_writes_table(tmp_path):
    path = tmp_path / "map.txt"
    assert sequence.main(["--write", str(path)]) == 0
    assert sequence.read_table(path) == sequence.chosen()
