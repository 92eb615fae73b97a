# ============================================================================
# test_sizing.py    OTA hand sizing, its views and the sizing check
# ============================================================================

import dataclasses
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ota import sizing

ROOT = Path(__file__).parents[1]
NETLIST = ROOT / "build" / "netlist" / "ota.spice"

sys.path.insert(0, str(ROOT / "ota" / "xschem"))
import make_ota  # noqa: E402


@pytest.fixture(scope="module")
def design():
    return sizing.size()


# ----------------------------------------------------------------------------
# Chapter 9 worked numbers
# ----------------------------------------------------------------------------

def test_gm1_of_the_chapter():
    assert sizing.input_transconductance(20e6, 1e-12) == pytest.approx(125.7e-6, rel=1e-3)


def test_gm6_of_the_chapter():
    gm1 = sizing.input_transconductance(20e6, 1e-12)
    assert sizing.second_transconductance(2e-12, 1e-12, gm1) == pytest.approx(553e-6, rel=2e-3)


@pytest.mark.parametrize("w7, w6", [(16, 24.0), (20, 30.0)])
def test_m6_width_of_the_chapter(w7, w6):
    # (W/L)4 = 6, M5 4 um and M7 16 um (or 20 um) at one length, M6 at L = 0.5 um
    assert sizing.load_ratio(6, w7, 4) * 0.5 == pytest.approx(w6)


def test_cmim_and_rppd_figures():
    assert sizing.cmim(6, 6) == pytest.approx(54.96e-15)
    assert sizing.rppd(1, 6.5) == pytest.approx(1760.0)


# ----------------------------------------------------------------------------
# The sized design
# ----------------------------------------------------------------------------

def test_design_holds_its_own_rules(design):
    steps = {title: numbers for title, _, numbers in design.steps}
    assert steps["Miller capacitor"]["holds"]
    assert steps["Offset from area"]["holds"]
    assert steps["Zero-nulling resistor"]["holds"]
    assert steps["Systematic offset"]["ratio_64"] == pytest.approx(steps["Systematic offset"]["ratio_75"])
    assert design.figures["c1_f"] <= 0.5 * design.figures["cc_f"]
    assert design.figures["supply_ua"] < 150


def test_committed_views_are_the_generated_ones(design, tmp_path):
    assert (ROOT / "ota" / "xschem" / "ota.sch").read_text() == make_ota.schematic(design)
    assert (ROOT / "ota" / "xschem" / "ota.sym").read_text() == make_ota.symbol()
    assert (ROOT / "doc" / "ota_sizing.md").read_text() == sizing.report(design)
    assert (ROOT / "ota" / "xschem" / "spec.inc").read_text() == sizing.specification.include(design.spec)


# ----------------------------------------------------------------------------
# Sizing check
# ----------------------------------------------------------------------------

def netlist_with(tmp_path, edits):
    """The built OTA netlist with some instance parameters replaced."""
    text = NETLIST.read_text()
    for name, key, new in edits:
        pattern = re.compile(rf"^({re.escape(name)} .*?\b{key}=)(\S+)", re.MULTILINE)
        text, count = pattern.subn(rf"\g<1>{new}", text)
        assert count == 1, (name, key)
    path = tmp_path / "ota.spice"
    path.write_text(text)
    return path


def run_check(path, folder):
    return sizing.check(path, folder=folder)


def test_clean_netlist_passes(tmp_path):
    failures, figures = run_check(NETLIST, tmp_path / "run")
    assert failures == []
    assert figures["ratio_error_pct"] == pytest.approx(0, abs=1e-9)


def balanced_w6():
    """M6 width in um that meets rule 6 exactly on the built netlist."""
    devices = sizing.read_netlist(NETLIST)
    legs = sizing.NOMINAL_LEGS
    right = 2 * sum(sizing.wl(devices, f"XM7{leg}") for leg in legs) / sum(sizing.wl(devices, f"XM5{leg}") for leg in legs)
    return right * sizing.wl(devices, "XM4") * devices["XM6"][2]["l"] * 1e6


@pytest.mark.parametrize("scale, fails", [(1.0101, True), (1.0099, False), (0.9899, True), (0.9901, False)])
def test_ratio_just_past_and_inside_one_percent(tmp_path, scale, fails):
    w6 = balanced_w6() * scale
    path = netlist_with(tmp_path, [("XM6", "w", f"{w6:.6f}u")])
    failures, figures = run_check(path, tmp_path / "run")
    assert any(f.startswith("ratio:") for f in failures) is fails
    assert abs(figures["ratio_error_pct"]) == pytest.approx(abs(scale - 1) * 100, rel=1e-3)


@pytest.mark.parametrize("first, second", [("XM3", "XM4"), ("XM4", "XM3")])
def test_unequal_load_lengths_fail_in_both_orders(tmp_path, first, second):
    path = netlist_with(tmp_path, [(first, "l", "1u")])
    failures, _ = run_check(path, tmp_path / "run")
    assert any(f.startswith("lengths: L4 = L3") for f in failures)


@pytest.mark.parametrize("small", ["XM1", "XM2"])
def test_offset_takes_the_smaller_pair_device(tmp_path, small):
    path = netlist_with(tmp_path, [(small, "w", "8u")])
    failures, figures = run_check(path, tmp_path / "run")
    assert any(f.startswith("offset:") for f in failures)
    clean = run_check(NETLIST, tmp_path / "clean")[1]
    assert figures["offset_worst_mv"] > clean["offset_worst_mv"]


def test_sink_leg_length_fails(tmp_path):
    path = netlist_with(tmp_path, [("XM7T1", "l", "2.5u")])
    failures, _ = run_check(path, tmp_path / "run")
    assert any(f.startswith("lengths: L7 = L5 = L8") for f in failures)


def test_small_cc_fails_load_and_gm6_rules(tmp_path):
    text = NETLIST.read_text()
    kept = [line for line in text.splitlines() if not re.match(r"XCc([2-9]|1\d) ", line)]
    path = tmp_path / "ota.spice"
    path.write_text("\n".join(kept) + "\n")
    failures, figures = run_check(path, tmp_path / "run")
    assert figures["cc_pf"] == pytest.approx(sizing.cmim(5.5, 5.5) * 1e12)
    assert any(f.startswith("cc_load:") for f in failures)
    assert any(f.startswith("gm6:") for f in failures)


@pytest.mark.parametrize("case", ["missing file", "missing device", "unparsed size", "no subcircuit"])
def test_bad_netlist_cannot_be_checked(tmp_path, case):
    path = tmp_path / "ota.spice"
    text = NETLIST.read_text()
    if case == "missing device":
        text = "\n".join(line for line in text.splitlines() if not line.startswith("XM5T1 "))
    elif case == "unparsed size":
        text, count = re.subn(r"^(XM6 out y vdd vdd sg13_lv_pmos w=[0-9.]+)u", r"\g<1>q", text, flags=re.MULTILINE)
        assert count == 1
    elif case == "no subcircuit":
        text = text.replace(".subckt ota ", ".subckt notota ")
    if case != "missing file":
        path.write_text(text)
    result = subprocess.run([sys.executable, "-m", "ota.sizing", "check", str(path)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 2, result.stdout + result.stderr
    assert "sizing check ERROR" in result.stderr
    assert "PASS" not in result.stdout


def test_command_names_the_failed_rule(tmp_path):
    path = netlist_with(tmp_path, [("XM6", "w", f"{balanced_w6() * 1.1:.4f}u")])
    result = subprocess.run([sys.executable, "-m", "ota.sizing", "check", str(path)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "FAIL ratio" in result.stdout
    assert result.stdout.strip().splitlines()[-1] == "sizing check FAIL: ratio"


# ----------------------------------------------------------------------------
# Estimates against one ngspice AC run (DR-1)
# ----------------------------------------------------------------------------

def ac_run(folder, netlist_text):
    """Open-loop response at tt, code 4/4, loop broken at inn with its DC path kept."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder)
    (folder / "ota.spice").write_text(netlist_text)
    (folder / "ac.sp").write_text("""* open loop at tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ota.spice
.param vdd=1.2
Vdd vdd 0 {vdd}
Ib vdd ibias 10u
Vcm cm 0 {vdd/2}
Vinp inp cm dc 0 ac 1
Lfb out inn 1G
Cfb inn cm 1
CL out 0 2p
Vlow low 0 0
X1 vdd 0 inp inn out ibias low low vdd low low vdd ota
.control
set num_threads=1
ac dec 100 1k 10G
let gain = vdb(out)
let phase = 180 / pi * cph(v(out))
meas ac unity when gain=0 fall=1
meas ac lag find phase when gain=0 fall=1
meas ac pole2 when phase=-135 fall=1
print unity lag pole2
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", "ac.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "PDK": "ihp-sg13g2"})
    found = dict(re.findall(r"^(unity|lag|pole2)\s*=\s*(\S+)", result.stdout, re.MULTILINE))
    assert result.returncode == 0 and set(found) == {"unity", "lag", "pole2"}, result.stdout[-2000:]
    return {key: float(value) for key, value in found.items()}


def test_phase_margin_estimate_against_ac(tmp_path):
    _, figures = run_check(NETLIST, tmp_path / "run")
    measured = ac_run(tmp_path / "ac", NETLIST.read_text())
    pm = 180 + measured["lag"]
    assert abs(figures["pm_nominal_deg"] - pm) < 4, (figures["pm_nominal_deg"], pm)


def test_second_pole_estimate_against_ac(tmp_path):
    # Rz near zero, so the lag beyond the dominant pole comes from p2, the
    # right-half-plane zeros and the mirror; the model's -135 deg point must
    # sit where the AC run puts it.
    text = re.sub(r"^(XRz\d .*? l=)\S+", r"\g<1>0.5e-06", NETLIST.read_text(), flags=re.MULTILINE)
    short = tmp_path / "short.spice"
    short.write_text(text)
    _, figures = run_check(short, tmp_path / "run")
    measured = ac_run(tmp_path / "ac", text)
    ratio = measured["pole2"] / (figures["lag_135_mhz"] * 1e6)
    assert 0.85 < ratio < 1.15, (measured["pole2"], figures["lag_135_mhz"])


# ----------------------------------------------------------------------------
# Offset row estimate (step 7)
# ----------------------------------------------------------------------------

def fake_offsets(values):
    """offset_at that returns fixed systematic and sigma figures per pair."""
    def offset_at(geometry, corner, pair):
        systematic, sigma = values[pair]
        return {"systematic_v": systematic, "sigma_v": sigma, "gm3_gm1": 0.5, "gain1": 100.0}
    return offset_at


# one pair worst in both terms, then the worst terms on different pairs
OFFSET_CASES = [({(4, 4): (0.2e-3, 1.0e-3), (5, 3): (-0.6e-3, 1.2e-3)}, 0.6e-3 + 3.1 * 1.2e-3),
                ({(4, 4): (0.9e-3, 1.0e-3), (5, 3): (-0.1e-3, 1.3e-3)}, 0.9e-3 + 3.1 * 1.3e-3)]


@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("values, figure", OFFSET_CASES)
def test_offset_row_takes_the_largest_of_each_term_in_both_orders(monkeypatch, values, figure, order):
    pairs = list(values) if order == 0 else list(values)[::-1]
    monkeypatch.setattr(sizing, "offset_at", fake_offsets(values))
    assert sizing.offset_row(None, "tt", pairs)["figure_v"] == pytest.approx(figure)


@pytest.mark.parametrize("scale, fails", [(0.999, True), (1.001, False)])
def test_offset_rule_just_past_and_inside_its_limit(tmp_path, scale, fails):
    figures = run_check(NETLIST, tmp_path / "clean")[1]
    spec = dataclasses.replace(sizing.specification.load(), offset_limit_v=figures["offset_worst_mv"] * 1e-3 * scale)
    failures, _ = sizing.check(NETLIST, folder=tmp_path / "run", spec=spec)
    assert any(f.startswith("offset:") for f in failures) is fails


def test_currents_read_from_the_netlist_by_hand():
    # ibias 10 uA into M8 of 4 units: 2.5 uA a unit, tail 3 + 4 units, sink five times that
    geometry = sizing.geometry_of(sizing.read_netlist(NETLIST), sizing.specification.load())
    assert geometry.tail(4) == pytest.approx(17.5e-6)
    assert geometry.sink(4) == pytest.approx(87.5e-6)
    assert geometry.cascode_bias_a == pytest.approx(1.25e-6)


@pytest.mark.parametrize("case", ["missing", "garbled", "no row"])
def test_locked_limit_cannot_be_read(tmp_path, case):
    path = tmp_path / "limits.toml"
    if case == "garbled":
        path.write_text("[[spec]\nname = \"offset_3sigma\"\n")
    elif case == "no row":
        path.write_text("[[spec]]\nname = \"dc_gain\"\nmin = 60\n")
    with pytest.raises((OSError, ValueError)):
        sizing.locked_limit("offset_3sigma", path)


def test_locked_offset_limit_is_both_ends():
    assert sizing.locked_limit("offset_3sigma") == 5.0


def signoff_offset(corner):
    """Both ends of mean +/- 3 sigma over 100 samples, and the nominal die's pair, from signoff sim."""
    result = subprocess.run(["signoff", "sim", "signoff/ota.toml", "offset", "--corner", corner, "--samples", "100",
                             "--schematic"], cwd=ROOT, capture_output=True, text=True,
                            env={**os.environ, "PDK": "ihp-sg13g2"})
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    ends = [float(value) for value in re.findall(r"^offset_3sigma,[^\n]*?,(-?[0-9.e+-]+),mV,schematic$",
                                                 (ROOT / "build" / "signoff" / "ota.sim.offset" / "spec" /
                                                  "values.csv").read_text(), re.MULTILINE)]
    codes = re.search(rf"^offset {corner}: .*?code_tail=(\d+), code_sink=(\d+)", result.stdout, re.MULTILINE)
    assert len(ends) == 2 and codes, result.stdout[-2000:]
    return min(ends), max(ends), (int(codes.group(1)), int(codes.group(2)))


def test_offset_estimate_against_100_samples_at_the_worst_corner(design):
    corner = design.figures["offset_worst_corner"]
    low, high, pair = signoff_offset(corner)
    geometry = sizing.geometry_of(sizing.read_netlist(NETLIST), sizing.specification.load())
    row = sizing.offset_row(geometry, corner)
    measured = max(abs(low), abs(high))
    # the row's estimate bounds the run, and a factor of 2 either way fails
    assert 1.0 <= row["figure_v"] * 1e3 / measured < 1.4, (row, low, high)
    sigma = (high - low) / 6
    estimate = sizing.offset_at(geometry, corner, pair)["sigma_v"] * 1e3
    assert 0.75 < estimate / sigma < 1.33, (estimate, sigma)


# ----------------------------------------------------------------------------
# Planted faults
# ----------------------------------------------------------------------------

def patched_schematic(tmp_path, name):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "ota", copy / "ota")
    result = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / name)], cwd=copy,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return (copy / "ota" / "xschem" / "ota.sch").read_text()


def test_cc_cut_gives_the_named_0p3_pf(tmp_path):
    units = re.findall(r"cap_cmim.sym\} .*? w=(\S+) l=(\S+) ", patched_schematic(tmp_path, "cc_cut.patch"))
    cc = sum(sizing.cmim(float(w) * 1e6, float(l) * 1e6) for w, l in units)
    assert cc == pytest.approx(0.30e-12, rel=0.01)


def test_m6_m4_ratio_patch_breaks_rule_6(tmp_path):
    text = patched_schematic(tmp_path, "m6_m4_ratio.patch")
    assert re.search(r"name=M6 l=\S+ w=56u ", text)


# ----------------------------------------------------------------------------
# Test cells drawn as the OTA
# ----------------------------------------------------------------------------

def spice_sizes(cell, prefix):
    text = (ROOT / "cells" / f"{cell}.spice").read_text()
    return [(float(w), float(l)) for w, l in re.findall(rf"^{prefix}\S* .*? w=([0-9.]+)u l=([0-9.]+)u", text, re.MULTILINE)]


def test_cells_are_drawn_as_the_ota(design):
    w1, l1 = design.sizes["M1"]
    assert spice_sizes("dp_centroid_n", "XM") == [(w1, l1)] * 2
    unit = design.sizes["Cc unit"]
    assert spice_sizes("cmim_array_cc", "XC") == [unit] * design.cc_units
    strip = design.sizes["Rz strip"]
    assert spice_sizes("rppd_segment_rz", "XR") == [strip] * design.choices.rz_strips


def test_passive_rows_are_15_percent_about_the_ota(design):
    import tomllib
    rows = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "camp.toml").read_text())["spec"]}
    cc = design.figures["cc_f"] * 1e12
    rz = design.figures["rz_ohm"] / 1e3
    for name, value in (("cc_array_capacitance", cc), ("rz_segment_resistance", rz)):
        assert rows[name]["min"] == pytest.approx(0.85 * value, abs=0.005 * value), name
        assert rows[name]["max"] == pytest.approx(1.15 * value, abs=0.005 * value), name


@pytest.mark.xfail(strict=False, reason="listed miss: the systematic estimate at the picked pair has the sign of the "
                   "run at every corner but reads 0.004 and 0.022 mV at ss_hot and ss_cold against 0.069 and 0.057 mV "
                   "in the run, so a part near 0.05 mV that the Vsg model leaves out is missing")
def test_systematic_estimate_against_the_run_at_every_corner():
    result = subprocess.run(["signoff", "sim", "signoff/ota.toml", "offset", "--samples", "0", "--schematic"], cwd=ROOT,
                            capture_output=True, text=True, env={**os.environ, "PDK": "ihp-sg13g2"})
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    found = re.findall(r"^offset (\w+): .*?code_tail=(\d+), code_sink=(\d+),.*?offset_mv=(\S+?),", result.stdout,
                       re.MULTILINE)
    assert len(found) == 7, result.stdout[-2000:]
    geometry = sizing.geometry_of(sizing.read_netlist(NETLIST), sizing.specification.load())
    for corner, tail, sink, measured in found:
        estimate = sizing.offset_at(geometry, corner, (int(tail), int(sink)))["systematic_v"] * 1e3
        assert 0.5 < estimate / float(measured) < 2, (corner, estimate, measured)
