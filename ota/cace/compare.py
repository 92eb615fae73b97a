# ============================================================================
# compare.py    CACE figures against signoff's at one corner
# ============================================================================

import csv
import math
import sys
import tomllib
from pathlib import Path

from ota.cace.make_datasheet import BENCHES

ROOT = Path(__file__).parents[2]
LIMITS = ROOT / "signoff" / "ota.limits.toml"
VALUES = ROOT / "build" / "signoff" / "ota" / "spec" / "values.csv"
SHORT = ROOT / "build" / "cace" / "short"

# agreement by the row's unit; any other unit within 1 %
ABSOLUTE = {"dB": 0.3, "deg": 0.3}
RELATIVE = 0.01


class CompareError(ValueError):
    """A side of the comparison cannot be read."""


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise CompareError(f"{where}: {text!r} is no number") from None
    if not math.isfinite(value):
        raise CompareError(f"{where}: {text!r} is not finite")
    return value


def rows(limits=LIMITS):
    """Locked rows that a single CACE run at one corner gives, as (row, bench, figure, unit)."""
    with open(limits, "rb") as handle:
        table = tomllib.load(handle)
    out = []
    for row in table.get("spec", []):
        bench, _, figure = row["figure"].partition(".")
        if bench in BENCHES and "statistic" not in row and "at" not in row:
            out.append((row["name"], bench, figure, row.get("unit", "")))
    if not out:
        raise CompareError(f"{limits}: no rows on the CACE benches")
    return out


def signoff_values(path=VALUES):
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"{path}: missing, so signoff has not run")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise CompareError(f"{path}: no columns row, where and value")
        values = {}
        for line, entry in enumerate(reader, start=2):
            values[(entry["row"], entry["where"])] = number(entry["value"], f"{path}:{line}")
    return values


def cace_values(run_path, parameter):
    runs = sorted(Path(run_path).glob("RUN_*"))
    if len(runs) != 1:
        raise CompareError(f"{run_path}: {len(runs)} CACE runs, expected 1")
    path = runs[0] / "parameters" / parameter / "simulation_summary.csv"
    if not path.is_file():
        raise CompareError(f"{path}: missing")
    with open(path, newline="") as handle:
        entries = list(csv.DictReader(handle))
    if len(entries) != 1:
        raise CompareError(f"{path}: {len(entries)} runs, expected 1")
    return {name: number(value, f"{path}: {name}") for name, value in entries[0].items() if name != "run"}


def agree(first, second, unit):
    """Whether two figures agree, and their difference in the unit that judges it."""
    if unit in ABSOLUTE:
        difference = abs(first - second)
        return difference <= ABSOLUTE[unit], difference
    scale = max(abs(first), abs(second))
    difference = abs(first - second) / scale if scale else 0.0
    return difference <= RELATIVE, difference


def compare(run_path=SHORT, values=VALUES, limits=LIMITS, corner="tt"):
    """(row, CACE figure, signoff figure, unit, agrees, difference) for each row at the corner."""
    signoff = signoff_values(values)
    out = []
    for row, bench, figure, unit in rows(limits):
        found = cace_values(run_path, f"{bench}_{corner}")
        if figure not in found:
            raise CompareError(f"{bench}_{corner}: CACE gave no {figure}")
        if (row, corner) not in signoff:
            raise CompareError(f"{values}: no row {row} at {corner}")
        agrees, difference = agree(found[figure], signoff[(row, corner)], unit)
        out.append((row, found[figure], signoff[(row, corner)], unit, agrees, difference))
    return out


def main():
    try:
        table = compare()
    except CompareError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    for row, cace, signoff, unit, agrees, difference in table:
        print(f"{row:20s} {cace:12.5g} {signoff:12.5g} {unit:8s} {'agrees' if agrees else 'DIFFERS'}")
    return 0 if all(entry[4] for entry in table) else 1


if __name__ == "__main__":
    sys.exit(main())
