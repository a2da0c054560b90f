# ==============================================================================
# inputs.py : reads and checks the stated inputs
# ==============================================================================

import math
import os
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
DEFAULT = HERE / "inputs.toml"

# Every key that the analysis reads, by table.
KEYS = {
    "source": ["frequency", "coil_r", "coil_l", "temp"],
    "parts": ["esl", "q_cap", "esr_floor", "q_ind", "r_bias", "r_feed", "c_block",
              "c_bypass", "c_amp"],
    "study": ["rp_min", "rp_max", "rp_points", "rn", "rn_design", "rp_first"],
    "note": ["w_eff", "v_on", "gamma", "delta", "c", "r_opt", "l_opt",
             "nf_eq1", "nf_eq5"],
    "note.assumed": ["t_ox", "length", "mobility", "v_sat", "r_sheet",
                     "finger", "r_source"],
    "poly_feed": ["resistance", "width", "r_sheet", "sections"],
    "design": ["m1_w", "m1_l", "m1_fingers", "m1_bus", "m2_w", "m2_l", "m2_fingers", "m2_bus",
               "ratio", "current", "rl_w", "rl_parallel", "rl_bus", "rl_start", "shift_w", "shift_start",
               "mim_w", "mim_l", "vcas_rows", "vcas_cols", "vbias_rows", "vbias_cols",
               "c_coupling", "c_load", "margin", "iref_tolerance",
               "sizing_corner", "passes", "mirror_n_w", "mirror_n_l", "mirror_n_ratio",
               "mirror_n_units", "mirror_n_bus", "mirror_p_w", "mirror_p_l", "mirror_p_ratio",
               "mirror_p_units", "mirror_p_bus",
               "mc_samples_tt", "mc_samples", "mc_seed"],
    "electromigration": ["n", "ea"],
    "sweep": ["lengths", "widths", "densities", "vds", "ci_corners",
              "ci_lengths", "ci_widths", "ci_densities", "map_fingers", "map_currents"],
}

# Values that are names, not numbers.
NAMES = {("design", "sizing_corner"), ("sweep", "ci_corners")}

# Values that may be zero; every other number must be positive.
SIGNED = {("source", "temp"), ("study", "rn")}


class InputError(Exception):
    pass


def kit_root(kit):
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    root = pdk_root / kit
    if not (root / "libs.tech" / "ngspice").is_dir():
        raise InputError(f"inputs: kit {kit!r} has no libs.tech/ngspice under {pdk_root}")
    return root


def _number(path, table, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise InputError(f"inputs: {path} [{table}] {key} = {value!r} is not a number")
    if (table, key) not in SIGNED and value <= 0:
        raise InputError(f"inputs: {path} [{table}] {key} = {value!r} must be positive")
    return float(value)


def load(path=DEFAULT):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise InputError(f"inputs: cannot read {path}: {error.strerror}") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"inputs: {path} is not TOML: {error}") from None

    kit = data.get("kit")
    if not isinstance(kit, str):
        raise InputError(f"inputs: {path} names no kit")
    result = {"kit": kit, "kit_root": kit_root(kit)}

    for table, keys in KEYS.items():
        section = data
        for part in table.split("."):
            section = section.get(part) if isinstance(section, dict) else None
        if not isinstance(section, dict):
            raise InputError(f"inputs: {path} has no table [{table}]")
        values = {}
        for key in keys:
            if key not in section:
                raise InputError(f"inputs: {path} [{table}] has no {key}")
            value = section[key]
            if (table, key) in NAMES:
                items = value if isinstance(value, list) else [value]
                if not items or not all(isinstance(v, str) and v for v in items):
                    raise InputError(f"inputs: {path} [{table}] {key} = {value!r} is not a name")
                values[key] = value
                continue
            if isinstance(value, list):
                if not value:
                    raise InputError(f"inputs: {path} [{table}] {key} is empty")
                values[key] = [_number(path, table, key, item) for item in value]
            else:
                values[key] = _number(path, table, key, value)
        result[table] = values

    if result["study"]["rp_min"] >= result["study"]["rp_max"]:
        raise InputError(f"inputs: {path} [study] rp_min must lie below rp_max")
    if any(value < 0 for value in result["study"]["rn"]):
        raise InputError(f"inputs: {path} [study] rn holds a negative value")
    return result
