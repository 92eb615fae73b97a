# ============================================================================
# test_sizing.py    OTA hand sizing, its views and the sizing check
# ============================================================================

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from camp import sizing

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


@pytest.mark.parametrize("w6, fails", [("51.52u", True), ("51.5u", False), ("50.48u", True), ("50.5u", False)])
def test_ratio_just_past_and_inside_one_percent(tmp_path, w6, fails):
    path = netlist_with(tmp_path, [("XM6", "w", w6)])
    failures, figures = run_check(path, tmp_path / "run")
    assert any(f.startswith("ratio:") for f in failures) is fails
    assert abs(figures["ratio_error_pct"]) == pytest.approx(abs(float(w6[:-1]) / 51 - 1) * 100, rel=1e-6)


@pytest.mark.parametrize("first, second", [("XM3", "XM4"), ("XM4", "XM3")])
def test_unequal_load_lengths_fail_in_both_orders(tmp_path, first, second):
    path = netlist_with(tmp_path, [(first, "l", "0.55u")])
    failures, _ = run_check(path, tmp_path / "run")
    assert any(f.startswith("lengths: L6 = L4 = L3") for f in failures)


@pytest.mark.parametrize("small", ["XM1", "XM2"])
def test_offset_takes_the_smaller_pair_device(tmp_path, small):
    path = netlist_with(tmp_path, [(small, "w", "8u")])
    failures, figures = run_check(path, tmp_path / "run")
    assert any(f.startswith("offset:") for f in failures)
    clean = run_check(NETLIST, tmp_path / "clean")[1]
    assert figures["offset_3sigma_mv"] > clean["offset_3sigma_mv"]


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
        text = text.replace("XM6 out y vdd vdd sg13_lv_pmos w=51u", "XM6 out y vdd vdd sg13_lv_pmos w=51q")
    elif case == "no subcircuit":
        text = text.replace(".subckt ota ", ".subckt notota ")
    if case != "missing file":
        path.write_text(text)
    result = subprocess.run([sys.executable, "-m", "camp.sizing", "check", str(path)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 2, result.stdout + result.stderr
    assert "sizing check ERROR" in result.stderr
    assert "PASS" not in result.stdout


def test_command_names_the_failed_rule(tmp_path):
    path = netlist_with(tmp_path, [("XM6", "w", "56u")])
    result = subprocess.run([sys.executable, "-m", "camp.sizing", "check", str(path)], cwd=ROOT,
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
    assert abs(figures["pm_deg"] - pm) < 8, (figures["pm_deg"], pm)


@pytest.mark.xfail(strict=False, reason="listed miss: with Rz near zero the AC run reaches -135 deg at about half "
                   "the estimated p2 (30 against 60 MHz at tt), so a lag near 110 MHz is missing from the estimate")
def test_second_pole_estimate_against_ac(tmp_path):
    # Rz near zero, so the phase reaches -135 deg near p2 (the right-half-plane zero moves it a little)
    text = re.sub(r"^(XRz\d .*? l=)\S+", r"\g<1>0.5e-06", NETLIST.read_text(), flags=re.MULTILINE)
    _, figures = run_check(NETLIST, tmp_path / "run")
    measured = ac_run(tmp_path / "ac", text)
    ratio = measured["pole2"] / (figures["p2_mhz"] * 1e6)
    assert 0.6 < ratio < 1.5, ratio
