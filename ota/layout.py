# ============================================================================
# layout.py    Two-stage Miller OTA laid out whole
# ============================================================================

import math
import re
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).parents[1]))
from camp import capacitor, diffpair, kit, mirror, resistor, route  # noqa: E402
from camp.component import Component  # noqa: E402

PINS = ["vdd", "vss", "inp", "inn", "out", "ibias",
        "trim_tail0", "trim_tail1", "trim_tail2", "trim_sink0", "trim_sink1", "trim_sink2"]

BLOCK_GAP = 3.0          # ring to ring
CHANNEL = 4.2            # routing channel between the bias band and the pair
TRUNK = 0.30             # Metal3 trunks
TRUNK_PITCH = 1.2
RAIL = 2.0               # Metal4 supply rails
PIN = 1.0                # pin stub length below the sink
PAD = 0.40               # inner via pad, 0.16 um2
NOTCH = 1.0
STRAP = 1.0              # supply strap over a ring side or a rail track
TIE_PITCH = 1.2          # via stacks along a ring side or a rail track
TIE_CUTS = 2             # cuts at every step of a tie
CLEAR = 0.25             # space kept from other metal by a tie's pads
PIN_PITCH = 1.2
LOAD_UNITS = 4           # per device, ABBA over BAAB
SINK_ROWS = 2            # sink folded, rows r and n - 1 - r alike
CC_INSET = 1.0           # Cc's right edge inside the sink's
CC_EXIT = capacitor.BOTTOM_OVERHANG + capacitor.EXIT_LENGTH

# supply net, its strap metal
SUPPLY = {"vss": "metal4", "vdd": "metal5"}


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

class Device:
    def __init__(self, name, nets, model, params):
        self.name, self.nets, self.model, self.params = name, nets, model, params

    def um(self, key):
        value = self.params[key]
        scale = 1.0 if value.endswith("u") else 1e6
        return round(float(value.rstrip("u")) * scale, 4)

    @property
    def fingers(self):
        return int(self.params.get("ng", "1"))

    @property
    def finger(self):
        """Width of one finger in um."""
        return round(self.um("w") / self.fingers, 4)


def read_netlist(path):
    """The devices of subcircuit ota by name, without the leading X."""
    text = Path(path).read_text()
    body = re.search(r"^\.subckt ota (.*?)$(.*?)^\.ends", text, re.MULTILINE | re.DOTALL)
    if not body:
        raise ValueError(f"{path}: no subcircuit ota")
    if body.group(1).split() != PINS:
        raise ValueError(f"{path}: pins {body.group(1).split()} are not {PINS}")

    found = {}
    for line in body.group(2).splitlines():
        if not line.startswith("X"):
            continue
        words = line.split()
        params = dict(word.split("=", 1) for word in words if "=" in word)
        plain = [word for word in words[1:] if "=" not in word]
        if params.get("m", "1") != "1":
            raise ValueError(f"{path}: {words[0]} has m={params['m']}, and the layout draws each instance")
        found[words[0][1:]] = Device(words[0][1:], plain[:-1], plain[-1], params)
    return found


def units(device, unit_fingers, name):
    count = device.fingers / unit_fingers
    if count != int(count):
        raise ValueError(f"{device.name}: {device.fingers} fingers are no whole number of {name} units of {unit_fingers}")
    return int(count)


def same(name, *values):
    if len(set(values)) != 1:
        raise ValueError(f"{name}: the netlist gives {values}, and the layout draws them as one unit size")
    return values[0]


# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------

def blocks(layout, devices):
    """Every primitive of the OTA, sized from the netlist."""
    d = devices
    built = {}

    # tail mirror: reference M8, base leg M5A, trim M5T0 to M5T2, bias leg Mnb
    unit = d["M5T0"].fingers
    reference = units(d["M8"], unit, "tail")
    w = same("tail finger", d["M8"].finger, d["M5A"].finger, d["M5T0"].finger, d["Mnb"].finger)
    l = same("tail length", d["M8"].um("l"), d["M5A"].um("l"), d["M5T0"].um("l"), d["Mnb"].um("l"))
    for bit in range(3):
        if units(d[f"M5T{bit}"], unit, "tail") != 2 ** bit:
            raise ValueError(f"M5T{bit}: {d[f'M5T{bit}'].fingers} fingers, the trim leg needs {2 ** bit} units")
    built["tail"] = mirror.mirror(layout, "tail_mirror", "nmos", w=w, l=l, fingers=unit, reference=reference,
                                  ratios=(units(d["M5A"], unit, "tail") / reference, units(d["Mnb"], unit, "tail") / reference),
                                  trim_bits=3, switch_w=d["S5T0"].finger, switch_l=d["S5T0"].um("l"))

    # sink: base leg M7A and trim M7T0 to M7T2, cascoded, its diode is M8
    unit = d["M7T0"].fingers
    w = same("sink finger", d["M7A"].finger, d["M7T0"].finger, d["M8"].finger)
    l = same("sink length", d["M7A"].um("l"), d["M7T0"].um("l"), d["M8"].um("l"))
    for bit in range(3):
        if units(d[f"M7T{bit}"], unit, "sink") != 2 ** bit:
            raise ValueError(f"M7T{bit}: {d[f'M7T{bit}'].fingers} fingers, the trim leg needs {2 ** bit} units")
    # point-symmetric over both rows where the units fill them alike
    sink_units = sum(units(d[name], unit, "sink") for name in ("M7A", "M7T0", "M7T1", "M7T2"))
    built["sink"] = mirror.mirror(layout, "sink_mirror", "nmos", w=w, l=l, fingers=unit, reference=0,
                                  ratios=(units(d["M7A"], unit, "sink"),), cascode=True,
                                  cascode_w=d["M7cT0"].finger, cascode_l=d["M7cT0"].um("l"),
                                  trim_bits=3, switch_w=d["S7T0"].finger, switch_l=d["S7T0"].um("l"),
                                  rows=SINK_ROWS, pattern="symmetric" if sink_units % SINK_ROWS == 0 else None)

    # input pair, common centroid, one finger per unit
    pair_units = same("pair fingers", d["M1"].fingers, d["M2"].fingers)
    built["pair"] = diffpair.centroid(layout, "input_pair", "nmos", w=same("pair finger", d["M1"].finger, d["M2"].finger),
                                      l=same("pair length", d["M1"].um("l"), d["M2"].um("l")), fingers=1, units=pair_units)

    # pair cascodes, ABBA in one row
    per = same("cascode fingers", d["M1c"].fingers, d["M2c"].fingers)
    built["cascode"] = mirror.stack(layout, "pair_cascode", "nmos", [
        ("cascode", same("cascode finger", d["M1c"].finger, d["M2c"].finger), same("cascode length", d["M1c"].um("l"), d["M2c"].um("l")),
         ("AB" * per)[:per] + ("BA" * per)[:per], {"A": ("vcn", "x", "n1"), "B": ("vcn", "y", "n2")})])

    # load, four units per device in a two-row common centroid
    w3 = same("load width", d["M3"].um("w"), d["M4"].um("w"))
    l3 = same("load length", d["M3"].um("l"), d["M4"].um("l"))
    unit3 = kit.on_grid("load unit", w3 / LOAD_UNITS)
    nets3 = {"A": ("x", "x", "vdd"), "B": ("x", "y", "vdd")}
    built["load"] = mirror.stack(layout, "load_mirror", "pmos", [
        ("load", unit3, l3, "ABBA", nets3), ("load", unit3, l3, "BAAB", nets3)])

    # second stage, two fingers per unit where the count allows
    pairs = 2 if d["M6"].fingers % 2 == 0 else 1
    built["m6"] = mirror.stack(layout, "second_stage", "pmos", [
        ("second", d["M6"].finger, d["M6"].um("l"), "S" * (d["M6"].fingers // pairs), {"S": ("y", "out", "vdd")})], fingers=pairs)

    # bias branches
    unit_w = min(d[name].finger for name in ("Mp1", "Mp2", "Mp3"))
    counts = {name: d[name].um("w") / unit_w for name in ("Mp1", "Mp2", "Mp3")}
    if any(abs(count - round(count)) > 1e-6 or d[name].fingers != 1 for name, count in counts.items()):
        raise ValueError(f"Mp1 to Mp3: widths {counts} are no whole number of {unit_w} um units of one finger")
    half = {name: round(count) for name, count in counts.items()}
    pattern = "1" * (half["Mp1"] // 2) + "3" * (half["Mp3"] // 2) + "2" * half["Mp2"] + "3" * (half["Mp3"] - half["Mp3"] // 2) + "1" * (half["Mp1"] - half["Mp1"] // 2)
    built["biasp"] = mirror.stack(layout, "bias_p", "pmos", [
        ("bias", unit_w, same("bias p length", *(d[name].um("l") for name in ("Mp1", "Mp2", "Mp3"))), pattern,
         {"1": ("vbp", "vbp", "vdd"), "2": ("vbp", "vcn", "vdd"), "3": ("vbp", "vcas7", "vdd")})])
    built["biasn"] = mirror.stack(layout, "bias_n", "nmos", [
        ("vcas7", d["Mb7"].finger, d["Mb7"].um("l"), "7" * d["Mb7"].fingers, {"7": ("vcas7", "vcas7", "vss")}),
        ("vcn", d["Mb1"].finger, d["Mb1"].um("l"), "1" * d["Mb1"].fingers, {"1": ("vcn", "vcn", "tail")})])

    # Miller capacitor and zero resistor
    caps = [d[name] for name in d if name.startswith("Cc")]
    side = same("Cc unit", *(c.um("w") for c in caps), *(c.um("l") for c in caps))
    columns = math.ceil(math.sqrt(len(caps)))
    rows = math.ceil(len(caps) / columns)
    built["cc"] = capacitor.cmim_array(layout, "cc_array", side, rows, columns, active=len(caps))
    strips = [d[name] for name in d if name.startswith("Rz")]
    built["rz"] = resistor.rppd_segment(layout, "rz_segment", same("Rz width", *(r.um("w") for r in strips)),
                                        same("Rz length", *(r.um("l") for r in strips)), segments=len(strips))
    return built


# ----------------------------------------------------------------------------
# Placement and wiring
# ----------------------------------------------------------------------------

class Top:
    def __init__(self, layout):
        self.component = Component(layout, "ota")
        self.frames = {}

    def place(self, name, block, left, bottom, mirror=False):
        """Place a block by its bounding box, upside down with mirror; ring and tracks move with it."""
        box = block.bbox()
        x = round(left - box.left, 3)
        y = round(bottom + box.top, 3) if mirror else round(bottom - box.bottom, 3)
        transform, ports = self.component.place(block, x, y, mirror_x=mirror)
        self.frames[name] = (block, transform, ports)
        return block.bbox().transformed(transform)

    def port(self, name, port):
        return self.frames[name][2][port].box

    def track(self, name, net, index):
        block, transform, _ = self.frames[name]
        return block.info["tracks"][net][index].transformed(transform)

    def ring(self, name):
        block, transform, _ = self.frames[name]
        return block.info["ring"]["outer"].transformed(transform), block.info["ring"]["width"]


def reach(top, box, x):
    """Run a Metal2 track on to x, where a trunk meets it."""
    y = box.center().y
    route.hwire(top.component, "metal2", min(x - TRUNK / 2, box.left), max(x + TRUNK / 2, box.right), y, box.height())
    return y


def grid(value):
    return round(round(value / kit.GRID) * kit.GRID, 3)


def stacked_via(component, x, y, bottom, top):
    """A via stack with its inner pads grown to the least metal area (M2.d to M5.d)."""
    x, y = grid(x), grid(y)
    route.via(component, x, y, bottom, top)
    inner = route.METALS[route.METALS.index(bottom) + 1:route.METALS.index(top)]
    for metal in inner:
        component.box(metal, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


def trunk(top, x, boxes, ends=()):
    """A Metal3 trunk at x joined to each Metal2 track box, reaching further to ends."""
    ys = [reach(top, box, x) for box in boxes]
    for y in ys:
        route.via(top.component, x, y, "metal2", "metal3")

    # Tracks of one net that meet the trunk close together are joined, to avoid a Metal2 notch.
    ordered = sorted(ys)
    for low, high in zip(ordered, ordered[1:]):
        if high - low < NOTCH:
            route.vwire(top.component, "metal2", x, low, high, TRUNK)
    span = ys + list(ends)
    route.vwire(top.component, "metal3", x, min(span) - TRUNK / 2, max(span) + TRUNK / 2, TRUNK)


def flat(component, layer_name):
    """Every shape drawn so far on one layer, flat, in database units."""
    layout = component.layout
    return db.Region(component.cell.begin_shapes_rec(kit.layer(layout, layer_name))).merged()


def tie_stack(component, x, y, bottom, top, along, busy):
    """A via stack with two cuts at every step, or None where its pads would touch busy metal.

    along is "x" or "y", the direction in which the two cuts lie. The inner
    pads are grown to 0.3 um across, above the least metal area.
    """
    x, y = grid(x), grid(y)
    half_long, half_short = 0.35, 0.15
    pad = (db.DBox(x - half_long, y - half_short, x + half_long, y + half_short) if along == "x"
           else db.DBox(x - half_short, y - half_long, x + half_short, y + half_long))
    inner = route.METALS[route.METALS.index(bottom) + 1:route.METALS.index(top)]
    dbu = component.layout.dbu
    for metal in inner:
        if not (busy[metal] & db.Region(pad.enlarged(CLEAR, CLEAR).to_itype(dbu))).is_empty():
            return None

    columns, rows = (TIE_CUTS, 1) if along == "x" else (1, TIE_CUTS)
    cell = kit.pcell(component.layout, "via_stack", b_layer=route.KIT_NAMES[bottom], t_layer=route.KIT_NAMES[top],
                     vn_columns=columns, vn_rows=rows)
    component.place(cell, x, y)
    for metal in inner:
        component.box(metal, pad.left, pad.bottom, pad.right, pad.top)
        busy[metal] += db.Region(pad.to_itype(dbu))
    return pad


def side_ties(top, name, net, sides, rail_y):
    """Ring sides tied along their whole length to a strap that runs on to the supply rail."""
    c = top.component
    metal = SUPPLY[net]
    busy = {layer: flat(c, layer) for layer in route.METALS}
    outer, width = top.ring(name)
    placed = 0
    for side in sides:
        if side in ("left", "right"):
            x = grid(outer.left + width / 2 if side == "left" else outer.right - width / 2)
            steps = int((outer.height() - width) // TIE_PITCH)
            for index in range(steps + 1):
                y = outer.bottom + width / 2 + (outer.height() - width) * index / max(steps, 1)
                placed += tie_stack(c, x, y, "metal1", metal, "y", busy) is not None
            route.vwire(c, metal, x, min(outer.bottom, rail_y), max(outer.top, rail_y), STRAP)
        else:
            y = grid(outer.bottom + width / 2 if side == "bottom" else outer.top - width / 2)
            steps = int((outer.width() - width) // TIE_PITCH)
            for index in range(steps + 1):
                x = outer.left + width / 2 + (outer.width() - width) * index / max(steps, 1)
                placed += tie_stack(c, x, y, "metal1", metal, "x", busy) is not None
            route.hwire(c, metal, outer.left, outer.right, y, STRAP)
    if placed < 2 * len(sides):
        raise ValueError(f"{name}: only {placed} ring ties fit on sides {sides}")
    return placed


def track_ties(top, name, net):
    """The block's rail track taken up to a strap along its length, joined to the ring's side straps."""
    c = top.component
    metal = SUPPLY[net]
    block = top.frames[name][0]
    if net not in block.info.get("tracks", {}):
        return 0
    busy = {layer: flat(c, layer) for layer in route.METALS}
    outer, width = top.ring(name)
    placed = 0
    for index in range(len(block.info["tracks"][net])):
        track = top.track(name, net, index)
        y = track.center().y
        steps = int((track.width() - 0.8) // TIE_PITCH)
        for step in range(steps + 1):
            x = track.left + 0.4 + (track.width() - 0.8) * step / max(steps, 1)
            placed += tie_stack(c, x, y, "metal2", metal, "x", busy) is not None
        route.hwire(c, metal, outer.left + width / 2 - STRAP / 2, outer.right - width / 2 + STRAP / 2, y, STRAP)
    if placed < 2:
        raise ValueError(f"{name}: only {placed} ties fit on its {net} track")
    return placed


def draw(layout, devices):
    built = blocks(layout, devices)
    top = Top(layout)
    c = top.component

    # row 1: sink, with Cc above it on Metal5 and up, mirrored so its exits point up
    sink = top.place("sink", built["sink"], 0.0, 0.0)
    cc_size = built["cc"].bbox()
    cc = top.place("cc", built["cc"], grid(sink.right - CC_INSET - cc_size.width()),
                   grid(sink.top + CC_EXIT - cc_size.height()), mirror=True)
    cc_top, cc_bottom = top.port("cc", "top"), top.port("cc", "bottom")
    exit_x = cc_top.center().x

    # row 2: the first stage in a column on the left, its corridors mirrored about it
    band = round(max(sink.top, cc.top) + BLOCK_GAP, 2)
    width = built["pair"].bbox().width()
    centre = round(3 * TRUNK_PITCH + 1.0 + width / 2, 2)
    pair = top.place("pair", built["pair"], centre - width / 2, band)
    casc = top.place("cascode", built["cascode"], centre - built["cascode"].bbox().width() / 2, pair.top + BLOCK_GAP)
    load = top.place("load", built["load"], centre - built["load"].bbox().width() / 2, casc.top + BLOCK_GAP)
    left = [round(pair.left - TRUNK_PITCH * (index + 1), 2) for index in range(3)]     # n1, x, vcn
    right = [round(pair.right + TRUNK_PITCH * (index + 1), 2) for index in range(6)]   # n2, y, tail, inp, inn, out
    out_x = right[5]

    # beside it: tail mirror, then M6 over Rz, then the bias branches over each other
    tail = top.place("tail", built["tail"], round(out_x + 1.5, 2), band)
    m6 = top.place("m6", built["m6"], round(out_x + 1.7, 2), load.bottom)
    rz = top.place("rz", built["rz"], m6.left, m6.bottom - BLOCK_GAP - built["rz"].bbox().height())
    gap = [round(m6.right + TRUNK_PITCH * (index + 1), 2) for index in range(4)]     # vbp, vcas7, vcn, tail
    biasp = top.place("biasp", built["biasp"], round(gap[-1] + 1.5, 2), tail.top + BLOCK_GAP)
    biasn = top.place("biasn", built["biasn"], biasp.left, biasp.top + BLOCK_GAP)
    lanes = [round(pair.top + 0.6 + 0.9 * index, 2) for index in range(2)]        # tail, vcn, above the pair
    if not (tail.top < lanes[0] and lanes[-1] < min(casc.bottom, rz.bottom, biasp.bottom) - 0.5):
        raise ValueError(f"lanes at {lanes} um do not fit between the pair and the blocks above it")

    # first stage, mirrored: n1 and n2, x and y
    trunk(top, left[0], [top.port("pair", "da"), top.port("cascode", "n1")])
    trunk(top, right[0], [top.port("pair", "db"), top.port("cascode", "n2")])
    trunk(top, left[1], [top.port("cascode", "x"), top.port("load", "x")])
    rz_a = top.port("rz", "a")
    stacked_via(c, rz_a.center().x, rz_a.center().y, "metal1", "metal2")
    rz_track = route.hwire(c, "metal2", right[1], rz_a.center().x + 0.15, rz_a.center().y, 0.3)
    trunk(top, right[1], [top.port("cascode", "y"), top.port("load", "y"), top.port("m6", "y"), rz_track])

    # tail node: tail mirror, pair sources and the cascode bias diode
    trunk(top, right[2], [top.port("pair", "s"), top.port("tail", "out1")], ends=[lanes[0]])
    route.via(c, right[2], lanes[0], "metal2", "metal3")
    trunk(top, gap[3], [top.port("biasn", "tail")], ends=[lanes[0]])
    route.via(c, gap[3], lanes[0], "metal2", "metal3")
    route.hwire(c, "metal2", right[2] - TRUNK / 2, gap[3] + TRUNK / 2, lanes[0], 0.3)

    # bias lines from the branches over the tail
    trunk(top, gap[0], [top.port("tail", "out2"), top.port("biasp", "vbp")])
    trunk(top, gap[1], [top.port("biasn", "vcas7"), top.port("biasp", "vcas7"), top.port("sink", "vcas")])
    trunk(top, gap[2], [top.port("biasn", "vcn"), top.port("biasp", "vcn")], ends=[lanes[1]])
    route.via(c, gap[2], lanes[1], "metal2", "metal3")
    route.hwire(c, "metal2", left[2] - TRUNK / 2, gap[2] + TRUNK / 2, lanes[1], 0.3)
    trunk(top, left[2], [top.port("cascode", "vcn")], ends=[lanes[1]])
    route.via(c, left[2], lanes[1], "metal2", "metal3")

    # bias current and trim bits, down over the sink to the bottom edge
    bottom = round(sink.bottom - RAIL - 2 * PIN, 2)
    ibias_x = round(top.port("tail", "iref").left + 1.0 + 6 * TRUNK_PITCH, 2)
    bits_x = [round(top.port("tail", "b0").left + 0.5 + TRUNK_PITCH * index, 2) for index in range(4)]
    trunk(top, ibias_x, [top.port("tail", "iref"), top.port("sink", "iref")], ends=[bottom])
    c.label("ibias", "metal3", db.DBox(ibias_x - TRUNK / 2, bottom, ibias_x + TRUNK / 2, bottom + PIN))
    for bit in range(3):
        trunk(top, bits_x[bit], [top.port("tail", f"b{bit}")], ends=[bottom])
        c.label(f"trim_tail{bit}", "metal3", db.DBox(bits_x[bit] - TRUNK / 2, bottom, bits_x[bit] + TRUNK / 2, bottom + PIN))
        x = round(top.port("sink", f"b{bit}").left + 0.5 + TRUNK_PITCH * bit, 2)
        trunk(top, x, [top.port("sink", f"b{bit}")], ends=[bottom])
        c.label(f"trim_sink{bit}", "metal3", db.DBox(x - TRUNK / 2, bottom, x + TRUNK / 2, bottom + PIN))
    trunk(top, bits_x[3], [top.port("tail", "vdd"), top.port("sink", "vdd")])

    # out: sink, Cc bottom plate and M6 on one trunk, on to the top edge
    vdd_y = round(max(load.top, m6.top, biasn.top) + RAIL, 2)
    edge_top = round(vdd_y + RAIL / 2 + 2 * PIN, 2)
    exit_y = round(cc_bottom.top - 0.5, 2)
    stacked_via(c, exit_x, exit_y, "metal2", "metal4")
    out_track = route.hwire(c, "metal2", out_x - TRUNK / 2, exit_x + 0.5, exit_y, 0.5)
    trunk(top, out_x, [top.port("sink", "out"), top.port("m6", "out"), out_track], ends=[edge_top])

    # nc: Cc top plate up on TopMetal2 to the far end of Rz
    rz_b = top.port("rz", "b")
    nc_x = rz_b.center().x
    nc_y = round(rz.bottom - 1.5, 2)
    route.vwire(c, "topmetal2", exit_x, cc_top.bottom, nc_y + 1.0, 2.0)
    route.hwire(c, "topmetal2", min(nc_x, exit_x) - 1.0, max(nc_x, exit_x) + 1.0, nc_y, 2.0)
    stacked_via(c, nc_x, nc_y, "metal3", "topmetal2")
    stacked_via(c, nc_x, rz_b.center().y, "metal1", "metal3")
    route.vwire(c, "metal3", nc_x, nc_y - TRUNK / 2, rz_b.center().y + TRUNK / 2, TRUNK)

    # inputs up beside the first stage to the top edge, inn (M1, gate a) next to out
    for x, gate in ((right[3], top.port("pair", "gb")), (right[4], top.port("pair", "ga"))):
        trunk(top, x, [gate], ends=[edge_top])
    for name, x in (("inp", right[3]), ("inn", right[4]), ("out", out_x)):
        c.label(name, "metal3", db.DBox(x - TRUNK / 2, edge_top - PIN, x + TRUNK / 2, edge_top))

    # always-on switch gates of the mirrors, up the left edge
    vdd_left = -3.0
    edge = round(max(sink.right, tail.right, biasp.right) + 1.0, 2)
    trunk(top, vdd_left, [top.port("sink", "vdd")], ends=[vdd_y])
    stacked = tie_stack(c, vdd_left, vdd_y, "metal3", "metal5", "y", {"metal4": db.Region()})
    if stacked is None:
        raise ValueError("vdd: the tie of the switch gates to the rail does not fit")

    # supplies: vss rail on Metal4 below, vdd rail on Metal5 above, both edge to edge
    sink_ring, ring_width = top.ring("sink")
    vss_y = grid(sink_ring.bottom + ring_width / 2)
    route.hwire(c, "metal4", vdd_left - 1.0, edge, vss_y, RAIL)
    route.hwire(c, "metal5", vdd_left - 1.0, edge, vdd_y, RAIL)

    # rings tied along whole sides, vss first so the vdd stacks keep clear of its Metal4
    side_ties(top, "sink", "vss", ["bottom", "left", "right"], vss_y)
    for name in ("biasn", "tail", "pair", "cascode", "rz"):
        side_ties(top, name, "vss", ["left", "right"], vss_y)
    for name in ("sink", "biasn", "tail"):
        track_ties(top, name, "vss")
    vss_tie = top.port("cc", "vss").center()
    route.via(c, vss_tie.x, vss_tie.y, "metal4", "metal5", cuts=TIE_CUTS)
    route.vwire(c, "metal4", vss_tie.x, vss_y, vss_tie.y, STRAP)
    for name in ("biasp", "load", "m6"):
        side_ties(top, name, "vdd", ["left", "right"], vdd_y)
        track_ties(top, name, "vdd")

    # pins
    c.label("vss", "metal4", db.DBox(vdd_left - 1.0, vss_y - RAIL / 2, vdd_left, vss_y + RAIL / 2))
    c.label("vdd", "metal5", db.DBox(vdd_left - 1.0, vdd_y - RAIL / 2, vdd_left, vdd_y + RAIL / 2))
    return top


def main(argv):
    if len(argv) != 3:
        print("usage: layout.py NETLIST GDS", file=sys.stderr)
        return 2
    layout = kit.new_layout()
    top = draw(layout, read_netlist(argv[1]))
    top.component.write(argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
