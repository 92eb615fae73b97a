# ============================================================================
# rules.py    Own layout rule check of guard rings, ties, latch-up and wide metal
# ============================================================================

import argparse
import collections
import dataclasses
import json
import math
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
    "pwell_block":   "pwell_block",
    "digisub":       "digisub_drw",
    "ind":           "ind_drw",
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
    "nplus":     "N+ area",
    "metal1_space":    "Metal1 space",
    "metal2_space":    "Metal2 space",
    "metal3_space":    "Metal3 space",
    "metal4_space":    "Metal4 space",
    "metal5_space":    "Metal5 space",
    "topmetal2_space": "TopMetal2 space",
}

# lu_b, from the kit's deck feol/7_2_latchup.drc and the derivations in
# ihp-sg13g2.drc (rule value LU_b)
LU_B = "LU_b"
CIRCLE = 512         # sides of the polygon that stands for a disc in lu_b
SEARCH = 20.0        # wide_metal looks this many limits beside a wide line

# wide_metal: (deck rule, layer, value, width, run), each a key of the rule
# values; from beol/5_16_metal1.drc (M1.e, M1.f), beol/5_17_metaln.drc (Mn.e,
# Mn.f on Metal2 to Metal5) and beol/5_25_topmetal2.drc (TM2.bR)
WIDE = [("M1.e", "metal1", "M1_e", "M1_e_w", "M1_e_cr"),
        ("M1.f", "metal1", "M1_f", "M1_f_w", "M1_f_cr")]
WIDE += [(f"M{n}.{rule}", f"metal{n}", f"Mn_{rule}", f"Mn_{rule}_w", f"Mn_{rule}_cr")
         for n in range(2, 6) for rule in ("e", "f")]
WIDE += [("TM2.bR", "topmetal2", "TM2_bR", "TM2_bR_w", "TM2_bR_cr")]
NAMES = {"metal1": "Metal1", "metal2": "Metal2", "metal3": "Metal3", "metal4": "Metal4", "metal5": "Metal5",
         "topmetal2": "TopMetal2"}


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
    lu_b: object = None  # Figure of the farthest N+, or None with no N+ outside a well
    wide: list = dataclasses.field(default_factory=list)   # Figure of each wide-line class present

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


def _rule_values(names, what="width"):
    """The named rule values in um, from the rule values the kit's deck reads."""
    path, text = _kit_file(RULE_VALUES, "rule values")
    values = {}
    for name in names:
        try:
            value = json.loads(text)["drc_rules"][name]
        except (ValueError, KeyError, TypeError):
            raise LayoutError(f"{path}: rule {name} cannot be read") from None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise LayoutError(f"{path}: rule {name} = {value!r} is no {what}")
        values[name] = float(value)
    return values


def tap_width():
    """Act.a in um, from the rule values the kit's deck reads."""
    return _rule_values([TAP_WIDTH_RULE])[TAP_WIDTH_RULE]


@dataclasses.dataclass(frozen=True)
class WideClass:
    rule: str            # the deck's rule name, M1.e
    metal: str           # camp layer name
    space: float         # least space in um
    width: float         # a line is wide when wider than this
    run: float           # and the parallel run longer than this

    @property
    def reach(self):
        return round(SEARCH * self.space, 4)

    def __str__(self):
        return f"{self.rule}, {NAMES[self.metal]} wider than {_num(self.width)} um over a run above {_num(self.run)} um"


@dataclasses.dataclass(frozen=True)
class Limits:
    lu_b: float          # um from N+ to a substrate tie
    wide: tuple          # WideClass for each wide-line rule


def limits():
    """LU.b and the wide-metal rules, from the rule values the kit's deck reads."""
    names = [LU_B] + [name for _, _, *keys in WIDE for name in keys]
    values = _rule_values(names, "length")
    wide = tuple(WideClass(rule, metal, values[space], values[width], values[run])
                 for rule, metal, space, width, run in WIDE)
    return Limits(values[LU_B], wide)


def _num(value):
    """A limit as the kit writes it: 20, 0.22."""
    return f"{value:g}"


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
# lu_b
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Figure:
    """A measured value with its place, against its limit."""
    rule: str
    value: float         # um; None when nothing can be measured (no tie at all)
    x: float
    y: float
    limit: float
    width: float = None  # wide_metal: the wide line's width and the run at the least space
    run: float = None
    wide: WideClass = None

    @property
    def margin(self):
        if self.value is None:
            return -math.inf
        return self.limit - self.value if self.rule == "lu_b" else self.value - self.limit


def _disc(radius):
    """A polygon of CIRCLE sides inscribed in a circle of radius dbu about the origin."""
    points = [db.Point(round(radius * math.cos(2 * math.pi * index / CIRCLE)),
                       round(radius * math.sin(2 * math.pi * index / CIRCLE))) for index in range(CIRCLE)]
    return db.Polygon(points)


def _grown(ties, radius):
    """ties grown by the disc: their union with a disc swept along each of their edges."""
    disc = _disc(radius)
    grown = db.Region([disc.minkowski_sum(edge, False) for edge in ties.edges().each()])
    return grown + ties


def _farthest(area, ties, low, high):
    """The largest distance in dbu from area to ties, between low and high, and a point there.

    Bisection on ties grown by a disc: area lies within r of ties when it
    lies inside their Minkowski sum with the disc. The disc is inscribed, so
    the figure errs by at most r (1 - cos(pi / CIRCLE)) on the long side, under
    a nanometre at 20 um, and by the grid's rounding.
    """
    beyond = area
    while high - low > 1:
        middle = (low + high) // 2
        left = area - _grown(ties, middle)
        if left.is_empty():
            high = middle
        else:
            low, beyond = middle, left

    # What lies past low holds the farthest point within a grid step. Its
    # corners, and the centres of its pieces and of their edges where they
    # lie on it, are measured to every tie edge, and the farthest gives the
    # figure.
    edges = list(ties.edges().each())
    corners = []
    for polygon in beyond.each():
        corners += list(polygon.each_point_hull())
        middles = [polygon.bbox().center()] + [edge.bbox().center() for edge in polygon.each_edge()]
        corners += [point for point in middles if polygon.inside(point)]
    return max((_to_edges(point, edges), (point.y, point.x), point) for point in corners)[0::2]


def _to_edges(point, edges):
    """The Euclidean distance in dbu from point to the nearest of edges."""
    least = math.inf
    for edge in edges:
        dx, dy = edge.dx(), edge.dy()
        square = dx * dx + dy * dy
        t = 0.0 if not square else max(0.0, min(1.0, ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / square))
        least = min(least, math.hypot(point.x - edge.p1.x - t * dx, point.y - edge.p1.y - t * dy))
    return least


def lu_b(regions, dbu, limit):
    """The worst N+ area's distance to a substrate tie, and a violation for every N+ area past limit.

    Follows the kit's deck for LU.b (feol/7_2_latchup.drc, "Max. space from
    any portion of N+Activ inside PWell to an pSD-PWell tie"), with its
    derivations in ihp-sg13g2.drc:
        pwell    = extent - pwell_block - nwell_drw - (digisub_drw - digisub_drw.sized(-1 nm))
        nactiv   = activ_drw - (psd_drw + nsd_block)
        nact_fet = nactiv & pwell          (N+ outside a well)
        pactiv   = activ_drw & psd_drw
        ptap     = pactiv & pwell          (substrate tie; no Cont is asked for)
    The deck flags an nact_fet polygon that does not touch the ptap grown
    40 times by 0.5 um with octagon corners, so a polygon of which only a part
    lies past 20 um passes there. This check measures every part, the rule's
    text, as the Euclidean distance from the farthest point of N+ to the
    nearest ptap, which is the stricter of the two.
    """
    extent = db.Region(_extent(regions))
    digisub = regions["digisub"]
    pwell = extent - regions["pwell_block"] - regions["nwell"] - (digisub - digisub.sized(-1))
    nplus = ((regions["activ"] - (regions["psd"] + regions["nsd_block"])) & pwell).merged()
    ties = ((regions["activ"] & regions["psd"]) & pwell).merged()
    if nplus.is_empty():
        return [], None

    reach = round(limit / dbu)
    violations = []
    if ties.is_empty():
        for area in nplus.each():
            violations.append(Violation("lu_b", *_place("nplus", area.bbox(), dbu),
                                        "has no substrate tie in the layout (ptap: Activ under pSD outside NWell)"))
        centre = nplus.bbox().center().to_dtype(dbu)
        return violations, Figure("lu_b", None, round(centre.x, 4) + 0.0, round(centre.y, 4) + 0.0, limit)

    # Every N+ area past the limit, each at its own farthest point
    far = nplus.interacting(nplus - _grown(ties, reach))
    both = nplus.bbox() + ties.bbox()
    high = max(reach, math.ceil(math.hypot(both.width(), both.height()))) + 1
    for area in far.each():
        distance, point = _farthest(db.Region(area), ties, reach, high)
        if distance <= reach:
            continue     # left uncovered only by the disc's sides, and exactly within the limit
        place = point.to_dtype(dbu)
        violations.append(Violation("lu_b", "nplus", round(place.x, 4) + 0.0, round(place.y, 4) + 0.0,
                                    f"lies {distance * dbu:.3f} um from the nearest substrate tie, "
                                    f"past the {_num(limit)} um of LU.b"))

    # The worst of all, within the limit unless a violation was found
    distance, point = _farthest(nplus, ties, 0, high if violations else reach)
    place = point.to_dtype(dbu)
    return violations, Figure("lu_b", round(distance * dbu, 4), round(place.x, 4) + 0.0, round(place.y, 4) + 0.0, limit)


def _extent(regions):
    """The bounding box of every read layer, as the deck's extent."""
    box = db.Box()
    for region in regions.values():
        box += region.bbox()
    return box


# ----------------------------------------------------------------------------
# wide_metal
# ----------------------------------------------------------------------------

def _wide(metal, half):
    """The deck's wide lines: metal less every part not wider than twice half, by sizing down and up."""
    return metal.sized(-half).sized(half)


def _unit(edge):
    length = math.hypot(edge.dx(), edge.dy())
    return (edge.dx() / length, edge.dy() / length) if length else (0.0, 0.0)


def _measure(pair, wide, dbu):
    """The parallel run of an edge pair, the middle of the space along it, and the wide line's width there.

    The run is the overlap of both edges projected on the first, the
    metal's. The width is measured from the second edge, the wide line's,
    straight across into it at the middle of the run.
    """
    first, second = pair.first, pair.second
    ux, uy = _unit(first)
    vx, vy = _unit(second)

    def along(point):
        return (point.x - first.p1.x) * ux + (point.y - first.p1.y) * uy

    a = sorted((0.0, along(first.p2)))
    b = sorted((along(second.p1), along(second.p2)))
    low, high = max(a[0], b[0]), min(a[1], b[1])
    run = max(0.0, high - low)
    middle = (low + high) / 2
    x1, y1 = first.p1.x + ux * middle, first.p1.y + uy * middle
    across = (x1 - second.p1.x) * vx + (y1 - second.p1.y) * vy
    x2, y2 = second.p1.x + vx * across, second.p1.y + vy * across

    # the inside of a polygon lies right of its edges
    box = wide.bbox()
    far = box.width() + box.height() + 1
    start = db.Point(round(x2), round(y2))
    probe = db.Edge(start, db.Point(round(x2 + vy * far), round(y2 - vx * far)))
    pieces = sorted((piece for piece in (db.Edges([probe]) & wide).each()),
                    key=lambda piece: min(piece.p1.distance(start), piece.p2.distance(start)))
    width = pieces[0].length() if pieces and min(pieces[0].p1.distance(start), pieces[0].p2.distance(start)) <= 1 else 0
    place = ((x1 + x2) / 2 * dbu, (y1 + y2) / 2 * dbu)
    return run * dbu, place, width * dbu


def wide_metal(regions, dbu, classes):
    """The least space beside a wide line of each class present, and a violation for every space under its limit.

    Follows the kit's deck (M1.e, M1.f in beol/5_16_metal1.drc, Mn.e, Mn.f
    in beol/5_17_metaln.drc, TM2.bR in beol/5_25_topmetal2.drc):
        wide  = metal.sized(-w / 2).sized(w / 2)      (TopMetal2 less ind_drw first)
        fault = metal.sep(wide, space, projection_limits(run + 0.001 um, nil))
    so a line is wide where it is more than w wide, and the run is the
    projection of the two facing edges on each other, more than run. The
    space is Euclidean. Spaces are looked for up to SEARCH times the limit.
    """
    violations, figures = [], []
    for wide_class in classes:
        metal = regions[wide_class.metal]
        source = metal - regions["ind"] if wide_class.metal == "topmetal2" else metal
        half = round(wide_class.width / 2 / dbu)
        wide = _wide(source, half)
        if wide.is_empty():
            continue
        least = round(wide_class.run / dbu) + round(0.001 / dbu)
        pairs = metal.separation_check(wide, round(wide_class.reach / dbu), False, db.Metrics.Euclidian,
                                       None, least, None)
        found = {}
        for pair in pairs.each():
            box = pair.bbox()
            key = (box.left, box.bottom, box.right, box.top)
            space = pair.distance() * dbu
            if key not in found or space < found[key][0]:
                found[key] = (space, pair)
        if not found:
            figures.append(Figure("wide_metal", None, None, None, wide_class.space, wide=wide_class))
            continue
        kind = wide_class.metal + "_space"
        measured = []
        for space, pair in found.values():
            run, (x, y), width = _measure(pair, wide, dbu)
            measured.append(Figure("wide_metal", round(space, 4), round(x, 4) + 0.0, round(y, 4) + 0.0,
                                   wide_class.space, round(width, 4), round(run, 4), wide_class))
        # the same space seen from both its lines is one
        measured = {(figure.value, figure.x, figure.y): figure for figure in measured}.values()
        measured = sorted(measured, key=lambda figure: (figure.value, figure.y, figure.x))
        for figure in measured:
            if figure.value < wide_class.space:
                violations.append(Violation("wide_metal", kind, figure.x, figure.y,
                                            f"is {figure.value:.3f} um beside a line {figure.width:.3f} um wide over "
                                            f"a run of {figure.run:.3f} um, under the {_num(wide_class.space)} um "
                                            f"of {wide_class.rule}"))
        figures.append(measured[0])
    return violations, figures


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

def check(path, numbers=None, width=None, bounds=None):
    """Every rule on one GDS; LayoutError when it cannot be checked."""
    numbers = layer_map() if numbers is None else numbers
    width = tap_width() if width is None else width
    bounds = limits() if bounds is None else bounds
    layout, top = _top(path)
    regions, labels = _regions(layout, top, numbers)
    taps = _taps(regions, width, layout.dbu)
    violations, counts, untyped = guard_ring(regions, layout.dbu, width, taps)
    found, sites, dummies = cmim_sites(regions, labels, layout.dbu)
    loose, rings, straps = ties(regions, labels, layout.dbu, taps)
    latch, farthest = lu_b(regions, layout.dbu, bounds.lu_b)
    narrow, spaces = wide_metal(regions, layout.dbu, bounds.wide)
    violations = sorted(violations + found + loose + latch + narrow,
                        key=lambda item: (item.y, item.x, item.rule, item.kind))
    gates = {kind: counts[kind] for kind in ("nmos", "pmos")}
    return Result(str(path), top.name, gates, violations, untyped, counts["rppd"], sites, dummies, rings, straps,
                  farthest, spaces)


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

    # one figure for lu_b and one for wide_metal
    near = result.lu_b
    if near is None:
        line += ", no N+ outside a well"
    elif near.value is None:
        line += f", N+ with no substrate tie (LU.b {_num(near.limit)} um)"
    else:
        line += f", N+ at most {near.value:.3f} um from a tie (LU.b {_num(near.limit)} um)"
    spaced = [figure for figure in result.wide if figure.value is not None]
    if not result.wide:
        line += ", no wide lines"
    elif not spaced:
        line += ", no space beside a wide line within reach"
    else:
        worst = min(spaced, key=lambda figure: (figure.margin, figure.wide.rule))
        line += (f", least wide-line space {worst.value:.3f} um on {NAMES[worst.wide.metal]} "
                 f"({worst.wide.rule} {_num(worst.limit)} um)")
    return line


def figures(result):
    """The lines that give each rule's measured figure against its limit."""
    lines = []
    near = result.lu_b
    if near is not None and near.value is not None:
        lines.append(f"lu_b figure: largest distance from N+ outside a well to a substrate tie {near.value:.3f} um "
                     f"at ({near.x:.3f}, {near.y:.3f}) um, limit {_num(near.limit)} um (LU.b)")
    for figure in result.wide:
        if figure.value is None:
            lines.append(f"wide_metal figure: {figure.wide}: no space under {_num(figure.wide.reach)} um, "
                         f"limit {_num(figure.limit)} um")
        else:
            lines.append(f"wide_metal figure: {figure.wide}: least space {figure.value:.3f} um at "
                         f"({figure.x:.3f}, {figure.y:.3f}) um beside width {figure.width:.3f} um over run "
                         f"{figure.run:.3f} um, limit {_num(figure.limit)} um")
    return lines


def report(result):
    return "\n".join([str(violation) for violation in result.violations] + figures(result) + [summary(result)])


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m camp.rules",
                                     description="Own layout rule check: every transistor and rppd body in a closed "
                                                 "tap ring of its own type, cmim arrays complete with dummies on vss, "
                                                 "rings and supply straps tied to their pins by two cuts a step, "
                                                 "N+ within LU.b of a substrate tie and the space beside wide "
                                                 "lines (M1.e to M5.f, TM2.bR), each measured against its limit.")
    parser.add_argument("gds", nargs="+")
    options = parser.parse_args(argv)

    try:
        numbers = layer_map()
        width = tap_width()
        bounds = limits()
    except LayoutError as error:
        print(f"rules FAIL: {error}")
        return 2

    code = 0
    for path in options.gds:
        try:
            result = check(path, numbers, width, bounds)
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
