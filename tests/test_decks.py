import copy
import tomllib
from pathlib import Path

import pytest

from pocketarray import decks
from pocketarray.design import DesignError, load

ROOT = Path(__file__).resolve().parent.parent
PARAMS = {"sizing": {"vdd": 3.3, "vd_sw": 1.58},
          "unit": {"vb_v": 1.96626, "vcas_v": 1.17635, "sigma_pred": 0.0103883}}


def with_value(section, key, value):
    params = copy.deepcopy(PARAMS)
    if value is None:
        del params[section][key]
    else:
        params[section][key] = value
    return params


# UNIT_MC DECK
def test_bias_held_to_vdda_by_hand():
    # 3.3 - 1.96626 and 3.3 - 1.17635
    deck = decks.render("unit_mc", PARAMS)
    assert "vb vdda vb 1.33374\n" in deck
    assert "vcas vdda vcas 2.12365\n" in deck
    assert "vd d 0 1.58\n" in deck
    assert deck.splitlines()[0].startswith("unit_mc:")


@pytest.mark.parametrize("section, key, value, words", [
    ("unit", "vb_v", None, "vb_v must be a number"),
    ("unit", "vcas_v", "1.2", "vcas_v must be a number"),
    ("unit", "vb_v", True, "vb_v must be a number"),
    ("sizing", "vd_sw", None, "vd_sw must be a number"),
    ("unit", "vcas_v", 1.97, "0 < vcas_v < vb_v < vdd"),
    ("unit", "vb_v", 3.31, "0 < vcas_v < vb_v < vdd"),
])
def test_missing_or_garbled_bias_is_refused(section, key, value, words):
    with pytest.raises(DesignError, match=words):
        decks.render("unit_mc", with_value(section, key, value))


# LIMITS OF THE UNIT_SIGMA ROW
def test_limits_by_hand():
    # 0.85 and 1.15 times 0.0103883, to six digits
    assert decks.sigma_limits(PARAMS) == (0.00883005, 0.0119465)


def test_committed_row_follows_the_committed_sizing():
    config = tomllib.loads((ROOT / "signoff" / "dac8.toml").read_text())
    assert decks.stale_limits(config, load()) == []


def row(low, high):
    return {"spec": [{"name": "other", "min": 1}, {"name": "unit_sigma", "min": low, "max": high}]}


@pytest.mark.parametrize("low, high, stale", [
    (0.00883005, 0.0119465, []),
    (0.00883006, 0.0119465, ["min"]),
    (0.00883005, 0.0119464, ["max"]),
    (0.0119465, 0.00883005, ["min", "max"]),
])
def test_a_limit_one_digit_off_or_swapped_is_stale(low, high, stale):
    problems = decks.stale_limits(row(low, high), PARAMS)
    assert [problem.split()[1] for problem in problems] == stale


def test_a_missing_or_doubled_row_or_prediction_is_refused():
    assert decks.stale_limits({"spec": []}, PARAMS) == ["0 rows named unit_sigma"]
    doubled = row(0.00883005, 0.0119465)
    doubled["spec"].append(doubled["spec"][1])
    assert decks.stale_limits(doubled, PARAMS) == ["2 rows named unit_sigma"]
    with pytest.raises(DesignError, match="sigma_pred"):
        decks.sigma_limits(with_value("unit", "sigma_pred", None))
    with pytest.raises(DesignError, match="sigma_pred"):
        decks.sigma_limits(with_value("unit", "sigma_pred", -0.01))
