import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from pocketarray.sizing import kit, section, solve
from pocketarray.sizing.__main__ import main


ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "dac8.toml"

KIT_LIKE = kit.MismatchConstants(a_vt_v_um=4.5e-3, a_beta_um=4e-3, dw_um=3e-3, dl_um=3e-3)
SIZED_KEYS = ["sigma_target", "a_vt_mv_um", "a_beta_pct_um", "dw_nm", "dl_nm", "area_um2", "w_um", "l_um",
              "l_cas_um", "vov_cs", "vov_cas", "sigma_pred", "i_ua"]


def canned_result(**changes):
    values = dict(
        constants=KIT_LIKE, sigma_target=1 / 96, area_um2=1.86, w_um=1.03, l_um=1.83,
        vov_cs=0.7, vsg_cs=1.33, i_ua=4.0, sigma_pred=0.0104, l_cas_um=0.4,
        vov_cas=0.31, cascode_clipped=True, vb_v=1.966261131735, vcas_v=1.176354792818,
    )
    values.update(changes)
    return solve.UnitSizing(**values)


def test_write_keeps_head_and_repeats(tmp_path):
    head = "[dac]\nbits = 8   # kept as written\n"
    design = tmp_path / "dac8.toml"
    design.write_text(head)
    result = canned_result()

    section.write_generated(design, result)
    first = design.read_text()
    section.write_generated(design, result)

    assert design.read_text() == first
    assert first.startswith(head + "\n" + section.GENERATED_PREFIX)
    assert tomllib.loads(first)["unit"]["w_um"] == 1.03


def test_bias_keys_follow_at_six_digits():
    names = [name for name, _ in section.result_lines(canned_result())]
    assert names == SIZED_KEYS + ["vb_v", "vcas_v"]
    unit = tomllib.loads(section.generated_section(canned_result(), "dac8.toml"))["unit"]
    assert (unit["vb_v"], unit["vcas_v"]) == (1.96626, 1.17635)


def test_missing_design_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        main(["--design", str(tmp_path / "absent.toml")])


def test_make_sizing_gives_the_committed_section(tmp_path):
    # what make sizing runs, on a copy of the committed design file
    copy = tmp_path / "dac8.toml"
    shutil.copy(DESIGN, copy)
    environment = dict(os.environ, PYTHONDONTWRITEBYTECODE="1")
    process = subprocess.run([sys.executable, "-m", "pocketarray.sizing", "--design", str(copy),
                              "--write", str(copy)], cwd=ROOT, env=environment,
                             capture_output=True, text=True, timeout=300)
    assert process.returncode == 0, process.stderr

    committed, written = DESIGN.read_text(), copy.read_text()
    assert written == committed
    unit = tomllib.loads(committed)["unit"]
    assert list(unit) == SIZED_KEYS + ["vb_v", "vcas_v"]
    assert 0 < unit["vcas_v"] < unit["vb_v"] < 3.3
