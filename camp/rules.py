# ============================================================================
# rules.py    Own layout rule check of guard rings
# ============================================================================

import argparse
import dataclasses
import os
import re
import sys
from pathlib import Path

import klayout.db as db

from .kit import KIT, LAYERS

# camp layer name, its name in the kit's DRC deck
NEEDED = {
    "activ":   "activ_drw",
    "gatpoly": "gatpoly_drw",
    "psd":     "psd_drw",
    "nwell":   "nwell_drw",
}
LAYER_MAP = Path("libs.tech", "klayout", "tech", "drc", "rule_decks", "layers_def.drc")

# device kind, the tap that must ring it
RINGS = {
    "nmos": "ptap",
    "pmos": "ntap",
}


class LayoutError(Exception):
    """The layout cannot be checked at all (exit 2)."""


@dataclasses.dataclass
class Violation:
    rule: str
    kind: str
    x: float             # gate centre in um
    y: float
    tap: str

    def __str__(self):
        return f"{self.rule}: {self.kind} gate at ({self.x:.3f}, {self.y:.3f}) um is in no closed {self.tap} ring"


@dataclasses.dataclass
class Result:
    path: str
    cell: str
    gates: dict          # device kind to number of gates checked
    violations: list

    @property
    def passed(self):
        return not self.violations


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def layer_map():
    """The needed layers' numbers, read from the kit's DRC deck and matched with camp's table."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError(f"PDK_ROOT is not set, so the layer map $PDK_ROOT/{KIT}/{LAYER_MAP} cannot be read")
    path = Path(root) / KIT / LAYER_MAP
    try:
        text = path.read_text()
    except OSError as error:
        raise LayoutError(f"{path}: the kit's layer map cannot be read ({error.strerror})") from None

    numbers = {}
    for name, deck in NEEDED.items():
        found = set(re.findall(rf"^\s*{deck}\s*=\s*get_polygons\((\d+),\s*(\d+)\)", text, re.MULTILINE))
        if len(found) != 1:
            raise LayoutError(f"{path}: layer {deck} cannot be read, the map defines it {len(found)} ways")
        number = tuple(int(value) for value in found.pop())
        if number != LAYERS[name]:
            raise LayoutError(f"{path}: layer {deck} is {number[0]}/{number[1]} in the kit "
                              f"but {LAYERS[name][0]}/{LAYERS[name][1]} in camp.kit.LAYERS")
        numbers[name] = number
    return numbers


def _top(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: cannot be read ({str(error).splitlines()[0]})") from None

    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(top.name for top in tops)) or "none"
        raise LayoutError(f"{path}: {len(tops)} top cells ({names}), the check needs exactly one")
    top = tops[0]

    # A reference to a cell the file never defines reads as an empty ghost
    # cell, so its devices would silently drop out of the check.
    ghosts = sorted(layout.cell(index).name for index in top.called_cells() if layout.cell(index).is_ghost_cell())
    if ghosts:
        raise LayoutError(f"{path}: cell {top.name} places {', '.join(ghosts)}, which the file does not define")
    if top.is_empty() or top.bbox().empty():
        raise LayoutError(f"{path}: cell {top.name} holds no shapes")
    return layout, top


def _regions(layout, top, numbers):
    """The needed layers of the flat top cell, by name."""
    regions = {}
    for name, (number, datatype) in numbers.items():
        index = layout.find_layer(number, datatype)
        regions[name] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()
    return regions


# ----------------------------------------------------------------------------
# guard_ring
# ----------------------------------------------------------------------------

def _holes(taps):
    """Every hole of the merged taps, each as a filled polygon."""
    holes = db.Region()
    for polygon in taps.each():
        for index in range(polygon.holes()):
            holes.insert(db.Polygon(list(polygon.each_point_hole(index))))
    return holes


def guard_ring(regions, dbu):
    """Gates outside every hole of their tap rings, and the gates counted by kind.

    Each piece of GatPoly over Activ is one gate, so a transistor with
    several fingers is checked finger by finger. The well alone sets the
    kind: a gate inside NWell is a PMOS and must sit in an ntap ring.
    """
    activ, gatpoly, psd, nwell = (regions[name] for name in NEEDED)
    channels = activ & gatpoly
    gates = {"nmos": channels - nwell, "pmos": channels & nwell}

    # Merge taps with minimum coherence, so a ring joined only at a corner
    # point stays open.
    taps = {
        "ptap": ((activ & psd) - nwell - gatpoly).merged(True, 0),
        "ntap": ((activ & nwell) - psd - gatpoly).merged(True, 0),
    }

    violations = []
    counts = {}
    for kind, tap in RINGS.items():
        found = gates[kind].merged()
        counts[kind] = found.count()
        for gate in found.not_inside(_holes(taps[tap])).each():
            centre = gate.bbox().center().to_dtype(dbu)
            violations.append(Violation("guard_ring", kind, round(centre.x, 4) + 0.0, round(centre.y, 4) + 0.0, tap))
    violations.sort(key=lambda item: (item.y, item.x, item.kind))
    return violations, counts


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

def check(path, numbers=None):
    """Every rule on one GDS; LayoutError when it cannot be checked."""
    numbers = layer_map() if numbers is None else numbers
    layout, top = _top(path)
    regions = _regions(layout, top, numbers)
    violations, gates = guard_ring(regions, layout.dbu)
    return Result(str(path), top.name, gates, violations)


def summary(result):
    verdict = "PASS" if result.passed else "FAIL"
    total = sum(result.gates.values())
    count = len(result.violations)
    line = (f"rules {verdict}: {result.path}, cell {result.cell}, "
            f"{count} violation{'' if count == 1 else 's'}, {total} gate{'' if total == 1 else 's'} checked "
            f"({result.gates['nmos']} nmos, {result.gates['pmos']} pmos)")
    return line + (", no transistors" if not total else "")


def report(result):
    return "\n".join([str(violation) for violation in result.violations] + [summary(result)])


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m camp.rules",
                                     description="Own layout rule check, every transistor in a closed tap ring of its well type.")
    parser.add_argument("gds", nargs="+")
    options = parser.parse_args(argv)

    try:
        numbers = layer_map()
    except LayoutError as error:
        print(f"rules FAIL: {error}")
        return 2

    code = 0
    for path in options.gds:
        try:
            result = check(path, numbers)
        except LayoutError as error:
            print(f"rules FAIL: {error}")
            code = 2
            continue
        print(report(result))
        if not result.passed:
            code = max(code, 1)
    return code


if __name__ == "__main__":
    sys.exit(main())
