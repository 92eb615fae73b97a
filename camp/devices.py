# ============================================================================
# devices.py    Transistor units, rows and their dummies
# ============================================================================

import dataclasses

import klayout.db as db

from . import kit, route

UNIT_GAP = 0.42      # Activ to Activ between units
PSD_ENCLOSURE = (0.30, 0.30, 0.18)    # PMOS PCell pSD beyond Activ: gate side, stub side, ends
CONT = 0.16

# Gate contact stack above the Activ, from its top edge
POLY_BAR = (0.12, 0.42)
GATE_CONT = (0.19, 0.35)
GATE_METAL = (0.18, 0.36)


@dataclasses.dataclass
class Unit:
    """One placed PCell instance, in the frame of the component."""
    label: str
    device: str
    x: float
    flip: bool
    width: float
    height: float
    columns: list        # x of each source/drain Metal1 column, left to right
    gates: list          # x of each finger centre
    activ_edge: float    # y where the Activ ends on the gate side
    channel_edge: float  # y where the Activ ends on the stub side
    gate_metal: db.DBox

    @property
    def center(self):
        return self.x + self.width / 2

    def sources(self):
        return self.columns[0::2]

    def drains(self):
        return self.columns[1::2]

    @property
    def gate_side(self):
        return -1 if self.flip else 1


def unit_geometry(layout, device, w, l, fingers):
    """Draw one PCell variant and read its Activ, columns and fingers."""
    name, model = kit.DEVICES[device]
    cell = kit.pcell(layout, name, model=model, w=w * fingers, l=l, ng=fingers)
    activ = db.Region(cell.begin_shapes_rec(kit.layer(layout, "activ"))).merged().bbox().to_dtype(layout.dbu)
    metal = db.Region(cell.begin_shapes_rec(kit.layer(layout, "metal1"))).merged()
    poly = db.Region(cell.begin_shapes_rec(kit.layer(layout, "gatpoly"))).merged()
    columns = sorted(box.bbox().to_dtype(layout.dbu).center().x for box in metal.each())
    gates = sorted(box.bbox().to_dtype(layout.dbu).center().x for box in poly.each())
    if len(columns) != fingers + 1 or len(gates) != fingers:
        raise RuntimeError(f"{name} w={w * fingers} l={l} ng={fingers}: the PCell drew {len(columns)} columns and {len(gates)} gates")
    return cell, activ, columns, gates


def place_unit(component, label, device, w, l, fingers, x, y, flip=False, tie=False):
    """Place a unit with its Activ's lower left at (x, y) and its gate contact strap.

    With flip the unit is mirrored about its Activ's centre line, so the gate
    strap faces down. A tied unit (dummy) has its columns joined to the strap.
    """
    cell, activ, columns, gates = unit_geometry(component.layout, device, w, l, fingers)
    height = activ.height()
    if flip:
        component.place(cell, x - activ.left, y + activ.top, mirror_x=True)
    else:
        component.place(cell, x - activ.left, y - activ.bottom)
    columns = [x - activ.left + c for c in columns]
    gates = [x - activ.left + g for g in gates]
    side = -1 if flip else 1
    top = y + height if not flip else y

    def span(offsets):
        return sorted((top + side * offsets[0], top + side * offsets[1]))

    # gate strap
    half = max(l / 2, 0.15)
    component.box("gatpoly", gates[0] - half, span(POLY_BAR)[0], gates[-1] + half, span(POLY_BAR)[1])
    for g in gates:
        component.box("cont", g - CONT / 2, span(GATE_CONT)[0], g + CONT / 2, span(GATE_CONT)[1])
    left, right = gates[0] - CONT / 2 - 0.05, gates[-1] + CONT / 2 + 0.05
    if tie:
        left, right = min(left, columns[0] - 0.08), max(right, columns[-1] + 0.08)
        for c in columns:
            component.box("metal1", c - 0.08, span((-0.05, GATE_METAL[0]))[0], c + 0.08, span((-0.05, GATE_METAL[0]))[1])
    gate_metal = component.box("metal1", left, span(GATE_METAL)[0], right, span(GATE_METAL)[1])

    return Unit(label, device, x, flip, activ.width(), height, columns, gates,
                top, y if not flip else y + height, gate_metal)


def row(component, device, pattern, w, l, fingers, y=0.0, flip=False, x=0.0):
    """Units left to right as the pattern reads; D marks a dummy."""
    units = []
    for label in pattern:
        unit = place_unit(component, label, device, w, l, fingers, x, y, flip=flip, tie=(label == "D"))
        units.append(unit)
        x += unit.width + UNIT_GAP

    # One pSD over the row: the PCells' own pSD boxes would stand 0.06 um apart (pSD.b).
    if device == "pmos":
        bottom, top = (y - PSD_ENCLOSURE[1], y + units[0].height + PSD_ENCLOSURE[0])
        if flip:
            bottom, top = y - PSD_ENCLOSURE[0], y + units[0].height + PSD_ENCLOSURE[1]
        component.box("psd", units[0].x - PSD_ENCLOSURE[2], bottom, units[-1].x + units[-1].width + PSD_ENCLOSURE[2], top)
    return units


def stubs(units, nets):
    """Stub list for route.track_block: sources and drains of every active unit.

    nets maps a unit label to its (gate, drain, source) nets.
    """
    found = []
    for unit in units:
        if unit.label == "D":
            continue
        gate, drain, source = nets[unit.label]
        # Start inside the Activ: below 0.3 um the PCell's columns stop short of its edge.
        start = unit.channel_edge + 0.1 * unit.gate_side
        found += [(x, source, start) for x in unit.sources()]
        found += [(x, drain, start) for x in unit.drains()]
    return sorted(found)


def gate_stubs(units, nets):
    found = []
    for unit in units:
        if unit.label == "D":
            continue
        edge = unit.gate_metal.top if unit.gate_side > 0 else unit.gate_metal.bottom
        found.append((unit.center, nets[unit.label][0], edge - unit.gate_side * 0.1))
    return sorted(found)


def tie_dummies(component, units, rail_edge):
    """Run each dummy's strap to the rail's Metal1 at rail_edge."""
    for unit in units:
        if unit.label != "D":
            continue
        edge = unit.gate_metal.top if unit.gate_side > 0 else unit.gate_metal.bottom
        route.vwire(component, "metal1", unit.center, edge - unit.gate_side * 0.1, rail_edge, route.STUB_WIDTH)
