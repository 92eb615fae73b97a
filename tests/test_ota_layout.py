# ============================================================================
# test_ota_layout.py    OTA layout script against its netlist
# ============================================================================

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from camp import kit, rules

ROOT = Path(__file__).parents[1]
NETLIST = ROOT / "build" / "netlist" / "ota.spice"
sys.path.insert(0, str(ROOT / "ota"))
import layout as ota_layout  # noqa: E402


@pytest.fixture(scope="module")
def netlist():
    if not NETLIST.is_file():
        result = subprocess.run(["make", "-o", ".venv/.done", "build/netlist/ota.spice"], cwd=ROOT,
                                capture_output=True, text=True, timeout=300)
        assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return NETLIST.read_text()


def build(tmp_path, text):
    source = tmp_path / "ota.spice"
    source.write_text(text)
    path = tmp_path / "ota.gds"
    result = subprocess.run([sys.executable, str(ROOT / "ota" / "layout.py"), str(source), str(path)],
                            capture_output=True, text=True, cwd=ROOT, timeout=300)
    return result, path


def gate_area(path):
    """Drawn gate area of the flat top cell in um2, dummies left out by their tie to the rail."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    activ = db.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS["activ"])))
    poly = db.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS["gatpoly"])))
    return (activ & poly).area() * layout.dbu ** 2, top, layout


def labels(top):
    found = set()
    for index in top.layout().layer_indexes():
        for shape in top.each_shape(index):
            if shape.is_text():
                found.add(shape.text.string)
    return found


# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------

def test_sizes_are_read_from_the_netlist(netlist):
    devices = ota_layout.read_netlist(NETLIST)
    assert devices["M1"].finger == pytest.approx(5.5)
    assert devices["M7A"].fingers == 15 and devices["M7T0"].fingers == 5
    assert len([name for name in devices if name.startswith("Cc")]) == 16


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace(".subckt ota ", ".subckt nokit_ota "), "no subcircuit ota"),
    (lambda text: text.replace(" trim_sink2\n", "\n", 1), "pins"),
    (lambda text: text.replace("XMnb vbp ibias snb vss sg13_lv_nmos w=1u l=2u ng=1 m=1",
                               "XMnb vbp ibias snb vss sg13_lv_nmos w=1u l=2u ng=1 m=2"), "m=2"),
    (lambda text: text.replace("XM5T1 tail ibias s5t1 vss sg13_lv_nmos w=2u l=2u ng=2",
                               "XM5T1 tail ibias s5t1 vss sg13_lv_nmos w=3u l=2u ng=3"), "M5T1"),
    (lambda text: text.replace("XM2 n2 inp tail vss sg13_lv_nmos w=22u l=3u",
                               "XM2 n2 inp tail vss sg13_lv_nmos w=22u l=2.5u"), "pair length"),
])
def test_bad_netlist_fails(tmp_path, netlist, edit, message):
    changed = edit(netlist)
    assert changed != netlist
    result, path = build(tmp_path, changed)
    assert result.returncode != 0
    assert message in result.stderr, result.stderr[-2000:]
    assert not path.exists()


def test_missing_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "ota" / "layout.py"), str(tmp_path / "none.spice"),
                             str(tmp_path / "ota.gds")], capture_output=True, text=True, cwd=ROOT, timeout=120)
    assert result.returncode != 0 and not (tmp_path / "ota.gds").exists()


# ----------------------------------------------------------------------------
# Whole layout
# ----------------------------------------------------------------------------

def drawn_area(text):
    """W x L summed over the netlist's transistors, in um2."""
    total = 0.0
    for line in text.splitlines():
        match = re.match(r"X\S+ .* sg13_lv_[np]mos w=([\d.]+)u l=([\d.]+)u", line)
        if match:
            total += float(match.group(1)) * float(match.group(2))
    return total


@pytest.mark.parametrize("variant", ["as sized", "wider pair", "fewer Cc units"])
def test_layout_follows_the_netlist(tmp_path, netlist, variant):
    text = netlist
    if variant == "wider pair":
        text = text.replace("w=22u l=3u ng=4", "w=44u l=3u ng=8")
    if variant == "fewer Cc units":
        text = re.sub(r"^XCc(9|1[0-6]) .*\n", "", text, flags=re.MULTILINE)
    assert variant == "as sized" or text != netlist

    result, path = build(tmp_path, text)
    assert result.returncode == 0, result.stderr[-3000:]
    area, top, _ = gate_area(path)
    assert top.name == "ota"
    assert set(ota_layout.PINS) <= labels(top)

    # every device's gate area is drawn, dummies add to it
    assert area >= drawn_area(text) - 1e-6
    assert area <= 1.6 * drawn_area(text)
    result = rules.check(path)
    assert result.gates["nmos"] > 0 and result.gates["pmos"] > 0
    mim = db.Region(top.begin_shapes_rec(top.layout().layer(*kit.LAYERS["mim"])))
    assert mim.count() >= len(re.findall(r"^XCc", text, re.MULTILINE))


# ----------------------------------------------------------------------------
# Committed layout figures
# ----------------------------------------------------------------------------

def committed_figures():
    figures = {}
    for line in (ROOT / "doc" / "ota_layout_figures.txt").read_text().splitlines():
        if " = " in line and not line.startswith("#"):
            name, value = line.split(" = ", 1)
            try:
                figures[name] = float(value)
            except ValueError:
                pass
    return figures


def test_committed_figures_follow_the_layout():
    """doc/ota_layout_figures.txt against the layout and extraction built now."""
    for command in (["make", "-o", ".venv/.done", "build/gds/ota.gds"], ["signoff", "extract", "signoff/ota.toml", "ota"]):
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900)
        assert result.returncode == 0, " ".join(command) + "\n" + result.stdout[-2000:] + result.stderr[-2000:]
    fresh = {}
    for argv in (["area", "build/gds/ota.gds", "--sub", "cc=cc_array"],
                 ["cap", "build/extracted/ota.spice", "x", "y", "nc", "out"]):
        result = subprocess.run([sys.executable, "-m", "camp.layoutfigures", *argv], cwd=ROOT,
                                capture_output=True, text=True, timeout=300)
        assert result.returncode == 0, result.stderr[-2000:]
        for line in result.stdout.splitlines():
            name, _, value = line.partition(" = ")
            try:
                fresh[name] = float(value)
            except ValueError:
                pass
    committed = committed_figures()
    assert fresh["area_um2"] == pytest.approx(committed["area_um2"], rel=1e-6)
    assert fresh["cc_share_pct"] == pytest.approx(committed["cc_share_pct"], rel=1e-6)

    # Magic's extraction is not byte-identical from run to run.
    for net in ("x", "y", "nc", "out"):
        assert fresh[f"{net}_wiring_fF"] == pytest.approx(committed[f"{net}_wiring_fF"], rel=0.02), net


# ----------------------------------------------------------------------------
# Pins on the cell's edge
# ----------------------------------------------------------------------------

EDGE_LIMIT = 1.0     # um from the cell's box
PIN_EDGES = {"inp": "top", "inn": "top", "out": "top", "vdd": "left", "vss": "left", "ibias": "bottom",
             **{f"trim_{array}{bit}": "bottom" for array in ("tail", "sink") for bit in range(3)}}


def pin_places(path):
    """Each pin label's position and its distance to the nearest edge of the cell's box, in um."""
    layout, top = kit.read_gds(path)
    box = top.dbbox()
    places = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != 2:
            continue
        for shape in top.each_shape(index):
            if shape.is_text():
                point = shape.dtext.trans.disp
                edges = {"left": point.x - box.left, "right": box.right - point.x,
                         "bottom": point.y - box.bottom, "top": box.top - point.y}
                side = min(edges, key=edges.get)
                places.setdefault(shape.text.string, []).append((side, edges[side], info.layer))
    return places


def pins_off_the_edge(path):
    found = pin_places(path)
    missing = sorted(set(ota_layout.PINS) - set(found))
    if missing:
        raise ValueError(f"{path}: no label for pins {missing}")
    return {name: places for name, places in found.items() if min(inside for _, inside, _ in places) > EDGE_LIMIT}


def test_every_pin_lies_on_the_cell_edge(tmp_path, netlist):
    result, path = build(tmp_path, netlist)
    assert result.returncode == 0, result.stderr[-3000:]
    assert pins_off_the_edge(path) == {}
    places = pin_places(path)
    for name, edge in PIN_EDGES.items():
        assert places[name][0][0] == edge, (name, places[name])


def test_signal_pins_side_by_side(tmp_path, netlist):
    """inp beside inn, out beside inn, on one edge, so a buffer's feedback is short."""
    result, path = build(tmp_path, netlist)
    layout, top = kit.read_gds(path)
    along_x = PIN_EDGES["inn"] in ("top", "bottom")
    found = {}
    for index in layout.layer_indexes():
        for shape in top.each_shape(index):
            if shape.is_text() and shape.text.string in ("inp", "inn", "out"):
                point = shape.dtext.trans.disp
                found[shape.text.string] = point.x if along_x else point.y
    assert abs(found["inp"] - found["inn"]) <= 2.5
    assert abs(found["out"] - found["inn"]) <= 2.5
    assert sorted(found, key=found.get)[1] == "inn"


def test_pin_just_inside_the_limit_and_just_past_it(tmp_path, netlist):
    """A label moved 0.99 um and 1.01 um in from the edge."""
    result, path = build(tmp_path, netlist)
    layout, top = kit.read_gds(path)
    box = top.dbbox()
    for inset, fails in ((0.99, False), (1.01, True)):
        layout, top = kit.read_gds(path)
        layer = layout.layer(*kit.LAYERS["metal3_pin"])
        for shape in list(top.each_shape(layer)):
            if shape.is_text() and shape.text.string == "inp":
                x = shape.dtext.trans.disp.x
                shape.delete()
                top.shapes(layer).insert(db.DText("inp", db.DTrans(x, box.top - inset)))
        moved = tmp_path / f"inset_{inset}.gds"
        layout.write(str(moved))
        assert ("inp" in pins_off_the_edge(moved)) is fails


def test_missing_pin_label_fails(tmp_path, netlist):
    result, path = build(tmp_path, netlist)
    layout, top = kit.read_gds(path)
    for index in layout.layer_indexes():
        for shape in list(top.each_shape(index)):
            if shape.is_text() and shape.text.string == "ibias":
                shape.delete()
    stripped = tmp_path / "no_ibias.gds"
    layout.write(str(stripped))
    with pytest.raises(ValueError, match="ibias"):
        pins_off_the_edge(stripped)


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage" * 10)
    with pytest.raises(kit.GdsError):
        pin_places(path)
