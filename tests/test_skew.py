import math

import numpy as np
import pytest

from pocketarray import sequence
from pocketarray.measure import skew

PERIOD = 20e-9
NETS = [net.lower() for net in sequence.SOURCES]
LATE_BINARY = [0] * 15 + [222e-12, 345e-12, 407e-12, 438e-12]


def write_log(folder, up, down, extra=""):
    lines = ["some ngspice output", "delay_up_ns = 2.6"]
    for net, value in zip(NETS, up):
        lines.append(f"delay_ns_{net}_up = {value * 1e9:.6e}")
    for net, value in zip(NETS, down):
        lines.append(f"delay_ns_{net}_down = {value * 1e9:.6e}")
    (folder / "run.log").write_text("\n".join(lines) + "\n" + extra)
    return folder


def run(folder, capsys, fclk="50meg"):
    status = skew.main(["--folder", str(folder), "--fclk", fclk], environ={})
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return status, printed


# BY HAND

def test_common_delay_moves_the_carrier_by_omega_d():
    # A delay d that every channel shares shifts the whole staircase, so the error line at the
    # tone's bin is the staircase's carrier times omega d. The hold makes the carrier
    # 255 sin(pi M / N) / (pi M / N) units.
    record = skew.codes()
    d = 100e-12
    lines = skew.error_lines([d] * 19, record, PERIOD, 64)
    x = math.pi * 17 / 128
    carrier = 255 * math.sin(x) / x
    omega = 2 * math.pi * 17 / (128 * PERIOD)
    assert lines[17] == pytest.approx(carrier * omega * d, rel=0.01)


def test_codes_are_those_of_the_dynamic_bench():
    record = skew.codes()
    assert len(record) == 128 and min(record) == 0 and max(record) == 255
    assert record[0] == 128 and record[32] == round(127.5 + 127.5 * math.sin(2 * math.pi * 17 / 4))


def test_states_decode_unary_and_binary():
    assert skew.states(0) == [0] * 19
    assert skew.states(255) == [1] * 19
    assert skew.states(16 * 3 + 5) == [1, 1, 1] + [0] * 12 + [0, 1, 0, 1]
    with pytest.raises(skew.SkewError, match="out of range"):
        skew.states(256)


def test_equal_delays_are_refused():
    # a deck that probed one channel under every name would print 19 equal delays and no spur
    with pytest.raises(skew.SkewError, match="all 19 delays are equal"):
        skew.skew_sfdr([2e-9] * 19, PERIOD)


def test_one_delay_apart_reads_a_spur():
    delays = [2e-9] * 19
    delays[18] += 1e-15
    # B0 alone 345 ps late reads 85.0 dB, so 1 fs reads 20 log10(345000) dB more
    sfdr, _ = skew.skew_sfdr(delays, PERIOD)
    assert sfdr == pytest.approx(85.0 + 20 * math.log10(345e-12 / 1e-15), abs=0.1)


def test_late_binary_channels():
    # the matrix of schematic cells at tt: B3 to B0 late by 222, 345, 407 and 438 ps
    sfdr, line = skew.skew_sfdr(LATE_BINARY, PERIOD)
    assert sfdr == pytest.approx(66.0, abs=0.1)
    assert line == 49


def test_figure_falls_6_db_for_twice_the_skew():
    once, _ = skew.skew_sfdr(LATE_BINARY, PERIOD)
    twice, _ = skew.skew_sfdr([2 * d for d in LATE_BINARY], PERIOD)
    assert once - twice == pytest.approx(20 * math.log10(2), abs=0.05)


def test_a_skew_just_past_60_db():
    # the same pattern scaled to read just under and just over 60 dB
    base, _ = skew.skew_sfdr(LATE_BINARY, PERIOD)
    scale = 10 ** ((base - 60) / 20)
    under, _ = skew.skew_sfdr([d * scale * 1.01 for d in LATE_BINARY], PERIOD)
    over, _ = skew.skew_sfdr([d * scale * 0.99 for d in LATE_BINARY], PERIOD)
    assert 59.9 < under < 60 < over < 60.1


def test_the_larger_line_is_taken_in_either_order():
    # one unary channel late reads lower than the same channel later still, whichever is which
    small = [0] * 19
    small[3] = 50e-12
    large = [0] * 19
    large[3] = 150e-12
    sfdr_small, _ = skew.skew_sfdr(small, PERIOD)
    sfdr_large, _ = skew.skew_sfdr(large, PERIOD)
    assert sfdr_large < sfdr_small


@pytest.mark.parametrize("worse", ["up", "down"])
def test_worse_direction_is_printed(tmp_path, capsys, worse):
    late = [d * 2 for d in LATE_BINARY]
    up, down = (late, LATE_BINARY) if worse == "up" else (LATE_BINARY, late)
    status, printed = run(write_log(tmp_path, [2e-9 + d for d in up], [2e-9 + d for d in down]), capsys)
    assert status == 0
    assert float(printed["skew_sfdr_db"]) == float(printed[f"skew_sfdr_db_{worse}"])
    other = "down" if worse == "up" else "up"
    assert float(printed[f"skew_sfdr_db_{other}"]) > float(printed["skew_sfdr_db"]) + 5


# REFUSALS

def test_missing_log_fails(tmp_path, capsys):
    assert skew.main(["--folder", str(tmp_path), "--fclk", "50meg"], environ={}) == 1
    assert "log is missing" in capsys.readouterr().err


def test_missing_channel_fails(tmp_path, capsys):
    write_log(tmp_path, [2e-9] * 19, [2e-9] * 19)
    text = (tmp_path / "run.log").read_text().replace("delay_ns_b1_down", "delay_ns_bx_down")
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(skew.SkewError, match="no delay for B1 down"):
        skew.read_delays(tmp_path / "run.log")


@pytest.mark.parametrize("line, words", [
    ("delay_ns_u3_up = nan", "is no delay"),
    ("delay_ns_u3_up = -1e-9", "is no delay"),
    ("delay_ns_u3_up = 2.1e+0x", "holds no number"),
])
def test_garbled_delay_fails(tmp_path, line, words):
    write_log(tmp_path, [2e-9] * 19, [2e-9] * 19)
    text = "\n".join(line if entry.startswith("delay_ns_u3_up") else entry
                     for entry in (tmp_path / "run.log").read_text().splitlines())
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(skew.SkewError, match=words):
        skew.read_delays(tmp_path / "run.log")


def test_delay_given_twice_fails(tmp_path):
    write_log(tmp_path, [2e-9] * 19, [2e-9] * 19, extra="delay_ns_u1_up = 2.0\n")
    with pytest.raises(skew.SkewError, match="given twice"):
        skew.read_delays(tmp_path / "run.log")


def test_no_folder_or_clock_fails(tmp_path, capsys):
    assert skew.main([], environ={}) == 1
    write_log(tmp_path, [2e-9 + d for d in LATE_BINARY], [2e-9 + d for d in LATE_BINARY])
    assert skew.main(["--folder", str(tmp_path)], environ={}) == 1
    assert skew.main(["--folder", str(tmp_path), "--fclk", "fast"], environ={}) == 1


def test_wrong_count_of_delays_fails():
    with pytest.raises(skew.SkewError, match="need 19"):
        skew.skew_sfdr([0] * 18, PERIOD)
    with pytest.raises(skew.SkewError, match="need 19"):
        skew.skew_sfdr([0] * 18 + [np.nan], PERIOD)
