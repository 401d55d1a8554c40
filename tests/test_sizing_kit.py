from pathlib import Path

import pytest

from pocketarray.sizing import kit


CASES = Path(__file__).parent / "cases"


def test_constants_of_the_kit():
    constants = kit.read_mismatch_constants()
    assert constants.a_vt_v_um == pytest.approx(4.5e-3)
    assert constants.a_beta_um == pytest.approx(4e-3)
    assert constants.dw_um == pytest.approx(3e-3) and constants.dl_um == pytest.approx(3e-3)
    kit.check_mismatch_usage()


def test_missing_library_fails(tmp_path):
    absent = tmp_path / "absent.lib"
    with pytest.raises(kit.KitFileError, match="absent.lib"):
        kit.read_mismatch_constants(absent)


def test_unset_kit_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitFileError, match="PDK_ROOT"):
        kit.read_mismatch_constants()


@pytest.mark.parametrize("case, parameter", [
    ("moshv_mismatch_garbled.lib", "sg13g2_hv_pmos_delvto_mm"),
    ("moshv_mismatch_missing.lib", "sg13g2_hv_pmos_factuo_mm"),
])
def test_bad_parameter_fails(case, parameter):
    with pytest.raises(kit.KitFileError) as error:
        kit.read_mismatch_constants(CASES / case)
    assert error.value.parameter == parameter
    assert case in str(error.value) and parameter in str(error.value)


def test_rescaled_model_usage_fails():
    with pytest.raises(kit.KitFileError, match="sg13g2_hv_pmos_delvto_mm"):
        kit.check_mismatch_usage(CASES / "moshv_mod_mismatch_rescaled.lib")
