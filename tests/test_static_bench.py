from pathlib import Path

import numpy as np
import pytest

from pocketarray import sequence
from pocketarray.measure import static


ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
IDEAL = np.array([16.0] * 15 + [8.0, 4.0, 2.0, 1.0])
LSB_A = 4e-6


def with_errors(**errors):
    currents = IDEAL.copy()
    for name, error in errors.items():
        currents[sequence.SOURCES.index(name)] += error
    return currents


def write_currents(folder, currents, names=None, scale=True):
    names = names or [static.column(source) for source in sequence.SOURCES]
    values = [f"{value * LSB_A:.12e}" for value in currents]
    if scale:
        names, values = ["vdda", *names], ["3.3", *values]
    path = Path(folder) / static.CURRENTS_FILE
    path.write_text(" ".join(names) + "\n" + " ".join(values) + "\n")
    return path


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


# LINEARITY AGAINST HAND RESULTS

def test_ideal_currents_give_zero():
    inl, dnl = static.linearity(IDEAL)
    assert np.abs(inl).max() < 1e-12 and np.abs(dnl).max() < 1e-12


def test_one_unary_source_one_unit_high():
    # U1 = 17 units: full scale 256, LSB 256/255 units.
    # Code 16 gives 17 * 255/256 - 16 = 0.93359 LSB, the largest INL;
    # the step from 15 to 16 is 2 units, 2 * 255/256 - 1 = 0.99219 LSB of DNL.
    inl, dnl = static.linearity(with_errors(U1=1.0))
    assert static.worst(inl) == (pytest.approx(0.93359, abs=1e-5), 16)
    assert static.worst(dnl) == (pytest.approx(0.99219, abs=1e-5), 15)


def test_binary_source_low():
    # B3 = 7.5 units: full scale 254.5. At code 8 the output is 7.5 units,
    # 7.5 * 255/254.5 - 8 = -0.48527 LSB. The step from 7 to 8 is 7.5 - 7 = 0.5 units,
    # 0.5 * 255/254.5 - 1 = -0.49902 LSB of DNL, and the step from 15 to 16 is
    # 16 - 14.5 = 1.5 units, 1.5 * 255/254.5 - 1 = +0.50295 LSB, the largest, at every major carry.
    inl, dnl = static.linearity(with_errors(B3=-0.5))
    assert inl[8] == pytest.approx(-0.48527, abs=1e-5)
    assert dnl[7] == pytest.approx(-0.49902, abs=1e-5)
    assert dnl[15] == pytest.approx(0.50295, abs=1e-5)
    assert static.worst(dnl)[0] == pytest.approx(0.50295, abs=1e-5)


def test_worst_is_largest_magnitude_in_both_orders():
    low_then_high = static.linearity(with_errors(U1=0.3, U15=-0.6))[0]
    high_then_low = static.linearity(with_errors(U1=-0.6, U15=0.3))[0]
    assert static.worst(low_then_high)[0] > 0.3
    assert static.worst(high_then_low)[0] > 0.3
    assert static.worst(np.array([0.1, -0.4, 0.3])) == (pytest.approx(0.4), 1)
    assert static.worst(np.array([0.4, -0.1, -0.3])) == (pytest.approx(0.4), 0)


# PASS AT THE LIMITS

def unary_error_for_dnl(target):
    # with U1 = 16 + d the largest DNL is 254 d / (255 + d), at the step into code 16
    return 255 * target / (254 - target)


def unary_error_for_inl(target):
    # with U1..U4 each 16 + e the largest INL is 764 e / (255 + 4 e), at code 64
    return 255 * target / (764 - 4 * target)


@pytest.mark.parametrize("dnl, expected", [(0.499, 1), (0.501, 0)])
def test_pass_flips_just_past_dnl(tmp_path, capsys, dnl, expected):
    write_currents(tmp_path, with_errors(U1=unary_error_for_dnl(dnl)))
    static.run(tmp_path, static.LIMITS_FILE)
    printed = figures(capsys.readouterr().out)
    assert printed["dnl_lsb"] == pytest.approx(dnl, abs=1e-5)
    assert printed["inl_lsb"] < 0.5
    assert printed["pass"] == expected


@pytest.mark.parametrize("inl, expected", [(0.499, 1), (0.501, 0)])
def test_pass_flips_just_past_inl(tmp_path, capsys, inl, expected):
    error = unary_error_for_inl(inl)
    write_currents(tmp_path, with_errors(U1=error, U2=error, U3=error, U4=error))
    static.run(tmp_path, static.LIMITS_FILE)
    printed = figures(capsys.readouterr().out)
    assert printed["inl_lsb"] == pytest.approx(inl, abs=1e-5)
    assert printed["dnl_lsb"] < 0.5
    assert printed["pass"] == expected


def test_lsb_current_printed(tmp_path, capsys):
    write_currents(tmp_path, IDEAL)
    static.run(tmp_path, static.LIMITS_FILE)
    assert figures(capsys.readouterr().out)["i_lsb_ua"] == pytest.approx(4.0)


# LIMITS

def test_limits_come_from_the_specification():
    assert static.limits() == {"inl": 0.5, "dnl": 0.5}


def test_missing_limit_row_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "inl"\nfigure = "static.inl_lsb"\nmax = 0.5\n')
    with pytest.raises(static.BenchError, match="dnl"):
        static.limits(path)


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(static.BenchError, match="not found"):
        static.limits(tmp_path / "absent.toml")


# BROKEN INPUTS

def test_deck_output_reads_in_source_order(tmp_path):
    currents = IDEAL * (1 + 0.001 * np.arange(len(IDEAL)))
    write_currents(tmp_path, currents)
    assert static.read_currents(tmp_path / static.CURRENTS_FILE) == pytest.approx(currents * LSB_A)


def test_missing_currents_fail(tmp_path):
    with pytest.raises(static.BenchError, match="not found"):
        static.read_currents(tmp_path / static.CURRENTS_FILE)


def test_missing_column_fails(tmp_path):
    names = [static.column(source) for source in sequence.SOURCES]
    names[3] = "i(vother)"
    write_currents(tmp_path, IDEAL, names=names)
    with pytest.raises(static.BenchError, match="i\\(vu4\\) appears 0 times"):
        static.read_currents(tmp_path / static.CURRENTS_FILE)


def test_repeated_column_fails(tmp_path):
    names = [static.column(source) for source in sequence.SOURCES]
    names[4] = names[3]
    write_currents(tmp_path, IDEAL, names=names)
    with pytest.raises(static.BenchError, match="appears 2 times"):
        static.read_currents(tmp_path / static.CURRENTS_FILE)


def test_short_row_fails(tmp_path):
    path = write_currents(tmp_path, IDEAL)
    header, values = path.read_text().splitlines()
    path.write_text(header + "\n" + values.rsplit(" ", 1)[0] + "\n")
    with pytest.raises(static.BenchError, match="names but"):
        static.read_currents(path)


def test_second_operating_point_fails(tmp_path):
    path = write_currents(tmp_path, IDEAL)
    path.write_text(path.read_text() + path.read_text().splitlines()[1] + "\n")
    with pytest.raises(static.BenchError, match="3 lines"):
        static.read_currents(path)


@pytest.mark.parametrize("value", ["nan", "-6.4e-05", "0", "garbled"])
def test_bad_current_fails(tmp_path, value):
    path = write_currents(tmp_path, IDEAL)
    header, values = path.read_text().splitlines()
    fields = values.split()
    fields[5] = value
    path.write_text(header + "\n" + " ".join(fields) + "\n")
    with pytest.raises(static.BenchError, match="i\\(vu5\\)"):
        static.read_currents(path)


def test_garbled_case_file_fails():
    with pytest.raises(static.BenchError):
        static.read_currents(CASES / "static_currents_garbled.txt")


def test_wrong_count_fails():
    with pytest.raises(static.BenchError, match="19 source currents"):
        static.linearity(IDEAL[:-1])


def test_command_without_run_folder_fails(capsys):
    assert static.main([], environ={}) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_command_prints_figures(tmp_path, capsys):
    write_currents(tmp_path, with_errors(U1=1.0))
    assert static.main([], environ={"SIGNOFF_DIR": str(tmp_path)}) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["inl_lsb"] == pytest.approx(0.93359, abs=1e-5)
    assert printed["dnl_lsb"] == pytest.approx(0.99219, abs=1e-5)
    assert printed["pass"] == 0
