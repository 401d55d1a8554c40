import math
import tomllib
from pathlib import Path

import pytest

from pocketarray import sizing


CASES = Path(__file__).parent / "cases"
DESIGN = Path(__file__).resolve().parents[1] / "designs" / "dac8.toml"

KIT_LIKE = sizing.MismatchConstants(a_vt_v_um=4.5e-3, a_beta_um=4e-3, dw_um=3e-3, dl_um=3e-3)


def load_design():
    with open(DESIGN, "rb") as handle:
        return tomllib.load(handle)


# MISMATCH MODEL

def test_sigma_matches_hand_calculation():
    # (2 * 4.5e-3 / 0.7)^2 = 1.65306e-4
    # (1.65306e-4 + 0.004^2) / (1 * 2) = 9.06531e-5
    # 9.06531e-5 + (0.003 / 1)^2 + (0.003 / 2)^2 = 1.019031e-4
    # sqrt(1.019031e-4) = 0.0100947
    sigma = sizing.sigma_unit(KIT_LIKE, vov=0.7, w_um=1.0, l_um=2.0)
    assert sigma == pytest.approx(0.0100947, rel=0.01)


def test_target_at_eight_bits():
    assert sizing.sigma_target(8, 3.0) == pytest.approx(1 / 96, rel=1e-12)


def test_area_just_under_solved_misses_target():
    constants = sizing.read_mismatch_constants()
    target = sizing.sigma_target(8, 3.0)
    aspect = 0.56
    area = sizing.solve_area(constants, 0.7, target, aspect)

    def sigma_at(gate_area):
        return sizing.sigma_unit(constants, 0.7, math.sqrt(gate_area * aspect),
                                 math.sqrt(gate_area / aspect))

    assert sigma_at(area) <= target * (1 + 1e-12)
    assert sigma_at(0.98 * area) > target


def test_closest_candidate_in_both_orders():
    near, far = (1.03, 1.83), (1.03, 1.82)
    assert sizing.closest_candidate({near: (3.998e-6,), far: (4.021e-6,)}, 4e-6) == near
    assert sizing.closest_candidate({far: (4.021e-6,), near: (3.998e-6,)}, 4e-6) == near


# KIT FILES

def test_missing_library_fails(tmp_path):
    absent = tmp_path / "absent.lib"
    with pytest.raises(sizing.KitFileError, match="absent.lib"):
        sizing.read_mismatch_constants(absent)


@pytest.mark.parametrize("case, parameter", [
    ("moshv_mismatch_garbled.lib", "sg13g2_hv_pmos_delvto_mm"),
    ("moshv_mismatch_missing.lib", "sg13g2_hv_pmos_factuo_mm"),
])
def test_bad_parameter_fails(case, parameter):
    with pytest.raises(sizing.KitFileError) as error:
        sizing.read_mismatch_constants(CASES / case)
    assert error.value.parameter == parameter
    assert case in str(error.value) and parameter in str(error.value)


def test_rescaled_model_usage_fails():
    with pytest.raises(sizing.KitFileError, match="sg13g2_hv_pmos_delvto_mm"):
        sizing.check_mismatch_usage(CASES / "moshv_mod_mismatch_rescaled.lib")


# GENERATED SECTION

def test_write_keeps_head_and_repeats(tmp_path):
    head = "[dac]\nbits = 8   # kept as written\n"
    design = tmp_path / "dac8.toml"
    design.write_text(head)
    result = sizing.UnitSizing(
        constants=KIT_LIKE, sigma_target=1 / 96, area_um2=1.86, w_um=1.03, l_um=1.83,
        vov_cs=0.7, vsg_cs=1.33, i_ua=4.0, sigma_pred=0.0104, l_cas_um=0.4,
        vov_cas=0.31, cascode_clipped=True,
    )

    sizing.write_generated(design, result)
    first = design.read_text()
    sizing.write_generated(design, result)

    assert design.read_text() == first
    assert first.startswith(head + "\n" + sizing.GENERATED_PREFIX)
    assert tomllib.loads(first)["unit"]["w_um"] == 1.03


# NGSPICE

def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(sizing.SimulationError, match="ngspice"):
        sizing.current_at_overdrive(1.0, 2.0, 0.7, sizing.Bench(vdd=3.3, vd=1.3))


def test_failed_run_fails():
    deck = sizing.sweep_deck(1.0, 2.0, sizing.Bench(vdd=3.3, vd=1.3)).replace("mos_tt", "mos_nokit")
    with pytest.raises(sizing.SimulationError):
        sizing.run_ngspice(deck, "sweep.txt", 1651)


def test_unit_carries_lsb_at_target_overdrive():
    design = load_design()
    unit = design["unit"]
    bench = sizing.Bench(vdd=design["sizing"]["vdd"], vd=design["sizing"]["vd_sw"])
    vov = design["sizing"]["vov_cs"]
    i_lsb = design["dac"]["i_lsb_ua"] * 1e-6

    result = sizing.size_unit(design)
    assert (result.w_um, result.l_um, result.l_cas_um) == (unit["w_um"], unit["l_um"], unit["l_cas_um"])

    current, vsg = sizing.current_at_overdrive(unit["w_um"], unit["l_um"], vov, bench)
    assert current == pytest.approx(i_lsb, rel=0.02)

    # second estimate of gm from the operating point of the model
    deck = f"""unit source at its bias
.lib cornerMOShv.lib mos_tt
vdd vdd 0 {bench.vdd}
vsg vdd g 0
vd d 0 {bench.vd}
xm d g vdd vdd sg13_hv_pmos w={unit["w_um"]}u l={unit["l_um"]}u ng=1
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save i(vd) @n.xm.nsg13_hv_pmos[gm]
dc vsg {vsg:.6f} {vsg:.6f} 0.001
wrdata point.txt i(vd) @n.xm.nsg13_hv_pmos[gm]
.endc
.end
"""
    point = sizing.run_ngspice(deck, "point.txt", 1, columns=3)
    assert 2 * point[0, 1] / point[0, 2] == pytest.approx(vov, rel=0.01)


def test_cascode_length_above_minimum():
    bench = sizing.Bench(vdd=3.3, vd=1.3)
    l_cas, vov_cas, clipped = sizing.size_cascode(1.03, 0.5, 4e-6, bench, 0.01)
    assert not clipped and l_cas > sizing.L_MIN_UM
    assert vov_cas == pytest.approx(0.5, rel=0.02)


# MONTE CARLO

FAKE_BIAS = sizing.UnitBias(vdd=3.3, vb=1.964, vcas=1.176, vd=1.3)


def test_terms_add_up_to_sigma_unit():
    constants = sizing.read_mismatch_constants()
    terms = sizing.sigma_terms(constants, 0.7, 1.03, 1.83)
    assert set(terms) == set(sizing.MISMATCH_TERMS)
    assert math.sqrt(sum(value ** 2 for value in terms.values())) == pytest.approx(
        sizing.sigma_unit(constants, 0.7, 1.03, 1.83), rel=1e-12)


@pytest.mark.parametrize("ratio, passed", [
    (0.849, False), (0.851, True), (1.0, True), (1.149, True), (1.151, False),
])
def test_comparison_at_fifteen_percent(ratio, passed):
    measured, ok = sizing.compare(ratio * 0.0103614, 0.0103614)
    assert measured == pytest.approx(ratio, rel=1e-12)
    assert ok is passed


@pytest.mark.parametrize("sigma_mc, sigma_pred", [
    (math.nan, 0.01), (0.01, math.nan), (math.inf, 0.01), (0.01, 0.0), (-0.01, 0.01),
])
def test_comparison_of_garbled_sigma_fails(sigma_mc, sigma_pred):
    with pytest.raises(sizing.SizingError):
        sizing.compare(sigma_mc, sigma_pred)


@pytest.mark.parametrize("values", [
    ["4e-6", "garbage", "4.1e-6"],
    [4e-6, None, 4.1e-6],
    [4e-6, math.nan, 4.1e-6],
    [4e-6, math.inf, 4.1e-6],
    [4e-6, 0.0, 4.1e-6],
    [4e-6, -4e-6, 4.1e-6],
])
def test_garbled_current_list_fails(values):
    with pytest.raises(sizing.SimulationError, match="unit current 1"):
        sizing.unit_currents(values, 3)


@pytest.mark.parametrize("count", [0, 2, 4])
def test_current_list_of_wrong_length_fails(count):
    with pytest.raises(sizing.SimulationError, match=f"{count} unit currents, 3 expected"):
        sizing.unit_currents([4e-6 + index * 1e-8 for index in range(count)], 3)


def test_relative_sigma_uses_n_minus_1():
    # mean 2.5, sum of squared deviations 5, sqrt(5 / 3) / 2.5 = 0.516398
    assert sizing.relative_sigma([1e-6, 2e-6, 3e-6, 4e-6]) == pytest.approx(0.516398, rel=1e-5)


def test_equal_currents_fail():
    with pytest.raises(sizing.SimulationError, match="not drawn per instance"):
        sizing.relative_sigma([4e-6, 4.1e-6, 4e-6])


def fake_ngspice(folder, case):
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\n/bin/cp '{CASES / case}' mc.txt\n")
    script.chmod(0o755)


@pytest.mark.parametrize("case, message", [
    ("mc_currents_nan.txt", "unit current 1 is not a positive finite number"),
    ("mc_currents_negative.txt", "unit current 1 is not a positive finite number"),
    ("mc_currents_garbled.txt", "unparsable line"),
    ("mc_currents_short.txt", "5 columns expected"),
])
def test_garbled_run_output_fails(tmp_path, monkeypatch, case, message):
    fake_ngspice(tmp_path, case)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(sizing.SimulationError, match=message):
        sizing.sample_currents("", FAKE_BIAS, 4, 1)


def test_missing_ngspice_fails_monte_carlo(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(sizing.SimulationError, match="ngspice not found"):
        sizing.monte_carlo(load_design(), samples=4)
    assert sizing.main(["--monte-carlo"]) == 2
    assert "ngspice not found" in capsys.readouterr().err


def test_stale_prediction_fails():
    design = load_design()
    design["unit"]["sigma_pred"] *= 1.001
    with pytest.raises(sizing.SizingError, match="make sizing"):
        sizing.predicted_sigma(design, sizing.read_mismatch_constants())


def canned_result(ratio):
    return sizing.MonteCarlo(
        samples=200, seed=1, bias=FAKE_BIAS, currents=None, mean_a=4e-6,
        sigma_mc=ratio * 0.0103614, sigma_pred=0.0103614, ratio=ratio,
        passed=abs(ratio - 1) <= sizing.MC_TOLERANCE)


@pytest.mark.parametrize("ratio, status", [(0.94, 0), (0.84, 1), (1.16, 1)])
def test_command_line_status(monkeypatch, capsys, ratio, status):
    monkeypatch.setattr(sizing, "monte_carlo", lambda design, samples, seed: canned_result(ratio))
    assert sizing.main(["--monte-carlo"]) == status
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert {"sigma_mc", "sigma_pred", "ratio", "samples", "seed", "i_mean_ua"} <= set(printed)
    assert float(printed["ratio"]) == pytest.approx(ratio)


def test_netlist_is_the_rendered_schematic():
    design = load_design()
    text = sizing.unit_cell_netlist(design)
    assert "w=1.03u l=1.82u" in text and "w=1.03u l=0.4u" in text
    assert f"w={design['unit']['w_um']:g}u l={design['unit']['l_um']:g}u" in text


def test_monte_carlo_of_the_unit_cell():
    design = load_design()
    result = sizing.monte_carlo(design)
    assert result.samples == len(result.currents) == 200 and result.seed == 1
    assert len(set(result.currents)) == 200
    assert result.mean_a == pytest.approx(design["dac"]["i_lsb_ua"] * 1e-6, rel=0.01)
    assert result.sigma_pred == pytest.approx(design["unit"]["sigma_pred"], rel=1e-5)
    assert result.passed and abs(result.ratio - 1) <= 0.15


def test_seed_repeats_and_another_differs():
    design = load_design()
    netlist = sizing.unit_cell_netlist(design)
    bias = sizing.unit_bias(design, netlist)
    first = sizing.sample_currents(netlist, bias, 20, 1)
    again = sizing.sample_currents(netlist, bias, 20, 1)
    other = sizing.sample_currents(netlist, bias, 20, 2)
    assert list(first) == list(again)
    assert not set(first) & set(other)
    assert len(set(first)) == 20


def test_each_term_alone_near_its_prediction():
    # a factor of 2 in any term of the prediction would show here, where it could hide in the total
    nominal, terms = sizing.monte_carlo_terms(load_design())
    assert nominal == pytest.approx(4e-6, rel=0.01)
    assert set(terms) == set(sizing.MISMATCH_TERMS)
    for term, (measured, predicted, ratio) in terms.items():
        assert abs(ratio - 1) <= 0.15, term


def test_monte_carlo_options_need_monte_carlo():
    with pytest.raises(SystemExit):
        sizing.main(["--terms"])
