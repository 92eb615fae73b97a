# ============================================================================
# resistor.py    rppd segments in series with dummy segments
# ============================================================================

import klayout.db as db

from . import guardring, kit
from .component import Component

# Poly to poly between segments, so SalBlock (0.2 um beyond the poly) keeps
# Sal.b 0.42 um and EXTBlock EXT.b 0.31 um.
SEGMENT_GAP = 1.0
RING_MARGIN = 1.0
STRAP = 0.30              # Metal1 across the end pads
LEAST_WIDTH = 0.5         # Rppd.a
LEAST_LENGTH = 0.5        # Rppd.e


def _pads(layout, cell):
    """The PCell's two Metal1 end pads, bottom first."""
    metal = db.Region(cell.begin_shapes_rec(kit.layer(layout, "metal1"))).merged()
    pads = sorted((box.bbox().to_dtype(layout.dbu) for box in metal.each()), key=lambda box: box.bottom)
    if len(pads) != 2:
        raise RuntimeError(f"rppd: the PCell drew {len(pads)} Metal1 pads, not 2")
    return pads


def rppd_segment(layout, name, w, l, segments=1):
    """segments rppd strips of w x l side by side, in series, with a dummy strip at each side.

    The chain starts at a, on the bottom pad of the first strip, and ends at
    b. Dummies have both ends on vss, and a ptap ring on vss surrounds all,
    so the resistors' substrate terminal is vss.
    """
    w = kit.on_grid("w", w, LEAST_WIDTH, 20.0)
    l = kit.on_grid("l", l, LEAST_LENGTH, 200.0)
    segments = kit.count("segments", segments, 1, 32)

    component = Component(layout, name)
    cell = kit.pcell(layout, "rppd", w=w, l=l)
    bottom, top = _pads(layout, cell)
    pitch = round(w + SEGMENT_GAP, 4)
    for index in range(-1, segments + 1):
        component.place(cell, index * pitch, 0.0)

    # series straps, alternately at the top and the bottom
    for index in range(segments - 1):
        pad = top if index % 2 == 0 else bottom
        centre = pad.center().y
        component.box("metal1", index * pitch + pad.left, centre - STRAP / 2, (index + 1) * pitch + pad.right, centre + STRAP / 2)
    end = bottom if segments % 2 == 0 else top
    component.add_port("a", "a", "metal1", bottom)
    component.add_port("b", "b", "metal1", end.moved(db.DVector((segments - 1) * pitch, 0)))

    # ring, then dummies tied into its sides
    content = component.bbox()
    inner = kit.snap_out(content.enlarged(RING_MARGIN, RING_MARGIN))
    outer = guardring.ring(component, "ptap", inner)
    inset = guardring.KINDS["ptap"][2]
    ring_middle = {-1: inner.left - component.info["ring"]["width"] / 2,
                   segments: inner.right + component.info["ring"]["width"] / 2}
    for index, x_ring in ring_middle.items():
        x = index * pitch
        for pad in (bottom, top):
            near = x + pad.left if x_ring < x else x + pad.right
            component.box("metal1", x_ring, pad.bottom, near, pad.top)

    band = db.DBox(outer.left, outer.bottom, outer.right, inner.bottom)
    component.add_port("vss", "vss", "metal1", band.enlarged(-inset, -inset))
    component.info.update(w=w, l=l, segments=segments, pitch=pitch, squares=segments * l / w)
    return component
