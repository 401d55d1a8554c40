import math
import tomllib
from pathlib import Path

import pytest

from pocketarray.sizing import dc


CASES = Path(__file__).parent / "cases"
DESIGN = Path(__file__).resolve().parents[1] / "designs" / "dac8.toml"


def load_design():
    with open(DESIGN, "rb") as handle:
        return tomllib.load(handle)


def fake_ngspice(folder, case, output):
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\n/bin/cp '{CASES / case}' {output}\n")
    script.chmod(0o755)


def vsg_at_current(sweep, current):
    position = dc.crossing(sweep.current, current, dc.strong_inversion_start(sweep))
    assert position is not None
    return float(dc.interpolate(sweep.vsg, position))


# NGSPICE

def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(dc.SimulationError, match="ngspice"):
        dc.current_at_overdrive(1.0, 2.0, 0.7, dc.Bench(vdd=3.3, vd=1.3))


def test_failed_run_fails():
    deck = dc.sweep_deck(1.0, 2.0, dc.Bench(vdd=3.3, vd=1.3)).replace("mos_tt", "mos_nokit")
    with pytest.raises(dc.SimulationError):
        dc.run_ngspice(deck, "sweep.txt", 1651)


# NOMINAL BIAS

def test_netlist_is_the_rendered_schematic():
    design = load_design()
    text = dc.unit_cell_netlist(design)
    assert "w=1.03u l=1.82u" in text and "w=1.03u l=0.4u" in text
    assert f"w={design['unit']['w_um']:g}u l={design['unit']['l_um']:g}u" in text


@pytest.mark.parametrize("vb, vcas, passed", [
    (1.966, 1.176, True),
    (1.966, 1.965, True),
    (1.966, 1.967, False),
    (3.299, 1.176, True),
    (3.301, 1.176, False),
    (1.966, 0.001, True),
    (1.966, -0.001, False),
    (math.nan, 1.176, False),
    (1.966, math.nan, False),
])
def test_bias_order(vb, vcas, passed):
    if passed:
        assert dc.check_bias(vb, vcas, 3.3) == dc.UnitBias(vb=vb, vcas=vcas)
    else:
        with pytest.raises(dc.SimulationError, match="not 0 < VCAS < VB"):
            dc.check_bias(vb, vcas, 3.3)


@pytest.mark.parametrize("case, message", [
    ("bias_op_garbled.txt", "unparsable line"),
    ("bias_op_short.txt", "3 columns expected"),
    ("bias_op_swapped.txt", "not 0 < VCAS < VB"),
])
def test_garbled_bias_run_fails(tmp_path, monkeypatch, case, message):
    fake_ngspice(tmp_path, case, "bias.txt")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(dc.SimulationError, match=message):
        dc.unit_bias(load_design(), "")


def test_bias_against_the_sweep():
    # The DC sweep of the bare devices is the second simulation. VB sits a Vsg below VDDA with the
    # source carrying the LSB current, and the VCAS diode has its drain at its own gate.
    design = load_design()
    unit, vdd = design["unit"], design["sizing"]["vdd"]
    i_lsb = design["dac"]["i_lsb_ua"] * 1e-6
    bias = dc.unit_bias(design, dc.unit_cell_netlist(design))

    source = dc.sweep_device(unit["w_um"], unit["l_um"], dc.Bench(vdd=vdd, vd=design["sizing"]["vd_sw"]))
    assert vdd - bias.vb == pytest.approx(vsg_at_current(source, i_lsb), abs=0.005)

    diode = dc.sweep_device(dc.CASCODE_BIAS_W_UM, dc.CASCODE_BIAS_L_UM, dc.Bench(vdd=vdd, vd=bias.vcas))
    assert vdd - bias.vcas == pytest.approx(vsg_at_current(diode, i_lsb), abs=0.001)
