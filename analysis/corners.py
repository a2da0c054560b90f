# ==============================================================================
# corners.py : corners of the specification and their model headers
# ==============================================================================

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "lna.limits.toml"

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = (None, "high", "low")


class CornerError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = None
    cap: str = None


def load(path=LIMITS):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise CornerError(f"corners: cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"corners: {path} is not TOML: {error}") from None
    rows = data.get("corner")
    if not isinstance(rows, list) or not rows:
        raise CornerError(f"corners: {path} has no [[corner]]")
    corners = []
    for row in rows:
        name = row.get("name")
        if not isinstance(name, str) or not name:
            raise CornerError(f"corners: {path} has a corner without a name")
        process = row.get("process")
        if process not in PROCESSES:
            raise CornerError(f"corners: {name} has process {process!r}")
        numbers = {}
        for key in ("vdd", "temp"):
            value = row.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value):
                raise CornerError(f"corners: {name} has {key} = {value!r}")
            numbers[key] = float(value)
        if numbers["vdd"] <= 0:
            raise CornerError(f"corners: {name} has vdd = {numbers['vdd']}")
        res, cap = row.get("res"), row.get("cap")
        if res not in PASSIVES or cap not in PASSIVES or res != cap:
            raise CornerError(f"corners: {name} has res {res!r} and cap {cap!r}")
        corners.append(Corner(name, process, numbers["vdd"], numbers["temp"], res, cap))
    if len({c.name for c in corners}) != len(corners):
        raise CornerError(f"corners: {path} names a corner twice")
    return corners


def by_name(corners, name):
    for corner in corners:
        if corner.name == name:
            return corner
    raise CornerError(f"corners: no corner {name!r}")


def header(kit_root, corner, mismatch=False):
    """Model lines of one corner from the kit's combined library, as the lib
    sections of sky130.lib.spice compose them, with the passives moved; with
    mismatch, each device instance draws its own local variation."""
    base = Path(kit_root) / "libs.tech" / "combined"
    if not (base / "continuous").is_dir():
        raise CornerError(f"corners: {base} holds no continuous models")
    res = {None: "nom", "high": "high", "low": "low"}[corner.res]
    cap = {None: "nom", "high": "high", "low": "low"}[corner.cap]
    rescap = {None: "res_typical__cap_typical", "high": "res_high__cap_high",
              "low": "res_low__cap_low"}[corner.res]
    lines = [f"* {corner.name}: {corner.process}, {corner.vdd:g} V, {corner.temp:g} C, "
             f"res {res}, cap {cap}",
             f".param MC_MM_SWITCH={1 if mismatch else 0}", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1",
             ".param mismatch_factor=1"]
    files = [f"continuous/parameters_fet_{corner.process}.spice",
             f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice",
             "continuous/models_global.spice", "continuous/models_fet.spice",
             "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
             f"corners/{corner.process}.spice",
             f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    for name in files:
        path = base / name
        if not path.is_file():
            raise CornerError(f"corners: {path} is missing")
        lines.append(f".include {path}")
    lines.append(f".temp {corner.temp:g}")
    lines.append(f".param vdd={corner.vdd:g}")
    return "\n".join(lines) + "\n"
