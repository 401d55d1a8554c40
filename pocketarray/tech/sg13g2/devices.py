import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
from laygo2.object.physical import Pin
from laygo2.object.template import NativeInstanceTemplate

from .layers import drawing

PCELL_SCRIPT = Path(__file__).with_name("pcells.py")
LIBRARY = "SG13_dev"
LENGTH = re.compile(r"^(\d+(?:\.\d+)?)([un])$")


class DeviceError(ValueError):
    pass


# DEVICE KINDS
# Each kind names its PCell, the parameters that a caller must give, and the kit's least sizes in um.
KINDS = {
    "sg13_hv_pmos": {"pcell": "pmosHV", "lengths": {"w": 0.3, "l": 0.4}, "integers": ["ng"]},
    "sg13_hv_nmos": {"pcell": "nmosHV", "lengths": {"w": 0.3, "l": 0.45}, "integers": ["ng"]},
    "sg13_lv_pmos": {"pcell": "pmos", "lengths": {"w": 0.15, "l": 0.13}, "integers": ["ng"]},
    "sg13_lv_nmos": {"pcell": "nmos", "lengths": {"w": 0.15, "l": 0.13}, "integers": ["ng"]},
    "ntap1": {"pcell": "ntap1", "lengths": {"w": 0.52, "l": 0.52}, "integers": []},
    "ptap1": {"pcell": "ptap1", "lengths": {"w": 0.52, "l": 0.52}, "integers": []},
    "cap_cmim": {"pcell": "cmim", "lengths": {"w": 1.14, "l": 1.14}, "integers": []},
}


def to_um(text):
    match = LENGTH.match(text)
    if not match:
        raise DeviceError(f"{text!r} is not a length such as '2u' or '400n'")
    value = float(match.group(1))
    return value if match.group(2) == "u" else value / 1000.0


def device_name(kind, params):
    words = [kind] + [f"{key}{params[key]}" for key in sorted(params)]
    return "_".join(words).replace(".", "p")


def check(kind, params):
    if kind not in KINDS:
        raise DeviceError(f"unknown device kind {kind!r}; known: {', '.join(sorted(KINDS))}")
    spec = KINDS[kind]
    expected = set(spec["lengths"]) | set(spec["integers"])
    if set(params) != expected:
        raise DeviceError(f"{kind}: parameters {sorted(params)} given, {sorted(expected)} needed")
    for key, least in spec["lengths"].items():
        value = params[key]
        if not isinstance(value, str):
            raise DeviceError(f"{kind}: {key} must be a string such as '2u', not {value!r}")
        try:
            um = to_um(value)
        except DeviceError as error:
            raise DeviceError(f"{kind}: {key}: {error}") from None
        if um < least - 1e-9:
            raise DeviceError(f"{kind}: {key} = {value} is under the kit's least {least} um")
        # The PCells round sizes off the 5 nm grid and go on, so refuse them here.
        if abs(um * 200 - round(um * 200)) > 1e-6:
            raise DeviceError(f"{kind}: {key} = {value} is off the 5 nm grid")
    for key in spec["integers"]:
        value = params[key]
        if not isinstance(value, str) or not value.isdigit() or int(value) < 1:
            raise DeviceError(f"{kind}: {key} must be a whole number of at least 1, as a string, not {value!r}")


def klayout_environment():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DeviceError("PDK_ROOT is not set")
    tech = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout"
    if not tech.is_dir():
        raise DeviceError(f"no KLayout set-up of ihp-sg13g2 under {root}")
    if shutil.which("klayout") is None:
        raise DeviceError("klayout is not on PATH")
    env = dict(os.environ)
    env["KLAYOUT_PATH"] = str(tech)
    return env


def draw(requests, folder):
    """Draw every requested device by its PCell into FOLDER/devices.gds and describe it in devices.json."""
    table = {}
    for kind, params in requests:
        check(kind, params)
        table[device_name(kind, params)] = {"kind": kind, "pcell": KINDS[kind]["pcell"], "params": dict(params)}
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    request_path = folder / "request.json"
    request_path.write_text(json.dumps(table, indent=1, sort_keys=True))
    for stale in ("devices.gds", "devices.json"):
        (folder / stale).unlink(missing_ok=True)
    command = ["klayout", "-zz", "-r", str(PCELL_SCRIPT), "-rd", f"request={request_path}", "-rd", f"out={folder}"]
    # The kit's PCell library writes preprocessed modules under a fixed name in the temporary folder
    # and deletes them after loading, so parallel builds must not share that folder.
    environment = klayout_environment()
    scratch = folder / "tmp"
    scratch.mkdir(exist_ok=True)
    environment["TMPDIR"] = str(scratch)
    run = subprocess.run(command, env=environment, capture_output=True, text=True, timeout=600)
    if run.returncode != 0 or not (folder / "devices.json").exists():
        raise DeviceError(f"klayout could not draw the devices:\n{run.stdout}\n{run.stderr}")
    report = json.loads((folder / "devices.json").read_text())
    for name, entry in table.items():
        report[name].update(entry)
        confirm(name, report[name])
    (folder / "devices.json").write_text(json.dumps(report, indent=1, sort_keys=True))
    return report


def confirm(name, entry):
    """The PCells clamp bad sizes with only a printed warning, so the drawn active, or the drawn MIM of a
    capacitor, is held to the request."""
    if entry["kind"] == "cap_cmim":
        (x0, y0), (x1, y1) = entry["layers"]["MIM"]
        width, length = (round(to_um(entry["params"][key]) * 1000) for key in ("w", "l"))
        if (x1 - x0, y1 - y0) != (width, length):
            raise DeviceError(f"{name}: the PCell drew a MIM of {x1 - x0} x {y1 - y0} nm, not {width} x {length}")
    if entry["kind"].startswith("sg13_") and "Activ" in entry["layers"]:
        params = entry["params"]
        (x0, y0), (x1, y1) = entry["layers"]["Activ"]
        (g0, _), (g1, _) = entry["layers"]["GatPoly"]
        width = round(to_um(params["w"]) * 1000 / int(params["ng"]))
        length = round(to_um(params["l"]) * 1000)
        if y1 - y0 != width or (int(params["ng"]) == 1 and g1 - g0 != length):
            raise DeviceError(f"{name}: the PCell drew W {y1 - y0} nm and L {g1 - g0} nm, not {width} and {length}")


# LAYGO2 TEMPLATES
def pin_names(entry):
    kind = entry["kind"]
    pins = entry["pins"]
    if kind == "cap_cmim":
        # The PCell draws no pin shapes, so the plates are its TopMetal1 and Metal5.
        plates = entry.get("layers", {})
        missing = [layer for layer in ("TopMetal1", "Metal5") if layer not in plates]
        if missing:
            raise DeviceError(f"{kind}: the PCell drew no {' or '.join(missing)}")
        return {"PLUS": ("TopMetal1", plates["TopMetal1"]), "MINUS": ("Metal5", plates["Metal5"])}
    if kind in ("ntap1", "ptap1"):
        metal = [pin for pin in pins if pin["layer"] == "Metal1"]
        box = [[min(p["xy"][0][0] for p in metal), min(p["xy"][0][1] for p in metal)],
               [max(p["xy"][1][0] for p in metal), max(p["xy"][1][1] for p in metal)]]
        return {"TIE": ("Metal1", box)}
    if not any(pin["layer"] == "Metal1" for pin in pins):
        pins = entry.get("drawn", [])
    metal = sorted((pin for pin in pins if pin["layer"] == "Metal1"), key=lambda p: p["xy"][0][0])
    gates = [pin for pin in pins if pin["layer"] == "GatPoly"]
    if int(entry["params"]["ng"]) != 1 or len(metal) != 2 or len(gates) != 1:
        raise DeviceError(f"{kind}: only one-finger devices are wrapped yet")
    return {"S": ("Metal1", metal[0]["xy"]), "D": ("Metal1", metal[1]["xy"]), "G": ("GatPoly", gates[0]["xy"])}


def template(name, entry):
    pins = {}
    for pin_name, (layer, xy) in pin_names(entry).items():
        pins[pin_name] = Pin(xy=np.array(xy), layer=drawing(layer), netname=pin_name, name=pin_name)
    return NativeInstanceTemplate(libname=LIBRARY, cellname=name, bbox=np.array(entry["bbox"]), pins=pins)


def templates(report):
    return {name: template(name, entry) for name, entry in report.items()}
