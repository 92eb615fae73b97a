# ============================================================================
# test_spec.py    OTA specification, its rules and the typed load
# ============================================================================

import dataclasses
import re
import sys
from pathlib import Path

import pytest

from ota import calibrate, sizing
from ota import spec as specification

ROOT = Path(__file__).parents[1]
DESIGN = ROOT / "ota" / "spec.toml"
LIMITS = ROOT / "signoff" / "ota.limits.toml"

sys.path.insert(0, str(ROOT / "ota" / "xschem"))
import make_ota  # noqa: E402


@pytest.fixture(scope="module")
def design():
    return sizing.size()


def limits_with(tmp_path, row, end, value):
    """A copy of the locked table with one limit moved."""
    text = LIMITS.read_text()
    pattern = re.compile(rf'(name\s*=\s*"{row}"(?:\n(?!\[\[).*)*?\n{end}\s*=\s*)(\S+)')
    text, count = pattern.subn(rf"\g<1>{value:.6g}", text)
    assert count == 1, row
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


def design_with(tmp_path, old, new):
    text = DESIGN.read_text()
    assert old in text
    path = tmp_path / "spec.toml"
    path.write_text(text.replace(old, new))
    return path


# ----------------------------------------------------------------------------
# Rules at the picked pairs
# ----------------------------------------------------------------------------

def test_committed_design_holds_every_rule(design):
    assert sizing.failures(design) == []
    assert set(design.dies) == {"slow_hot", "fast_cold"}


@pytest.mark.parametrize("row, end, figure, step", [
    ("dc_gain", "min", "gain_db", 1.0001),
    ("gbw", "min", "gbw_mhz", 1.0001),
    ("phase_margin", "min", "pm_deg", 1.0001),
    ("supply_current", "max", "idd_ua", 0.99),
])
def test_limit_just_past_the_estimate_fails(tmp_path, design, row, end, figure, step):
    # past the estimate at the picks of both dies, so no pick can clear it
    values = [die[figure] for die in design.dies.values()]
    edge = (max(values) if end == "min" else min(values)) * step
    spec = specification.load(DESIGN, limits_with(tmp_path, row, end, edge))
    if row == "gbw":
        # The GBW limit also sets the design GBW, so the rule is judged on the
        # committed sizes, just past the fastest pair of the slow-hot die,
        # because a limit under it only moves the pick.
        edge = max(sizing.pair_estimate(design, "ss_hot", "wcs", pair)["gbw_mhz"] for pair in calibrate.PAIRS) * step
        spec = specification.load(DESIGN, limits_with(tmp_path, row, end, edge))
        held = dataclasses.replace(design, spec=spec)
        held.dies = sizing.die_estimates(held)
        failed = sizing.failures(held)
        assert sizing.sized(spec)[1]
    else:
        failed = sizing.sized(spec)[1]
    assert any(row in failure for failure in failed), failed


def test_only_the_highest_pair_over_the_current_limit_passes(tmp_path, design):
    # DR-20: 7/7 draws far more than any pick, so a limit between them must pass
    picks = max(die["idd_ua"] for die in design.dies.values())
    spec = design.spec
    highest = sizing.pair_estimate(design, "ss_hot", "wcs", (7, 7))["idd_ua"]
    limit = picks / (1 - spec.calibration["idd_ua"]) * 1.01
    assert highest > limit
    loaded = specification.load(DESIGN, limits_with(tmp_path, "supply_current", "max", limit))
    assert sizing.failures(sizing.size(loaded)) == []


def test_failed_rule_writes_no_schematic(tmp_path, design, monkeypatch, capsys):
    edge = max(die["gain_db"] for die in design.dies.values()) + 0.01
    monkeypatch.setattr(make_ota, "HERE", tmp_path)
    monkeypatch.setattr(sizing, "REPORT", tmp_path / "ota_sizing.md")
    assert make_ota.main([str(DESIGN), str(limits_with(tmp_path, "dc_gain", "min", edge))]) == 1
    assert "dc_gain" in capsys.readouterr().err
    assert list(tmp_path.glob("ota.s*")) == [] and not (tmp_path / "ota_sizing.md").exists()


def test_clean_specification_writes_the_views(tmp_path, monkeypatch):
    monkeypatch.setattr(make_ota, "HERE", tmp_path)
    monkeypatch.setattr(sizing, "REPORT", tmp_path / "ota_sizing.md")
    assert make_ota.main([str(DESIGN), str(LIMITS)]) == 0
    assert (tmp_path / "ota.sch").read_text() == (ROOT / "ota" / "xschem" / "ota.sch").read_text()


# ----------------------------------------------------------------------------
# Pick
# ----------------------------------------------------------------------------

def fake_judge(margins):
    def judge(pair):
        return (margins.get(pair, -1.0), "gain_db", (1.2, 27.0))
    return judge


@pytest.mark.parametrize("cheap, dear", [((1, 1), (4, 4)), ((4, 4), (1, 1))])
def test_pick_takes_the_least_current_passing_pair_in_both_orders(cheap, dear):
    # the pair listed first passes by less, and the one that draws less wins
    order = sorted(calibrate.PAIRS, key=calibrate.current_order)
    less, more = sorted((cheap, dear), key=order.index)
    pair, worst, passed = calibrate.pick(fake_judge({cheap: 0.01, dear: 0.2}))
    assert passed and pair == less


@pytest.mark.parametrize("first, second", [(-0.02, -0.05), (-0.05, -0.02)])
def test_pick_without_a_pass_takes_the_largest_margin_in_both_orders(first, second):
    pair, worst, passed = calibrate.pick(fake_judge({(2, 2): first, (6, 5): second}))
    assert not passed
    assert pair == ((2, 2) if first > second else (6, 5))
    assert worst[0] == max(first, second)


# ----------------------------------------------------------------------------
# Reading the specification
# ----------------------------------------------------------------------------

def test_committed_specification():
    spec = specification.load()
    assert (spec.cl_f, spec.ibias_a, spec.gbw_hz, spec.current_limit_a) == (2e-12, 10e-6, 20e6, 150e-6)
    assert specification.calibration_limits()["idd_ua"] == (150.0, 0.05)


@pytest.mark.parametrize("old, new, named", [
    ('capacitance = "2 pF"', 'capacitance = "2 pF', "spec.toml: not TOML"),
    ('capacitance = "2 pF"', '', "load.capacitance"),
    ('capacitance = "2 pF"', 'capacitance = "2 pA"', "load.capacitance"),
    ('current = "10 uA"', 'current = 10', "bias.current"),
    ('gbw_margin    = 1.3', 'gbw_margin    = "1.3"', "design.gbw_margin"),
    ('pm      = "3 deg"', 'pm      = "3 %"', "calibration.pm"),
    ('[bias]', '[bias]\nvoltage = "1 V"', "bias.voltage"),
])
def test_garbled_specification_names_the_key(tmp_path, old, new, named):
    with pytest.raises(specification.SpecError, match=re.escape(named)):
        specification.load(design_with(tmp_path, old, new), LIMITS)


def test_missing_specification_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(specification.SpecError, match="missing"):
        specification.load(tmp_path / "spec.toml", LIMITS)
    monkeypatch.setattr(make_ota, "HERE", tmp_path)
    assert make_ota.main([str(tmp_path / "spec.toml"), str(LIMITS)]) == 1
    assert "spec.toml: missing" in capsys.readouterr().err
    assert not (tmp_path / "ota.sch").exists()


@pytest.mark.parametrize("row", ["dc_gain", "gbw", "phase_margin", "supply_current"])
def test_missing_limit_names_the_row(tmp_path, row):
    text = re.sub(rf'name\s*=\s*"{row}"', 'name   = "renamed"', LIMITS.read_text())
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(specification.SpecError, match=row):
        specification.load(DESIGN, path)


# ----------------------------------------------------------------------------
# Load typed once
# ----------------------------------------------------------------------------

def load_pattern():
    farads = specification.load().cl_f
    picofarads = f"{farads * 1e12:g}"
    forms = [re.escape(f"{farads:g}"), re.escape(f"{farads!r}"), rf"{re.escape(picofarads)}(?:\.0*)?\s*p"]
    return re.compile(rf"(?<![\w.])(?:{'|'.join(forms)})(?![\d])", re.IGNORECASE)


def typed_loads(text):
    return [line for line in text.splitlines() if load_pattern().search(line) and not line.startswith(".param cload=")]


@pytest.mark.parametrize("path", sorted((ROOT / "ota" / "xschem").glob("tb_*.sch")) + [ROOT / "ota" / "calibrate.py"],
                         ids=lambda path: path.name)
def test_no_typed_load(path):
    assert typed_loads(path.read_text()) == []


def test_typed_load_is_found():
    assert typed_loads("CL out 0 2p") and typed_loads("cl=2e-12 + move") and typed_loads("value=2.0p}")
    assert not typed_loads("cl_f: 0.2e-12") and not typed_loads("CL out 0 {cload}")


@pytest.mark.parametrize("bench", ["tb_ac", "tb_step", "tb_psrr", "tb_noise", "tb_offset", "tb_cmrange"])
def test_netlist_takes_the_load_from_the_include(bench):
    path = ROOT / "build" / "netlist" / f"{bench}.spice"
    assert path.is_file(), f"{path} is missing; make netlists writes it"
    text = path.read_text()
    assert text.startswith("*")
    assert re.search(r"^CL out 0 \{cload\}", text, re.MULTILINE)
    assert text.count(".param cload=") == 1 and ".param vdd" not in text
    assert typed_loads(text) == []


def test_include_defines_no_vdd():
    text = (ROOT / "ota" / "xschem" / "spec.inc").read_text()
    assert text.startswith("* Generated by ")
    assert not re.search(r"\bvdd\b", text)


# The trim table, built by simulation, gives the ss/wcs/wcs die (gbw_test near
# 24 MHz) the pair 7/4, and the ff/bcs/bcs die 4/4 or 4/5. The sizing's own pick
# on its estimates should land on the same pairs.
@pytest.mark.xfail(reason="the sizing judges each die at one supply and temperature point and its GBW estimate "
                          "at ss, 1.08 V, 125 C runs high, so it picks 5/2 where the trim table picks 7/4",
                   strict=True)
def test_sizing_picks_the_pairs_of_the_trim_table(design):
    assert design.dies["slow_hot"]["pair"] == (7, 4)
    assert design.dies["fast_cold"]["pair"][0] == 4


def test_camp_holds_no_ota_design_code():
    names = {path.stem for path in (ROOT / "camp").glob("*.py")}
    assert not names & {"sizing", "calibrate", "cmrange", "spec", "supplydrop"}
    assert (ROOT / "ota" / "__init__.py").is_file()
