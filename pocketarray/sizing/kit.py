import math
import os
import re
from dataclasses import dataclass
from pathlib import Path


KIT = "ihp-sg13g2"
DEVICE = "sg13_hv_pmos"
MODEL_PREFIX = "sg13g2_hv_pmos"


class KitFileError(Exception):
    def __init__(self, path, parameter, problem):
        self.path = Path(path) if path is not None else None
        self.parameter = parameter
        subject = f"parameter {parameter} " if parameter else ""
        place = f"{path}: " if path is not None else ""
        super().__init__(f"{place}{subject}{problem}")


# KIT FILES

def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitFileError(None, None, "PDK_ROOT is not set")
    return Path(root) / KIT


def models_folder():
    return kit_root() / "libs.tech" / "ngspice" / "models"


def mismatch_library():
    return models_folder() / "sg13g2_moshv_mismatch.lib"


def mismatch_model_library():
    return models_folder() / "sg13g2_moshv_mod_mismatch.lib"


def spiceinit_file():
    return kit_root() / "libs.tech" / "ngspice" / ".spiceinit"


def read_kit_text(path):
    path = Path(path)
    if not path.is_file():
        raise KitFileError(path, None, "file not found")
    return path.read_text()


# MISMATCH CONSTANTS

@dataclass(frozen=True)
class MismatchConstants:
    a_vt_v_um: float  # threshold, V um
    a_beta_um: float  # current factor, fraction um
    dw_um: float  # width, absolute sigma
    dl_um: float  # length, absolute sigma


MISMATCH_SUFFIXES = ("delvto_mm", "factuo_mm", "dw_mm", "dl_mm")

# The units in MismatchConstants follow from these expressions (gate area in
# um2 under the root, absolute w and l in m), so any other form stops the run.
MISMATCH_USAGE = {
    "delvto_mm": "delvto='agauss(0,{name}/sqrt(m*l*w*1e12)",
    "factuo_mm": "factuo='agauss(1,{name}/sqrt(m*l*w*1e12)",
    "dw_mm": "w='agauss(w,{name},",
    "dl_mm": "l='agauss(l,{name},",
}

PARAM_LINE = re.compile(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.IGNORECASE)


def read_parameter(text, path, name):
    lines = [line for line in text.splitlines()
             if not line.lstrip().startswith("*")
             and re.search(rf"\b{name}\b", line, re.IGNORECASE)]
    if not lines:
        raise KitFileError(path, name, "is missing")
    if len(lines) > 1:
        raise KitFileError(path, name, "is defined more than once")

    match = PARAM_LINE.match(lines[0])
    if not match or match.group(1).lower() != name.lower():
        raise KitFileError(path, name, f"is not a plain .param line: {lines[0].strip()!r}")
    try:
        value = float(match.group(2))
    except ValueError:
        raise KitFileError(path, name, f"has no numeric value: {match.group(2)!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise KitFileError(path, name, f"is not a positive number: {match.group(2)!r}")
    return value


def read_mismatch_constants(path=None):
    path = Path(path) if path is not None else mismatch_library()
    text = read_kit_text(path)
    values = {suffix: read_parameter(text, path, f"{MODEL_PREFIX}_{suffix}")
              for suffix in MISMATCH_SUFFIXES}
    return MismatchConstants(
        a_vt_v_um=values["delvto_mm"],
        a_beta_um=values["factuo_mm"],
        dw_um=values["dw_mm"] * 1e6,
        dl_um=values["dl_mm"] * 1e6,
    )


def check_mismatch_usage(path=None):
    path = Path(path) if path is not None else mismatch_model_library()
    text = re.sub(r"\s+", "", read_kit_text(path)).lower()
    for suffix, form in MISMATCH_USAGE.items():
        name = f"{MODEL_PREFIX}_{suffix}"
        if form.format(name=name) not in text:
            raise KitFileError(path, name, f"does not enter the model as {form.format(name=name)}")
