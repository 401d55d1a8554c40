import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from pocketarray import design, sequence
from pocketarray.measure import gradient


ROOT = Path(__file__).resolve().parents[1]
PITCH = (3510, 3590)  # site pitch, nm
L_CAS_UM = design.unit(design.load())["l_cas_um"]
PEAK = "0.008"


# SYNTHETIC ARRAY

def write_layout(path, grid, skip=None, moved=None):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("dac8_array")
    layer = layout.layer(63, 0)
    for row, names in enumerate(grid):
        for column, name in enumerate(names):
            if (row, column) == skip:
                continue
            x = column * PITCH[0] + PITCH[0] // 2
            y = row * PITCH[1] + PITCH[1] // 2
            if moved and column == moved[0]:
                x += moved[1]
            cell.shapes(layer).insert(db.Text(name, db.Trans(x, y)))
    layout.write(str(path))
    return path


def cascodes(grid):
    units = []
    for row, names in enumerate(grid):
        for column, name in enumerate(names):
            drain = "VDDA" if name in (sequence.DUMMY, sequence.SPARE) else name
            units.append({"drain": drain, "gate": "VCAS", "source": f"a_{column}_{row}#",
                          "l": design.um_text(L_CAS_UM)})
    return units


def netlist_text(units, extra=()):
    ports = " ".join(["VDDA", "VSS", "VB", "VCAS", *sequence.SOURCES])
    lines = ["* dac8_array, extracted by Magic", f".subckt dac8_array {ports}"]
    for index, unit in enumerate(units):
        inner = unit["source"]
        lines.append(f"X{2 * index} {inner} VB VDDA VDDA sg13_hv_pmos ad=0.1957p pd=1.41u "
                     f"as=0.3502p ps=2.74u w=1.03u l=1.83u pre_layout=0")

        # Magic may swap drain and source, and long lines get continued
        drain, source = unit["drain"], unit["source"]
        if index % 7 == 3:
            drain, source = source, drain
        device = f"X{2 * index + 1} {drain} {unit['gate']} {source} VDDA sg13_hv_pmos"
        sizes = f"ad=0.3502p pd=2.74u as=0.1957p ps=1.41u w=1.03u l={unit['l']} pre_layout=0"
        if index % 5 == 0:
            lines += [f"{device} ad=0.3502p pd=2.74u", f"+ as=0.1957p ps=1.41u w=1.03u l={unit['l']}"]
        else:
            lines.append(f"{device} {sizes}")
        lines.append(f"Cw{index} {unit['drain']} VB 8.68e-17")
    lines += list(extra)
    lines += ["C0 a_0_0# VSS 0 $ **FLOATING", "Rsubstrate untied_substrate 0 1m", ".ends dac8_array"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def grid():
    return sequence.chosen()


@pytest.fixture
def layout(tmp_path, grid):
    return write_layout(tmp_path / "dac8_array.gds", grid)


def write_netlist(folder, units, extra=()):
    path = folder / "dac8_array.spice"
    path.write_text(netlist_text(units, extra))
    return path


def bench(layout, netlist, peak=PEAK, capsys=None):
    environ = {"SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(Path(netlist).parent),
               "SIGNOFF_CORNER": "tt"}
    if peak is not None:
        environ["SIGNOFF_GRADIENT"] = peak
    status = gradient.main(["--gds", str(layout)], environ)
    output = capsys.readouterr() if capsys else None
    return status, output


def figures(stdout):
    return dict(re.findall(r"^(\w+) = (\S+)$", stdout, re.MULTILINE))


def first_site(grid, name):
    return next(index for index, site in enumerate(site for row in grid for site in row) if site == name)


# GOOD PAIR

def test_good_pair_prints_inl_only(tmp_path, layout, grid, capsys):
    status, output = bench(layout, write_netlist(tmp_path, cascodes(grid)), capsys=capsys)
    assert status == 0, output.err
    judged = [line for line in output.out.splitlines() if " = " in line]
    assert len(judged) == 1 and judged[0].startswith("inl_lsb = ")


def test_inl_equals_model_of_same_grid(tmp_path, layout, grid, capsys):
    status, output = bench(layout, write_netlist(tmp_path, cascodes(grid)), capsys=capsys)
    inl, worst = sequence.worst_inl(grid, float(PEAK))
    assert status == 0, output.err
    assert float(figures(output.out)["inl_lsb"]) == pytest.approx(inl, rel=1e-5)
    assert f": {worst}\n" in output.out


def test_command_line_run(tmp_path, layout, grid):
    netlist = write_netlist(tmp_path, cascodes(grid))
    environ = {**os.environ, "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path),
               "SIGNOFF_GRADIENT": PEAK, "PA_ARRAY_GDS": str(layout)}
    run = subprocess.run([sys.executable, "-m", "pocketarray.measure.gradient"], cwd=ROOT, env=environ,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    assert float(figures(run.stdout)["inl_lsb"]) == pytest.approx(sequence.worst_inl(grid, 0.008)[0], rel=1e-5)


def test_command_line_failure_exits_nonzero(tmp_path, layout):
    environ = {**os.environ, "SIGNOFF_NETLIST": str(tmp_path / "absent.spice"), "SIGNOFF_GRADIENT": PEAK,
               "PA_ARRAY_GDS": str(layout)}
    run = subprocess.run([sys.executable, "-m", "pocketarray.measure.gradient"], cwd=ROOT, env=environ,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode != 0
    assert "inl_lsb" not in run.stdout
    assert "absent.spice" in run.stderr


def test_lower_case_net_names_count(tmp_path, layout, grid, capsys):
    units = cascodes(grid)
    for unit in units:
        unit["drain"] = unit["drain"].lower()
        unit["gate"] = unit["gate"].lower()
    status, output = bench(layout, write_netlist(tmp_path, units), capsys=capsys)
    assert status == 0, output.err


# UNIT COUNTS

@pytest.mark.parametrize("origin, target", [("U1", "U2"), ("U2", "U1"), ("B0", "B3"), ("B3", "B0")])
def test_unit_on_another_net_names_both(tmp_path, layout, grid, capsys, origin, target):
    units = cascodes(grid)
    units[first_site(grid, origin)]["drain"] = target
    status, output = bench(layout, write_netlist(tmp_path, units), capsys=capsys)
    assert status == 1
    assert f"{origin} counts {sequence.WEIGHTS[origin]} in the layout and " \
           f"{sequence.WEIGHTS[origin] - 1} in the netlist" in output.err
    assert f"{target} counts {sequence.WEIGHTS[target]} in the layout and " \
           f"{sequence.WEIGHTS[target] + 1} in the netlist" in output.err
    assert "inl_lsb" not in output.out


def test_spare_on_a_source_fails(tmp_path, layout, grid, capsys):
    units = cascodes(grid)
    units[first_site(grid, sequence.SPARE)]["drain"] = "B0"
    status, output = bench(layout, write_netlist(tmp_path, units), capsys=capsys)
    assert status == 1
    assert "VDDA counts 69 in the layout and 68 in the netlist" in output.err
    assert "B0 counts 1 in the layout and 2 in the netlist" in output.err


def test_extra_dummy_cascode_fails(tmp_path, layout, grid, capsys):
    extra = [f"X9999 VDDA VCAS a_extra# VDDA sg13_hv_pmos w=1.03u l={design.um_text(L_CAS_UM)}"]
    status, output = bench(layout, write_netlist(tmp_path, cascodes(grid), extra), capsys=capsys)
    assert status == 1
    assert "the netlist has 325 cascodes, not 324" in output.err


def test_missing_cascode_fails(tmp_path, layout, grid, capsys):
    units = cascodes(grid)
    units[first_site(grid, "U7")]["gate"] = "VB"
    status, output = bench(layout, write_netlist(tmp_path, units), capsys=capsys)
    assert status == 1
    assert "the netlist has 323 cascodes, not 324" in output.err
    assert "U7 counts 16 in the layout and 15 in the netlist" in output.err


def test_cascode_on_no_source_fails(tmp_path, layout, grid, capsys):
    units = cascodes(grid)
    units[first_site(grid, "U3")]["drain"] = "a_floating#"
    status, output = bench(layout, write_netlist(tmp_path, units), capsys=capsys)
    assert status == 1
    assert "cascodes on no source net: X" in output.err


def test_cascode_joining_two_sources_fails(tmp_path, layout, grid, capsys):
    units = cascodes(grid)
    units[first_site(grid, "U3")]["source"] = "U4"
    status, output = bench(layout, write_netlist(tmp_path, units), capsys=capsys)
    assert status == 1
    assert "joins U3 and U4" in output.err


@pytest.mark.parametrize("factor, passes", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_cascode_length_limit(tmp_path, layout, grid, capsys, factor, passes):
    units = cascodes(grid)
    units[first_site(grid, "U5")]["l"] = f"{L_CAS_UM * factor * 1000:.4f}n"
    status, output = bench(layout, write_netlist(tmp_path, units), capsys=capsys)
    assert status == (0 if passes else 1), output.err
    if not passes:
        assert "U5 counts 16 in the layout and 15 in the netlist" in output.err


# NETLIST FILE

def test_missing_netlist_fails(tmp_path, layout, capsys):
    status, output = bench(layout, tmp_path / "absent.spice", capsys=capsys)
    assert status == 1
    assert "netlist not found" in output.err


def test_binary_netlist_fails(tmp_path, layout, capsys):
    netlist = tmp_path / "dac8_array.spice"
    netlist.write_bytes(bytes(range(128, 256)))
    status, output = bench(layout, netlist, capsys=capsys)
    assert status == 1
    assert "does not read as text" in output.err


def test_unset_netlist_fails(layout, capsys):
    status = gradient.main(["--gds", str(layout)], {"SIGNOFF_GRADIENT": PEAK})
    assert status == 1
    assert "SIGNOFF_NETLIST is not set" in capsys.readouterr().err


@pytest.mark.parametrize("line", [
    "X9999 VDDA VCAS a_extra# VDDA sg13_hv_pmos w=1.03u l=0.4uu",
    "X9999 VDDA VCAS a_extra# sg13_hv_pmos w=1.03u l=0.4u",
    "X9999 VDDA VCAS a_extra# VDDA sg13_hv_pmos w=1.03u",
    "X9999 VDDA VCAS a_extra# VDDA sg13_hv_pmos w=1.03u l=",
    "X9999 VDDA VCAS a_extra# VDDA sg13_hv_pmos w=1.03u l=0.4u VSS",
    "X9999 VDDA",
    "Q9999 VDDA VCAS a_extra# qnpn",
])
def test_garbled_device_line_fails(tmp_path, layout, grid, capsys, line):
    status, output = bench(layout, write_netlist(tmp_path, cascodes(grid), [line]), capsys=capsys)
    assert status == 1
    assert "X9999" in output.err or "Q9999" in output.err


def test_netlist_without_subcircuit_fails(tmp_path, layout, grid, capsys):
    netlist = write_netlist(tmp_path, cascodes(grid))
    netlist.write_text("\n".join(line for line in netlist.read_text().splitlines()
                                 if not line.startswith(".subckt")))
    status, output = bench(layout, netlist, capsys=capsys)
    assert status == 1
    assert "0 subcircuits" in output.err


def test_spice_numbers():
    assert gradient.spice_number("0.4u") == pytest.approx(4e-7)
    assert gradient.spice_number("400n") == pytest.approx(4e-7)
    assert gradient.spice_number("4e-07") == pytest.approx(4e-7)
    assert gradient.spice_number("2meg") == pytest.approx(2e6)
    with pytest.raises(ValueError):
        gradient.spice_number("0.4um")


# GRADIENT PEAK

@pytest.mark.parametrize("peak", [None, "", "  "])
def test_missing_gradient_fails(tmp_path, layout, grid, capsys, peak):
    status, output = bench(layout, write_netlist(tmp_path, cascodes(grid)), peak=peak, capsys=capsys)
    assert status == 1
    assert "SIGNOFF_GRADIENT is not set" in output.err
    assert "inl_lsb" not in output.out


@pytest.mark.parametrize("peak", ["0.008x", "eight", "nan", "0", "-0.001", "1", "1.0001", "inf"])
def test_garbled_gradient_fails(tmp_path, layout, grid, capsys, peak):
    status, output = bench(layout, write_netlist(tmp_path, cascodes(grid)), peak=peak, capsys=capsys)
    assert status == 1
    assert "SIGNOFF_GRADIENT" in output.err
    assert "inl_lsb" not in output.out


@pytest.mark.parametrize("peak", ["0.0001", "0.9999"])
def test_gradient_just_inside_limits_passes(tmp_path, layout, grid, capsys, peak):
    status, output = bench(layout, write_netlist(tmp_path, cascodes(grid)), peak=peak, capsys=capsys)
    assert status == 0, output.err
    assert float(figures(output.out)["inl_lsb"]) == pytest.approx(sequence.worst_inl(grid, float(peak))[0], rel=1e-5)


# LAYOUT LABELS

def test_missing_layout_fails(tmp_path, grid, capsys):
    status, output = bench(tmp_path / "absent.gds", write_netlist(tmp_path, cascodes(grid)), capsys=capsys)
    assert status == 1
    assert "layout not found" in output.err


def test_garbled_layout_fails(tmp_path, grid, capsys):
    broken = tmp_path / "broken.gds"
    broken.write_bytes(b"not a layout\n" * 8)
    status, output = bench(broken, write_netlist(tmp_path, cascodes(grid)), capsys=capsys)
    assert status == 1
    assert "broken.gds" in output.err


def test_layout_path_from_environment(tmp_path, layout, grid, capsys):
    environ = {"SIGNOFF_NETLIST": str(write_netlist(tmp_path, cascodes(grid))), "SIGNOFF_GRADIENT": PEAK,
               "PA_ARRAY_GDS": str(layout)}
    assert gradient.main([], environ) == 0, capsys.readouterr().err


@pytest.mark.parametrize("site", [(0, 0), (9, 9), (17, 5)])
def test_missing_label_fails(tmp_path, grid, capsys, site):
    layout = write_layout(tmp_path / "dac8_array.gds", grid, skip=site)
    status, output = bench(layout, write_netlist(tmp_path, cascodes(grid)), capsys=capsys)
    assert status == 1
    assert "no label" in output.err or "not 18 x 18" in output.err


def test_seventeen_columns_fail(tmp_path, grid, capsys):
    narrow = [row[:-1] for row in grid]
    layout = write_layout(tmp_path / "dac8_array.gds", narrow)
    status, output = bench(layout, write_netlist(tmp_path, cascodes(grid)), capsys=capsys)
    assert status == 1
    assert "17 columns and 18 rows" in output.err


def test_nineteen_columns_fail(tmp_path, grid, capsys):
    layout = write_layout(tmp_path / "dac8_array.gds", grid)
    wide = db.Layout()
    wide.read(str(layout))
    wide.top_cell().shapes(wide.layer(63, 0)).insert(db.Text("DUMMY", db.Trans(18 * PITCH[0] + 1755, 1795)))
    wide.write(str(layout))
    status, output = bench(layout, write_netlist(tmp_path, cascodes(grid)), capsys=capsys)
    assert status == 1
    assert "19 columns and 18 rows" in output.err


def test_column_off_by_one_nm_fails(tmp_path, grid, capsys):
    layout = write_layout(tmp_path / "dac8_array.gds", grid, moved=(6, 1))
    status, output = bench(layout, write_netlist(tmp_path, cascodes(grid)), capsys=capsys)
    assert status == 1
    assert "regular grid" in output.err


def test_wrong_label_count_fails(tmp_path, grid, capsys):
    changed = [list(row) for row in grid]
    index = first_site(grid, "U1")
    changed[index // sequence.SIZE][index % sequence.SIZE] = "U2"
    layout = write_layout(tmp_path / "dac8_array.gds", changed)
    status, output = bench(layout, write_netlist(tmp_path, cascodes(changed)), capsys=capsys)
    assert status == 1
    assert "label map rejected" in output.err


def test_doubled_label_fails(tmp_path, grid, capsys):
    layout = write_layout(tmp_path / "dac8_array.gds", grid)
    doubled = db.Layout()
    doubled.read(str(layout))
    doubled.top_cell().shapes(doubled.layer(63, 0)).insert(db.Text("DUMMY", db.Trans(1755, 1795)))
    doubled.write(str(layout))
    status, output = bench(layout, write_netlist(tmp_path, cascodes(grid)), capsys=capsys)
    assert status == 1
    assert "two labels at row 0, column 0" in output.err


def test_labels_on_pin_layer_are_ignored(tmp_path, grid, capsys):
    layout = write_layout(tmp_path / "dac8_array.gds", grid)
    pins = db.Layout()
    pins.read(str(layout))
    pins.top_cell().shapes(pins.layer(8, 2)).insert(db.Text("U1", db.Trans(-5000, -5000)))
    pins.write(str(layout))
    status, output = bench(layout, write_netlist(tmp_path, cascodes(grid)), capsys=capsys)
    assert status == 0, output.err


def test_wrong_top_cell_fails(tmp_path, grid, capsys):
    other = db.Layout()
    other.create_cell("unit_cell")
    path = tmp_path / "other.gds"
    other.write(str(path))
    status, output = bench(path, write_netlist(tmp_path, cascodes(grid)), capsys=capsys)
    assert status == 1
    assert "no top cell dac8_array" in output.err
