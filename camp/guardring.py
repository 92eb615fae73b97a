# ============================================================================
# guardring.py    Closed rings of substrate or well taps
# ============================================================================

import klayout.db as db

from . import kit

KINDS = {
    "ptap": ("ptap1", 0.78, 0.14, 2),
    "ntap": ("ntap1", 1.00, 0.08, 3),    # NBL.a: the ntap1 PCell draws nBuLay, 1 um at least
}
NWELL_ENCLOSURE = 0.24

# The tap PCells fit one more contact row across for every 0.34 um.
CONTACT_PITCH = 0.34
CONTACT_MARGIN = 0.10
CONTACT_SPACE = 0.18    # Cnt.b
CONTACT_TRIES = 80


def _end_margin(layout, cell, end):
    """Space from the piece's end to its last contact row."""
    contacts = db.Region(cell.begin_shapes_rec(kit.layer(layout, "cont"))).bbox().to_dtype(layout.dbu)
    frame = db.Region(cell.begin_shapes_rec(kit.layer(layout, "activ"))).bbox().to_dtype(layout.dbu)
    return round(frame.top - contacts.top if end == "top" else contacts.bottom - frame.bottom, 4)


def _side(layout, name, width, inner, across_margin):
    """The side piece, with the inner box raised until its end contacts clear the corner pieces' (Cnt.b).

    The PCell centres its contact column, so some lengths leave end margins
    too small to sit beside the corner piece's last row.
    """
    for step in range(CONTACT_TRIES):
        box = db.DBox(inner.left, inner.bottom, inner.right, round(inner.top + kit.GRID * step, 4))
        vertical = kit.pcell(layout, name, w=width, l=round(box.height(), 4))
        if across_margin + _end_margin(layout, vertical, "bottom") >= CONTACT_SPACE:
            return vertical, box
    raise RuntimeError(f"{name}: no side length within {CONTACT_TRIES} grid steps of {inner.height()} um clears Cnt.b")


def ring(component, kind, inner, width=None, rows=None):
    """Four tap PCells abutted around the inner box (um), with a Metal1 ring over them.

    The width is given directly or as rows of contacts across the ring. An
    ntap ring also gets one NWell over the ring and all it encloses. The
    inner box may grow upwards by a few grid steps to clear Cnt.b at the
    corners. Returns the outer box.
    """
    if kind not in KINDS:
        raise ValueError(f"kind = {kind!r}: legal kinds are {', '.join(KINDS)}")
    name, least, inset, fewest = KINDS[kind]
    if rows is not None:
        if width is not None:
            raise ValueError(f"rows = {rows!r}: give either width or rows, not both")
        rows = kit.count("rows", rows, fewest, 20)
        width = max(least, round(CONTACT_PITCH * rows + CONTACT_MARGIN, 4))
    width = kit.on_grid("width", least if width is None else width, least, 10.0)
    for value in (inner.left, inner.bottom, inner.right, inner.top):
        kit.on_grid("inner box", value, -1e4, 1e4)
    if inner.width() <= 0 or inner.height() <= 0:
        raise ValueError(f"inner box = {inner}: must have a positive width and height")

    layout = component.layout
    across = round(inner.width() + 2 * width, 4)
    horizontal = kit.pcell(layout, name, w=across, l=width)
    vertical, inner = _side(layout, name, width, inner, _end_margin(layout, horizontal, "top"))
    outer = inner.enlarged(width, width)
    component.place(horizontal, outer.left, outer.bottom)
    component.place(horizontal, outer.left, inner.top)
    component.place(vertical, outer.left, inner.bottom)
    component.place(vertical, inner.right, inner.bottom)

    # Metal1 over the whole ring joins the pieces, whose own Metal1 stops short of their ends.
    band = db.Region(outer.enlarged(-inset, -inset).to_itype(layout.dbu)) - db.Region(inner.enlarged(inset, inset).to_itype(layout.dbu))
    component.cell.shapes(kit.layer(layout, "metal1")).insert(band)
    if kind == "ntap":
        well = outer.enlarged(NWELL_ENCLOSURE, NWELL_ENCLOSURE)
        component.box("nwell", well.left, well.bottom, well.right, well.top)
    component.info["ring"] = {"kind": kind, "inner": inner, "outer": outer, "width": width, "rows": rows}
    return outer


def bar(component, kind, y, gap=0.3):
    """A tap strip across the ring's inner box at y (its bottom edge), joined to the ring on Metal1.

    The strip's Activ stops gap short of the ring's sides, so its contacts
    never meet the side pieces' (Cnt.b), and its Metal1 runs on into the ring.
    """
    ring = component.info["ring"]
    if ring["kind"] != kind:
        raise ValueError(f"kind = {kind!r}: the component's ring is {ring['kind']}")
    name, _, inset, _ = KINDS[kind]
    inner, width = ring["inner"], ring["width"]
    y = kit.on_grid("y", y, inner.bottom, round(inner.top - width, 4))
    length = round(inner.width() - 2 * gap, 4)
    strip = kit.pcell(component.layout, name, w=length, l=width)
    component.place(strip, inner.left + gap, y)
    component.box("metal1", inner.left - inset, y + inset, inner.right + inset, y + width - inset)

    # The strip's pSD would stand a notch short of the ring's (pSD.b), so it runs on into the ring.
    implant = db.Region(strip.begin_shapes_rec(kit.layer(component.layout, "psd"))).bbox().to_dtype(component.layout.dbu)
    if not implant.empty():
        component.box("psd", inner.left, y + implant.bottom, inner.right, y + implant.top)
    component.info.setdefault("bars", []).append(db.DBox(inner.left + gap, y, inner.right - gap, y + width))
