# ============================================================================
# route.py    Wires, kit vias and metal tracks
# ============================================================================

from . import kit

METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1", "topmetal2"]
KIT_NAMES = {"metal1": "Metal1", "metal2": "Metal2", "metal3": "Metal3", "metal4": "Metal4", "metal5": "Metal5",
             "topmetal1": "TopMetal1", "topmetal2": "TopMetal2"}

TRACK_WIDTH = 0.30
TRACK_PITCH = 0.60
STUB_WIDTH = 0.16

_vias = {}    # (id of layout, bottom, top) to (layout, via cell)


def hwire(component, layer_name, x0, x1, y, width):
    return component.box(layer_name, x0, y - width / 2, x1, y + width / 2)


def vwire(component, layer_name, x, y0, y1, width):
    return component.box(layer_name, x - width / 2, y0, x + width / 2, y1)


def via(component, x, y, bottom="metal1", top="metal2", cuts=1):
    """One kit via_stack of cuts x cuts lower vias, centred on (x, y)."""
    if METALS.index(top) <= METALS.index(bottom):
        raise ValueError(f"top = {top!r}: must lie above bottom = {bottom!r}")
    # The entry holds its layout, so that layout's id can never be reused by another.
    key = (id(component.layout), bottom, top, cuts)
    if key not in _vias:
        cell = kit.pcell(component.layout, "via_stack", b_layer=KIT_NAMES[bottom], t_layer=KIT_NAMES[top],
                         vn_columns=cuts, vn_rows=cuts)
        _vias[key] = (component.layout, cell)
    component.place(_vias[key][1], x, y)


# ----------------------------------------------------------------------------
# Track block
# ----------------------------------------------------------------------------

def track_block(component, stubs, nets, edge, direction, span=None, extend=None, metal="metal1"):
    """Horizontal Metal2 tracks, one per net, stacked from edge in direction (+1 up, -1 down).

    stubs are (x, net, start_y): a stub runs from start_y across every track,
    so all stubs have one length, and a via joins it to its own track. Stubs
    on Metal3 pass over the Metal1 stubs of a facing row.
    Returns {net: track box} and the far edge of the block.
    """
    centres = {net: edge + direction * (TRACK_PITCH * (index + 1) - TRACK_WIDTH / 2) for index, net in enumerate(nets)}
    far = edge + direction * TRACK_PITCH * len(nets)
    tracks = {}
    xs = [x for x, _, _ in stubs]
    low, high = span if span else (min(xs) - TRACK_WIDTH, max(xs) + TRACK_WIDTH)
    for net in nets:
        left, right = (extend or {}).get(net, (low, high))
        tracks[net] = hwire(component, "metal2", left, right, centres[net], TRACK_WIDTH)

    for x, net, start in stubs:
        if net not in centres:
            raise ValueError(f"net = {net!r}: no track for it among {nets}")
        end = max((edge, far), key=lambda y: abs(y - start))
        if metal == "metal1":
            vwire(component, "metal1", x, start, end, STUB_WIDTH)
            via(component, x, centres[net])
        else:
            vwire(component, metal, x, start, end, 0.20)
            via(component, x, centres[net], "metal2", metal)
    return tracks, far
