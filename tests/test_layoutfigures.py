# ============================================================================
# test_layoutfigures.py    Area, gate area, wiring capacitance and picture
# ============================================================================

import re
import shutil
import struct
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from camp import capacitor, diffpair, kit, layoutfigures
from camp.component import Component
from camp.layoutfigures import FigureError

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
NODE_CAPS = CASES / "node_caps.spice"
EXTRACTED = ROOT / "build" / "extracted" / "dp_centroid_n.spice"
FIGURE = re.compile(r"^(\w+) = (.+)$")


def run(capsys, *argv):
    code = layoutfigures.main([str(item) for item in argv])
    captured = capsys.readouterr()
    lines = captured.out.splitlines()
    assert all(FIGURE.match(line) for line in lines), lines
    return code, dict(FIGURE.match(line).groups() for line in lines), captured.err


def garbled(tmp_path, line):
    path = tmp_path / "garbled.spice"
    path.write_text(NODE_CAPS.read_text().replace(".ends", line + "\n.ends"))
    return path


# ----------------------------------------------------------------------------
# SPICE values
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [
    ("1.5f", 1.5e-15), ("0.0025p", 2.5e-15), ("3n", 3e-9), ("4u", 4e-6), ("5m", 5e-3), ("6k", 6e3),
    ("7meg", 7e6), ("7MEG", 7e6), ("2F", 2e-15), ("300a", 3e-16), ("2e-15", 2e-15), ("4.0E-16", 4e-16),
    ("50E-3F", 5e-17), (".5", 0.5), ("12", 12.0),
])
def test_spice_value(text, value):
    # abs=0, because approx would otherwise pass anything within 1e-12 of a femtofarad value
    assert layoutfigures.spice_value(text) == pytest.approx(value, rel=1e-12, abs=0)


@pytest.mark.parametrize("text", ["1.2.3f", "f", "", "{cc}", "1e", "2fF", "1e999", "nan"])
def test_spice_value_refuses(text):
    with pytest.raises(ValueError):
        layoutfigures.spice_value(text)


# ----------------------------------------------------------------------------
# Node capacitance on the hand-written netlist
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("net, femtofarads, summed", [("outa", 4.75, 5), ("outb", 4.95, 5), ("ina", 0.65, 2)])
def test_node_capacitance_matches_hand_sum(net, femtofarads, summed):
    farads, count = layoutfigures.node_capacitance(NODE_CAPS, net)
    assert farads * 1e15 == pytest.approx(femtofarads, rel=1e-12)
    assert count == summed


def test_net_names_ignore_case():
    assert layoutfigures.node_capacitance(NODE_CAPS, "OUTA") == layoutfigures.node_capacitance(NODE_CAPS, "outa")


def test_cap_command_prints_hand_sums(capsys):
    code, figures, _ = run(capsys, "cap", NODE_CAPS, "outa", "outb")
    assert code == 0
    assert figures["outa_wiring_fF"] == "4.7500"
    assert figures["outb_wiring_fF"] == "4.9500"
    assert figures["outa_capacitors"] == "5"
    assert "wiring only" in figures["outa_scope"]


@pytest.mark.parametrize("x, y, delta, percent", [
    ("outa", "outb", "-0.2000", "-4.1237"),
    ("outb", "outa", "0.2000", "4.1237"),
])
def test_difference_in_both_orders(capsys, x, y, delta, percent):
    code, figures, _ = run(capsys, "diff", NODE_CAPS, x, y)
    assert code == 0
    assert figures[f"{x}_{y}_difference_fF"] == delta
    assert figures[f"{x}_{y}_difference_pct"] == percent
    assert figures["outa_wiring_fF"] == "4.7500"
    assert figures["outb_wiring_fF"] == "4.9500"


@pytest.mark.parametrize("net", ["tail", "nothere", "outa_"])
def test_net_without_capacitor_fails(capsys, net):
    code, figures, error = run(capsys, "cap", NODE_CAPS, net)
    assert code == 2
    assert not figures
    assert f"no capacitor touches net {net}" in error


def test_net_of_zero_capacitors_fails(tmp_path):
    with pytest.raises(FigureError, match="all 0 F"):
        layoutfigures.node_capacitance(garbled(tmp_path, "Cw12 spare vss 0f"), "spare")


def test_missing_netlist_fails(tmp_path, capsys):
    code, figures, error = run(capsys, "cap", tmp_path / "absent.spice", "outa")
    assert code == 2
    assert not figures
    assert "no such netlist" in error


@pytest.mark.parametrize("line", [
    "Cw12 outa vss",
    "Cw12 outa vss 1.2.3f",
    "Cw12 outa vss {cpar}",
    "Cw12 outa vss 1f m=2",
    "Cw12 outa vss -1f",
    "Rw9 outa outa__2 12,5",
    "%% stray text",
    "Vx outa 0 1",
    ".include other.spice",
    ".subckt second a b",
])
def test_garbled_line_fails(tmp_path, capsys, line):
    code, figures, error = run(capsys, "cap", garbled(tmp_path, line), "outb")
    assert code == 2
    assert not figures
    assert "garbled.spice:" in error


def test_continuation_at_top_fails(tmp_path):
    path = tmp_path / "continued.spice"
    path.write_text("+ 1f\n" + NODE_CAPS.read_text())
    with pytest.raises(FigureError, match="continuation"):
        layoutfigures.capacitors(path)


# ----------------------------------------------------------------------------
# Node capacitance on the extracted pair
# ----------------------------------------------------------------------------

def ngspice_capacitance(folder, netlist, net):
    """Net's capacitance from ngspice's ac current at 1 Hz, its other ports held at 0 V.

    Only the R and C lines are copied, so the pieces of each net are joined by
    the extracted resistors rather than by their names. At 1 Hz a femtofarad is
    about 1.6e14 ohm, far above the largest extracted resistor (8.6e10 ohm in
    dp_centroid_n), so Im(i) / (2 pi) is the capacitance.
    """
    text = netlist.read_text().splitlines()
    ports = next(line for line in text if line.lower().startswith(".subckt")).split()[2:]
    deck = [f"* {net} wiring capacitance from the ac current"]
    deck += [line for line in text if line[:1].lower() in "rc"]
    deck += [f"V{port} {port} 0 dc 0" + (" ac 1" if port == net else "") for port in ports]
    deck += [".control", "set numdgt=8", "ac lin 1 1 1", f"let cap = abs(imag(i(v{net}))) / (2 * pi)",
             "print cap", ".endc", ".end"]
    (folder / "cap.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "cap.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    match = re.search(r"^cap = (\S+)", result.stdout, re.MULTILINE)
    assert result.returncode == 0 and match, result.stdout[-2000:] + result.stderr[-2000:]
    return float(match.group(1))


@pytest.mark.parametrize("net", ["ga", "da"])
def test_extracted_pair_against_ngspice(tmp_path, net):
    if not EXTRACTED.is_file():
        for command in (["make", "-o", ".venv/.done", "build/gds/dp_centroid_n.gds"],
                        ["signoff", "extract", "signoff/camp.toml", "dp_centroid_n"]):
            result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
            assert result.returncode == 0, " ".join(command) + "\n" + result.stdout[-2000:] + result.stderr[-2000:]
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    farads, count = layoutfigures.node_capacitance(EXTRACTED, net)
    assert count > 0
    assert farads * 1e15 == pytest.approx(ngspice_capacitance(tmp_path, EXTRACTED, net) * 1e15, rel=1e-4)


# ----------------------------------------------------------------------------
# Area and gate area of a drawn case
# ----------------------------------------------------------------------------

def box(cell, layout, name, x0, y0, x1, y1):
    cell.shapes(layout.layer(*kit.LAYERS[name])).insert(db.DBox(x0, y0, x1, y1))


@pytest.fixture
def drawn(tmp_path):
    """Top ota with two gates (1 um2 drawn in ota, 3 um2 in subcell load) and a 10 x 10 um cc_array.

    The bounding box runs from (0, -0.5) to (30, 10), so 315 um2.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ota")
    load = layout.create_cell("load")
    cc = layout.create_cell("cc_array")

    box(top, layout, "activ", 0.0, 0.0, 4.0, 2.0)
    box(top, layout, "gatpoly", 1.5, -0.5, 2.0, 2.5)
    box(load, layout, "activ", 0.0, 0.0, 4.0, 3.0)
    box(load, layout, "gatpoly", 1.0, -0.5, 2.0, 3.5)
    box(cc, layout, "mim", 0.0, 0.0, 10.0, 10.0)
    top.insert(db.DCellInstArray(load.cell_index(), db.DTrans(10.0, 0.0)))
    top.insert(db.DCellInstArray(cc.cell_index(), db.DTrans(20.0, 0.0)))

    path = tmp_path / "ota.gds"
    layout.write(str(path))
    return path


def test_drawn_area(drawn, capsys):
    code, figures, _ = run(capsys, "area", drawn, "--sub", "cc=cc_array")
    assert code == 0
    assert figures == {"cell": "ota", "width_um": "30.0000", "height_um": "10.5000", "area_um2": "315.0000",
                       "cc_area_um2": "100.0000", "cc_share_pct": "31.7460"}


def test_drawn_gate_area(drawn, capsys):
    code, figures, _ = run(capsys, "gates", drawn, "--box", "pair=-1,-1,5,3", "--inst", "load=load")
    assert code == 0
    assert figures["gate_area_um2"] == "4.0000"
    assert figures["gate_count"] == "2"
    assert figures["gate_cell_share_pct"] == "1.2698"
    assert figures["pair_gate_area_um2"] == "1.0000"
    assert figures["pair_gate_share_pct"] == "25.0000"
    assert figures["pair_cell_share_pct"] == "0.3175"
    assert figures["load_gate_area_um2"] == "3.0000"
    assert figures["load_gate_share_pct"] == "75.0000"


def test_gate_touching_box_edge_from_outside_is_left_out(drawn):
    figures = layoutfigures.gate_area(drawn, boxes=[("pair", db.DBox(-1, -1, 11, 3))])
    assert figures["pair_gate_area_um2"] == pytest.approx(1.0)
    assert figures["pair_gate_count"] == 1


def test_boxes_of_one_label_form_one_group(drawn):
    figures = layoutfigures.gate_area(drawn, boxes=[("both", db.DBox(-1, -1, 5, 3)), ("both", db.DBox(9, -1, 15, 4))])
    assert figures["both_gate_area_um2"] == pytest.approx(4.0)
    assert figures["both_gate_count"] == 2


@pytest.mark.parametrize("boxes, message", [
    ([("pair", db.DBox(1.8, -1, 5, 3))], "cut 1 gate"),
    ([("pair", db.DBox(5, -1, 9, 3))], "no gate lies inside"),
])
def test_bad_gate_box_fails(drawn, boxes, message):
    with pytest.raises(FigureError, match=message):
        layoutfigures.gate_area(drawn, boxes=boxes)


@pytest.mark.parametrize("argv, message", [
    (["area", "{gds}", "--sub", "cc=cc_arry"], "no subcell 'cc_arry'"),
    (["gates", "{gds}", "--inst", "load=nmos"], "no subcell 'nmos'"),
    (["area", "{folder}/absent.gds"], "no such GDS file"),
    (["gates", "{gds}", "--cell", "pair"], "has no cell 'pair'"),
])
def test_layout_errors_fail(drawn, capsys, argv, message):
    argv = [item.format(gds=drawn, folder=drawn.parent) for item in argv]
    code, figures, error = run(capsys, *argv)
    assert code == 2
    assert not figures
    assert message in error


def test_no_gate_fails(tmp_path, capsys):
    layout = db.Layout()
    top = layout.create_cell("ota")
    box(top, layout, "mim", 0.0, 0.0, 10.0, 10.0)
    layout.write(str(tmp_path / "bare.gds"))
    code, figures, error = run(capsys, "gates", tmp_path / "bare.gds")
    assert code == 2
    assert "no GatPoly over Activ" in error


# ----------------------------------------------------------------------------
# Kit cells placed as the OTA places them
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def kit_ota(tmp_path_factory):
    """The dp_centroid_n pair (12 units of 5.5 x 3 um, 4 dummies) and the 4 x 4 Cc array beside it."""
    layout = kit.new_layout()
    pair = diffpair.centroid(layout, "pair", "nmos", w=5.5, l=3.0, fingers=1, units=4)
    cc = capacitor.cmim_array(layout, "cc_array", unit=5.5, rows=4, columns=4)
    ota = Component(layout, "ota")
    ota.place(pair)
    ota.place(cc, x=40.0)
    path = tmp_path_factory.mktemp("kit") / "ota.gds"
    ota.write(str(path))
    return path, pair.bbox(), cc.bbox().moved(db.DVector(40.0, 0.0))


def test_kit_ota_area(kit_ota):
    path, pair, cc = kit_ota
    figures = layoutfigures.area(path, subcells=[("cc", "cc_array")])
    whole = pair + cc
    assert figures["width_um"] == pytest.approx(whole.width())
    assert figures["area_um2"] == pytest.approx(whole.area())
    assert figures["cc_area_um2"] == pytest.approx(cc.area())
    assert figures["cc_share_pct"] == pytest.approx(100 * cc.area() / whole.area())


def test_kit_ota_gate_area(kit_ota):
    path, _, _ = kit_ota

    # Columns 1 to 4 of both rows hold the eight matched units, columns 0 and 5 the dummies.
    figures = layoutfigures.gate_area(path, boxes=[("pair", db.DBox(4.0, -1.0, 20.1, 14.0))],
                                      subcells=[("all", "pair")])
    assert figures["gate_area_um2"] == pytest.approx(12 * 5.5 * 3.0)
    assert figures["gate_count"] == 12
    assert figures["pair_gate_area_um2"] == pytest.approx(8 * 5.5 * 3.0)
    assert figures["pair_gate_share_pct"] == pytest.approx(100 * 8 / 12)
    assert figures["all_gate_area_um2"] == pytest.approx(12 * 5.5 * 3.0)


# ----------------------------------------------------------------------------
# Picture
# ----------------------------------------------------------------------------

def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n" and data[12:16] == b"IHDR"
    return struct.unpack(">II", data[16:24])


def test_render_with_kit_colours(kit_ota, tmp_path, capsys):
    path, pair, cc = kit_ota
    whole = pair + cc
    png = tmp_path / "ota.png"
    code, figures, _ = run(capsys, "render", path, png)
    assert code == 0
    assert figures["colours"].endswith("sg13g2.lyp")
    assert png_size(png) == (800, round(800 * whole.height() / whole.width()))
    assert png.stat().st_size < 200_000


def test_render_labels_each_block(kit_ota, tmp_path, capsys):
    path, _, _ = kit_ota
    plain, labelled = tmp_path / "plain.png", tmp_path / "labelled.png"
    assert run(capsys, "render", path, plain)[0] == 0
    assert run(capsys, "render", path, labelled, "--label", "pair=pair M1 M2", "--label", "cc_array=Cc")[0] == 0
    assert png_size(labelled) == png_size(plain)
    assert labelled.read_bytes() != plain.read_bytes()


@pytest.mark.parametrize("label", ["nocell=text", "cc array=Cc"])
def test_render_refuses_a_label_it_cannot_place(kit_ota, tmp_path, capsys, label):
    path, _, _ = kit_ota
    png = tmp_path / "ota.png"
    code, _, error = run(capsys, "render", path, png, "--label", label)
    assert code == 2
    assert "layoutfigures ERROR" in error
    assert not png.exists()


def test_render_without_kit_colours(kit_ota, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    png = tmp_path / "plain.png"
    width, height, properties = layoutfigures.render(kit_ota[0], png, width=400, dark=False)
    assert properties is None
    assert png_size(png) == (400, height)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("command", [[], ["area"], ["gates"], ["cap"], ["diff"], ["render"]])
def test_help(capsys, command):
    with pytest.raises(SystemExit) as stop:
        layoutfigures.main(command + ["--help"])
    assert stop.value.code == 0
    assert "usage: python3 -m camp.layoutfigures" in capsys.readouterr().out
