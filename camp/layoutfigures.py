# ============================================================================
# layoutfigures.py    Area, gate and wiring figures of a layout
# ============================================================================

import argparse
import math
import os
import re
import sys
from pathlib import Path

import klayout.db as db

from . import kit
from .kit import KIT, LAYERS

ACTIV = LAYERS["activ"]
GATPOLY = LAYERS["gatpoly"]
WIDTH = 800              # px of a rendered layout
LABEL_FONT = 8           # KLayout's default-font-size
LABEL_CHARACTER = 0.016  # width of one character at that size, share of the picture's width
TALLEST = 1600           # px, so a thin cell still makes a small image
SCOPE = "wiring only, the extracted netlist holds no device capacitance"

# SPICE scale factors
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)
ELEMENTS = set("cdlmqrx")    # any other letter is refused, so stray text never reads as a source
NESTED = (".include", ".inc", ".lib")


class FigureError(Exception):
    """A figure cannot be measured (exit 2)."""


# ----------------------------------------------------------------------------
# Layout reading
# ----------------------------------------------------------------------------

def read_top(path, cell=None):
    try:
        return kit.read_gds(path, cell, "name one with --cell")
    except kit.GdsError as error:
        raise FigureError(str(error)) from None


def instance_boxes(layout, top, name):
    """Boxes in um of every placement of cell name below top, at any depth."""
    target = layout.cell(name)
    if target is None or target.cell_index() == top.cell_index():
        near = sorted(cell.name for cell in layout.each_cell() if cell.name.lower().startswith(name[:2].lower()))
        hint = f" (cells starting {name[:2]!r}: {', '.join(near)})" if near else ""
        raise FigureError(f"cell {top.name} holds no subcell {name!r}{hint}")
    iterator = db.RecursiveInstanceIterator(layout, top)
    iterator.targets = [target.cell_index()]
    boxes = []
    while not iterator.at_end():
        boxes.append((iterator.dtrans() * iterator.inst_dtrans()) * iterator.inst_cell().dbbox())
        iterator.next()
    if not boxes:
        raise FigureError(f"cell {top.name} never places {name!r}")
    return boxes


def _box_region(layout, boxes):
    region = db.Region()
    for box in boxes:
        region.insert(box.to_itype(layout.dbu))
    return region.merged()


def _area_um2(layout, region):
    return region.area() * layout.dbu ** 2


def _box_text(text):
    try:
        x0, y0, x1, y1 = (float(item) for item in text.split(","))
    except ValueError:
        raise FigureError(f"box {text!r}: give x0,y0,x1,y1 in um") from None
    box = db.DBox(x0, y0, x1, y1)
    if box.width() <= 0 or box.height() <= 0:
        raise FigureError(f"box {text!r}: has no area")
    return box


def _named(text):
    """LABEL=VALUE, or a bare VALUE that is its own label."""
    label, _, value = text.partition("=")
    if not value:
        label = value = text
    if not re.fullmatch(r"\w+", label):
        raise FigureError(f"{text!r}: the label must be letters, digits and underscores")
    return label, value


# ----------------------------------------------------------------------------
# Area
# ----------------------------------------------------------------------------

def area(path, cell=None, subcells=()):
    """Bounding box of the top cell, and the share of it under each subcell's boxes."""
    layout, top = read_top(path, cell)
    box = top.dbbox()
    if box.empty() or box.area() == 0:
        raise FigureError(f"{path}: cell {top.name} is empty")
    figures = {"cell": top.name, "width_um": box.width(), "height_um": box.height(), "area_um2": box.area()}
    for label, name in subcells:
        boxes = instance_boxes(layout, top, name)
        covered = _area_um2(layout, _box_region(layout, boxes))
        figures[f"{label}_area_um2"] = covered
        figures[f"{label}_share_pct"] = 100 * covered / box.area()
    return figures


# ----------------------------------------------------------------------------
# Gate area
# ----------------------------------------------------------------------------

def gates(layout, top):
    """GatPoly over Activ of the flattened cell, dummies included."""
    activ = db.Region(top.begin_shapes_rec(layout.layer(*ACTIV)))
    gatpoly = db.Region(top.begin_shapes_rec(layout.layer(*GATPOLY)))
    return (activ & gatpoly).merged()


def gate_area(path, cell=None, boxes=(), subcells=()):
    """Whole gate area and that of each labelled group, as um2 and shares.

    boxes holds (label, DBox in um) and subcells (label, cell name); a group is
    the union of every box and subcell placement under one label.
    """
    layout, top = read_top(path, cell)
    cell_area = top.dbbox().area()
    channels = gates(layout, top)
    whole = _area_um2(layout, channels)
    if whole == 0:
        raise FigureError(f"{path}: cell {top.name} has no GatPoly over Activ")

    groups = {}
    for label, box in boxes:
        groups.setdefault(label, []).append(box)
    for label, name in subcells:
        groups.setdefault(label, []).extend(instance_boxes(layout, top, name))

    figures = {"cell": top.name, "gate_area_um2": whole, "gate_count": channels.count(),
               "gate_cell_share_pct": 100 * whole / cell_area}
    for label, group in groups.items():
        region = _box_region(layout, group)

        # A gate cut by a box edge belongs to neither side, so the box is refused.
        # A gate that only touches the edge from outside is not cut.
        cut = channels.overlapping(region) - channels.inside(region)
        if not cut.is_empty():
            first = cut.bbox().to_dtype(layout.dbu)
            raise FigureError(f"{label}: its boxes cut {cut.count()} gate(s), the first near "
                              f"({first.left:.3f}, {first.bottom:.3f}) um")
        held = channels.inside(region)
        if held.is_empty():
            raise FigureError(f"{label}: no gate lies inside its boxes")
        share = _area_um2(layout, held)
        figures[f"{label}_gate_area_um2"] = share
        figures[f"{label}_gate_count"] = held.count()
        figures[f"{label}_gate_share_pct"] = 100 * share / whole
        figures[f"{label}_cell_share_pct"] = 100 * share / cell_area
    return figures


# ----------------------------------------------------------------------------
# Extracted netlist
# ----------------------------------------------------------------------------

def spice_value(text):
    """A SPICE number such as 2.5f, 1.2e-15, 3meg or 4.7k."""
    match = VALUE.match(text)
    if not match:
        raise ValueError(f"{text!r} is no SPICE number")
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
    value = float(match.group(1)) * scale
    if not math.isfinite(value):
        raise ValueError(f"{text!r} is out of range")
    return value


def _lines(path):
    """Logical lines with their first line number, continuations joined."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: no such netlist")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise FigureError(f"{path}: cannot be read ({error})") from None
    joined = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if not joined:
                raise FigureError(f"{path}:{number}: continuation with no line before it")
            joined[-1][1] += " " + line[1:].strip()
            continue
        joined.append([number, line])
    return joined


def capacitors(path):
    """Every capacitor of a flat netlist as (name, node, node, farads); node names in lower case."""
    found = []
    subcircuits = 0
    for number, line in _lines(path):
        where = f"{path}:{number}"
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword.startswith("."):
            if keyword == ".subckt":
                subcircuits += 1
                if subcircuits > 1:
                    raise FigureError(f"{where}: a second .subckt, the netlist is not flat")
            elif keyword in NESTED:
                raise FigureError(f"{where}: {words[0]} pulls in another file, the netlist is not flat")
            continue
        if keyword[0] not in ELEMENTS:
            raise FigureError(f"{where}: {line!r} is no element of an extracted netlist (C, D, L, M, Q, R or X)")
        if len(words) < 3:
            raise FigureError(f"{where}: cannot parse {line!r}, an element needs two nodes")
        if keyword[0] not in "cr":
            continue

        # Resistor values are read too, so a garbled R line fails like a garbled C line.
        extra = words[4:]
        if len(words) < 4 or keyword[0] == "c" and extra or any("=" not in word for word in extra):
            raise FigureError(f"{where}: cannot parse {line!r}, expected {words[0][0]}name node node value")
        try:
            value = spice_value(words[3])
        except ValueError as error:
            raise FigureError(f"{where}: {error}") from None
        if value < 0:
            raise FigureError(f"{where}: {words[0]} has a negative value {words[3]}")
        if keyword[0] == "c":
            found.append((words[0], words[1].lower(), words[2].lower(), value))
    return found


def _on(node, net):
    return node == net or node.startswith(net + "__")


def node_capacitance(path, net):
    """Wiring capacitance of net (every piece net and net__*) in F, and the capacitors summed."""
    net = net.lower()
    total = 0.0
    summed = 0
    for _, first, second, farads in capacitors(path):
        if _on(first, net) == _on(second, net):
            continue
        total += farads
        summed += 1
    if summed == 0:
        raise FigureError(f"{path}: no capacitor touches net {net} (or {net}__*) from another net")
    if total == 0:
        raise FigureError(f"{path}: the {summed} capacitors on net {net} are all 0 F")
    return total, summed


def difference(path, x, y):
    """Wiring capacitances of x and y in F, x - y in F and in % of their mean."""
    cx, _ = node_capacitance(path, x)
    cy, _ = node_capacitance(path, y)
    return cx, cy, cx - cy, 100 * (cx - cy) / ((cx + cy) / 2)


# ----------------------------------------------------------------------------
# Picture
# ----------------------------------------------------------------------------

def kit_layer_properties():
    """The kit's .lyp under $PDK_ROOT, or None."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        return None
    found = sorted((Path(root) / KIT / "libs.tech" / "klayout" / "tech").glob("*.lyp"))
    return found[0] if found else None


def render(gds, png, width=WIDTH, cell=None, dark=True, labels=()):
    """A PNG of every hierarchy level of gds, width px wide; returns (width, height, .lyp or None).

    labels holds (subcell, text) pairs; each text is written inside the left
    end of every instance of that subcell in the top cell.
    """
    import klayout.lay as lay

    layout, top = read_top(gds, cell)
    box = top.dbbox()
    if box.empty() or box.width() == 0:
        raise FigureError(f"{gds}: cell {top.name} is empty")
    places = []
    for name, text in labels:
        found = [inst.dbbox() for inst in top.each_inst() if inst.cell.name == name]
        if not found:
            raise FigureError(f"{gds}: cell {top.name} places no cell {name!r} to label")
        places += [(text, place) for place in found]
    height = max(1, min(TALLEST, round(width * box.height() / box.width())))

    view = lay.LayoutView()
    view.set_config("background-color", "#000000" if dark else "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    view.cellview(index).cell = view.cellview(index).layout().cell(top.name)
    properties = kit_layer_properties()
    if properties is not None:
        view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))

    # block names
    view.set_config("ruler-color", "#ffffff" if dark else "#000000")
    view.set_config("default-font-size", str(LABEL_FONT))
    for text, place in places:
        note = lay.Annotation()
        # KLayout ends the text at p1, so p1 lies half the text's width right of the centre
        x = min(place.right, place.center().x + 0.5 * len(text) * LABEL_CHARACTER * box.width())
        note.p1, note.p2 = db.DPoint(x, place.center().y), db.DPoint(x + 0.02 * box.width(), place.center().y)
        note.style = lay.Annotation.StyleLine
        note.outline = lay.Annotation.OutlineDiag
        note.fmt = text
        view.insert_annotation(note)

    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), width, height, 1, 1, 0, db.DBox(), False)
    if not Path(png).is_file():
        raise FigureError(f"{png}: KLayout wrote no image")
    return width, height, properties


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def _print(figures):
    for name, value in figures.items():
        if isinstance(value, float):
            print(f"{name} = {value:.4f}")
        else:
            print(f"{name} = {value}")


def _cap_figures(label, farads, summed):
    return {f"{label}_wiring_fF": farads * 1e15, f"{label}_capacitors": summed, f"{label}_scope": SCOPE}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m camp.layoutfigures",
                                     description="Layout figures for the datasheet, printed as name = value lines.")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("area", help="bounding box of the top cell and the share of named subcells")
    command.add_argument("gds")
    command.add_argument("--cell", help="cell to measure, needed when the GDS has several top cells")
    command.add_argument("--sub", action="append", default=[], metavar="LABEL=CELL",
                         help="subcell whose placements are measured, e.g. cc=cc_array")

    command = commands.add_parser("gates", help="GatPoly over Activ, whole and inside named boxes or subcells")
    command.add_argument("gds")
    command.add_argument("--cell")
    command.add_argument("--box", action="append", default=[], metavar="LABEL=X0,Y0,X1,Y1",
                         help="box in um of the top cell; boxes with one label form one group")
    command.add_argument("--inst", action="append", default=[], metavar="LABEL=CELL",
                         help="every placement of a subcell, added to the group of its label")

    command = commands.add_parser("cap", help="wiring capacitance of nets in a flat extracted netlist")
    command.add_argument("netlist")
    command.add_argument("nets", nargs="+")

    command = commands.add_parser("diff", help="wiring capacitance of x less that of y, in fF and %% of their mean")
    command.add_argument("netlist")
    command.add_argument("x")
    command.add_argument("y")

    command = commands.add_parser("render", help="PNG picture of a GDS with the kit's layer colours")
    command.add_argument("gds")
    command.add_argument("png")
    command.add_argument("--cell")
    command.add_argument("--width", type=int, default=WIDTH, help=f"px (default {WIDTH})")
    command.add_argument("--light", action="store_true", help="white background instead of black")
    command.add_argument("--label", action="append", default=[], metavar="CELL=TEXT",
                         help="write TEXT on every instance of subcell CELL (repeatable)")

    options = parser.parse_args(argv)
    try:
        if options.command == "area":
            _print(area(options.gds, options.cell, [_named(text) for text in options.sub]))
        elif options.command == "gates":
            boxes = [(label, _box_text(value)) for label, value in map(_named, options.box)]
            subcells = [_named(text) for text in options.inst]
            _print(gate_area(options.gds, options.cell, boxes, subcells))
        elif options.command == "cap":
            figures = {}
            for net in options.nets:
                figures.update(_cap_figures(net, *node_capacitance(options.netlist, net)))
            _print(figures)
        elif options.command == "diff":
            cx, cy, delta, percent = difference(options.netlist, options.x, options.y)
            pair = f"{options.x}_{options.y}"
            _print({f"{options.x}_wiring_fF": cx * 1e15, f"{options.y}_wiring_fF": cy * 1e15,
                    f"{pair}_difference_fF": delta * 1e15, f"{pair}_difference_pct": percent,
                    f"{pair}_scope": SCOPE})
        else:
            width, height, properties = render(options.gds, options.png, options.width, options.cell, not options.light,
                                               [_named(text) for text in options.label])
            _print({"image": options.png, "width_px": width, "height_px": height,
                    "size_kB": Path(options.png).stat().st_size / 1000,
                    "colours": properties or "KLayout default, no .lyp found under $PDK_ROOT"})
    except FigureError as error:
        print(f"layoutfigures ERROR: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
