import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN_FILE = ROOT / "designs" / "dac8.toml"
BUILD = Path(os.environ.get("PA_BUILD", ROOT / "build"))


class DesignError(ValueError):
    pass


def load(path=DESIGN_FILE):
    path = Path(path)
    if not path.exists():
        raise DesignError(f"design parameters are missing: {path}")
    with open(path, "rb") as handle:
        try:
            return tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise DesignError(f"{path}: {error}") from None


def unit(params):
    if "unit" not in params:
        raise DesignError("designs/dac8.toml has no [unit] section; run python -m pocketarray.sizing --write designs/dac8.toml")
    section = params["unit"]
    for key in ("w_um", "l_um", "l_cas_um"):
        if not isinstance(section.get(key), (int, float)) or section[key] <= 0:
            raise DesignError(f"[unit] {key} must be a positive number, not {section.get(key)!r}")
    return section


def um_text(value):
    """A length in um as the PCells and the netlists want it, such as '1.05u'."""
    nm = round(value * 1000)
    if abs(value * 1000 - nm) > 1e-6:
        raise DesignError(f"{value} um is not a whole number of nm")
    return f"{nm / 1000:g}u"


def lengths_nm(section, name, keys):
    """Sizes in nm from a design section, keyed without their _um, refused unless each is a positive
    whole number of nm."""
    values = {}
    for key in keys:
        value = section.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise DesignError(f"[{name}] {key} must be a positive number, not {value!r}")
        um_text(value)
        values[key[:-3]] = round(value * 1000)
    return values
