import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from pocketarray.sizing import dc, kit, solve


ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "unit_terms.sp"
DESIGN = ROOT / "designs" / "dac8.toml"
TERMS = {"delvto": "a_vt", "factuo": "a_beta", "dw": "dw", "dl": "dl"}
PRINTED = re.compile(r"^([a-z_()]+) = (\S+)$")


def load_design():
    with open(DESIGN, "rb") as handle:
        return tomllib.load(handle)


def run_deck(folder, netlist):
    shutil.copy(DECK, folder / DECK.name)
    shutil.copy(kit.spiceinit_file(), folder / ".spiceinit")
    if netlist is not None:
        (folder / "unit_cell.spice").write_text(netlist)
    environment = dict(os.environ, PDK=kit.KIT, OMP_NUM_THREADS="1")
    process = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, env=environment,
                             capture_output=True, text=True, timeout=300)
    figures = {}
    for line in process.stdout.splitlines():
        match = PRINTED.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return process.returncode, figures


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    design = load_design()
    status, figures = run_deck(tmp_path_factory.mktemp("unit_terms"), dc.unit_cell_netlist(design))
    assert status == 0
    return figures


def test_reference_is_the_written_bias(figures):
    unit = load_design()["unit"]
    assert figures["vb_nominal"] == pytest.approx(unit["vb_v"], abs=1e-5)
    assert figures["vcas_nominal"] == pytest.approx(unit["vcas_v"], abs=1e-5)


def test_constants_at_zero_give_equal_currents(figures):
    assert figures["mean_none"] == pytest.approx(4e-6, rel=0.01)
    assert figures["spread_none"] < 1e-9


def test_each_term_alone_near_its_prediction(figures):
    # a factor of 2 in any term of the prediction would show here, where it could hide in the total
    design = load_design()
    unit = design["unit"]
    predicted = solve.sigma_terms(kit.read_mismatch_constants(), design["sizing"]["vov_cs"],
                                  unit["w_um"], unit["l_um"])
    for run, term in TERMS.items():
        assert abs(figures[f"sigma_{run}"] / predicted[term] - 1) <= 0.15, term


def test_missing_unit_cell_gives_no_figures(tmp_path):
    status, figures = run_deck(tmp_path, None)
    assert status != 0
    assert not any(name.startswith("sigma_") for name in figures)
