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


# TERMS AND NETLIST

def test_terms_add_up_to_sigma_unit():
    constants = sizing.read_mismatch_constants()
    terms = sizing.sigma_terms(constants, 0.7, 1.03, 1.83)
    assert set(terms) == {"a_vt", "a_beta", "dw", "dl"}
    assert math.sqrt(sum(value ** 2 for value in terms.values())) == pytest.approx(
        sizing.sigma_unit(constants, 0.7, 1.03, 1.83), rel=1e-12)


def test_netlist_is_the_rendered_schematic():
    design = load_design()
    text = sizing.unit_cell_netlist(design)
    assert "w=1.03u l=1.82u" in text and "w=1.03u l=0.4u" in text
    assert f"w={design['unit']['w_um']:g}u l={design['unit']['l_um']:g}u" in text
