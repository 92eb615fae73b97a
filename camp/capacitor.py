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


# ----------------------------------------------------------------------------
# Interleaved pair
# ----------------------------------------------------------------------------

# Each row carries one TopMetal2 track and one Metal4 track per capacitor,
# A below the row's centre line and B above it, and a unit's plates land on
# its own pair of tracks. A joins its tracks on a spine in the gap left of
# the first column and leaves through the bottom of the ring, B on the right
# and through the top, so the routing of B is that of A turned by 180 deg.
LETTERS = "AB"
TRACK_OFFSET = (TOP_STRAP + TOP_SPACE) / 2
PLATE_INSET = 0.1        # TopMetal1 plate of the cmim PCell inside its MIM
SMALLEST_PAIR_UNIT = round(max(2 * (TOP_STRAP + TOP_SPACE) - GAP,
                               2 * (TRACK_OFFSET + PLATE_INSET) + TOP_VIA), 4)


def checkerboard(rows, columns):
    """ABAB over BABA, bottom row first."""
    return tuple("".join(LETTERS[(i + j) % 2] for i in range(columns)) for j in range(rows))


def _pair_pattern(pattern, rows, columns):
    if isinstance(pattern, str) or not isinstance(pattern, (list, tuple)) or \
            not all(isinstance(row, str) for row in pattern):
        raise ValueError(f"pattern = {pattern!r}: must be a list of row strings, bottom row first")
    if len(pattern) != rows or any(len(row) != columns for row in pattern):
        raise ValueError(f"pattern = {list(pattern)!r}: must be {rows} rows of {columns} letters")
    letters = sorted(set("".join(pattern)))
    if len(letters) < 2:
        raise ValueError(f"pattern = {list(pattern)!r}: holds one capacitor, legal letters are A and B, both present")
    if letters != list(LETTERS):
        raise ValueError(f"pattern = {list(pattern)!r}: holds {', '.join(letters)}; the TopMetal2 tracks join "
                         f"two capacitors, A from the left and B from the right, so the legal letters are A and B")

    # one centroid, in half sites so the test is exact
    for letter in LETTERS:
        places = [(i, j) for j, row in enumerate(pattern) for i, found in enumerate(row) if found == letter]
        dx = sum(2 * i - (columns - 1) for i, _ in places)
        dy = sum(2 * j - (rows - 1) for _, j in places)
        if dx or dy:
            raise ValueError(f"pattern = {list(pattern)!r}: the centroid of {letter} lies "
                             f"({dx / 2 / len(places):+.3f}, {dy / 2 / len(places):+.3f}) sites off the centre")
    return tuple(pattern)


def cmim_pair(layout, name, unit, rows, columns, pattern=None):
    """Two cap_cmim capacitors A and B interleaved about one centroid, inside one ring of dummies.

    Every inner site holds a unit of A or B as pattern gives it (bottom row
    first, by default ABAB over BABA), and every ring site a dummy with both
    plates on vss. The top plates are joined on TopMetal2 and the bottom
    plates on Metal4, each capacitor on its own tracks.
    """
    unit = kit.on_grid("unit", unit, SMALLEST_PAIR_UNIT, LARGEST_UNIT)
    rows = kit.count("rows", rows, 2, 16)
    columns = kit.count("columns", columns, 2, 16)
    pattern = _pair_pattern(checkerboard(rows, columns) if pattern is None else pattern, rows, columns)
    pitch = round(unit + GAP, 4)
    top_row = rows + 1
    sites = _sites(rows, columns)
    ring = _ring(rows, columns)
    owner = {(i + 1, j + 1): letter for j, row in enumerate(pattern) for i, letter in enumerate(row)}

    component = Component(layout, name)
    cell = kit.pcell(layout, "cmim", w=unit, l=unit)
    for i, j in sorted(sites):
        component.place(cell, i * pitch, j * pitch)

    def centre(i, j):
        return round(i * pitch + unit / 2, 4), round(j * pitch + unit / 2, 4)

    offsets = {"A": -TRACK_OFFSET, "B": +TRACK_OFFSET}
    spines = {"A": round(pitch - GAP / 2, 4), "B": round(columns * pitch + unit + GAP / 2, 4)}

    # plates of the active units onto their tracks
    reach = {}
    for (i, j), letter in sorted(owner.items()):
        x, y = centre(i, j)
        y = round(y + offsets[letter], 4)
        route.via(component, x, y, "topmetal1", "topmetal2")
        route.via(component, x, y, "metal4", "metal5", cuts=2)
        reach.setdefault((letter, j), []).append(x)

    # row tracks out to the spines
    for (letter, j), xs in sorted(reach.items()):
        y = round(centre(0, j)[1] + offsets[letter], 4)
        far = max(xs) if letter == "A" else min(xs)
        route.hwire(component, "topmetal2", *sorted((spines[letter], far)), y, TOP_STRAP)
        route.hwire(component, "metal4", *sorted((spines[letter], far)), y, BOTTOM_EXIT)

    # spines and exits, A below the ring and B above it
    low = round(-BOTTOM_OVERHANG - EXIT_LENGTH, 4)
    high = round(top_row * pitch + unit + BOTTOM_OVERHANG + EXIT_LENGTH, 4)
    ends = {}
    for letter in LETTERS:
        ys = [round(centre(0, j)[1] + offsets[letter], 4) for found, j in reach if found == letter]
        start, stop = (low, max(ys) + TOP_STRAP / 2) if letter == "A" else (min(ys) - TOP_STRAP / 2, high)
        route.vwire(component, "topmetal2", spines[letter], start, stop, TOP_STRAP)
        route.vwire(component, "metal4", spines[letter], start, stop, BOTTOM_EXIT)
        ends[letter] = low if letter == "A" else high

    # dummies: TopVia2 stacks, TopMetal2 links except across the exits, Metal5 links all round
    cuts = {frozenset({(0, 0), (1, 0)}), frozenset({(columns, top_row), (columns + 1, top_row)})}
    for place in sorted(ring):
        route.via(component, *centre(*place), "topmetal1", "topmetal2")
    for i, j in sorted(ring):
        for near in ((i + 1, j), (i, j + 1)):
            if near not in ring:
                continue
            (x0, y0), (x1, y1) = centre(i, j), centre(*near)
            if near[0] > i:
                if frozenset({(i, j), near}) not in cuts:
                    route.hwire(component, "topmetal2", x0, x1, y0, TOP_STRAP)
                route.hwire(component, "metal5", i * pitch + unit, near[0] * pitch, y0, BOTTOM_STRAP)
            else:
                route.vwire(component, "topmetal2", x0, y0, y1, TOP_STRAP)
                route.vwire(component, "metal5", x0, j * pitch + unit, near[1] * pitch, BOTTOM_STRAP)

    # The two exits split the dummies' TopMetal2 into two arcs, so each arc
    # gets its own stack down to the Metal5 ring: left of the lower left
    # corner and right of the upper right one.
    tie = kit.pcell(layout, "via_stack", b_layer="Metal5", t_layer="TopMetal2", vn_columns=1, vn_rows=1,
                    vt1_columns=1, vt1_rows=TIE_CUTS, vt2_columns=1, vt2_rows=TIE_CUTS)
    right = (columns + 1) * pitch + unit
    ties = [(-TIE_OFFSET, unit / 2, (0, 0), -BOTTOM_OVERHANG, -1),
            (round(right + TIE_OFFSET, 4), round(top_row * pitch + unit / 2, 4), (columns + 1, top_row),
             round(right + BOTTOM_OVERHANG, 4), +1)]
    for tie_x, tie_y, corner, plate_edge, side in ties:
        component.place(tie, tie_x, tie_y)
        route.hwire(component, "metal5", *sorted((tie_x + side * 0.31, plate_edge)), tie_y, BOTTOM_STRAP)
        route.hwire(component, "topmetal2", *sorted((tie_x + side * TOP_STRAP / 2, centre(*corner)[0])),
                    tie_y, TOP_STRAP)

    for letter in LETTERS:
        x, end = spines[letter], ends[letter]
        inward = 1 if letter == "A" else -1
        suffix = letter.lower()
        top = sorted((end, end + inward * TOP_STRAP))
        bottom = sorted((end, end + inward * BOTTOM_EXIT))
        component.add_port(f"top_{suffix}", f"top_{suffix}", "topmetal2",
                           db.DBox(x - TOP_STRAP / 2, top[0], x + TOP_STRAP / 2, top[1]))
        component.add_port(f"bottom_{suffix}", f"bottom_{suffix}", "metal4",
                           db.DBox(x - BOTTOM_EXIT / 2, bottom[0], x + BOTTOM_EXIT / 2, bottom[1]))
    tie_x, tie_y = ties[0][:2]
    component.add_port("vss", "vss", "topmetal2", db.DBox(tie_x - TOP_STRAP / 2, tie_y - TOP_STRAP / 2,
                                                          tie_x + TOP_STRAP / 2, tie_y + TOP_STRAP / 2))
    component.info.update(unit=unit, rows=rows, columns=columns, pattern=pattern, pitch=pitch,
                          units={letter: sorted(place for place, found in owner.items() if found == letter)
                                 for letter in LETTERS},
                          dummies=sorted(ring))
    return component
