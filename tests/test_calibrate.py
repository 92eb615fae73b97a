# ============================================================================
# test_calibrate.py    Trim table rules, bands and the stale-table check
# ============================================================================

import math
import shutil
from pathlib import Path

import pytest

from ota import calibrate

ROOT = Path(__file__).parents[1]
NETLIST = ROOT / "build" / "netlist" / "ota.spice"
GOOD = {"gain_db": 75.0, "gbw_mhz": 30.0, "pm_deg": 70.0, "idd_ua": 120.0}


def everywhere(**changes):
    return {point: {**GOOD, **changes} for point in calibrate.POINTS}


# ----------------------------------------------------------------------------
# Margins
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, just_past, just_inside", [
    ("gain_db", 62.99, 63.01),
    ("gbw_mhz", 21.99, 22.01),
    ("pm_deg", 62.99, 63.01),
    ("idd_ua", 142.51, 142.49),
])
def test_calibration_margin_edges(name, just_past, just_inside):
    assert calibrate.worst_margin(everywhere(**{name: just_past}))[0] < 0
    assert calibrate.worst_margin(everywhere(**{name: just_inside}))[0] > 0


@pytest.mark.parametrize("first, second", [((62.0, 80.0), (75.0, 61.0)), ((75.0, 61.0), (62.0, 80.0))])
def test_worst_point_and_row_in_both_orders(first, second):
    points = {calibrate.POINTS[0]: {**GOOD, "gain_db": first[0], "pm_deg": first[1]},
              calibrate.POINTS[1]: {**GOOD, "gain_db": second[0], "pm_deg": second[1]}}
    value, row, point = calibrate.worst_margin(points)
    # 62 dB is 1 dB under 63 (1/60 of the limit), 61 deg 2 deg under 63 (2/60)
    assert row == "pm_deg"
    assert point == (calibrate.POINTS[0] if first[1] == 61.0 else calibrate.POINTS[1])
    assert value == pytest.approx(-2 / 60)


def test_guard_never_under_five_percent():
    assert calibrate.guard_from({"temperature_c": 0.001, "ibias": 0.1, "lag_deg": 0.01, "load_f": 1e9}) == 0.05
    wide = calibrate.guard_from({"temperature_c": 0.03, "ibias": 2.0, "lag_deg": 0.1, "load_f": 1e10})
    assert wide == pytest.approx(0.03 + 0.01 + 0.01 + 0.001)


# ----------------------------------------------------------------------------
# Bands
# ----------------------------------------------------------------------------

def model(speeds):
    """Fake dies: GBW scales with the tail units, current with both, PM falls as the sink drops."""
    calls = []

    def evaluate(die, pair):
        calls.append((die, pair))
        tail, sink = pair
        figures = {}
        for point in calibrate.POINTS:
            speed = speeds[die][point]
            figures[point] = {"gain_db": 75.0, "gbw_mhz": speed * (3 + tail) / 7,
                              "pm_deg": 70.0 - 4.0 * max(0, tail - sink - 1),
                              "idd_ua": 60.0 + 2.5 * (3 + tail) + 6.0 * (3 + sink)}
        return figures
    return evaluate, calls


def flat(gbw):
    return {point: gbw for point in calibrate.POINTS}


def test_pair_must_hold_at_every_supply_and_temperature():
    # DR-13: the slow die reaches 37.6 MHz at 4/4 cold and 16.8 MHz hot
    slow = {point: (37.6 if point[1] < 0 else 16.8 if point[1] > 100 else 25.0) for point in calibrate.POINTS}
    evaluate, _ = model({"slow": slow})
    table = calibrate.bands({"slow": 20.0}, evaluate, 0.05)
    tail = table[0]["pair"][0]
    cold_only = min(t for t in range(8) if 37.6 * (3 + t) / 7 >= 22)
    assert cold_only < tail == 7
    assert table[0]["passed"]


def test_least_current_pair_is_taken_and_cheaper_fail():
    evaluate, _ = model({"die": flat(30.0)})
    table = calibrate.bands({"die": 25.0}, evaluate, 0.05)
    pair = table[0]["pair"]
    order = sorted(calibrate.PAIRS, key=calibrate.current_order)
    assert 30.0 * (3 + pair[0]) / 7 >= 22
    for cheaper in order[:order.index(pair)]:
        assert calibrate.worst_margin(evaluate("die", cheaper))[0] < 0


def test_higher_gbw_test_never_gets_a_higher_tail():
    speeds = {f"d{k}": flat(16.0 + 4 * k) for k in range(8)}
    tests = {f"d{k}": 12.0 + 3.5 * k for k in range(8)}
    evaluate, _ = model(speeds)
    table = calibrate.bands(tests, evaluate, 0.05)
    tails = [band["pair"][0] for band in table]
    assert tails == sorted(tails, reverse=True)
    assert all(band["passed"] for band in table)


def test_die_read_high_is_covered_by_the_band_it_lands_in():
    # DR-16: a die 3.5 % below an edge, read 3.7 % high, lands above the edge
    speeds = {"slow": flat(16.0), "fast": flat(40.0), "middle": flat(22.0)}
    edge = math.sqrt(20.0 * 30.0)
    tests = {"slow": 20.0, "fast": 30.0, "middle": edge / 1.035}
    evaluate, _ = model(speeds)
    table = calibrate.bands(tests, evaluate, 0.05)
    read = tests["middle"] * 1.037
    pair, inside = calibrate.lookup(table, read)
    assert inside
    assert calibrate.worst_margin(evaluate("middle", pair))[0] >= 0


def test_band_with_no_passing_pair_is_marked_failing():
    evaluate, _ = model({"dead": flat(8.0)})
    table = calibrate.bands({"dead": 5.0}, evaluate, 0.05)
    assert not table[0]["passed"]
    assert table[0]["pair"][0] == 7    # the largest worst margin is at the most tail current


def test_lookup_outside_the_table_takes_the_end_band():
    evaluate, _ = model({"slow": flat(16.0), "fast": flat(40.0)})
    table = calibrate.bands({"slow": 20.0, "fast": 30.0}, evaluate, 0.05)
    table[0]["low"] = 15.0
    assert calibrate.lookup(table, 10.0) == (table[0]["pair"], False)
    assert calibrate.lookup(table, 1e6)[0] == table[-1]["pair"]


def test_there_are_33_candidate_pairs():
    assert len(calibrate.PAIRS) == 33
    assert all(tail - 3 <= sink <= tail + 1 for tail, sink in calibrate.PAIRS)


# ----------------------------------------------------------------------------
# Stale-table check
# ----------------------------------------------------------------------------

@pytest.fixture
def table(tmp_path):
    folder = tmp_path / "trim"
    evaluate, _ = model({"a": flat(30.0)})
    calibrate.write(calibrate.bands({"a": 25.0}, evaluate, 0.05), {"a": 25.0}, 0.05,
                    calibrate.fingerprint(NETLIST), folder)
    return folder


def test_table_of_this_netlist_passes(table):
    assert calibrate.check(NETLIST, table) == calibrate.fingerprint(NETLIST)


def test_comment_lines_do_not_change_the_fingerprint(table, tmp_path):
    copy = tmp_path / "ota.spice"
    copy.write_text("** sch_path: /elsewhere/ota.sch\n" + "\n".join(NETLIST.read_text().splitlines()[1:]) + "\n")
    assert calibrate.check(copy, table)


def test_one_more_cc_unit_makes_the_table_stale(table, tmp_path):
    # DR-17: 40 fF more across Cc
    copy = tmp_path / "ota.spice"
    copy.write_text(NETLIST.read_text().replace(".ends", "XCc17 nc out cap_cmim w=5.5e-06 l=5.5e-06 m=1\n.ends"))
    with pytest.raises(calibrate.CalibrationError, match="another netlist"):
        calibrate.check(copy, table)


@pytest.mark.parametrize("case", ["no table", "no fingerprint", "no netlist"])
def test_check_cannot_run(table, tmp_path, case):
    netlist = NETLIST
    if case == "no table":
        shutil.rmtree(table)
    elif case == "no fingerprint":
        path = table / "trim_table.csv"
        path.write_text("\n".join(line for line in path.read_text().splitlines() if "sha256" not in line))
    else:
        netlist = tmp_path / "none.spice"
    with pytest.raises(calibrate.CalibrationError):
        calibrate.check(netlist, table)


def test_committed_table_matches_the_netlist():
    assert calibrate.check()


# ----------------------------------------------------------------------------
# Rz move on either netlist
# ----------------------------------------------------------------------------

SCHEMATIC_STRIP = "XRz1 y nr1 vss rppd w=1e-06 l=4.9e-06 m=1 b=0\n"
EXTRACTED_STRIP = "X11 net_51 net_49 vss rppd l=4.9u w=1u b=0 postsim=1\n"


def strip_ohms(line):
    words = dict(word.split("=") for word in line.split() if word[:2] in ("w=", "l="))
    width, length = calibrate._metres(words["w"]), calibrate._metres(words["l"])
    return 260.0 * length / width + 70e-6 / width


@pytest.mark.parametrize("line", [SCHEMATIC_STRIP, EXTRACTED_STRIP])
@pytest.mark.parametrize("scale", [0.97, 1.03])
def test_rz_move_scales_either_netlist(tmp_path, line, scale):
    netlist = tmp_path / "ota.spice"
    netlist.write_text(".subckt ota a b\n" + line + ".ends\n")
    moved = next(text for text in calibrate._subckt(netlist, scale).splitlines() if "rppd" in text)
    # hand value of the strip: 260 ohm/sq x 4.9 + 70 ohm = 1344 ohm
    assert strip_ohms(line) == pytest.approx(1344.0)
    assert strip_ohms(moved) == pytest.approx(1344.0 * scale, rel=1e-5)


def test_rz_move_without_a_strip_fails(tmp_path):
    netlist = tmp_path / "ota.spice"
    netlist.write_text(".subckt ota a b\nXM1 a b b b sg13_lv_nmos w=1u l=1u\n.ends\n")
    assert calibrate._subckt(netlist) == netlist.read_text()
    with pytest.raises(calibrate.CalibrationError, match="no rppd strip"):
        calibrate._subckt(netlist, 1.03)


def test_rz_strip_without_its_length_fails(tmp_path):
    netlist = tmp_path / "ota.spice"
    netlist.write_text(".subckt ota a b\nX11 a b vss rppd w=1u b=0\n.ends\n")
    with pytest.raises(calibrate.CalibrationError, match="without w and l"):
        calibrate._subckt(netlist, 1.03)
