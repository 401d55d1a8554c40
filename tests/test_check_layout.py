import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import numpy as np
import pytest

from pocketarray import sequence
from pocketarray.check import layout as check

ROOT = Path(__file__).resolve().parent.parent
PITCH = (3510, 3590)
SIZE = sequence.SIZE
LAST = SIZE - 1
NAMES = sequence.SOURCES + [sequence.SPARE]

ARRAY_BOX = (-510, -370, LAST * PITCH[0] + 4020, LAST * PITCH[1] + 3590)  # bounding box of the stand-in units
RING_WIDTH = 520
NTAP_GAP = 600
WELL_REACH = 300
PTAP_GAP = 500
SELECT_REACH = 30


# SYNTHETIC ARRAYS

def grown(box, by):
    x0, y0, x1, y1 = box
    return (x0 - by, y0 - by, x1 + by, y1 + by)


def ring(inner, width, gap=None):
    # A gap splits the top band at its middle.
    x0, y0, x1, y1 = inner
    bands = [
        (x0 - width, y0 - width, x1 + width, y0),
        (x0 - width, y0 - width, x0, y1 + width),
        (x1, y0 - width, x1 + width, y1 + width),
    ]
    if gap is None:
        bands.append((x0 - width, y1, x1 + width, y1 + width))
    else:
        middle = (x0 + x1) // 2
        bands.append((x0 - width, y1, middle, y1 + width))
        bands.append((middle + gap, y1, x1 + width, y1 + width))
    return [kdb.Box(*band) for band in bands]


def site_name(row, col):
    if row in (0, LAST) or col in (0, LAST):
        return sequence.DUMMY
    return NAMES[(row * SIZE + col) % len(NAMES)]


def draw(path, missing=(), moved=None, arrayed=False, ntap=True, ptap=True, ntap_gap=None, ptap_gap=None,
         well_gap=None, select_bar=False, swapped=False, labels=None):
    moved = moved or {}
    labels = labels or {}
    layout = kdb.Layout()
    layout.dbu = 0.001
    active, select, well = layout.layer(1, 0), layout.layer(14, 0), layout.layer(31, 0)
    text = layout.layer(63, 0)

    # STAND-IN UNIT
    unit = layout.create_cell("unit_cell")
    unit.shapes(well).insert(kdb.Box(*ARRAY_BOX[:2], 4020, 3590))
    unit.shapes(active).insert(kdb.Box(110, 0, 3400, 520))
    unit.shapes(active).insert(kdb.Box(110, 1000, 3400, 2000))
    unit.shapes(select).insert(kdb.Box(0, 900, 3510, 2100))

    # UNITS AND LABELS
    top = layout.create_cell("dac8_array")
    if arrayed:
        top.insert(kdb.CellInstArray(unit.cell_index(), kdb.Trans(), kdb.Vector(PITCH[0], 0),
                                     kdb.Vector(0, PITCH[1]), SIZE, SIZE))
    for row in range(SIZE):
        for col in range(SIZE):
            x, y = col * PITCH[0], row * PITCH[1]
            if not arrayed and (row, col) not in missing:
                dx, dy = moved.get((row, col), (0, 0))
                top.insert(kdb.CellInstArray(unit.cell_index(), kdb.Trans(x + dx, y + dy)))
            name, dx, dy = labels.get((row, col), (site_name(row, col), 0, 0))
            top.shapes(text).insert(kdb.Text(name, kdb.Trans(x + PITCH[0] // 2 + dx, y + PITCH[1] // 2 + dy)))
    top.shapes(layout.layer(8, 2)).insert(kdb.Text("VDDA", kdb.Trans(0, 0)))

    # GUARD RINGS
    ntap_inner = grown(ARRAY_BOX, NTAP_GAP)
    ptap_inner = grown(ntap_inner, RING_WIDTH + WELL_REACH + PTAP_GAP)
    if swapped:
        ntap_inner, ptap_inner = ptap_inner, ntap_inner
    if ntap:
        for band in ring(ntap_inner, RING_WIDTH, ntap_gap):
            top.shapes(active).insert(band)
        for band in ring(grown(ntap_inner, -NTAP_GAP), NTAP_GAP + RING_WIDTH + WELL_REACH, well_gap):
            top.shapes(well).insert(band)
    if ptap:
        for band in ring(ptap_inner, RING_WIDTH, ptap_gap):
            top.shapes(active).insert(band)
            top.shapes(select).insert(band.enlarged(SELECT_REACH, SELECT_REACH))
    if select_bar:
        x0, y0, x1, y1 = ntap_inner
        top.shapes(select).insert(kdb.Box(x0 - RING_WIDTH - 100, 20000, x0 + 100, 20400))

    layout.write(str(path))
    return path


def run(path, capsys):
    code = check.main([str(path)])
    captured = capsys.readouterr()
    return code, captured.out.splitlines(), captured.err


# GOOD LAYOUTS

@pytest.mark.parametrize("arrayed", [False, True])
def test_good_layout_passes(tmp_path, capsys, arrayed):
    code, out, _ = run(draw(tmp_path / "good.gds", arrayed=arrayed), capsys)
    assert code == 0
    assert len(out) == 1 and out[0].startswith("layout check passed")


def test_ring_pieces_that_just_touch_are_closed(tmp_path, capsys):
    code, _, _ = run(draw(tmp_path / "touch.gds", ntap_gap=0, ptap_gap=0), capsys)
    assert code == 0


# DUMMY RING

@pytest.mark.parametrize("site", [(0, 0), (LAST, LAST), (0, 7), (9, LAST), (LAST, 4), (12, 0)])
def test_missing_dummy_is_named(tmp_path, capsys, site):
    code, out, _ = run(draw(tmp_path / "missing.gds", missing=[site]), capsys)
    assert code == 1
    assert out == [f"dummy site empty: row {site[0]}, col {site[1]}"]


def test_two_missing_dummies_both_named_in_order(tmp_path, capsys):
    code, out, _ = run(draw(tmp_path / "two.gds", missing=[(LAST, 3), (0, 5)]), capsys)
    assert code == 1
    assert out == ["dummy site empty: row 0, col 5", f"dummy site empty: row {LAST}, col 3"]


def test_dummy_one_nm_off_its_site_is_empty(tmp_path, capsys):
    code, out, _ = run(draw(tmp_path / "moved.gds", moved={(0, 3): (1, 0)}), capsys)
    assert code == 1
    assert out == ["dummy site empty: row 0, col 3"]


def test_whole_dummy_row_missing(tmp_path, capsys):
    code, out, _ = run(draw(tmp_path / "row.gds", missing=[(LAST, col) for col in range(SIZE)]), capsys)
    assert code == 1
    assert out == [f"dummy site empty: row {LAST}, col {col}" for col in range(SIZE)]


# GUARD RINGS

@pytest.mark.parametrize("gap", [200, 1])
def test_gap_in_ntap_ring(tmp_path, capsys, gap):
    code, out, _ = run(draw(tmp_path / "ntap.gds", ntap_gap=gap), capsys)
    assert code == 1
    assert out == ["guard ring open: ntap"]


@pytest.mark.parametrize("gap", [200, 1])
def test_gap_in_ptap_ring(tmp_path, capsys, gap):
    code, out, _ = run(draw(tmp_path / "ptap.gds", ptap_gap=gap), capsys)
    assert code == 1
    assert out == ["guard ring open: ptap"]


def test_missing_ntap_ring(tmp_path, capsys):
    code, out, _ = run(draw(tmp_path / "no_ntap.gds", ntap=False), capsys)
    assert code == 1
    assert out == ["guard ring open: ntap"]


def test_missing_ptap_ring(tmp_path, capsys):
    code, out, _ = run(draw(tmp_path / "no_ptap.gds", ptap=False), capsys)
    assert code == 1
    assert out == ["guard ring open: ptap"]


def test_both_rings_missing(tmp_path, capsys):
    code, out, _ = run(draw(tmp_path / "none.gds", ntap=False, ptap=False), capsys)
    assert code == 1
    assert out == ["guard ring open: ntap", "guard ring open: ptap"]


def test_ntap_ring_leaving_the_well_is_open(tmp_path, capsys):
    code, out, _ = run(draw(tmp_path / "well.gds", well_gap=RING_WIDTH * 4), capsys)
    assert code == 1
    assert out == ["guard ring open: ntap"]


def test_select_across_the_ntap_ring_opens_it(tmp_path, capsys):
    code, out, _ = run(draw(tmp_path / "select.gds", select_bar=True), capsys)
    assert code == 1
    assert out == ["guard ring open: ntap"]


def test_ptap_ring_inside_the_ntap_ring_is_open(tmp_path, capsys):
    code, out, _ = run(draw(tmp_path / "swapped.gds", swapped=True), capsys)
    assert code == 1
    assert out == ["guard ring open: ptap"]


# INPUTS THAT CANNOT BE CHECKED

def test_missing_file(tmp_path, capsys):
    code, out, err = run(tmp_path / "absent.gds", capsys)
    assert code == 2 and out == []
    assert "no such file" in err


def test_random_bytes(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(np.random.default_rng(7).integers(0, 256, 4096, dtype=np.uint8).tobytes())
    code, out, err = run(path, capsys)
    assert code == 2 and out == []
    assert "not a GDS file" in err


def test_truncated_gds(tmp_path, capsys):
    whole = draw(tmp_path / "whole.gds").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[:len(whole) // 2])
    code, out, err = run(path, capsys)
    assert code == 2 and out == []
    assert "unreadable GDS" in err


def test_two_top_cells(tmp_path, capsys):
    path = draw(tmp_path / "two_tops.gds")
    layout = kdb.Layout()
    layout.read(str(path))
    layout.create_cell("stray")
    layout.write(str(path))
    code, _, err = run(path, capsys)
    assert code == 2
    assert "2 top cells" in err


def test_no_unit_cell(tmp_path, capsys):
    path = draw(tmp_path / "renamed.gds")
    layout = kdb.Layout()
    layout.read(str(path))
    layout.rename_cell(layout.cell("unit_cell").cell_index(), "other_cell")
    layout.write(str(path))
    code, _, err = run(path, capsys)
    assert code == 2
    assert "no cell unit_cell" in err


def test_active_label_renamed_dummy(tmp_path, capsys):
    code, _, err = run(draw(tmp_path / "label.gds", labels={(5, 5): (sequence.DUMMY, 0, 0)}), capsys)
    assert code == 2
    assert "255 active site labels" in err


def test_extra_active_label_on_the_ring(tmp_path, capsys):
    code, _, err = run(draw(tmp_path / "extra.gds", labels={(0, 5): ("U3", 0, 0)}), capsys)
    assert code == 2
    assert "257 active site labels" in err


def test_active_label_one_nm_off_the_grid(tmp_path, capsys):
    code, _, err = run(draw(tmp_path / "off.gds", labels={(4, 9): ("U1", 1, 0)}), capsys)
    assert code == 2
    assert "grid" in err


def test_uneven_label_pitch(tmp_path, capsys):
    shifted = {(row, LAST - 1): (site_name(row, LAST - 1), 10, 0) for row in range(1, LAST)}
    code, _, err = run(draw(tmp_path / "uneven.gds", labels=shifted), capsys)
    assert code == 2
    assert "not evenly spaced along x" in err


def test_missing_active_unit(tmp_path, capsys):
    code, _, err = run(draw(tmp_path / "active.gds", missing=[(8, 8)]), capsys)
    assert code == 2
    assert "active label" in err


# COMMAND LINE

def test_command_exit_codes(tmp_path):
    good = draw(tmp_path / "good.gds")
    bad = draw(tmp_path / "bad.gds", missing=[(0, 0)], ntap=False)
    command = [sys.executable, "-m", "pocketarray.check.layout"]
    results = [subprocess.run(command + [str(path)], cwd=ROOT, capture_output=True, text=True)
               for path in (good, bad, tmp_path / "absent.gds")]
    assert [result.returncode for result in results] == [0, 1, 2]
    assert results[1].stdout.splitlines() == ["dummy site empty: row 0, col 0", "guard ring open: ntap"]
