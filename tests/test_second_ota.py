# ============================================================================
# test_second_ota.py    Second OTA specification sized from its files
# ============================================================================

import sys
import tomllib
from pathlib import Path

import pytest

from ota import sizing, spec as specification

ROOT = Path(__file__).parents[1]
CASE = ROOT / "tests" / "cases" / "ota_second"
FIRST = (ROOT / "ota" / "spec.toml", ROOT / "signoff" / "ota.limits.toml")
SECOND = (CASE / "spec.toml", CASE / "ota.limits.toml")
SCHEMATIC = ROOT / "ota" / "xschem" / "ota.sch"

sys.path.insert(0, str(ROOT / "ota" / "xschem"))
import make_ota  # noqa: E402

# rows of the locked table that the second specification moves
MOVED = {("gbw", "min"), ("supply_current", "max")}


@pytest.fixture(scope="module")
def first():
    return sizing.size(specification.load(*FIRST))


@pytest.fixture(scope="module")
def second():
    return sizing.size(specification.load(*SECOND))


def read(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


# ----------------------------------------------------------------------------
# The second specification
# ----------------------------------------------------------------------------

def test_load_gbw_and_current_move_by_30_percent_or_more():
    one, two = specification.load(*FIRST), specification.load(*SECOND)
    for name in ("cl_f", "gbw_hz", "current_limit_a"):
        assert abs(getattr(two, name) / getattr(one, name) - 1) >= 0.3, name


def test_every_other_row_and_input_is_the_first():
    one, two = read(FIRST[1]), read(SECOND[1])
    assert one["corner"] == two["corner"]
    rows = {row["name"]: row for row in two["spec"]}
    assert set(rows) == {row["name"] for row in one["spec"]}
    for row in one["spec"]:
        for end in ("min", "max"):
            if (row["name"], end) not in MOVED:
                assert rows[row["name"]].get(end) == row.get(end), (row["name"], end)

    inputs = specification.design_inputs(SECOND[0])
    for key, value in specification.design_inputs(FIRST[0]).items():
        if key != "load.capacitance":
            assert inputs[key] == value, key


# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

def test_second_specification_writes_its_views(tmp_path, monkeypatch):
    committed = SCHEMATIC.read_text()
    monkeypatch.setattr(make_ota, "HERE", tmp_path)
    monkeypatch.setattr(sizing, "REPORT", tmp_path / "ota_sizing.md")
    assert make_ota.main([str(path) for path in SECOND]) == 0
    assert (tmp_path / "spec.inc").read_text().endswith(".param cload=1e-12\n")
    assert (tmp_path / "ota.sch").read_text() != committed
    assert SCHEMATIC.read_text() == committed


def test_estimates_at_the_picks_hold_the_second_limits(second):
    spec = second.spec
    assert sizing.failures(second) == []
    assert set(second.dies) == {"slow_hot", "fast_cold"}
    for name, die in second.dies.items():
        assert die["passed"], name
        assert die["gbw_mhz"] >= spec.gbw_hz / 1e6, name
        assert die["idd_ua"] <= spec.current_limit_a * 1e6, name


def test_design_follows_the_specification(first, second):
    assert second.cc_units != first.cc_units
    for figure in ("cc_f", "second_a"):
        assert abs(second.figures[figure] / first.figures[figure] - 1) > 0.05, figure
