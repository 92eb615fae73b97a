# ============================================================================
# logic.py    CMOS inverter and NAND2 from kit transistors
# ============================================================================

from . import kit, mirror, route
from .component import Component

RING_GAP = 1.0           # NWell edge to the ptap ring
RISER_WIDTH = 0.30       # Metal3 joins of a, b and y
RISER_PITCH = 0.60
RISER_MARGIN = 0.60
MOST_FINGERS = 8


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

def _sizes(wn, wp, l, fingers):
    wn = kit.finger_width("wn", wn)
    wp = kit.finger_width("wp", wp)
    l = kit.on_grid("l", l, 0.13, 10.0)
    fingers = kit.count("fingers", fingers, 1, MOST_FINGERS)
    return wn, wp, l, fingers


# ----------------------------------------------------------------------------
# Gates
# ----------------------------------------------------------------------------

def inverter(layout, name, wn, wp, l=0.13, fingers=1):
    """y = not a: one NMOS in a ptap ring below one PMOS in an ntap ring."""
    wn, wp, l, fingers = _sizes(wn, wp, l, fingers)
    pull_down = [("pull_down", wn, l, "N", {"N": ("a", "y", "vss")})]
    pull_up = [("pull_up", wp, l, "P", {"P": ("a", "y", "vdd")})]
    return _gate(layout, name, pull_down, pull_up, ["a"], fingers, dict(wn=wn, wp=wp, l=l, fingers=fingers))


def nand2(layout, name, wn, wp, l=0.13, fingers=1):
    """y = not (a and b): two NMOS in series (a next to y) and two PMOS in parallel."""
    wn, wp, l, fingers = _sizes(wn, wp, l, fingers)
    pull_down = [("pull_down", wn, l, "AB", {"A": ("a", "y", "x"), "B": ("b", "x", "vss")})]
    pull_up = [("pull_up", wp, l, "AB", {"A": ("a", "y", "vdd"), "B": ("b", "y", "vdd")})]
    return _gate(layout, name, pull_down, pull_up, ["a", "b"], fingers, dict(wn=wn, wp=wp, l=l, fingers=fingers))


def _gate(layout, name, pull_down, pull_up, inputs, fingers, sizes):
    bottom = mirror.stack(layout, f"{name}_pull_down", "nmos", pull_down, fingers=fingers)
    top = mirror.stack(layout, f"{name}_pull_up", "pmos", pull_up, fingers=fingers)

    # Both rows start at x = 0 in their own cells and have units of one width,
    # so their gates and columns stand at the same x.
    component = Component(layout, name)
    _, low = component.place(bottom, 0.0, 0.0)
    well = top.bbox()
    y_top = round(bottom.bbox().top + RING_GAP - well.bottom, 3)
    y_top = round(y_top / kit.GRID) * kit.GRID
    _, high = component.place(top, 0.0, y_top)

    # One Metal3 riser per input and for y, right of both rings. The tracks of
    # a one-unit row are too short to hold the risers between them.
    nets = inputs + ["y"]
    edge = max(bottom.bbox().right, top.bbox().right) + RISER_MARGIN
    for index, net in enumerate(nets):
        x = round(edge + RISER_PITCH * index, 3)
        for port in (low[net], high[net]):
            route.hwire(component, "metal2", port.box.right, x + RISER_WIDTH / 2, port.box.center().y, route.TRACK_WIDTH)
            route.via(component, x, port.box.center().y, "metal2", "metal3")
        y0, y1 = low[net].box.center().y, high[net].box.center().y
        route.vwire(component, "metal3", x, y0 - RISER_WIDTH / 2, y1 + RISER_WIDTH / 2, RISER_WIDTH)
        component.add_port(net, net, "metal2", low[net].box)

    component.add_port("vss", "vss", "metal1", low["vss"].box)
    component.add_port("vdd", "vdd", "metal1", high["vdd"].box)
    component.info.update(sizes, inputs=inputs)
    return component
