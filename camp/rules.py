# ============================================================================
# rules.py    Own layout rule check of guard rings and ties
# ============================================================================

import argparse
import collections
import dataclasses
import json
import os
import re
import sys
from pathlib import Path

import klayout.db as db

from . import kit
from .kit import KIT, LAYERS

# camp layer name, its name in the kit's DRC deck
NEEDED = {
    "activ":         "activ_drw",
    "gatpoly":       "gatpoly_drw",
    "cont":          "cont_drw",
    "psd":           "psd_drw",
    "nwell":         "nwell_drw",
    "mim":           "mim_drw",
    "metal1":        "metal1_drw",
    "via1":          "via1_drw",
    "metal2":        "metal2_drw",
    "via2":          "via2_drw",
    "metal3":        "metal3_drw",
    "metal4":        "metal4_drw",
    "metal5":        "metal5_drw",
    "topvia1":       "topvia1_drw",
    "topmetal1":     "topmetal1_drw",
    "topvia2":       "topvia2_drw",
    "topmetal2":     "topmetal2_drw",
    "metal1_pin":    "metal1_pin",
    "metal2_pin":    "metal2_pin",
    "metal3_pin":    "metal3_pin",
    "metal4_pin":    "metal4_pin",
    "metal5_pin":    "metal5_pin",
    "topmetal1_pin": "topmetal1_pin",
    "topmetal2_pin": "topmetal2_pin",
}

# Layers camp.kit does not list, so their numbers come from the deck alone
KIT_ONLY = {
    "nsd":           "nsd_drw",
    "nsd_block":     "nsd_block",
    "salblock":      "salblock_drw",
    "polyres":       "polyres_drw",
    "via3":          "via3_drw",
    "via4":          "via4_drw",
    "vmim":          "vmim_drw",
}

DECKS = Path("libs.tech", "klayout", "tech", "drc", "rule_decks")
LAYER_MAP = DECKS / "layers_def.drc"
RULE_VALUES = DECKS / "sg13g2_tech_default.json"
TAP_WIDTH_RULE = "Act_a"     # Act.a, least Activ width, which a tap's Activ must keep too

# device kind, the tap that must ring it
RINGS = {
    "nmos": "ptap",
    "pmos": "ntap",
    "rppd": "ptap",
}

# conductors from Metal1 up, each joined to the next
STACK = ["metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4", "via4",
         "metal5", "topvia1", "topmetal1", "topvia2", "topmetal2"]
PINS = {metal: metal + "_pin" for metal in STACK if not metal.startswith(("via", "topvia"))}
VSS = "vss"
VDD = "vdd"

# tie and tie_cuts
METALS = list(PINS)
CUTS = {via: (lower, upper) for lower, via, upper in zip(STACK[0::2], STACK[1::2], STACK[2::2])}
STRAPS = ["metal4", "metal5", "topmetal1", "topmetal2"]
RAILS = {"ptap": VSS, "ntap": VDD}
LEAST_CUTS = 2       # cuts at every via step
BUCKET = 10.0        # um, cell of the grid that indexes metal polygons
PAD_REACH = 1.0      # um, a via pad reaches no further beyond its cuts

NOUNS = {
    "nmos":      "nmos gate",
    "pmos":      "pmos gate",
    "gate":      "gate",
    "rppd":      "rppd body",
    "array":     "cmim array",
    "site":      "cmim site",
    "unit":      "cmim unit",
    "dummy":     "cmim dummy",
    "ptap":      "ptap ring",
    "ntap":      "ntap ring",
    "metal4":    "Metal4 strap",
    "metal5":    "Metal5 strap",
    "topmetal1": "TopMetal1 strap",
    "topmetal2": "TopMetal2 strap",
}


class LayoutError(Exception):
    """The layout cannot be checked at all (exit 2)."""


@dataclasses.dataclass
class Violation:
    rule: str
    kind: str
    x: float             # centre in um
    y: float
    fault: str

    def __str__(self):
        return f"{self.rule}: {NOUNS[self.kind]} at ({self.x:.3f}, {self.y:.3f}) um {self.fault}"


@dataclasses.dataclass
class Result:
    path: str
    cell: str
    gates: dict          # device kind to number of gates checked
    violations: list
    untyped: int = 0     # gates neither nmos nor pmos
    rppd: int = 0        # rppd bodies checked
    sites: int = 0       # cmim sites checked
    dummies: int = 0     # of which on the perimeter
    rings: int = 0       # tap rings checked for ties
    straps: int = 0      # supply straps checked for ties

    @property
    def passed(self):
        return not self.violations


def _place(kind, box, dbu):
    centre = box.center().to_dtype(dbu)
    return kind, round(centre.x, 4) + 0.0, round(centre.y, 4) + 0.0


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def _kit_file(relative, what):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError(f"PDK_ROOT is not set, so the {what} $PDK_ROOT/{KIT}/{relative} cannot be read")
    path = Path(root) / KIT / relative
    try:
        return path, path.read_text()
    except OSError as error:
        raise LayoutError(f"{path}: the kit's {what} cannot be read ({error.strerror})") from None


def layer_map():
    """The needed layers' numbers, read from the kit's DRC deck and matched with camp's table."""
    path, text = _kit_file(LAYER_MAP, "layer map")
    numbers = {}
    for name, deck in {**NEEDED, **KIT_ONLY}.items():
        found = set(re.findall(rf"^\s*{deck}\s*=\s*get_polygons\((\d+),\s*(\d+)\)", text, re.MULTILINE))
        if len(found) != 1:
            raise LayoutError(f"{path}: layer {deck} cannot be read, the map defines it {len(found)} ways")
        number = tuple(int(value) for value in found.pop())
        if name in NEEDED and number != LAYERS[name]:
            raise LayoutError(f"{path}: layer {deck} is {number[0]}/{number[1]} in the kit "
                              f"but {LAYERS[name][0]}/{LAYERS[name][1]} in camp.kit.LAYERS")
        numbers[name] = number
    return numbers


def tap_width():
    """Act.a in um, from the rule values the kit's deck reads."""
    path, text = _kit_file(RULE_VALUES, "rule values")
    try:
        value = json.loads(text)["drc_rules"][TAP_WIDTH_RULE]
    except (ValueError, KeyError, TypeError):
        raise LayoutError(f"{path}: rule {TAP_WIDTH_RULE} cannot be read") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise LayoutError(f"{path}: rule {TAP_WIDTH_RULE} = {value!r} is no width")
    return float(value)


def _top(path):
    try:
        layout, top = kit.read_gds(path)
    except kit.GdsError as error:
        raise LayoutError(str(error)) from None

    # A reference to a cell the file never defines reads as an empty ghost
    # cell, so its devices would silently drop out of the check.
    ghosts = sorted(layout.cell(index).name for index in top.called_cells() if layout.cell(index).is_ghost_cell())
    if ghosts:
        raise LayoutError(f"{path}: cell {top.name} places {', '.join(ghosts)}, which the file does not define")
    if top.is_empty() or top.bbox().empty():
        raise LayoutError(f"{path}: cell {top.name} holds no shapes")
    return layout, top


def _regions(layout, top, numbers):
    """Every mapped layer of the flat top cell by name, and the pin layers' labels."""
    regions, labels = {}, {}
    for name, (number, datatype) in numbers.items():
        index = layout.find_layer(number, datatype)
        regions[name] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()
        if name in PINS.values():
            labels[name] = db.Texts() if index is None else db.Texts(top.begin_shapes_rec(index))
    return regions, labels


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


def _opened(taps, width, dbu):
    """The taps less every part narrower than width, by a morphological opening.

    The opening runs at twice the resolution with a radius of half a
    database unit under width / 2, so a piece of exactly width survives and
    one a database unit narrower does not, on any grid.
    """
    steps = round(width / dbu)
    up = db.ICplxTrans(2.0, 0.0, False, 0, 0)
    fine = taps.transformed(up)
    return fine.sized(-(steps - 1)).sized(steps - 1).transformed(up.inverted()).merged(True, 0)


def _gate_fault(gate, nwell, psd):
    gate = db.Region(gate)
    in_well, clear_of_well = not gate.inside(nwell).is_empty(), not gate.outside(nwell).is_empty()
    under, clear = not gate.inside(psd).is_empty(), not gate.outside(psd).is_empty()
    if not in_well and not clear_of_well:
        return "crosses the NWell edge"
    if in_well:
        return "is in NWell without pSD" if clear else "is only partly under pSD in NWell"
    return "is under pSD outside NWell" if under else "is partly under pSD outside NWell"


def _taps(regions, width, dbu):
    """The ptap and ntap regions, opened by width.

    Taps are merged with minimum coherence, so a ring joined only at a
    corner point stays open.
    """
    activ, gatpoly, psd, nwell = (regions[name] for name in ("activ", "gatpoly", "psd", "nwell"))
    return {
        "ptap": _opened((activ & psd) - nwell - gatpoly, width, dbu),
        "ntap": _opened((activ & nwell) - psd - gatpoly, width, dbu),
    }


def guard_ring(regions, dbu, width, taps=None):
    """Gates and rppd bodies outside every hole of their tap rings, and the counts.

    Each piece of GatPoly over Activ is one gate, so a transistor with
    several fingers is checked finger by finger. A gate in NWell under pSD
    is a PMOS, one outside NWell and clear of pSD an NMOS, and any other
    gate is reported under gate_type. Taps are opened by width (Act.a)
    first, so a sliver does not close a ring.
    """
    activ, gatpoly, psd, nwell = (regions[name] for name in ("activ", "gatpoly", "psd", "nwell"))
    channels = (activ & gatpoly).merged()
    pmos = channels.inside(nwell).inside(psd)
    nmos = channels.outside(nwell).outside(psd)
    untyped = channels.not_interacting(pmos + nmos)

    # rppd as the kit's deck finds it: p+ poly under SalBlock, not touching
    # nSD, which would make it an rhigh
    poly = gatpoly + regions["polyres"]
    salblock = regions["salblock"] - regions["nsd_block"]
    rppd = (poly & psd & salblock).merged().not_interacting(regions["nsd"])

    taps = _taps(regions, width, dbu) if taps is None else taps

    violations = []
    for gate in untyped.each():
        violations.append(Violation("gate_type", *_place("gate", gate.bbox(), dbu),
                                    _gate_fault(gate, nwell, psd)))

    found = {"nmos": nmos, "pmos": pmos, "rppd": rppd}
    for kind, tap in RINGS.items():
        for body in found[kind].not_inside(_holes(taps[tap])).each():
            violations.append(Violation("guard_ring", *_place(kind, body.bbox(), dbu),
                                        f"is in no closed {tap} ring"))
    counts = {kind: region.count() for kind, region in found.items()}
    return violations, counts, untyped.count()


# ----------------------------------------------------------------------------
# cmim_site
# ----------------------------------------------------------------------------

def _inner_point(polygon):
    """A point inside the polygon, for probing its net."""
    if polygon.is_box():
        return polygon.bbox().center()
    piece = polygon.decompose_convex()[0]
    points = list(piece.each_point())
    return db.Point(sum(point.x for point in points) // len(points), sum(point.y for point in points) // len(points))


def _plates(regions, labels, units, dbu):
    """Whether each unit's top and bottom plates lie on the net labelled vss."""
    mim = regions["mim"]
    contacts = (regions["vmim"] + regions["topvia1"]) & mim
    layers = {name: regions[name] for name in STACK}
    layers["topvia1"] = regions["topvia1"] - contacts
    layers["plate_top"] = mim.dup()
    layers["plate_bottom"] = mim.dup()
    layers["contacts"] = contacts

    network = db.LayoutToNetlist("cmim", dbu)
    for name, region in layers.items():
        network.register(region, name)
        network.connect(region)
    for lower, upper in zip(STACK, STACK[1:]):
        network.connect(layers[lower], layers[upper])
    network.connect(layers["plate_bottom"], layers["metal5"])
    network.connect(layers["plate_top"], layers["contacts"])
    network.connect(layers["contacts"], layers["topmetal1"])
    for metal, pin in PINS.items():
        network.register(labels[pin], pin)
        network.connect(layers[metal], labels[pin])
    network.extract_netlist()

    def on_vss(layer, point):
        net = network.probe_net(layers[layer], point)
        return net is not None and VSS in net.name.split(",")

    return {unit: (on_vss("plate_top", point), on_vss("plate_bottom", point))
            for unit, point in ((unit, _inner_point(unit)) for unit in units)}


def _origin(axis, pitch):
    """The lowest centre in the most common phase of the pitch, so one stray unit cannot shift the grid."""
    if pitch is None:
        return axis[0]
    phases = collections.Counter(value % pitch for value in axis)
    phase = min(phases, key=lambda value: (-phases[value], value))
    return min(value for value in axis if value % pitch == phase)


def cmim_sites(regions, labels, dbu):
    """Units off the array's grid or size, empty sites and dummies off vss, and the sites counted.

    Every MIM unit of the flat cell is taken as one array: units on one
    grid of one pitch, filling a rectangle of sites whose perimeter is the
    dummy ring.
    """
    units = list(regions["mim"].each())
    if not units:
        return [], 0, 0

    violations = []
    centres = {unit: unit.bbox().center() for unit in units}
    columns = sorted({centre.x for centre in centres.values()})
    rows = sorted({centre.y for centre in centres.values()})
    steps = collections.Counter(b - a for axis in (columns, rows) for a, b in zip(axis, axis[1:]))
    pitch = min(steps, key=lambda step: (-steps[step], step)) if steps else None
    left, bottom = (_origin(axis, pitch) for axis in (columns, rows))

    def site_of(centre):
        if pitch is None:
            return (0, 0)
        if (centre.x - left) % pitch or (centre.y - bottom) % pitch:
            return None
        return ((centre.x - left) // pitch, (centre.y - bottom) // pitch)

    held = collections.defaultdict(list)
    for unit in units:
        site = site_of(centres[unit])
        if site is None:
            violations.append(Violation("cmim_site", *_place("unit", unit.bbox(), dbu),
                                        f"is off the array's {pitch * dbu:.3f} um grid"))
        else:
            held[site].append(unit)

    span = regions["mim"].bbox()
    if not held:
        violations.append(Violation("cmim_site", *_place("array", span, dbu), "holds no two units on one grid"))
        return violations, 0, 0

    across = max(i for i, _ in held) + 1
    up = max(j for _, j in held) + 1
    perimeter = {(i, j) for i in range(across) for j in range(up) if i in (0, across - 1) or j in (0, up - 1)}
    if across < 3 or up < 3:
        violations.append(Violation("cmim_site", *_place("array", span, dbu),
                                    f"is {up} x {across} sites, too few for a dummy ring around active units"))

    def site_box(i, j, size):
        x, y = left + i * (pitch or 0), bottom + j * (pitch or 0)
        return db.Box(x - size[0] // 2, y - size[1] // 2, x + size[0] // 2, y + size[1] // 2)

    # unit size, from the active units if any
    def sizes(places):
        return collections.Counter((unit.bbox().width(), unit.bbox().height())
                                   for place in places for unit in held.get(place, []))
    inner = sizes(site for site in held if site not in perimeter) or sizes(held)
    active = min(inner, key=lambda size: (-inner[size], size))
    for site, found in sorted(held.items()):
        for unit in found:
            box = unit.bbox()
            if not unit.is_box():
                violations.append(Violation("cmim_site", *_place("unit", box, dbu), "is no rectangle"))
            elif (box.width(), box.height()) != active:
                drawn = f"{box.width() * dbu:.3f} x {box.height() * dbu:.3f} um"
                wanted = f"{active[0] * dbu:.3f} x {active[1] * dbu:.3f} um"
                violations.append(Violation("cmim_site", *_place("unit", box, dbu),
                                            f"is {drawn}, not {wanted} like the active units"))
        if len(found) > 1:
            violations.append(Violation("cmim_site", *_place("site", site_box(*site, active), dbu),
                                        f"holds {len(found)} units"))

    for i in range(across):
        for j in range(up):
            if (i, j) not in held:
                violations.append(Violation("cmim_site", *_place("site", site_box(i, j, active), dbu),
                                            "holds no unit"))

    # dummy plates
    dummies = [unit for site in sorted(perimeter) for unit in held.get(site, [])]
    labelled = any(label.string == VSS for pin in PINS.values() for label in labels[pin].each())
    plates = _plates(regions, labels, dummies, dbu)
    for unit in dummies:
        top, bottom_plate = plates[unit]
        if top and bottom_plate:
            continue
        which = "top plate" if bottom_plate else "bottom plate" if top else "top and bottom plates"
        fault = f"has its {which} off {VSS}"
        if not labelled:
            fault += f", and the cell labels no {VSS} on a metal pin layer"
        violations.append(Violation("cmim_dummy", *_place("dummy", unit.bbox(), dbu), fault))
    return violations, across * up, len(perimeter)


# ----------------------------------------------------------------------------
# tie and tie_cuts
# ----------------------------------------------------------------------------

class _Stack:
    """Merged metal polygons as nodes, joined by the cuts between them, with the labels they hold."""

    def __init__(self, regions, labels, dbu):
        self.dbu = dbu
        self.size = max(1, round(BUCKET / dbu))
        self.nodes = []          # (layer, polygon)
        self.buckets = {}        # (layer, column, row) to nodes
        for metal in METALS:
            for polygon in regions[metal].each():
                node = len(self.nodes)
                self.nodes.append((metal, polygon))
                box = polygon.bbox()
                for column in range(box.left // self.size, box.right // self.size + 1):
                    for row in range(box.bottom // self.size, box.top // self.size + 1):
                        self.buckets.setdefault((metal, column, row), []).append(node)

        # A TopVia1 on MIM is a plate contact, so it never joins Metal5 to TopMetal1.
        vias = {via: regions[via] for via in CUTS}
        vias["topvia1"] = regions["topvia1"] - regions["mim"]
        joined = collections.defaultdict(list)
        self.spans = collections.defaultdict(db.Region)     # node to the cuts it holds
        for via, (lower, upper) in CUTS.items():
            for cut in vias[via].each():
                centre = cut.bbox().center()
                below, above = self.find(lower, centre), self.find(upper, centre)
                for node in (below, above):
                    if node is not None:
                        self.spans[node].insert(cut)
                if below is not None and above is not None:
                    joined[below, above].append(centre)
        self.links = collections.defaultdict(list)
        for (below, above), centres in sorted(joined.items()):
            place = min(centres, key=lambda point: (point.y, point.x))
            self.links[below].append((above, len(centres), place))
            self.links[above].append((below, len(centres), place))

        self.names = collections.defaultdict(set)
        for metal, pin in PINS.items():
            for text in labels[pin].each():
                node = self.find(metal, db.Point(text.x, text.y))
                if node is not None:
                    self.names[node].add(text.string)

    def find(self, metal, point):
        """The node of metal that holds the point, or None."""
        for node in self.buckets.get((metal, point.x // self.size, point.y // self.size), []):
            polygon = self.nodes[node][1]
            if polygon.bbox().contains(point) and polygon.inside(point):
                return node
        return None

    def toward(self, rail):
        """For every node on the rail's nets, the fewest one-cut steps to a node labelled rail, and the next step."""
        sources = sorted(node for node, names in self.names.items() if rail in names)
        lone = {node: 0 for node in sources}
        step = {}
        queue = collections.deque(sources)
        while queue:
            node = queue.popleft()
            for other, cuts, place in self.links[node]:
                single = cuts < LEAST_CUTS
                cost = lone[node] + single
                if other not in lone or cost < lone[other]:
                    lone[other] = cost
                    step[other] = (node, single, place)
                    if single:
                        queue.append(other)
                    else:
                        queue.appendleft(other)
        return lone, step

    def pad(self, node):
        """Whether the node is a via pad: no label, and nowhere more than PAD_REACH beyond its cuts."""
        if self.names.get(node) or node not in self.spans:
            return False
        reach = round(PAD_REACH / self.dbu)
        return (db.Region(self.nodes[node][1]) - self.spans[node].sized(reach, reach, 2)).is_empty()

    def um(self, point):
        return f"({point.x * self.dbu:.3f}, {point.y * self.dbu:.3f}) um"


def _tie_fault(stack, starts, rail, way, labelled):
    """The tie or tie_cuts fault of a ring or strap whose metal is starts, or None when it is tied."""
    lone, step = way
    reached = [node for node in starts if node in lone]
    if not reached:
        fault = f"reaches no {rail} pin by metal and cuts"
        if not starts:
            fault = f"has no Metal1 on Cont over its taps, so it {fault}"
        if not labelled:
            fault += f", and the cell labels no {rail} on a metal pin layer"
        return "tie", fault
    node = min(reached, key=lambda node: (lone[node], node))
    if not lone[node]:
        return None

    # Name the lone cut nearest the start on the way with the fewest of them.
    places = []
    while node in step:
        node, single, place = step[node]
        if single:
            places.append(place)
    if len(places) == 1:
        return "tie_cuts", f"reaches {rail} only through a via step of one cut at {stack.um(places[0])}"
    return "tie_cuts", (f"reaches {rail} only through {len(places)} via steps of one cut, "
                        f"the first at {stack.um(places[0])}")


def ties(regions, labels, dbu, taps):
    """Tap rings and supply straps joined to their rail's pin by metal and cuts, and the counts.

    Only Metal1 to TopMetal2 and the vias between them conduct here, so a
    ring tied to its rail through the substrate or a well alone fails. A
    ring's metal is the Metal1 on Cont over its taps. Every via step on the
    way to the pin needs LEAST_CUTS cuts.
    """
    stack = _Stack(regions, labels, dbu)
    texts = {text.string for pin in PINS.values() for text in labels[pin].each()}
    ways = {rail: stack.toward(rail) for rail in (VSS, VDD)}
    violations = []

    # rings
    rings = 0
    for kind, rail in RAILS.items():
        for ring in taps[kind].each():
            if not ring.holes():
                continue
            rings += 1
            contacted = db.Region(ring) & regions["cont"] & regions["metal1"]
            starts = {stack.find("metal1", _inner_point(piece)) for piece in contacted.each()} - {None}
            found = _tie_fault(stack, starts, rail, ways[rail], rail in texts)
            if found:
                violations.append(Violation(found[0], *_place(kind, ring.bbox(), dbu), found[1]))

    # Straps. A MIM plate's Metal5 or TopMetal1 is left to cmim_dummy. A via
    # pad carries current only from the polygon below it, which is judged
    # instead, or none at all.
    plates = regions["mim"]
    straps = 0
    for node, (metal, polygon) in enumerate(stack.nodes):
        rails = [rail for rail in (VSS, VDD) if node in ways[rail][0]]
        if metal not in STRAPS or not rails or stack.pad(node):
            continue
        if metal in ("metal5", "topmetal1") and not db.Region(polygon).interacting(plates).is_empty():
            continue
        straps += 1
        for rail in rails:
            found = _tie_fault(stack, {node}, rail, ways[rail], True)
            if found:
                violations.append(Violation(found[0], *_place(metal, polygon.bbox(), dbu), found[1]))
    return violations, rings, straps


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

def check(path, numbers=None, width=None):
    """Every rule on one GDS; LayoutError when it cannot be checked."""
    numbers = layer_map() if numbers is None else numbers
    width = tap_width() if width is None else width
    layout, top = _top(path)
    regions, labels = _regions(layout, top, numbers)
    taps = _taps(regions, width, layout.dbu)
    violations, counts, untyped = guard_ring(regions, layout.dbu, width, taps)
    found, sites, dummies = cmim_sites(regions, labels, layout.dbu)
    loose, rings, straps = ties(regions, labels, layout.dbu, taps)
    violations = sorted(violations + found + loose, key=lambda item: (item.y, item.x, item.rule, item.kind))
    gates = {kind: counts[kind] for kind in ("nmos", "pmos")}
    return Result(str(path), top.name, gates, violations, untyped, counts["rppd"], sites, dummies, rings, straps)


def _plural(count, word, many=None):
    return f"{count} {word if count == 1 else many or word + 's'}"


def summary(result):
    """The verdict line; the rppd, cmim and tie figures appear when the cell holds them."""
    verdict = "PASS" if result.passed else "FAIL"
    total = sum(result.gates.values()) + result.untyped
    kinds = f"{result.gates['nmos']} nmos, {result.gates['pmos']} pmos"
    if result.untyped:
        kinds += f", {result.untyped} of neither type"
    line = (f"rules {verdict}: {result.path}, cell {result.cell}, "
            f"{_plural(len(result.violations), 'violation')}, {_plural(total, 'gate')} checked ({kinds})")
    if not total:
        line += ", no transistors"
    if result.rppd:
        line += f", {_plural(result.rppd, 'rppd body', 'rppd bodies')} checked"
    if result.sites:
        line += f", {_plural(result.sites, 'cmim site')} checked ({_plural(result.dummies, 'dummy', 'dummies')})"
    if result.rings:
        line += f", {_plural(result.rings, 'tap ring')} and {_plural(result.straps, 'strap')} checked for ties"
    return line


def report(result):
    return "\n".join([str(violation) for violation in result.violations] + [summary(result)])


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m camp.rules",
                                     description="Own layout rule check: every transistor and rppd body in a closed "
                                                 "tap ring of its own type, cmim arrays complete with dummies on vss, "
                                                 "rings and supply straps tied to their pins by two cuts a step.")
    parser.add_argument("gds", nargs="+")
    options = parser.parse_args(argv)

    try:
        numbers = layer_map()
        width = tap_width()
    except LayoutError as error:
        print(f"rules FAIL: {error}")
        return 2

    code = 0
    for path in options.gds:
        try:
            result = check(path, numbers, width)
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
