# ============================================================================
# mirror.py    Current mirrors, cascodes and the binary trim array
# ============================================================================

import dataclasses
import math

import klayout.db as db

from . import devices, guardring, kit, route
from .component import Component

# ring kind, rail, gate level of an always-on switch
RAILS = {"nmos": ("ptap", "vss", "vdd"), "pmos": ("ntap", "vdd", "vss")}

TRIM_BITS = (1, 6)
TRIM_LABELS = "1248ST"      # legs of 1, 2, 4, 8, 16 and 32 units
OUTPUT_LABELS = "ABCEFGHJ"

RING_MARGIN = 1.0
BLOCK_GAP = 0.5
RISER_MARGIN = 1.0
RISER_PITCH = 0.6
RISER_WIDTH = 0.3
MOST_UNITS = 192
MOST_FINGERS = 8
MOST_ROWS = 8


@dataclasses.dataclass
class Leg:
    label: str
    units: int
    top: str       # net at the top of the leg
    gate: str      # gate of its switch


@dataclasses.dataclass
class Row:
    kind: str
    units: list
    nets: dict           # label to (gate, drain, source)
    channel: list        # source and drain nets, track order
    gates: list
    edge: float          # bottom of the Activ
    gate_edge: float     # top of the gate straps


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} = {value!r}: must be a positive number")
    return value


def _legs(device, reference, ratios, trim_bits):
    reference = kit.count("reference", reference, 0, 16)
    if isinstance(ratios, (int, float)):
        ratios = (ratios,)
    ratios = tuple(ratios)
    if not 1 <= len(ratios) <= len(OUTPUT_LABELS):
        raise ValueError(f"ratios = {ratios!r}: give 1 to {len(OUTPUT_LABELS)} output legs")
    on = RAILS[device][2]

    # Without a reference leg the diode stands in another block, and a ratio counts units.
    legs = [Leg("R", reference, "iref", on)] if reference else []
    for index, ratio in enumerate(ratios):
        ratio = _number("ratios", ratio)
        units = ratio * (reference or 1)
        if ratio <= 0 or abs(units - round(units)) > 1e-9:
            raise ValueError(f"ratios = {ratio!r}: with reference = {reference} units this leg has {units:g} units, "
                             f"and a leg must be a whole number of units from 1 to {MOST_UNITS}")
        net = "out" if len(ratios) == 1 else f"out{index + 1}"
        legs.append(Leg(OUTPUT_LABELS[index], round(units), net, on))

    if trim_bits is not None:
        low, high = TRIM_BITS
        if isinstance(trim_bits, bool) or not isinstance(trim_bits, int) or not low <= trim_bits <= high:
            raise ValueError(f"trim_bits = {trim_bits!r}: the binary-weighted array takes {low} to {high} bits "
                             f"(legs of 1 to {2 ** (high - 1)} units), or None for no trim")
        base = legs[1 if reference else 0]
        for bit in range(trim_bits):
            legs.append(Leg(TRIM_LABELS[bit], 2 ** bit, base.top, f"b{bit}"))

    total = sum(leg.units for leg in legs)
    if total < 2 or total > MOST_UNITS:
        raise ValueError(f"ratios = {ratios!r}: the legs hold {total} units, legal range is 2 to {MOST_UNITS}")
    return legs


def _pattern(legs, pattern):
    """Given or mirror-symmetric: half of each leg left, the same half reversed right, odd units between."""
    counts = {leg.label: leg.units for leg in legs}
    if pattern is not None:
        if not isinstance(pattern, str) or sorted(pattern) != sorted("".join(k * n for k, n in counts.items())):
            wanted = ", ".join(f"{k} x{n}" for k, n in counts.items())
            raise ValueError(f"pattern = {pattern!r}: must hold exactly {wanted}")
        return pattern

    places = []
    for order, leg in enumerate(legs):
        share = leg.units // 2
        places += [((index + 0.5) / share, order, leg.label) for index in range(share)]
    half = "".join(label for _, _, label in sorted(places))
    odd = [leg.label for leg in legs if leg.units % 2]
    # reference in the middle of the odd units
    if "R" in odd:
        odd.remove("R")
        odd.insert(len(odd) // 2, "R")
    return half + "".join(odd) + half[::-1]


def _split(legs, rows):
    """Units of each leg per row, rows r and rows - 1 - r alike wherever the count allows."""
    shares = {leg.label: [leg.units // rows] * rows for leg in legs}
    totals = [sum(share[index] for share in shares.values()) for index in range(rows)]
    pairs = [(index, rows - 1 - index) for index in range(rows // 2)]
    for leg in legs:
        extra = leg.units % rows
        share = shares[leg.label]
        while extra >= 2 and pairs:
            first, second = min(pairs, key=lambda pair: (totals[pair[0]], pair))
            for index in (first, second):
                share[index] += 1
                totals[index] += 1
            extra -= 2
        if extra:
            # the unit left over goes to the middle row, or the lighter of the two middle rows
            middle = [rows // 2] if rows % 2 else [rows // 2 - 1, rows // 2]
            index = min(middle, key=lambda row: (totals[row], row))
            share[index] += 1
            totals[index] += 1
    return [[dataclasses.replace(leg, units=shares[leg.label][index]) for leg in legs
             if shares[leg.label][index]] for index in range(rows)]


def _symmetric(legs, rows):
    """Rows from the bottom, each leg's units in pairs of sites point-symmetric about the grid's centre.

    The one unit left over of each odd leg takes the centre site or shares
    the most central pair with another leg's, and the pairs further out go
    to the leg with the most units still to place, so the legs interleave.
    """
    total = sum(leg.units for leg in legs)
    if total % rows:
        raise ValueError(f"pattern = 'symmetric': {total} units do not fill {rows} rows alike")
    columns = total // rows
    centre = ((columns - 1) / 2, (rows - 1) / 2)

    def image(site):
        return columns - 1 - site[0], rows - 1 - site[1]

    sites = sorted(((i, j) for j in range(rows) for i in range(columns)),
                   key=lambda site: ((site[0] - centre[0]) ** 2 + (site[1] - centre[1]) ** 2, site[1], site[0]))
    pairs, singles, seen = [], [], set()
    for site in sites:
        if site not in seen:
            seen.update((site, image(site)))
            (singles if image(site) == site else pairs).append((site, image(site)))

    # odd units on the centre site, then two to a central pair
    placed = {}
    need = {leg.label: leg.units for leg in legs}
    odd = [leg.label for leg in legs if leg.units % 2]
    for site, _ in singles:
        placed[site] = odd.pop(0)
        need[placed[site]] -= 1
    while odd:
        first, second = pairs.pop(0)
        placed[first], placed[second] = odd.pop(0), odd.pop(0)
        need[placed[first]] -= 1
        need[placed[second]] -= 1

    # pairs outwards, to the leg with the most units left
    order = [leg.label for leg in legs]
    for first, second in pairs:
        label = max(order, key=lambda name: (need[name], -order.index(name)))
        placed[first] = placed[second] = label
        need[label] -= 2
    return ["".join(placed[(i, j)] for i in range(columns)) for j in range(rows)]


def _patterns(legs, pattern, rows):
    """One pattern per mirror row, given, point-symmetric over all rows, or mirror-symmetric."""
    if pattern == "symmetric":
        return _symmetric(legs, rows)
    if pattern is None:
        # upper rows read right to left, so a pair of rows shares its centroid in x as well
        found = [_pattern(part, None) for part in _split(legs, rows)]
        return [text[::-1] if index >= (rows + 1) // 2 else text for index, text in enumerate(found)]
    given = [pattern] if isinstance(pattern, str) else list(pattern)
    if len(given) != rows or not all(isinstance(text, str) and text for text in given):
        raise ValueError(f"pattern = {pattern!r}: give one string per row, {rows} in all")
    _pattern(legs, "".join(given))
    return given


def _checked_size(prefix, w, l):
    return kit.finger_width(prefix + "w", w), kit.on_grid(prefix + "l", l, 0.13, 10.0)


def _unique(items):
    return list(dict.fromkeys(items))


# ----------------------------------------------------------------------------
# Mirror
# ----------------------------------------------------------------------------

def mirror(layout, name, device, w, l, fingers=1, reference=1, ratios=(1,), cascode=False,
           cascode_w=None, cascode_l=None, trim_bits=None, switch_w=None, switch_l=0.13, pattern=None,
           rows=1, report=False):
    """A mirror of one unit size: reference leg R (diode at iref) and output legs A, B, ...

    Rows from the bottom: series switches (trim only), mirror devices,
    cascodes, repeated for each of the given rows. Each row has its source
    and drain tracks below it and its gate tracks above; Metal3 risers on the
    right join a net's tracks. With trim_bits = n the base leg A gets trim
    legs of 1, 2, ... 2**(n-1) units switched by b0 to b(n-1), and R and A
    get always-on switches of the same unit size. Trim legs join the first
    output leg, and further output legs stay untrimmed. With reference = 0
    the diode is drawn elsewhere, iref is only a gate port, and each ratio
    counts units.
    """
    kit.device("device", device)
    w, l = _checked_size("", w, l)
    fingers = kit.count("fingers", fingers, 1, MOST_FINGERS)
    legs = _legs(device, reference, ratios, trim_bits)
    trim = trim_bits is not None
    if cascode:
        for key, value in (("cascode_w", cascode_w), ("cascode_l", cascode_l)):
            if value is None:
                raise ValueError(f"{key} = None: a cascoded mirror needs the cascode unit's width and length, "
                                 f"which set its overdrive and so the headroom of every leg")
        cascode_w, cascode_l = _checked_size("cascode_", cascode_w, cascode_l)
    if trim:
        switch_w, switch_l = _checked_size("switch_", w if switch_w is None else switch_w, switch_l)
    rows = kit.count("rows", rows, 1, MOST_ROWS)
    patterns = _patterns(legs, pattern, rows)
    kind, rail, _ = RAILS[device]

    # rows from the bottom
    by_label = {leg.label: leg for leg in legs}
    specs = []
    if trim:
        specs.append(("switch", switch_w, switch_l, {k: (g.gate, f"s{k}", rail) for k, g in by_label.items()}))
    specs.append(("mirror", w, l, {k: ("iref", f"m{k}" if cascode else g.top, f"s{k}" if trim else rail)
                                   for k, g in by_label.items()}))
    if cascode:
        specs.append(("cascode", cascode_w, cascode_l, {k: ("vcas", g.top, f"m{k}") for k, g in by_label.items()}))

    component = Component(layout, name)
    # A tap bar between row groups keeps every device of a tall array within
    # 20 um of a tie (LU.a for PMOS in NWell, LU.b for NMOS).
    drawn = [(kind_, w_, l_, text, nets) for text in patterns for kind_, w_, l_, nets in specs]
    breaks = range(len(specs), len(drawn), len(specs))
    rows, tracks = _draw(component, device, fingers, drawn, breaks)

    # ports on the top channel block and the gate blocks
    for leg in legs:
        if leg.top not in component.ports:
            component.add_port(leg.top, leg.top, "metal2", tracks[leg.top][-1][2])
    for row in rows:
        for net in row.gates:
            if net not in component.ports:
                component.add_port(net, net, "metal2", tracks[net][0][2])
    _rail_port(component, device)

    # centroid of each leg over its mirror units
    centres = {}
    for row in rows:
        if row.kind == "mirror":
            for unit in row.units:
                if unit.label != "D":
                    centres.setdefault(unit.label, []).append((unit.center, row.edge + unit.height / 2))
    centroids = {k: (sum(x for x, _ in v) / len(v), sum(y for _, y in v) / len(v)) for k, v in centres.items()}
    if "R" in centroids:
        centre = centroids["R"]
    else:
        points = [point for found in centres.values() for point in found]
        centre = (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))
    offsets = {k: (round(x - centre[0], 4) + 0.0, round(y - centre[1], 4) + 0.0) for k, (x, y) in centroids.items()}
    component.info.update(device=device, legs=legs, pattern=patterns[0] if len(patterns) == 1 else patterns,
                          rows=[row.kind for row in rows], centroids=centroids, centroid_offsets=offsets)
    if report:
        print(centroid_report(component))
    return component


def centroid_report(component):
    """One line per leg: its units and its centroid offset from the reference leg, or the array centre."""
    lines = [f"{component.name}: leg centroid offsets from the "
             f"{'reference leg' if 'R' in component.info['centroid_offsets'] else 'centre of the mirror units'}"]
    units = {leg.label: leg.units for leg in component.info["legs"]}
    for label, (dx, dy) in component.info["centroid_offsets"].items():
        lines.append(f"  {label}  {units[label]:4d} units  dx {dx:+8.3f} um  dy {dy:+8.3f} um")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Stacked rows
# ----------------------------------------------------------------------------

def stack(layout, name, device, rows, fingers=1):
    """Rows of units in one tap ring, each row (kind, w, l, pattern, nets) from the bottom.

    nets maps a pattern label to its (gate, drain, source); a dummy unit
    stands at each row end. Every net gets a port on its lowest track, and
    Metal3 risers on the right join a net's tracks across blocks.
    """
    kit.device("device", device)
    fingers = kit.count("fingers", fingers, 1, MOST_FINGERS)
    if not rows:
        raise ValueError("rows = []: give at least one row")
    checked = []
    for index, spec in enumerate(rows):
        if len(spec) != 5:
            raise ValueError(f"rows[{index}] = {spec!r}: a row is (kind, w, l, pattern, nets)")
        kind, w, l, pattern, nets = spec
        w, l = _checked_size(f"rows[{index}].", w, l)
        if not isinstance(pattern, str) or not pattern or "D" in pattern or set(pattern) - set(nets):
            raise ValueError(f"rows[{index}].pattern = {pattern!r}: must use only the labels of its nets "
                             f"({', '.join(sorted(nets))}), and D is kept for the dummies")
        checked.append((kind, w, l, pattern, nets))

    component = Component(layout, name)
    drawn, tracks = _draw(component, device, fingers, checked)
    for net in sorted(tracks):
        if net not in component.ports and net != RAILS[device][1]:
            component.add_port(net, net, "metal2", tracks[net][0][2])
    _rail_port(component, device)
    component.info.update(device=device, rows=[row.kind for row in drawn])
    return component


def _draw(component, device, fingers, specs, breaks=()):
    """Rows, their tracks, risers, ring and dummy ties; returns the rows and {net: [(kind, side, box)]}.

    A tap bar across the ring stands below each row whose index is in breaks.
    """
    kind, rail, _ = RAILS[device]
    rows = []
    bars = []
    y = 0.0
    for index, (row_kind, unit_w, unit_l, pattern, nets) in enumerate(specs):
        if index in breaks:
            bars.append(round(y - BLOCK_GAP + RING_MARGIN, 4))
            y = round(bars[-1] + guardring.KINDS[kind][1] + RING_MARGIN, 4)
        labels = [label for label in nets if label in pattern]
        channel = _unique([nets[label][2] for label in labels] + [nets[label][1] for label in labels])
        gates = _unique([nets[label][0] for label in labels])
        edge = round(y + route.TRACK_PITCH * len(channel), 4)
        units = devices.row(component, device, "D" + pattern + "D", unit_w, unit_l, fingers, y=edge)
        gate_edge = units[0].gate_metal.top
        rows.append(Row(row_kind, units, nets, channel, gates, edge, gate_edge))
        y = gate_edge + route.TRACK_PITCH * len(gates) + BLOCK_GAP

    # risers for nets that reach more than one block
    blocks = [(row, "channel") for row in rows] + [(row, "gates") for row in rows]
    seen = {}
    for row, side in blocks:
        for net in getattr(row, side):
            seen.setdefault(net, []).append((row, side))
    risers = [net for net, places in seen.items() if len(places) > 1 and net != rail]
    right = max(row.units[-1].x + row.units[-1].width for row in rows)
    riser_x = {net: round(right + RISER_MARGIN + RISER_PITCH * index, 4) for index, net in enumerate(risers)}

    # tracks
    tracks = {}
    for row in rows:
        for side, stubs, edge, direction in (("channel", devices.stubs(row.units, row.nets), row.edge, -1),
                                             ("gates", devices.gate_stubs(row.units, row.nets), row.gate_edge, +1)):
            nets = getattr(row, side)
            xs = [x for x, _, _ in stubs]
            low, high = min(xs) - route.TRACK_WIDTH, max(xs) + route.TRACK_WIDTH
            extend = {net: (low, riser_x[net] + RISER_WIDTH) for net in nets if net in riser_x}
            drawn, _ = route.track_block(component, stubs, nets, edge, direction, span=(low, high), extend=extend)
            for net, box in drawn.items():
                tracks.setdefault(net, []).append((row.kind, side, box))

    for net, x in riser_x.items():
        ys = sorted(box.center().y for _, _, box in tracks[net])
        route.vwire(component, "metal3", x, ys[0] - route.TRACK_WIDTH / 2, ys[-1] + route.TRACK_WIDTH / 2, RISER_WIDTH)
        for y_track in ys:
            route.via(component, x, y_track, "metal2", "metal3")

    # ring, rail and dummies
    content = component.bbox()
    inner = kit.snap_out(content.enlarged(RING_MARGIN, RING_MARGIN))
    guardring.ring(component, kind, inner)
    for y_bar in bars:
        guardring.bar(component, kind, y_bar)
    width = component.info["ring"]["width"]
    ring_x = (inner.left - width / 2, inner.right + width / 2)
    for _, side, box in tracks.get(rail, []):
        y_rail = box.center().y
        route.hwire(component, "metal2", ring_x[0], box.left + route.TRACK_WIDTH, y_rail, route.TRACK_WIDTH)
        route.via(component, ring_x[0], y_rail)
    for row in rows:
        for unit, x in ((row.units[0], ring_x[0]), (row.units[-1], ring_x[1])):
            strap = unit.gate_metal
            component.box("metal1", x, strap.bottom, strap.left if x < strap.left else strap.right, strap.top)
    component.info["risers"] = risers
    component.info["tracks"] = {net: [box for _, _, box in found] for net, found in tracks.items()}
    return rows, tracks


def _rail_port(component, device):
    kind, rail, _ = RAILS[device]
    ring = component.info["ring"]
    inset = guardring.KINDS[kind][2]
    band = db.DBox(ring["outer"].left, ring["outer"].bottom, ring["outer"].right, ring["inner"].bottom)
    component.add_port(rail, rail, "metal1", band.enlarged(-inset, -inset))
