# ============================================================================
# capacitor.py    cap_cmim arrays in a ring of dummy units
# ============================================================================

import klayout.db as db

from . import kit, route
from .component import Component

# Units stand 1.8 um apart, so the Metal5 plates (0.6 um beyond the MIM, MIM.c)
# keep 0.6 um between them (M5.f).
GAP = 1.8
BOTTOM_OVERHANG = 0.6

BOTTOM_STRAP = 1.0       # Metal5
TOP_STRAP = 2.0          # TopMetal2, TM2.a
TOP_SPACE = 2.0          # TM2.b
TOP_VIA = 1.9            # TopMetal1 pad of the TopVia2 stack
BOTTOM_EXIT = 1.0        # Metal4
EXIT_LENGTH = 3.0        # beyond the dummy ring
TIE_OFFSET = 3.0         # vss stack left of the ring, clear of MIM.e and TM1.b
TIE_CUTS = 2             # TopVia1 and TopVia2 cuts of that stack

SMALLEST_UNIT = 5.0      # room to move a dummy's TopVia2 off the top plate exit
LARGEST_UNIT = 75.0      # MIM.g, 5625 um2 per device


def _active_places(rows, columns, active):
    """Inner places nearest the centre, as (column, row) with the ring at 0 and n + 1."""
    centre = ((columns + 1) / 2, (rows + 1) / 2)
    places = [(i, j) for j in range(1, rows + 1) for i in range(1, columns + 1)]
    def distance(place):
        return (place[0] - centre[0]) ** 2 + (place[1] - centre[1]) ** 2

    places.sort(key=lambda p: (distance(p), p[1], p[0]))

    # Take whole rings of equal distance; where a ring does not fit, take
    # pairs of sites point-symmetric about the centre, so the centroid stays put.
    chosen = set()
    for ring_distance in sorted({distance(place) for place in places}):
        room = active - len(chosen)
        if room <= 0:
            break
        group = [place for place in places if distance(place) == ring_distance]
        if len(group) <= room:
            chosen.update(group)
            continue
        for place in group:
            image = (2 * centre[0] - place[0], 2 * centre[1] - place[1])
            if room - len(chosen & set(group)) >= 2 and place not in chosen and image not in chosen:
                chosen.update((place, image))
        if active - len(chosen) == 1:
            chosen.add(next(place for place in group if place not in chosen))

    # one block, or the plates cannot be joined
    start = min(chosen)
    reached, queue = {start}, [start]
    while queue:
        i, j = queue.pop()
        for step in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            near = (i + step[0], j + step[1])
            if near in chosen and near not in reached:
                reached.add(near)
                queue.append(near)
    if reached != chosen:
        raise ValueError(f"active = {active}: these units do not join as one block in a {rows} x {columns} grid")
    return chosen


def _ring(rows, columns):
    return {(i, j) for j in range(rows + 2) for i in range(columns + 2)
            if i in (0, columns + 1) or j in (0, rows + 1)}


def _sites(rows, columns):
    return {(i, j) for j in range(rows + 2) for i in range(columns + 2)}


def _reach_ring(dummies, ring, name, value):
    """Every dummy joins the ring through dummy neighbours, or it cannot reach vss."""
    reached, queue = set(ring), list(ring)
    while queue:
        i, j = queue.pop()
        for step in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            near = (i + step[0], j + step[1])
            if near in dummies and near not in reached:
                reached.add(near)
                queue.append(near)
    cut_off = sorted(dummies - reached)
    if cut_off:
        raise ValueError(f"{name} = {value!r}: the dummies at {cut_off} are enclosed by active units "
                         f"and cannot reach vss")


def cmim_array(layout, name, unit, rows, columns, active=None):
    """Square cap_cmim units of side unit in a rows x columns grid, inside one ring of dummies.

    The active units nearest the centre are joined in parallel: bottom plates
    on Metal5 straps and top plates through TopVia2 on TopMetal2, because
    TopMetal1 may not leave a MIM (MIM.e). The top plate leaves on TopMetal2
    and the bottom plate on Metal4, both below the ring. Every inner site
    that is not active holds a dummy as well, and every dummy has both
    plates on vss.
    """
    unit = kit.on_grid("unit", unit, SMALLEST_UNIT, LARGEST_UNIT)
    rows = kit.count("rows", rows, 1, 16)
    columns = kit.count("columns", columns, 1, 16)
    active = kit.count("active", rows * columns if active is None else active, 2, rows * columns)
    chosen = _active_places(rows, columns, active)
    ring = _ring(rows, columns)
    sites = _sites(rows, columns)
    _reach_ring(sites - chosen, ring, "active", active)
    pitch = round(unit + GAP, 4)

    # top plate exit between the two middle units of the lowest active row
    lowest = min(j for _, j in chosen)
    pairs = [i for i, j in chosen if j == lowest and (i + 1, j) in chosen]
    if not pairs:
        raise ValueError(f"active = {active}: the lowest active row needs two neighbouring units for the top plate exit")
    middle = (columns + 1) / 2
    left = min(pairs, key=lambda i: (abs(i + 0.5 - middle), i))
    exit_x = round(left * pitch + unit + GAP / 2, 4)
    row_y = lowest * pitch + unit / 2

    component = Component(layout, name)
    cell = kit.pcell(layout, "cmim", w=unit, l=unit)
    for i, j in sorted(sites):
        component.place(cell, i * pitch, j * pitch)

    # dummy pads beside the exit move away from it (TM2.b), in every row below the lowest active one
    beside = {(left, j) for j in range(lowest)} | {(left + 1, j) for j in range(lowest)}
    shift = {place: -1 if place[0] == left else +1 for place in beside}
    move = max(0.0, TOP_SPACE + TOP_STRAP - (exit_x - left * pitch - unit / 2))
    if move > (unit - TOP_VIA) / 2:
        raise ValueError(f"unit = {unit} um: too small to clear the top plate exit, legal range from {SMALLEST_UNIT} um")
    pads = {}
    for place in sorted(sites):
        x = place[0] * pitch + unit / 2 + shift.get(place, 0) * move
        pads[place] = (round(x, 4), place[1] * pitch + unit / 2)
        route.via(component, *pads[place], "topmetal1", "topmetal2")

    # straps between neighbours of one net
    def joined(a, b):
        return (a in chosen) == (b in chosen) and not {a, b} <= beside

    for i, j in sorted(sites):
        for near in ((i + 1, j), (i, j + 1)):
            if near not in sites or not joined((i, j), near):
                continue
            (x0, y0), (x1, y1) = pads[(i, j)], pads[near]
            if near[0] > i:
                route.hwire(component, "topmetal2", x0, x1, y0, TOP_STRAP)
                route.hwire(component, "metal5", i * pitch + unit, near[0] * pitch, y0, BOTTOM_STRAP)
            else:
                route.vwire(component, "topmetal2", x0, y0, y1, TOP_STRAP)
                route.vwire(component, "metal5", x0, j * pitch + unit, near[1] * pitch, BOTTOM_STRAP)

    # exits below the ring
    low = round(-BOTTOM_OVERHANG - EXIT_LENGTH, 4)
    route.via(component, exit_x, row_y, "metal4", "metal5", cuts=2)
    route.vwire(component, "topmetal2", exit_x, low, row_y, TOP_STRAP)
    route.vwire(component, "metal4", exit_x, low, row_y + BOTTOM_EXIT / 2, BOTTOM_EXIT)

    # dummy top and bottom plates joined left of the ring
    tie_x, tie_y = -TIE_OFFSET, unit / 2
    tie = kit.pcell(layout, "via_stack", b_layer="Metal5", t_layer="TopMetal2", vn_columns=1, vn_rows=1,
                    vt1_columns=1, vt1_rows=TIE_CUTS, vt2_columns=1, vt2_rows=TIE_CUTS)
    component.place(tie, tie_x, tie_y)
    route.hwire(component, "metal5", tie_x - 0.31, -BOTTOM_OVERHANG, tie_y, BOTTOM_STRAP)
    route.hwire(component, "topmetal2", tie_x - TOP_STRAP / 2, pads[(0, 0)][0], tie_y, TOP_STRAP)

    component.add_port("top", "top", "topmetal2", db.DBox(exit_x - TOP_STRAP / 2, low, exit_x + TOP_STRAP / 2, low + TOP_STRAP))
    component.add_port("bottom", "bottom", "metal4",
                       db.DBox(exit_x - BOTTOM_EXIT / 2, low, exit_x + BOTTOM_EXIT / 2, low + BOTTOM_EXIT))
    component.add_port("vss", "vss", "topmetal2", db.DBox(tie_x - TOP_STRAP / 2, tie_y - TOP_STRAP / 2,
                                                          tie_x + TOP_STRAP / 2, tie_y + TOP_STRAP / 2))
    component.info.update(unit=unit, rows=rows, columns=columns, active=sorted(chosen), pitch=pitch,
                          dummies=sorted(sites - chosen))
    return component
