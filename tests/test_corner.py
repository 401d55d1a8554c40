import pytest

from pocketarray import corner

LIMITS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = {rload = 250, cload = "2p"}

[[corner]]
name = "slow"
process = "ss"
vdd = 2.97
temp = 85
res = "wcs"
cap = "wcs"
"""


@pytest.fixture
def limits(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS)
    return path


def test_slow_corner_lines(limits):
    lines = corner.header("slow", limits).splitlines()
    assert ".lib cornerMOShv.lib mos_ss" in lines
    assert ".lib cornerMOSlv.lib mos_ss" in lines
    assert ".lib cornerRES.lib res_wcs" in lines
    assert ".lib cornerCAP.lib cap_wcs" in lines
    assert ".temp 85" in lines
    assert ".param vdd = 2.97" in lines


def test_typical_passives_and_parameters(limits):
    lines = corner.header("tt", limits).splitlines()
    assert ".lib cornerCAP.lib cap_typ" in lines and ".lib cornerRES.lib res_typ" in lines
    assert lines[-3:] == [".param vdd = 3.3", ".param rload = 250", ".param cload = 2p"]


def test_the_project_corners_are_readable():
    for name in ("tt", "slow", "fast"):
        assert ".param vdd = " in corner.header(name)


@pytest.mark.parametrize("old, new, words", [
    ('process = "ss"', 'process = "nokit"', "process 'nokit'"),
    ('temp = 85', 'temp = "85"', "temp must be a number"),
    ('vdd = 2.97', '', "vdd must be a number"),
    ('cap = "wcs"', 'cap = "typical"', "cap = 'typical'"),
])
def test_garbled_corner_fails(limits, old, new, words):
    limits.write_text(LIMITS.replace(old, new))
    with pytest.raises(corner.CornerError, match=words):
        corner.header("slow", limits)


def test_unknown_corner_fails(limits):
    with pytest.raises(corner.CornerError, match="no corner 'fast'"):
        corner.header("fast", limits)


def test_missing_or_broken_file_fails(tmp_path):
    with pytest.raises(corner.CornerError, match="missing"):
        corner.header("tt", tmp_path / "none.toml")
    broken = tmp_path / "broken.toml"
    broken.write_text("[[corner]\n")
    with pytest.raises(corner.CornerError, match="broken.toml"):
        corner.header("tt", broken)
    empty = tmp_path / "empty.toml"
    empty.write_text('kind = "analog"\n')
    with pytest.raises(corner.CornerError, match="no \\[\\[corner\\]\\]"):
        corner.header("tt", empty)


def test_command_exits_non_zero_on_a_bad_corner(limits, capsys):
    assert corner.main(["slow", "--limits", str(limits)]) == 0
    assert "mos_ss" in capsys.readouterr().out
    assert corner.main(["fast", "--limits", str(limits)]) == 1
    assert "no corner 'fast'" in capsys.readouterr().err
