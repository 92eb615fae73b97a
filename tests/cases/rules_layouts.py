# ============================================================================
# rules_layouts.py    Tap ring, tie and transistor layouts for camp.rules
# ============================================================================

# Most cases are plain boxes on the kit's layers, so every gate centre can be
# read off the drawn coordinates. The cases named real_* use the kit's own
# PCells through camp.devices.row, camp.guardring.ring, camp.resistor and
# camp.capacitor.

import functools
import random
from pathlib import Path

import klayout.db as db

from camp import capacitor, devices, guardring, kit, resistor, rules
from camp.component import Component
from camp.kit import LAYERS

INNER = (0.0, 0.0, 10.0, 8.0)    # ring hole, left bottom right top
CENTRE = (5.0, 4.0)
WIDTH = 1.0          # ring width
PSD_OVER = 0.1       # pSD beyond the ring's Activ
WELL_OVER = 0.24     # NWell beyond the ring's Activ
W = 2.0              # channel width, along y
L = 0.5              # channel length, along x
DIFFUSION = 0.4      # Activ beyond the gate on each side
ENDCAP = 0.2         # GatPoly beyond the Activ
WRAP_AT = (40.0, 25.0)   # cmim array placed in a top cell
CUT = 0.19           # via cut side
RAILS = {"ptap": "vss", "ntap": "vdd"}


# ----------------------------------------------------------------------------
# Plain boxes
# ----------------------------------------------------------------------------

def _sides(inner, width, kiss):
    """Bottom, top, left and right bars; with kiss the bottom bar touches the left one at a point only."""
    left, bottom, right, top = inner
    return {
        "bottom": (left if kiss else left - width, bottom - width, right + width, bottom),
        "top":    (left - width, top, right + width, top + width),
        "left":   (left - width, bottom, left, top),
        "right":  (right, bottom, right + width, top),
    }


def _split(bar, gap):
    """A vertical bar in two pieces with gap um between them at its middle."""
    left, bottom, right, top = bar
    middle = round((bottom + top) / 2, 4)
    return [(left, bottom, right, middle), (left, round(middle + gap, 4), right, top)]


def ring(kind, inner=INNER, width=WIDTH, missing=None, gap=None, gap_layer="activ", well="filled", kiss=False,
         label=True):
    """A tap ring as (layer, box) pairs, with Metal1 on one Cont over each piece of Activ.

    missing leaves out one side. gap splits the right side's Activ (or its
    pSD) at the middle, and a gap of 0 leaves the two pieces abutting. An
    ntap ring's NWell either fills the ring and its hole or only covers the
    band of the ring. label names the first piece's Metal1 as the ring's
    rail pin (vss or vdd), or as the string given.
    """
    bars = _sides(inner, width, kiss)
    if missing is not None:
        del bars[missing]
    activ = list(bars.values())
    implant = [_grown(box, PSD_OVER, PSD_OVER) for box in bars.values()]
    if gap is not None:
        right = bars["right"]
        if gap_layer == "activ":
            activ.remove(right)
            activ += _split(right, gap)
        else:
            # Split pSD grows sideways only, so the gap stays as drawn.
            implant.remove(_grown(right, PSD_OVER, PSD_OVER))
            implant += [_grown(piece, PSD_OVER, 0.0) for piece in _split(right, gap)]

    shapes = [("activ", box) for box in activ]
    shapes += [("metal1", box) for box in activ]
    shapes += [("cont", _square(_middle(box), CUT)) for box in activ]
    if label:
        name = RAILS[kind] if label is True else label
        shapes.append(("metal1_pin", _square(_middle(activ[0]), 0.4), name))
    if kind == "ptap":
        shapes += [("psd", box) for box in implant]
    elif well == "filled":
        left, bottom, right, top = inner
        over = width + WELL_OVER
        shapes.append(("nwell", (left - over, bottom - over, right + over, top + over)))
    else:
        shapes += [("nwell", _grown(box, WELL_OVER, WELL_OVER)) for box in bars.values()]
    return shapes


def closing_piece(width, layer="activ", gap=0.5, x=10.4, overlap=0.5):
    """A bar of width um that bridges the gap left by ring(gap=gap) in the right side."""
    middle = (INNER[1] + INNER[3]) / 2
    return [(layer, (x, middle - overlap, round(x + width, 4), middle + gap + overlap))]


def _middle(box):
    return round((box[0] + box[2]) / 2, 4), round((box[1] + box[3]) / 2, 4)


def _square(centre, side):
    x, y = centre
    return (round(x - side / 2, 4), round(y - side / 2, 4), round(x + side / 2, 4), round(y + side / 2, 4))


def _grown(box, sideways, lengthways):
    left, bottom, right, top = box
    return (left - sideways, bottom - lengthways, right + sideways, top + lengthways)


def transistor(kind, x, y, w=W, l=L, well=False):
    """One gate centred at (x, y), channel length along x.

    A PMOS gets pSD over its Activ, and with well its own NWell.
    """
    activ = (x - l / 2 - DIFFUSION, y - w / 2, x + l / 2 + DIFFUSION, y + w / 2)
    shapes = [("activ", activ), ("gatpoly", (x - l / 2, y - w / 2 - ENDCAP, x + l / 2, y + w / 2 + ENDCAP))]
    if kind == "pmos":
        shapes.append(("psd", _grown(activ, PSD_OVER, PSD_OVER)))
        if well:
            shapes.append(("nwell", _grown(activ, 0.5, 0.5)))
    return shapes


def straddling_gate(inner=INNER, width=WIDTH):
    """An NMOS laid across the ring's bottom side, its gate through the ring."""
    x = (inner[0] + inner[2]) / 2
    return transistor("nmos", x, inner[1] - width / 2, w=width + 2.0)


def straddling_fingers(inner=INNER, width=WIDTH, y=CENTRE[1]):
    """A two-finger NMOS whose Activ runs through the ring's right side, one finger each side."""
    inside, outside = inner[2] - 1.0, inner[2] + width + 1.0
    activ = (inside - L / 2 - DIFFUSION, y - W / 2, outside + L / 2 + DIFFUSION, y + W / 2)
    shapes = [("activ", activ)]
    for x in (inside, outside):
        shapes.append(("gatpoly", (x - L / 2, y - W / 2 - ENDCAP, x + L / 2, y + W / 2 + ENDCAP)))
    return shapes, (inside, y), (outside, y)


@functools.cache
def _kit_numbers():
    return rules.layer_map()


def _number(layer):
    """A layer's (number, datatype), by camp.kit's name, else by the kit's deck (via3, via4)."""
    if not isinstance(layer, str):
        return layer
    return LAYERS[layer] if layer in LAYERS else _kit_numbers()[layer]


def write(path, *parts, name="rules", cells=None):
    """Write the (layer, box) parts to one top cell, in the order given.

    A layer is a name in camp.kit.LAYERS or rules.KIT_ONLY, or a (number, datatype) pair. A
    (layer, box, text) part also places the text at the box's centre. cells
    adds further top cells, each a list of parts.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    for cell_name, cell_parts in [(name, parts)] + list((cells or {}).items()):
        cell = layout.create_cell(cell_name)
        for part in cell_parts:
            for layer, box, *text in part:
                shapes = cell.shapes(layout.layer(*_number(layer)))
                shapes.insert(db.DBox(*box))
                if text:
                    shapes.insert(db.DText(text[0], db.DTrans(*_middle(box))))
    layout.write(str(path))
    return path


def with_ghost(path, *parts):
    """A top cell that places a cell the file never defines."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("rules")
    for part in parts:
        for layer, box, *_ in part:
            top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
    ghost = layout.create_cell("library_device")
    ghost.ghost_cell = True
    top.insert(db.DCellInstArray(ghost.cell_index(), db.DTrans(20.0, 0.0)))
    layout.write(str(path))
    return path


def empty(path, cell=True):
    """A GDS with one empty top cell, or with no cell at all."""
    layout = db.Layout()
    layout.dbu = 0.001
    if cell:
        layout.create_cell("rules")
    layout.write(str(path))
    return path


def garbled(path, size=4096, seed=17):
    """Random bytes under a .gds name."""
    path.write_bytes(random.Random(seed).randbytes(size))
    return path


# ----------------------------------------------------------------------------
# Ties
# ----------------------------------------------------------------------------

RAIL_BOX = (-2.0, -5.0, 28.0, -3.0)     # Metal4 supply strap below the rings
STACK_AT = (2.0, -0.5)                  # via stack on the ring's bottom side
SHIFT = 14.0                            # second ring, to the right of the first
PATCH = (16.0, 2.0, 18.0, 4.0)          # lone tap beside the ring


def via_stack(at=STACK_AT, cuts=(2, 2, 2), rail=RAIL_BOX):
    """Metal1 up to Metal4 on the ring's side and Metal4 down to the rail.

    cuts gives the number of Via1, Via2 and Via3 cuts, side by side along x.
    """
    x, y = at
    pad = (x - 0.6, y - 0.4, x + 0.6, y + 0.4)
    shapes = [("metal2", pad), ("metal3", pad), ("metal4", (x - 0.6, rail[1], x + 0.6, y + 0.4))]
    for via, count in zip(("via1", "via2", "via3"), cuts):
        shapes += [(via, _square((round(x - 0.3 + 0.6 * index, 4), y), CUT)) for index in range(count)]
    return shapes


def rail(label="vss", box=RAIL_BOX):
    """The Metal4 strap, labelled at its left end unless label is None."""
    shapes = [("metal4", box)]
    if label is not None:
        shapes.append(("metal4_pin", (box[0], box[1], box[0] + 2.0, box[3]), label))
    return shapes


def shifted(shapes, dx):
    return [(layer, (box[0] + dx, box[1], box[2] + dx, box[3]), *text) for layer, box, *text in shapes]


def tap_patch(kind, label):
    """A tap with no hole beside the ring, its Metal1 labelled."""
    shapes = [("activ", PATCH), ("cont", _square(_middle(PATCH), CUT)), ("metal1", PATCH),
              ("metal1_pin", _square(_middle(PATCH), 0.4), label)]
    if kind == "ptap":
        shapes.append(("psd", _grown(PATCH, PSD_OVER, PSD_OVER)))
    else:
        shapes.append(("nwell", _grown(PATCH, 1.0, 1.0)))
    return shapes


def bridge(left=1, right=1):
    """A Metal4 strap right of RAIL_BOX's end, joined to it only by Via4 up to a Metal5 bar and back.

    left and right are the Via4 cuts over the labelled strap and over the
    unlabelled one.
    """
    labelled, loose = (-2.0, -5.0, 14.0, -3.0), (16.0, -5.0, 30.0, -3.0)
    shapes = rail("vss", labelled) + [("metal4", loose), ("metal5", (13.0, -4.6, 17.0, -3.4))]
    shapes += [("via4", _square((13.25 + 0.5 * index, -4.0), CUT)) for index in range(left)]
    shapes += [("via4", _square((16.25 + 0.5 * index, -4.0), CUT)) for index in range(right)]
    return shapes


# ----------------------------------------------------------------------------
# Kit PCells
# ----------------------------------------------------------------------------

def real_row(path, device, tap=None, pattern="AB"):
    """A row of two-finger kit transistors, in a guardring.ring of tap if given.

    The ring's bottom side is labelled as its rail's pin.
    """
    layout = kit.new_layout()
    component = Component(layout, "real")
    devices.row(component, device, pattern, w=1.0, l=0.5, fingers=2)
    if tap is not None:
        inner = kit.snap_out(component.bbox().enlarged(1.0, 1.0))
        outer = guardring.ring(component, tap, inner)
        width = outer.top - inner.top
        component.label(RAILS[tap], "metal1", db.DBox(outer.left, outer.bottom, outer.right, outer.bottom + width))
    component.write(path)
    return path


def real_passives(path):
    """The kit's poly resistors and a MIM capacitor side by side, with no transistor."""
    layout = kit.new_layout()
    component = Component(layout, "passives")
    for number, name in enumerate(("rsil", "rppd", "rhigh", "cmim")):
        component.place(kit.pcell(layout, name), 10.0 * number, 0.0)
    component.write(path)
    return path


def _ring_pieces(component):
    """The tap PCell instances of the component's ring, by side."""
    pieces = [instance for instance in component.cell.each_inst() if instance.cell.name.startswith(("ptap1", "ntap1"))]
    if len(pieces) != 4:
        raise RuntimeError(f"{component.name}: {len(pieces)} ring pieces, not 4")
    boxes = {instance: instance.dbbox() for instance in pieces}
    lying = [instance for instance in pieces if boxes[instance].width() > boxes[instance].height()]
    standing = [instance for instance in pieces if instance not in lying]
    return {
        "bottom": min(lying, key=lambda instance: boxes[instance].bottom),
        "top":    max(lying, key=lambda instance: boxes[instance].bottom),
        "left":   min(standing, key=lambda instance: boxes[instance].left),
        "right":  max(standing, key=lambda instance: boxes[instance].left),
    }


def real_rppd(path, missing=None, w=1.0, l=4.9, segments=4):
    """An rppd segment like the OTA's Rz, with one side of its ptap ring removed if missing is given."""
    layout = kit.new_layout()
    component = resistor.rppd_segment(layout, "rppd", w=w, l=l, segments=segments)
    if missing is not None:
        _ring_pieces(component)[missing].delete()
    component.label_ports()
    component.write(path)
    return path, component


def _at_site(array, site, wanted):
    """The one instance placed on a cmim site whose cell is wanted."""
    unit, pitch = array.info["unit"], array.info["pitch"]
    box = db.DBox(site[0] * pitch, site[1] * pitch, site[0] * pitch + unit, site[1] * pitch + unit)
    found = [instance for instance in array.cell.each_inst()
             if box.contains(instance.dcplx_trans.disp.to_p()) and wanted(instance.cell)]
    if len(found) != 1:
        raise RuntimeError(f"site {site}: {len(found)} matching instances, not 1")
    return found[0]


def real_cmim(path, missing=(), cut=None, labels=True, wrapped=False, unit=5.0, rows=2, columns=2):
    """A cmim array, sites as (column, row) with the dummy ring at 0 and n + 1.

    missing deletes the units at those sites, cut deletes the TopMetal1 to
    TopMetal2 via stack on that unit's top plate, and wrapped places the
    array as a subcell of a top cell that labels its ports.
    """
    layout = kit.new_layout()
    array = capacitor.cmim_array(layout, "cmim_array", unit=unit, rows=rows, columns=columns)
    for site in missing:
        _at_site(array, site, lambda cell: cell.name.startswith("cmim")).delete()
    if cut is not None:
        topvia2 = kit.layer(layout, "topvia2")
        _at_site(array, cut, lambda cell: not cell.dbbox_per_layer(topvia2).empty()).delete()

    top = array
    if wrapped:
        top = Component(layout, "ota")
        top.place(array, *WRAP_AT, prefix="")
    if labels:
        top.label_ports()
    top.write(path)
    return path, array


def real_pair(path, missing=(), tie=None, unit=6.2, rows=4, columns=4):
    """An interleaved cmim pair; missing deletes units as real_cmim does, and
    tie = "left" or "right" deletes that Metal5 to TopMetal2 stack of the dummies."""
    layout = kit.new_layout()
    array = capacitor.cmim_pair(layout, "cmim_pair", unit=unit, rows=rows, columns=columns)
    for site in missing:
        _at_site(array, site, lambda cell: cell.name.startswith("cmim")).delete()
    if tie is not None:
        stacks = sorted((instance for instance in array.cell.each_inst() if instance.cell.name.startswith("via_stack")
                         and not instance.cell.dbbox_per_layer(kit.layer(layout, "metal5")).empty()
                         and not instance.cell.dbbox_per_layer(kit.layer(layout, "topmetal2")).empty()
                         and not instance.cell.dbbox_per_layer(kit.layer(layout, "topmetal1")).empty()),
                        key=lambda instance: instance.dcplx_trans.disp.x)
        stacks[0 if tie == "left" else -1].delete()
    array.label_ports()
    array.write(path)
    return path, array


def site_centre(array, column, row, at=(0.0, 0.0)):
    """The centre of a cmim site in um."""
    half, pitch = array.info["unit"] / 2, array.info["pitch"]
    return round(at[0] + column * pitch + half, 4), round(at[1] + row * pitch + half, 4)


def truncated(path, source, keep=0.5):
    """The first part of a real GDS file, cut mid-stream."""
    data = Path(source).read_bytes()
    path.write_bytes(data[:int(len(data) * keep)])
    return path


# ----------------------------------------------------------------------------
# lu_b and wide_metal
# ----------------------------------------------------------------------------

TIE = (0.0, 0.0, 1.0, 1.0)      # a ptap: Activ under pSD, outside NWell


def tie(box=TIE):
    return [("activ", box), ("psd", _grown(box, PSD_OVER, PSD_OVER))]


def nplus(box):
    """Activ with no pSD outside NWell: N+ in the substrate."""
    return [("activ", box)]


def nplus_right(distance):
    """An N+ bar right of TIE whose far edge lies distance um from it, level with it."""
    return nplus((1.5, 0.25, round(TIE[2] + distance, 4), 0.75))


def nplus_above(distance):
    """An N+ bar above TIE whose top edge lies distance um from it, level with it."""
    return nplus((0.25, 1.5, 0.75, round(TIE[3] + distance, 4)))


NEIGHBOUR = {"topmetal2": 2.0}  # width of the narrow line beside the wide one; 0.2 um elsewhere


def wide_pair(metal, width, space, run, x=1.0, length=None):
    """A line of width um along x from 0, and a narrow line above it at space um over a run of run um from x."""
    length = length or round(x + run + 1.0, 4)
    narrow = NEIGHBOUR.get(metal, 0.2)
    bottom = round(width + space, 4)
    return [(metal, (0.0, 0.0, length, width)), (metal, (x, bottom, round(x + run, 4), round(bottom + narrow, 4)))]


def beside(metal, width, space, run, x):
    """One more narrow line above the wide line of wide_pair, at space over run from x."""
    bottom = round(width + space, 4)
    return [(metal, (x, bottom, round(x + run, 4), round(bottom + NEIGHBOUR.get(metal, 0.2), 4)))]
