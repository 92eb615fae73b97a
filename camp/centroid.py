# ============================================================================
# centroid.py    Channel centroids and row patterns of a pair
# ============================================================================

import argparse
import dataclasses
import sys

import klayout.db as db

from . import kit
from .kit import LAYERS

ACTIV = LAYERS["activ"]
GATPOLY = LAYERS["gatpoly"]
CONDUCTORS = [(name, LAYERS[name]) for name in ("gatpoly", "cont", "metal1", "via1", "metal2", "via2", "metal3")]
PINS = {metal: LAYERS[metal + "_pin"] for metal in ("metal1", "metal2", "metal3")}
TOLERANCE = 0.01     # um, two steps of the 5 nm grid
SLACK = 1e-9         # um, absorbs float error at the tolerance edge


class LayoutError(Exception):
    """The layout cannot be checked at all (exit 2)."""


@dataclasses.dataclass
class GateNet:
    key: int
    poly: db.Region
    names: set


@dataclasses.dataclass
class Result:
    cell: str
    nets: dict           # device letter to net name
    centroids: dict      # device letter to (x, y) in um, or None
    counts: dict         # device letter to number of channels
    dx: float
    dy: float
    rows: list           # one string per row, bottom first
    failures: list

    @property
    def passed(self):
        return not self.failures


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def _top(path, cell):
    try:
        layout, top = kit.read_gds(path, cell, "name one with --cell")
    except kit.GdsError as error:
        raise LayoutError(str(error)) from None

    # Flat nets are all found in the top circuit, with no pins to follow.
    top.flatten(True)
    return layout, top


def _moments(polygon):
    """Area and first moments of a polygon, holes taken out."""
    area = mx = my = 0.0
    contours = [list(polygon.each_point_hull())]
    contours += [list(polygon.each_point_hole(index)) for index in range(polygon.holes())]
    for number, points in enumerate(contours):
        signed = sx = sy = 0.0
        for here, there in zip(points, points[1:] + points[:1]):
            cross = here.x * there.y - there.x * here.y
            signed += cross / 2
            sx += (here.x + there.x) * cross / 6
            sy += (here.y + there.y) * cross / 6
        if signed == 0:
            continue
        sign = 1 if number == 0 else -1
        area += sign * abs(signed)
        mx += sign * abs(signed) * sx / signed
        my += sign * abs(signed) * sy / signed
    return area, mx, my


# ----------------------------------------------------------------------------
# Gate nets
# ----------------------------------------------------------------------------

def _gate_nets(layout, top):
    """Each GatPoly net with its polygons and the pin labels it carries."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_polygon_layer(layout.layer(*spec), name) for name, spec in CONDUCTORS}
    for name, _ in CONDUCTORS:
        l2n.connect(layers[name])
    for (lower, _), (upper, _) in zip(CONDUCTORS, CONDUCTORS[1:]):
        l2n.connect(layers[lower], layers[upper])
    labels = {}
    for metal, spec in PINS.items():
        labels[metal] = l2n.make_text_layer(layout.layer(*spec), metal + "_label")
        l2n.connect(layers[metal], labels[metal])
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(top.name)
    nets = []
    for net in circuit.each_net():
        poly = l2n.polygons_of_net(net, l2n.layer_index(layers["gatpoly"]), True)
        if poly.is_empty():
            continue
        names = set()
        for texts in labels.values():
            names |= {text.string for text in l2n.texts_of_net(net, l2n.layer_index(texts), True).each()}
        nets.append(GateNet(net.cluster_id, poly, names))
    return nets


def _labels(top, layout):
    found = set()
    for spec in PINS.values():
        shapes = top.begin_shapes_rec(layout.layer(*spec))
        while not shapes.at_end():
            if shapes.shape().is_text():
                found.add(shapes.shape().text_string)
            shapes.next()
    return found


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

def check(path, cell=None, a="ga", b="gb", tolerance=TOLERANCE, pattern=None):
    """Centroids, counts, offsets and row patterns of devices A and B."""
    if a == b:
        raise LayoutError(f"--a and --b both name {a!r}")
    layout, top = _top(path, cell)
    missing = [name for name in (a, b) if name not in _labels(top, layout)]
    if missing:
        raise LayoutError(f"{path}: cell {top.name} has no pin label {', '.join(missing)}")
    dbu = layout.dbu
    failures = []

    nets = _gate_nets(layout, top)
    for name in (a, b):
        carrying = [net for net in nets if name in net.names]
        if len(carrying) > 1:
            failures.append(f"{name} is open, its label sits on {len(carrying)} separate gate nets")
    if any(a in net.names and b in net.names for net in nets):
        failures.append(f"{a} and {b} are shorted")

    # channels and the units that hold them
    activ = db.Region(top.begin_shapes_rec(layout.layer(*ACTIV))).merged()
    gatpoly = db.Region(top.begin_shapes_rec(layout.layer(*GATPOLY)))
    channels = activ & gatpoly
    sums = {"A": [0.0, 0.0, 0.0], "B": [0.0, 0.0, 0.0]}
    counts = {"A": 0, "B": 0}
    units = []
    for island in activ.each():
        held = channels.interacting(db.Region(island))
        if held.is_empty():
            continue
        gates = {}
        for channel in held.each():
            single = db.Region(channel)
            net = next((net for net in nets if not single.interacting(net.poly).is_empty()), GateNet(None, None, set()))
            letter = "A" if a in net.names else "B" if b in net.names else "D"
            gates[net.key] = letter
            if letter != "D":
                counts[letter] += 1
                for index, value in enumerate(_moments(channel)):
                    sums[letter][index] += value
        letter = next(iter(gates.values())) if len(gates) == 1 else "X"
        units.append((island.bbox(), letter))
        if len(gates) > 1:
            box = island.bbox().to_dtype(dbu)
            failures.append(f"unit at ({box.left:.3f}, {box.bottom:.3f}) has channels on {len(gates)} gate nets")

    # rows, bottom first, each read left to right
    rows = []
    for box, letter in sorted(units, key=lambda unit: unit[0].bottom):
        if rows and box.bottom < rows[-1]["top"]:
            rows[-1]["top"] = max(rows[-1]["top"], box.top)
            rows[-1]["units"].append((box.left, letter))
        else:
            rows.append({"top": box.top, "units": [(box.left, letter)]})
    rows = ["".join(letter for _, letter in sorted(row["units"])) for row in rows]

    centroids = {}
    for letter, name in (("A", a), ("B", b)):
        area, mx, my = sums[letter]
        centroids[letter] = (mx / area * dbu, my / area * dbu) if counts[letter] else None
        if not counts[letter]:
            failures.append(f"{letter} has no channel on {name}")

    dx = dy = None
    if centroids["A"] and centroids["B"]:
        # Round off float residue so a centred pair never prints -0.0000.
        dx = round(centroids["B"][0] - centroids["A"][0], 9) + 0.0
        dy = round(centroids["B"][1] - centroids["A"][1], 9) + 0.0
        for axis, offset in (("dx", dx), ("dy", dy)):
            if abs(offset) > tolerance + SLACK:
                failures.append(f"|{axis}| = {abs(offset):.4f} um exceeds {tolerance:.4f} um")
    if pattern is not None and list(pattern) != rows:
        failures.append(f"rows {' '.join(rows) or 'none'} differ from {' '.join(pattern)}")

    return Result(top.name, {"A": a, "B": b}, centroids, counts, dx, dy, rows, failures)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def _tolerance(text):
    value = float(text)
    if not value >= 0:
        raise argparse.ArgumentTypeError(f"{text}: must be 0 um or more")
    return value


def report(result, tolerance=TOLERANCE):
    lines = [f"cell      {result.cell}"]
    for letter in ("A", "B"):
        point = result.centroids[letter]
        where = f"x {point[0]:9.4f}  y {point[1]:9.4f} um" if point else "no channel"
        lines.append(f"{letter} {result.nets[letter]:<6}  {where}  channels {result.counts[letter]}")
    if result.dx is not None:
        lines.append(f"offset    dx {result.dx:8.4f}  dy {result.dy:8.4f} um  tolerance {tolerance:.4f} um")
    for number, row in enumerate(result.rows, 1):
        lines.append(f"row {number:<5} {row}")
    lines.append("centroid PASS" if result.passed else "centroid FAIL: " + "; ".join(result.failures))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m camp.centroid",
                                     description="Channel centroids and row patterns of a differential pair.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check, needed when the GDS has several top cells")
    parser.add_argument("--a", default="ga", help="gate net of device A (default ga)")
    parser.add_argument("--b", default="gb", help="gate net of device B (default gb)")
    parser.add_argument("--tolerance", type=_tolerance, default=TOLERANCE, help="largest |dx| and |dy| in um (default 0.01)")
    parser.add_argument("--pattern", nargs="+", help="expected rows, bottom first")
    options = parser.parse_args(argv)

    try:
        result = check(options.gds, options.cell, options.a, options.b, options.tolerance, options.pattern)
    except LayoutError as error:
        print(f"centroid FAIL: {error}")
        return 2
    print(report(result, options.tolerance))
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
