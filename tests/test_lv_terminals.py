import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from pocketarray.measure import lv_terminals

CELLS = """* two cells, one placing the other
.subckt inner A B VDD VSS
X0 A B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X1 A B VDD VDD sg13_lv_pmos w=0.5u
+ l=0.13u
X2 A B N VSS sg13_hv_nmos w=1u l=0.45u
.ends inner
.subckt outer IN OUT VDD VSS
XI1 IN MID VDD VSS inner
X5 OUT MID VSS 0 sg13_lv_nmos w=0.3u l=0.13u
.ends outer
"""
DECK = """title
.include cells.spice
xtop in out vdd 0 outer
vdd vdd 0 1.2
.subckt other a b
x9 a b vdd 0 sg13_lv_nmos w=1u l=0.13u
.ends
"""


def write_raw(path, names, rows, flags="real"):
    rows = np.asarray(rows, dtype="<f8")
    header = [
        "Title: test", "Date: none", "Plotname: Transient Analysis", f"Flags: {flags}",
        f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:",
    ]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    Path(path).write_bytes(("\n".join(header) + "\nBinary:\n").encode() + rows.tobytes())
    return path


# NETLIST WALK

def test_devices_are_found_through_the_hierarchy_with_their_nodes():
    devices = lv_terminals.lv_devices(DECK, CELLS)
    by_path = {path: (model, nodes) for path, model, nodes in devices}
    assert by_path == {
        "xtop.xi1.x0": ("sg13_lv_nmos", ["in", "xtop.mid", "0", "0"]),
        "xtop.xi1.x1": ("sg13_lv_pmos", ["in", "xtop.mid", "vdd", "vdd"]),
        "xtop.x5": ("sg13_lv_nmos", ["out", "xtop.mid", "0", "0"]),
    }


def test_an_lv_device_in_the_deck_itself_counts():
    devices = lv_terminals.lv_devices(DECK + "xclamp out in 0 0 sg13_lv_nmos w=1u l=0.13u\n", CELLS)
    assert ("xclamp", "sg13_lv_nmos", ["out", "in", "0", "0"]) in devices
    assert len(devices) == 4


def test_a_deck_without_lv_devices_fails():
    with pytest.raises(lv_terminals.TerminalError, match="no sg13_lv device"):
        lv_terminals.lv_devices("title\nxtop a b inner_free\n", ".subckt inner_free A B\nR1 A B 1k\n.ends\n")


def test_wrong_port_count_fails():
    with pytest.raises(lv_terminals.TerminalError, match="3 nets for the 4 ports"):
        lv_terminals.lv_devices("title\nxtop in out vdd outer\n", CELLS)


def test_a_netlist_without_subcircuits_fails():
    with pytest.raises(lv_terminals.TerminalError, match="no subcircuit"):
        lv_terminals.lv_devices(DECK, "* nothing\n")


# WORST PAIR

def test_worst_pair_picks_the_largest_in_either_order():
    devices = [("a", "sg13_lv_nmos", ["d1", "g1", "0", "0"]), ("b", "sg13_lv_nmos", ["d2", "g2", "0", "0"])]
    first = {"d1": np.array([0.0, 1.4, 0.2]), "g1": np.full(3, 0.1), "d2": np.array([0.0, 0.3, 0.1]),
             "g2": np.array([0.0, 1.2, -0.3])}
    assert lv_terminals.worst_pair(devices, first)[:3] == (1.4, "a", "ds")
    second = {"d1": first["d2"], "g1": first["g2"], "d2": first["d1"], "g2": first["g1"]}
    volts, device, pair, index = lv_terminals.worst_pair(devices, second)
    assert (volts, device, pair, index) == (1.4, "b", "ds", 1)


def test_worst_pair_counts_a_negative_spread():
    devices = [("a", "sg13_lv_pmos", ["d", "g", "s", "s"])]
    vectors = {"d": np.array([0.0, -0.4]), "g": np.array([0.0, 1.2]), "s": np.array([1.2, 1.2])}
    assert lv_terminals.worst_pair(devices, vectors)[:3] == (pytest.approx(1.6), "a", "dg")


def test_a_node_missing_from_the_raw_file_fails():
    devices = [("a", "sg13_lv_nmos", ["d", "g", "0", "0"])]
    with pytest.raises(lv_terminals.TerminalError, match="node g is not in the raw file"):
        lv_terminals.worst_pair(devices, {"d": np.zeros(2)})


# RAW FILE

def test_raw_file_round_trip(tmp_path):
    path = write_raw(tmp_path / "r.raw", ["time", "v(out)", "xtop.mid"], [[0, 1, 2], [1e-9, 3, 4]])
    vectors = lv_terminals.read_raw(path)
    assert set(vectors) == {"time", "out", "xtop.mid"}
    assert vectors["xtop.mid"].tolist() == [2, 4]


@pytest.mark.parametrize("damage, words", [
    (lambda data: data.replace(b"Binary:\n", b"Values:\n"), "not a binary"),
    (lambda data: data[:-8], "bytes of data"),
    (lambda data: data.replace(b"No. Variables: 2", b"No. Variables: 3"), "variables listed"),
    (lambda data: data.replace(b"No. Points: 2", b"No. Points: x"), "lacks the variable or point count"),
    (lambda data: data.replace(b"Flags: real", b"Flags: complex"), "only real data"),
])
def test_damaged_raw_files_fail(tmp_path, damage, words):
    path = write_raw(tmp_path / "r.raw", ["time", "out"], [[0, 1], [1e-9, 2]])
    path.write_bytes(damage(path.read_bytes()))
    with pytest.raises(lv_terminals.TerminalError, match=words):
        lv_terminals.read_raw(path)


def test_raw_file_with_nan_fails(tmp_path):
    path = write_raw(tmp_path / "r.raw", ["time", "out"], [[0, 1], [1e-9, float("nan")]])
    with pytest.raises(lv_terminals.TerminalError, match="not finite"):
        lv_terminals.read_raw(path)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(lv_terminals.TerminalError, match="raw file not found"):
        lv_terminals.read_raw(tmp_path / "none.raw")


# COMMAND

def test_main_fails_without_a_folder(capsys):
    assert lv_terminals.main([], environ={}) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_main_fails_without_the_raw_file(tmp_path, capsys):
    (tmp_path / "run.sp").write_text(DECK)
    (tmp_path / "cells.spice").write_text(CELLS)
    assert lv_terminals.main(["--folder", str(tmp_path)]) == 1
    assert "raw file not found" in capsys.readouterr().err


def test_ngspice_raw_file_against_its_own_measure(tmp_path, capsys):
    # One lv nmos under a subcircuit with a ramped drain: the script must find the same peak
    # drain-to-gate voltage as ngspice's own max measure on the same run.
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not kit.is_dir():
        pytest.fail("PDK_ROOT does not hold the ihp-sg13g2 ngspice set-up")
    shutil.copy(kit / ".spiceinit", tmp_path / ".spiceinit")
    (tmp_path / "cells.spice").write_text(".subckt one D G VSS\nX0 D G VSS VSS sg13_lv_nmos w=0.3u l=0.13u\n"
                                          ".ends one\n")
    (tmp_path / "run.sp").write_text(
        "one device\n.lib cornerMOSlv.lib mos_tt\n.include cells.spice\n"
        "vd d 0 pwl(0 0 1n 1.3 2n 0.2)\nvg g 0 -0.1\nxdut d g 0 one\n"
        ".control\ntran 10p 2n\nwrite bench.raw\nmeas tran peak max v(d)\nlet check = peak + 0.1\nprint check\n"
        ".endc\n.end\n")
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                         env={**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"})
    assert run.returncode == 0, run.stdout + run.stderr
    expected = float(next(line for line in run.stdout.splitlines() if line.startswith("check")).split("=")[1])
    assert lv_terminals.main(["--folder", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "worst pair: xdut.x0 d-g" in out
    measured = float(out.split("lv_vmax_v = ")[1])
    assert measured == pytest.approx(1.4, abs=1e-3)
    assert measured == pytest.approx(expected, abs=1e-4)
