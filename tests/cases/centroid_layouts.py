# ============================================================================
# centroid_layouts.py    Raw-box pair layouts for the centroid check
# ============================================================================

import dataclasses
import random

import klayout.db as db

from camp.kit import LAYERS

LENGTH = 0.5         # channel length along x
HEIGHT = 1.0         # Activ height, the channel width
ROW_PITCH = 6.0
TRACKS = {"ga": 1.5, "gb": 2.5}    # track centre above the row's highest Activ
RAIL = -1.0          # vss rail centre below the row
WIRE = 0.30


@dataclasses.dataclass
class Unit:
    fingers: list        # (x of channel centre, gate net) pairs; net None floats
    height: float = HEIGHT
    via: bool = True     # gate Metal1 reaches its track through Via1


def unit(*fingers, height=HEIGHT, via=True):
    """A unit from (x, net) pairs, or from one x and one net."""
    if len(fingers) == 2 and not isinstance(fingers[0], tuple):
        fingers = [fingers]
    return Unit(list(fingers), height, via)


def abba(xs=(1.0, 3.0, 5.0, 7.0), letters="ABBA"):
    """One single-finger unit per letter; D is tied to vss."""
    nets = {"A": "ga", "B": "gb", "D": "vss"}
    return [unit(x, nets[letter]) for x, letter in zip(xs, letters)]


# ----------------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------------

class _Cell:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(x0, y0, x1, y1))

    def label(self, layer, text, x0, y0, x1, y1):
        self.box(layer + "_pin", x0, y0, x1, y1)
        where = db.DTrans((x0 + x1) / 2, (y0 + y1) / 2)
        self.cell.shapes(self.layout.layer(*LAYERS[layer + "_pin"])).insert(db.DText(text, where))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def _finger(cell, x, net, bottom, top, tracks, via):
    half = LENGTH / 2
    if net in TRACKS:
        track = tracks[net]
        cell.box("gatpoly", x - half, bottom - 0.2, x + half, top + 0.6)
        cell.box("cont", x - 0.08, top + 0.4, x + 0.08, top + 0.56)
        cell.box("metal1", x - 0.1, top + 0.35, x + 0.1, track + 0.15)
        if via:
            cell.square("via1", x, track, 0.2)
    elif net == "vss":
        cell.box("gatpoly", x - half, bottom - 0.6, x + half, top + 0.2)
        cell.box("cont", x - 0.08, bottom - 0.56, x + 0.08, bottom - 0.4)
        cell.box("metal1", x - 0.1, bottom + RAIL, x + 0.1, bottom - 0.35)
    else:
        cell.box("gatpoly", x - half, bottom - 0.2, x + half, top + 0.2)


def draw(cell, rows, labels=("ga", "gb", "vss"), join=True):
    """rows are (y, units) pairs, bottom first.

    Joined rows share their gate tracks through Metal3 and only the top row's
    tracks carry labels. Without join every row is labelled on its own.
    """
    joined = join and len(rows) > 1
    xs = [x for _, units in rows for item in units for x, _ in item.fingers]
    left, right = min(xs) - 1.5, max(xs) + 1.5
    tops = [y + max(item.height for item in units) for y, units in rows]

    for number, ((y, units), top) in enumerate(zip(rows, tops)):
        tracks = {net: top + offset for net, offset in TRACKS.items()}
        for item in units:
            centres = [x for x, _ in item.fingers]
            cell.box("activ", min(centres) - LENGTH / 2 - 0.3, y, max(centres) + LENGTH / 2 + 0.3, y + item.height)
            for x, net in item.fingers:
                _finger(cell, x, net, y, y + item.height, tracks, item.via)

        # gate tracks, run out to the Metal3 risers
        spans = {"ga": (left - WIRE / 2, max(xs) + 0.5), "gb": (min(xs) - 0.5, right + WIRE / 2)}
        for net, centre in tracks.items():
            cell.box("metal2", spans[net][0], centre - WIRE / 2, spans[net][1], centre + WIRE / 2)
            if joined:
                cell.square("via2", left if net == "ga" else right, centre, 0.2)
            if (number == len(rows) - 1 or not join) and net in labels:
                cell.label("metal2", net, spans[net][0], centre - WIRE / 2, spans[net][1], centre + WIRE / 2)

        if any(net == "vss" for item in units for _, net in item.fingers):
            rail = (min(xs) - 0.5, y + RAIL - WIRE / 2, max(xs) + 0.5, y + RAIL + WIRE / 2)
            cell.box("metal1", *rail)
            if "vss" in labels:
                cell.label("metal1", "vss", *rail)

    # Metal3 joins each net's tracks across the rows
    if joined:
        low = tops[0] + min(TRACKS.values()) - WIRE / 2
        high = tops[-1] + max(TRACKS.values()) + WIRE / 2
        for x in (left, right):
            cell.box("metal3", x - WIRE / 2, low, x + WIRE / 2, high)


def write(path, rows, labels=("ga", "gb", "vss"), join=True, name="pair", second_top=False):
    """Write a pair to path; second_top adds a copy as a second top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    draw(_Cell(layout, name), rows, labels, join)
    if second_top:
        draw(_Cell(layout, name + "_copy"), rows, labels, join)
    layout.write(str(path))
    return path


def garbled(path, size=4096, seed=13):
    """Random bytes under a .gds name."""
    path.write_bytes(random.Random(seed).randbytes(size))
    return path
