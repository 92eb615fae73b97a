# ============================================================================
# spec.py    OTA specification from the locked table and spec.toml
# ============================================================================

import dataclasses
import math
import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).parents[1]
DESIGN = ROOT / "ota" / "spec.toml"
LIMITS = ROOT / "signoff" / "ota.limits.toml"
INCLUDE = ROOT / "ota" / "xschem" / "spec.inc"

# exponents, so "10 uA" reads as exactly 10e-6
PREFIXES = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "": 0, "k": 3, "M": 6, "G": 9}

# table, key: unit ("" for a plain ratio)
KEYS = {
    "load":        {"capacitance": "F"},
    "bias":        {"current": "A"},
    "supply":      {"nominal": "V", "low": "V", "high": "V"},
    "design":      {"gbw_margin": "", "offset_margin": "", "pm_target": "deg"},
    "calibration": {"gain": "dB", "gbw": "%", "pm": "deg", "current": "%"},
}

class SpecError(ValueError):
    """The specification cannot be read."""


@dataclasses.dataclass(frozen=True)
class Spec:
    gain_db: float            # locked limits
    gbw_hz: float
    pm_limit_deg: float
    current_limit_a: float
    offset_limit_v: float
    cl_f: float               # design inputs
    ibias_a: float
    vdd: float
    vdd_low: float
    vdd_high: float
    gbw_margin: float
    offset_margin: float
    pm_deg: float
    calibration: dict         # row figure to its margin, in dB, deg or as a fraction
    p2_factor: float = 2.2


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def quantity(text, unit, where):
    """A number in SI units from a string such as "2 pF", or a plain number for a ratio."""
    if unit == "":
        if isinstance(text, bool) or not isinstance(text, (int, float)):
            raise SpecError(f"{where}: {text!r} must be a plain number")
        return float(text)
    if not isinstance(text, str):
        raise SpecError(f"{where}: {text!r} must be a string with its unit {unit}")
    match = re.fullmatch(r"\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*(\S*)\s*", text)
    if not match:
        raise SpecError(f"{where}: {text!r} cannot be read as a number and a unit")
    number, written = match[1], match[2]
    if unit in ("%", "deg", "dB"):
        if written != unit:
            raise SpecError(f"{where}: {text!r} is not in {unit}")
        return float(number) / 100 if unit == "%" else float(number)
    prefix = written[:-len(unit)] if written.endswith(unit) else None
    if prefix not in PREFIXES:
        raise SpecError(f"{where}: {text!r} is not in {unit}")
    return float(f"{float(number)!r}e{PREFIXES[prefix]}") if "e" not in number.lower() else float(number) * 10.0 ** PREFIXES[prefix]


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"{path}: missing")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: not TOML ({error})") from None


def printed(text, names, where):
    """The figures a run printed as name = value, as (text, number): each finite, and twice only alike."""
    found = {}
    for name, word in re.findall(r"^\s*(\w+)\s*=\s*(\S+)\s*$", text, re.MULTILINE):
        if name not in names:
            continue
        try:
            number = float(word)
        except ValueError:
            raise SpecError(f"{where}: {name} printed as {word!r}") from None
        if not math.isfinite(number) or (name in found and found[name][1] != number):
            raise SpecError(f"{where}: {name} printed as {word!r}")
        found[name] = (word, number)
    missing = [name for name in names if name not in found]
    if missing:
        raise SpecError(f"{where}: no {', '.join(missing)}")
    return found


def read_tables(path, keys, convert=None, may_be_zero=()):
    """Every key of the given tables in SI units, as table.key; unknown tables and keys fail."""
    found = read_toml(path)
    out = {}
    for table in sorted(set(found) - set(keys)):
        raise SpecError(f"{path}: unknown table [{table}]")
    for table, names in keys.items():
        entries = found.get(table)
        if not isinstance(entries, dict):
            raise SpecError(f"{path}: no table [{table}]")
        for key in sorted(set(entries) - set(names)):
            raise SpecError(f"{path}: unknown key {table}.{key}")
        for key, unit in names.items():
            if key not in entries:
                raise SpecError(f"{path}: no key {table}.{key}")
            value = (convert or quantity)(entries[key], unit, f"{path}: {table}.{key}")
            if not (value >= 0 if table in may_be_zero else value > 0):
                raise SpecError(f"{path}: {table}.{key} = {entries[key]!r} is out of range")
            out[f"{table}.{key}"] = value
    return out


def design_inputs(path=DESIGN):
    """Every key of spec.toml in SI units, as table.key."""
    out = read_tables(path, KEYS, may_be_zero=("calibration",))
    if not out["supply.low"] <= out["supply.nominal"] <= out["supply.high"]:
        raise SpecError(f"{path}: supply.nominal must lie between supply.low and supply.high")
    return out


def locked_rows(path=LIMITS):
    """Locked rows by name."""
    rows = read_toml(path).get("spec")
    if not isinstance(rows, list):
        raise SpecError(f"{path}: no [[spec]] rows")
    return {row.get("name"): row for row in rows}


def locked_limit(row, path=LIMITS, end=None):
    """A locked row's limit at one end, or the magnitude of the larger end."""
    rows = locked_rows(path)
    if row not in rows:
        raise SpecError(f"{path}: no row {row}")
    ends = [name for name in ("min", "max") if name in rows[row]] if end is None else [end]
    for name in ends:
        if name not in rows[row] or isinstance(rows[row][name], bool) or not isinstance(rows[row][name], (int, float)):
            raise SpecError(f"{path}: row {row} has no numeric {name}")
    if not ends:
        raise SpecError(f"{path}: row {row} has no limit")
    return max(abs(rows[row][name]) for name in ends) if end is None else float(rows[row][end])


def load(design=DESIGN, limits=LIMITS):
    inputs = design_inputs(design)
    return Spec(gain_db=locked_limit("dc_gain", limits, "min"),
                gbw_hz=locked_limit("gbw", limits, "min") * 1e6,
                pm_limit_deg=locked_limit("phase_margin", limits, "min"),
                current_limit_a=locked_limit("supply_current", limits, "max") * 1e-6,
                offset_limit_v=locked_limit("offset_3sigma", limits) * 1e-3,
                cl_f=inputs["load.capacitance"], ibias_a=inputs["bias.current"],
                vdd=inputs["supply.nominal"], vdd_low=inputs["supply.low"], vdd_high=inputs["supply.high"],
                gbw_margin=inputs["design.gbw_margin"], offset_margin=inputs["design.offset_margin"],
                pm_deg=inputs["design.pm_target"],
                calibration={"gain_db": inputs["calibration.gain"], "gbw_mhz": inputs["calibration.gbw"],
                             "pm_deg": inputs["calibration.pm"], "idd_ua": inputs["calibration.current"]})


def calibration_limits(design=DESIGN, limits=LIMITS):
    """Row figure to (limit, calibration margin), as ota.calibrate judges a pair."""
    spec = load(design, limits)
    return {"gain_db": (spec.gain_db, spec.calibration["gain_db"]),
            "gbw_mhz": (spec.gbw_hz / 1e6, spec.calibration["gbw_mhz"]),
            "pm_deg": (spec.pm_limit_deg, spec.calibration["pm_deg"]),
            "idd_ua": (spec.current_limit_a * 1e6, spec.calibration["idd_ua"])}


# ----------------------------------------------------------------------------
# Bench include
# ----------------------------------------------------------------------------

def spice_number(value):
    return f"{value:.6g}"


def include(spec):
    # No vdd here: signoff passes .param vdd, and a .param in the deck would override it.
    return ("* Generated by ota/xschem/make_ota.py from ota/spec.toml; do not edit.\n"
            f".param cload={spice_number(spec.cl_f)}\n")
