import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import design as design_file
from ..netlist import render
from .kit import DEVICE, KIT, KitFileError, spiceinit_file


CORNER = "mos_tt"
SWEEP_STEP_V = 0.002
NGSPICE_TIMEOUT_S = 120

UNIT_CELL = "unit_cell"
UNIT_PORTS = ("D", "VB", "VCAS", "VDDA")
# the PMOS diode that sets VCAS in the stand-in bias
CASCODE_BIAS_W_UM = 0.5
CASCODE_BIAS_L_UM = 4.0
BENCH_OPTIONS = ".options reltol=1e-6 abstol=1e-15 gmin=1e-15"


class SimulationError(Exception):
    pass


# NGSPICE

@dataclass(frozen=True)
class Bench:
    vdd: float
    vd: float


def run_ngspice(deck, output_name, expected_rows, columns=2):
    executable = shutil.which("ngspice")
    if executable is None:
        raise SimulationError("ngspice not found on PATH")
    spiceinit = spiceinit_file()
    if not spiceinit.is_file():
        raise KitFileError(spiceinit, None, "file not found")

    with tempfile.TemporaryDirectory(prefix="sizing-") as folder:
        folder = Path(folder)
        shutil.copy(spiceinit, folder / ".spiceinit")
        (folder / "deck.sp").write_text(deck)
        environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
        try:
            process = subprocess.run([executable, "-b", "deck.sp"], cwd=folder, env=environment,
                                     capture_output=True, text=True, timeout=NGSPICE_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"ngspice timed out after {NGSPICE_TIMEOUT_S} s") from None
        log = process.stdout + process.stderr
        errors = [line for line in log.splitlines() if line.lstrip().lower().startswith("error")]
        if process.returncode != 0 or errors:
            raise SimulationError(f"ngspice failed (exit {process.returncode}):\n{log[-2000:]}")

        output = folder / output_name
        if not output.is_file():
            raise SimulationError(f"ngspice wrote no {output_name}:\n{log[-2000:]}")
        lines = output.read_text().splitlines()

    if not lines or re.match(r"^\s*[-+.\d]", lines[0]):
        raise SimulationError(f"{output_name} has no header line of vector names")
    rows = []
    for line in lines[1:]:
        try:
            rows.append([float(field) for field in line.split()])
        except ValueError:
            raise SimulationError(f"unparsable line in {output_name}: {line!r}") from None
    if len(rows) != expected_rows or any(len(row) != columns for row in rows):
        raise SimulationError(f"{output_name} holds {len(rows)} rows, {expected_rows} rows of "
                              f"{columns} columns expected")
    return np.array(rows)


# DC SWEEP

@dataclass(frozen=True)
class Sweep:
    vsg: np.ndarray
    current: np.ndarray
    overdrive: np.ndarray  # 2 I / gm


def sweep_deck(w_um, l_um, bench):
    return f"""sizing sweep of one {DEVICE}
.lib cornerMOShv.lib {CORNER}
vdd vdd 0 {bench.vdd}
vsg vdd g 0
vd d 0 {bench.vd}
xm d g vdd vdd {DEVICE} w={w_um:.4f}u l={l_um:.4f}u ng=1
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
dc vsg 0 {bench.vdd} {SWEEP_STEP_V}
wrdata sweep.txt i(vd)
.endc
.end
"""


def sweep_device(w_um, l_um, bench):
    points = int(round(bench.vdd / SWEEP_STEP_V)) + 1
    data = run_ngspice(sweep_deck(w_um, l_um, bench), "sweep.txt", points)
    vsg, current = data[:, 0], data[:, 1]

    # gm by central differences of the 2 mV sweep
    gm = np.gradient(current, vsg)
    if np.any(gm <= 0):
        raise SimulationError(f"current does not rise with Vsg for W={w_um} um, L={l_um} um")
    return Sweep(vsg, current, 2.0 * current / gm)


def crossing(values, level, start):
    # first upward crossing of level at or after index start
    above = np.nonzero(values[start:] >= level)[0]
    if len(above) == 0 or start + above[0] == 0:
        return None
    index = start + above[0]
    return index - 1 + (level - values[index - 1]) / (values[index] - values[index - 1])


def interpolate(values, position):
    index = min(int(position), len(values) - 2)
    fraction = position - index
    return values[index] + fraction * (values[index + 1] - values[index])


def strong_inversion_start(sweep):
    # Leakage raises 2I/gm near Vsg = 0, so searches start at its minimum.
    return int(np.argmin(sweep.overdrive))


def current_at_overdrive(w_um, l_um, vov, bench):
    sweep = sweep_device(w_um, l_um, bench)
    position = crossing(sweep.overdrive, vov, strong_inversion_start(sweep))
    if position is None:
        raise SimulationError(f"2I/gm never reaches {vov} V for W={w_um} um, L={l_um} um")
    return float(interpolate(sweep.current, position)), float(interpolate(sweep.vsg, position))


def overdrive_at_current(w_um, l_um, current, bench):
    sweep = sweep_device(w_um, l_um, bench)
    position = crossing(sweep.current, current, strong_inversion_start(sweep))
    if position is None:
        raise SimulationError(f"current never reaches {current} A for W={w_um} um, L={l_um} um")
    return float(interpolate(sweep.overdrive, position))


# NOMINAL BIAS

@dataclass(frozen=True)
class UnitBias:
    vb: float
    vcas: float


def unit_cell_netlist(design):
    # imported here because the cell module loads the layout packages
    from ..cells import unit_cell

    design_file.unit(design)
    with tempfile.TemporaryDirectory(prefix="sizing-") as folder:
        path = render(UNIT_CELL, {**design, **unit_cell.context(design)}, folder)
        text = path.read_text()
    match = re.search(rf"^\s*\.subckt\s+{UNIT_CELL}\s+(.*)$", text, re.IGNORECASE | re.MULTILINE)
    if not match or tuple(port.upper() for port in match.group(1).split()) != UNIT_PORTS:
        raise SimulationError(f"the rendered {UNIT_CELL} netlist has no .subckt {UNIT_CELL} "
                              f"{' '.join(UNIT_PORTS)} line")
    return text


def bias_deck(design, netlist):
    vdd = design["sizing"]["vdd"]
    i_lsb = f"{design['dac']['i_lsb_ua']:g}u"
    return f"""unit cell bias at the design point, one unit in diode connection at the LSB current
.lib cornerMOShv.lib {CORNER}
{netlist}
vdda vdda 0 {vdd}
iref dref 0 {i_lsb}
xref dref dref vcas vdda {UNIT_CELL}
xbias vcas vcas vdda vdda {DEVICE} w={CASCODE_BIAS_W_UM:g}u l={CASCODE_BIAS_L_UM:g}u ng=1
ibias vcas 0 {i_lsb}
{BENCH_OPTIONS}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
op
wrdata bias.txt v(dref) v(vcas)
.endc
.end
"""


def check_bias(vb, vcas, vdd):
    if not (0 < vcas < vb < vdd):
        raise SimulationError(f"bias run gives VB = {vb} V and VCAS = {vcas} V, "
                              f"not 0 < VCAS < VB < {vdd} V")
    return UnitBias(vb=vb, vcas=vcas)


def unit_bias(design, netlist):
    row = run_ngspice(bias_deck(design, netlist), "bias.txt", 1, columns=3)[0]
    return check_bias(float(row[1]), float(row[2]), design["sizing"]["vdd"])
