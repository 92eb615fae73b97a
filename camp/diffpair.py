# ============================================================================
# diffpair.py    Interdigitated and common-centroid differential pairs
# ============================================================================

import klayout.db as db

from . import devices, guardring, kit, route
from .component import Component

RING_MARGIN = 1.0    # content to ring, clears NBL.f beside an ntap ring
M3_WIDTH = 0.30
RAILS = {"nmos": ("ptap", "vss"), "pmos": ("ntap", "vdd")}


def _checked(device, w, l, fingers, units, centroid):
    kit.device("device", device)
    w = kit.finger_width("w", w)
    l = kit.on_grid("l", l, 0.13, 10.0)
    fingers = kit.count("fingers", fingers, 1, 2)
    if centroid:
        # The multiple of 4 is the whole rule, so it comes first: an odd count
        # is not told to be even only to be refused again at 6.
        units = kit.count("units", units, 4, 32)
        if units % 4:
            below, above = units // 4 * 4, min(units // 4 * 4 + 4, 32)
            raise ValueError(f"units = {units}: the ABBA over BAAB pattern needs a multiple of 4 from 4 to 32, "
                             f"nearest {below} or {above}")
    else:
        units = kit.count("units", units, 2, 32, even=True)
    return w, l, fingers, units


def _pattern(count):
    """ABBA repeated; count is units per device in the row."""
    return "ABBA" * (count // 2)


def _nets():
    return {"A": ("ga", "da", "s"), "B": ("gb", "db", "s")}


def _finish(component, device, units_all, inner, rail_sides):
    """Ring, dummies tied into its top (+1) or bottom (-1) side, rail port."""
    kind, rail = RAILS[device]
    outer = guardring.ring(component, kind, inner)
    inner = component.info["ring"]["inner"]
    for units, side in rail_sides:
        devices.tie_dummies(component, units, inner.top + 0.3 if side > 0 else inner.bottom - 0.3)
    side = db.DBox(outer.left, outer.bottom, outer.right, inner.bottom)
    component.add_port(rail, rail, "metal1", side.enlarged(-guardring.KINDS[kind][2], -guardring.KINDS[kind][2]))
    component.info.update(device=device, units=units_all)
    return component


def interdigitated(layout, name, device, w, l, fingers=1, units=2):
    """One row D ABBA ... ABBA D, gates above, sources and drains below.

    w is one finger's width; each device has units x fingers fingers.
    """
    w, l, fingers, units = _checked(device, w, l, fingers, units, centroid=False)
    component = Component(layout, name)
    nets = _nets()
    row = devices.row(component, device, "D" + _pattern(units) + "D", w, l, fingers)

    below, _ = route.track_block(component, devices.stubs(row, nets), ["s", "da", "db"], 0.0, -1)
    above, _ = route.track_block(component, devices.gate_stubs(row, nets), ["ga", "gb"], row[0].gate_metal.top, +1)
    for net, box in {**below, **above}.items():
        component.add_port(net, net, "metal2", box)

    content = component.bbox()
    inner = db.DBox(content.left - RING_MARGIN, content.bottom - RING_MARGIN, content.right + RING_MARGIN, content.top + RING_MARGIN)
    inner = kit.snap_out(inner)
    return _finish(component, device, row, inner, [(row, +1)])


def centroid(layout, name, device, w, l, fingers=1, units=4):
    """Two rows, ABBA... over BAAB..., sharing one source and drain block between them.

    The upper row has its gates on top, the lower row is flipped with its gates
    below; Metal3 joins the two gate blocks, ga on the left and gb on the right.
    """
    w, l, fingers, units = _checked(device, w, l, fingers, units, centroid=True)
    component = Component(layout, name)
    nets = _nets()
    per_row = units // 2
    upper_pattern = "D" + _pattern(per_row) + "D"
    lower_pattern = "D" + _pattern(per_row).translate(str.maketrans("AB", "BA")) + "D"

    # lower row, flipped, Activ from 0 to its height
    lower = devices.row(component, device, lower_pattern, w, l, fingers, y=0.0, flip=True)
    height = lower[0].height
    middle, block_top = route.track_block(component, devices.stubs(lower, nets), ["s", "da", "db"], height, +1)

    # Upper row stubs come down on Metal3 from a via band, since its columns
    # sit straight above the lower row's Metal1 stubs.
    band = block_top + 0.5
    upper = devices.row(component, device, upper_pattern, w, l, fingers, y=band + 0.3)
    upper_stubs = devices.stubs(upper, nets)
    for x, _, start in upper_stubs:
        route.vwire(component, "metal1", x, band, start, route.STUB_WIDTH)
        route.via(component, x, band, "metal1", "metal3")
        component.box("metal2", x - 0.145, band - 0.26, x + 0.145, band + 0.26)    # M2.d area
    route.track_block(component, [(x, net, band) for x, net, _ in upper_stubs], ["s", "da", "db"], height, +1,
                      span=(min(x for x, _, _ in upper_stubs) - route.TRACK_WIDTH, max(x for x, _, _ in upper_stubs) + route.TRACK_WIDTH),
                      metal="metal3")

    # gate blocks, each track run out to its Metal3 riser
    gate_xs = [x for x, _, _ in devices.gate_stubs(upper, nets)]
    left = lower[0].x - 0.6
    right = lower[-1].x + lower[-1].width + 0.6
    extend = {"ga": (left - M3_WIDTH, max(gate_xs) + route.TRACK_WIDTH), "gb": (min(gate_xs) - route.TRACK_WIDTH, right + M3_WIDTH)}
    top_tracks, _ = route.track_block(component, devices.gate_stubs(upper, nets), ["ga", "gb"], upper[0].gate_metal.top, +1, extend=extend)
    bottom_tracks, _ = route.track_block(component, devices.gate_stubs(lower, nets), ["ga", "gb"], lower[0].gate_metal.bottom, -1, extend=extend)
    for net, x in (("ga", left), ("gb", right)):
        y0, y1 = bottom_tracks[net].center().y, top_tracks[net].center().y
        route.vwire(component, "metal3", x, y0 - 0.15, y1 + 0.15, M3_WIDTH)
        route.via(component, x, y0, "metal2", "metal3")
        route.via(component, x, y1, "metal2", "metal3")

    for net, box in middle.items():
        component.add_port(net, net, "metal2", box)
    for net, box in top_tracks.items():
        component.add_port(net, net, "metal2", box)

    content = component.bbox()
    inner = kit.snap_out(db.DBox(content.left - RING_MARGIN, content.bottom - RING_MARGIN, content.right + RING_MARGIN, content.top + RING_MARGIN))
    return _finish(component, device, lower + upper, inner, [(upper, +1), (lower, -1)])

