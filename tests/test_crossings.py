# ============================================================================
# test_crossings.py    Judging, worst pick and failed runs of the crossings
# ============================================================================

import os
import stat
from pathlib import Path

import pytest

from ota import crossings

LIMITS = crossings.row_limits()
RESTORE = crossings.restore_limits()
CASE = {"case": "ss_wcs_bcs_1.08V_-40C", "mos": "ss", "res": "wcs", "cap": "bcs", "vdd": 1.08, "temp": -40.0}
GOOD = {"gbw_test_mhz": 26.0, "code_tail": 6.0, "code_sink": 5.0, "test_in_range": 1.0, "temp_c": -40.0,
        "vdd_v": 1.08, "idd_ua": 120.0, "gain_db": 75.0, "gbw_mhz": 30.0, "pm_deg": 68.0}

OUTPUT = """gbw_test_mhz = 2.60000000e+01
code_tail = 6
code_sink = 5
test_in_range = 1
temp_c = -40
vdd_v = 1.08
idd_ua = 1.20000000e+02
gain_db             =  7.500000e+01
gbw_mhz = 3.00000000e+01
pm_deg = 6.80000000e+01
"""


def status(**changes):
    return crossings.judge(CASE, {**GOOD, **changes}, "", LIMITS, RESTORE)


# ----------------------------------------------------------------------------
# Cases and limits
# ----------------------------------------------------------------------------

def test_limits_are_the_locked_ac_rows():
    assert set(LIMITS) == {"gain_db", "gbw_mhz", "pm_deg", "idd_ua"}
    assert LIMITS["gain_db"] == (60.0, None) and LIMITS["idd_ua"] == (None, 150.0)


def test_every_crossing_once_with_extremes_first():
    everything = crossings.cases(crossings.ranges())
    names = [case["case"] for case in everything]
    assert len(names) == 270 == len(set(names))
    extremes = crossings.cases(crossings.ranges(), "extremes")
    assert len(extremes) == 180
    assert names[:180] == [case["case"] for case in extremes]
    assert all(case["temp"] != 27 for case in extremes)


# ----------------------------------------------------------------------------
# Judging one case
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(LIMITS))
def test_case_just_past_each_limit_misses(name):
    low, high = LIMITS[name]
    past, inside = (low - 0.01, low + 0.01) if low is not None else (high + 0.01, high - 0.01)
    verdict, reason = status(**{name: past})
    assert verdict == "miss" and name in reason
    assert status(**{name: inside}) == ("pass", "")


def test_out_of_table_and_wrong_corner_miss():
    assert status(test_in_range=0.0)[0] == "miss"
    assert status(temp_c=27.0)[0] == "miss"
    assert status(vdd_v=1.2)[0] == "miss"


def test_output_is_read():
    figures, reason = crossings.read_output(OUTPUT)
    assert figures == GOOD and reason == ""


@pytest.mark.parametrize("text", [
    "",
    OUTPUT.replace("pm_deg = 6.80000000e+01\n", ""),
    OUTPUT.replace("6.80000000e+01", "6.8e+01x"),
    OUTPUT.replace("6.80000000e+01", "nan"),
    OUTPUT + "pm_deg = 5.0e+01\n",
    "Error: measure  unity  (WHEN) : out of interval\n" + OUTPUT,
])
def test_missing_or_garbled_output_is_an_error(text):
    figures, reason = crossings.read_output(text)
    assert figures is None
    assert crossings.judge(CASE, figures, reason, LIMITS, RESTORE)[0] == "error"


# ----------------------------------------------------------------------------
# Worst pick
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [((62.0, 140.0), (75.0, 120.0)), ((75.0, 120.0), (62.0, 140.0))])
def test_worst_pick_in_both_orders(first, second):
    results = [{**GOOD, "case": "a", "gain_db": first[0], "idd_ua": first[1]},
               {**GOOD, "case": "b", "gain_db": second[0], "idd_ua": second[1]}]
    worst = crossings.worst(results, LIMITS)
    low_gain = "a" if first[0] < second[0] else "b"
    assert worst["gain_db"] == (62.0, low_gain)
    assert worst["idd_ua"] == (140.0, low_gain)


# ----------------------------------------------------------------------------
# Failed runs
# ----------------------------------------------------------------------------

@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice on PATH that prints the given text and exits with the given code."""
    tools = tmp_path / "bin"
    tools.mkdir()
    models = tmp_path / "kit"
    models.mkdir()
    (models / ".spiceinit").write_text("* kit\n")
    monkeypatch.setattr(crossings, "MODELS", models)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")

    def install(text, code=0):
        (tmp_path / "output.txt").write_text(text)
        script = tools / "ngspice"
        script.write_text(f"#!/bin/sh\ncat {tmp_path / 'output.txt'}\nexit {code}\n")
        script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return install


@pytest.mark.parametrize("text, code", [
    ("doAnalyses: iteration limit reached\nop simulation(s) aborted\n", 1),
    (OUTPUT.split("idd_ua")[0], 0),
    (OUTPUT, 1),
])
def test_failed_run_is_an_error(fake_ngspice, tmp_path, text, code):
    fake_ngspice(text, code)
    result = crossings.run_case(CASE, "* body\n", Path("ota.spice"), tmp_path / "runs", LIMITS, RESTORE)
    assert result["status"] == "error"
    assert (tmp_path / "runs" / CASE["case"] / "run.sp").is_file()


def test_clean_run_passes(fake_ngspice, tmp_path):
    fake_ngspice(OUTPUT)
    result = crossings.run_case(CASE, "* body\n", Path("ota.spice"), tmp_path / "runs", LIMITS, RESTORE)
    assert result["status"] == "pass" and result["pm_deg"] == 68.0


# ----------------------------------------------------------------------------
# Summary and document
# ----------------------------------------------------------------------------

def test_summary_round_trip_lists_failures_and_unrun_cases(tmp_path):
    passing = {**CASE, **GOOD, "status": "pass", "reason": "", "cpu_s": 10.0}
    missing = {**CASE, **GOOD, "case": "ff_bcs_bcs_1.08V_125C", "status": "miss", "reason": "pm_deg 59.9 < 60",
               "pm_deg": 59.9, "cpu_s": 11.0}
    broken = {**CASE, **{name: "" for name in crossings.PRINTED}, "case": "fs_typ_typ_1.32V_27C",
              "status": "error", "reason": "no gain_db", "cpu_s": 1.0}
    path = tmp_path / "crossings.csv"
    crossings.write_summary([passing, missing, broken], {"commit": "abc1234", "command": "run"}, path)
    record, rows = crossings.read_summary(path)
    assert record == {"commit": "abc1234", "command": "run"}
    text = crossings.document(record, rows)
    assert "| 3 of 270 |" in text
    assert "| pm_deg | >= 60 deg | 59.90 | ff_bcs_bcs_1.08V_125C |" in text
    assert "ff_bcs_bcs_1.08V_125C | miss" in text and "fs_typ_typ_1.32V_27C | error" in text
    assert "267 cases below were not run" in text


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("# generated", "generated", 1),
    lambda text: text.replace(",pass,", ",passed,", 1),
])
def test_garbled_summary_is_refused(tmp_path, edit):
    path = tmp_path / "crossings.csv"
    crossings.write_summary([{**CASE, **GOOD, "status": "pass", "reason": "", "cpu_s": 1.0}],
                            {"commit": "abc1234", "command": "run"}, path)
    path.write_text(edit(path.read_text()))
    with pytest.raises(crossings.CrossingError):
        crossings.read_summary(path)


# ----------------------------------------------------------------------------
# Offset over mismatch
# ----------------------------------------------------------------------------

def test_mismatch_deck_takes_the_seed_and_the_mismatch_libraries():
    text = crossings.deck(CASE, "* body\n", Path("ota.spice"), seed=17, mismatch=True)
    assert ".option seed=17\n" in text
    assert "mos_ss_mismatch" in text and "res_wcs_mismatch" in text and "cap_bcs_mismatch" in text
    assert "mismatch" not in crossings.deck(CASE, "* body\n", Path("ota.spice"))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_cases_by_least_margin_in_both_orders(order):
    near_gain = {**GOOD, "case": "a", "status": "pass", "gain_db": 60.6}
    near_current = {**GOOD, "case": "b", "status": "pass", "idd_ua": 149.0}
    far = {**GOOD, "case": "c", "status": "pass"}
    broken = {**CASE, **{name: "" for name in crossings.PRINTED}, "case": "d", "status": "error"}
    picked = crossings.worst_cases([far, broken, near_gain, near_current][::order], LIMITS)
    assert [result["case"] for result in picked] == ["b", "a"]


def test_offset_spread_and_a_failed_sample():
    low, high, _ = crossings.offset_row()
    samples = [{"status": "pass", "offset_mv": value} for value in (-1.0, 0.0, 1.0)]
    mean, sigma, holds = crossings.spread(samples, low, high)
    assert mean == 0.0 and sigma == pytest.approx(1.0) and holds
    assert not crossings.spread(samples + [{"status": "error", "offset_mv": ""}], low, high)[2]
    assert not crossings.spread([{"status": "pass", "offset_mv": value} for value in (-2.0, 0.0, 2.0)],
                                low, high)[2]
