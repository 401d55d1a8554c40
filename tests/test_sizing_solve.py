import math
import tomllib
from pathlib import Path

import pytest

from pocketarray.sizing import dc, kit, solve


DESIGN = Path(__file__).resolve().parents[1] / "designs" / "dac8.toml"

KIT_LIKE = kit.MismatchConstants(a_vt_v_um=4.5e-3, a_beta_um=4e-3, dw_um=3e-3, dl_um=3e-3)


def load_design():
    with open(DESIGN, "rb") as handle:
        return tomllib.load(handle)


# MISMATCH MODEL

def test_sigma_matches_hand_calculation():
    # (2 * 4.5e-3 / 0.7)^2 = 1.65306e-4
    # (1.65306e-4 + 0.004^2) / (1 * 2) = 9.06531e-5
    # 9.06531e-5 + (0.003 / 1)^2 + (0.003 / 2)^2 = 1.019031e-4
    # sqrt(1.019031e-4) = 0.0100947
    sigma = solve.sigma_unit(KIT_LIKE, vov=0.7, w_um=1.0, l_um=2.0)
    assert sigma == pytest.approx(0.0100947, rel=0.01)


def test_target_at_eight_bits():
    assert solve.sigma_target(8, 3.0) == pytest.approx(1 / 96, rel=1e-12)


def test_area_just_under_solved_misses_target():
    constants = kit.read_mismatch_constants()
    target = solve.sigma_target(8, 3.0)
    aspect = 0.56
    area = solve.solve_area(constants, 0.7, target, aspect)

    def sigma_at(gate_area):
        return solve.sigma_unit(constants, 0.7, math.sqrt(gate_area * aspect),
                                math.sqrt(gate_area / aspect))

    assert sigma_at(area) <= target * (1 + 1e-12)
    assert sigma_at(0.98 * area) > target


def test_terms_add_up_to_sigma_unit():
    constants = kit.read_mismatch_constants()
    terms = solve.sigma_terms(constants, 0.7, 1.03, 1.83)
    assert set(terms) == {"a_vt", "a_beta", "dw", "dl"}
    assert math.sqrt(sum(value ** 2 for value in terms.values())) == pytest.approx(
        solve.sigma_unit(constants, 0.7, 1.03, 1.83), rel=1e-12)


def test_closest_candidate_in_both_orders():
    near, far = (1.03, 1.83), (1.03, 1.82)
    assert solve.closest_candidate({near: (3.998e-6,), far: (4.021e-6,)}, 4e-6) == near
    assert solve.closest_candidate({far: (4.021e-6,), near: (3.998e-6,)}, 4e-6) == near


# W AND L

def test_unit_carries_lsb_at_target_overdrive():
    design = load_design()
    unit = design["unit"]
    bench = dc.Bench(vdd=design["sizing"]["vdd"], vd=design["sizing"]["vd_sw"])
    vov = design["sizing"]["vov_cs"]
    i_lsb = design["dac"]["i_lsb_ua"] * 1e-6

    result = solve.size_unit(design)
    assert (result.w_um, result.l_um, result.l_cas_um) == (unit["w_um"], unit["l_um"], unit["l_cas_um"])

    current, vsg = dc.current_at_overdrive(unit["w_um"], unit["l_um"], vov, bench)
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
    point = dc.run_ngspice(deck, "point.txt", 1, columns=3)
    assert 2 * point[0, 1] / point[0, 2] == pytest.approx(vov, rel=0.01)


def test_cascode_length_above_minimum():
    bench = dc.Bench(vdd=3.3, vd=1.3)
    l_cas, vov_cas, clipped = solve.size_cascode(1.03, 0.5, 4e-6, bench, 0.01)
    assert not clipped and l_cas > solve.L_MIN_UM
    assert vov_cas == pytest.approx(0.5, rel=0.02)
