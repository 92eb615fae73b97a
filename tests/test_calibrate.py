# ============================================================================
# test_calibrate.py    Trim table rules, bands, files and the stale-table check
# ============================================================================

import math
import shutil
import tomllib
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


def test_failing_band_keeps_its_own_die_within_the_limits():
    # No pair clears the 3 deg PM margin. Pair 2/1 keeps PM at 61 deg on the die
    # but sits under the GBW margin; 5/5 has the larger worst margin and misses the current limit.
    def evaluate(die, pair):
        tail, sink = pair
        values = {(2, 1): (61.0, 20.5, 120.0), (5, 5): (62.0, 40.0, 151.0)}.get(pair, (50.0, 40.0, 120.0))
        return {point: {"gain_db": 75.0, "gbw_mhz": values[1], "pm_deg": values[0], "idd_ua": values[2]}
                for point in calibrate.POINTS}

    assert calibrate.worst_margin(evaluate("die", (5, 5)))[0] > calibrate.worst_margin(evaluate("die", (2, 1)))[0]
    table = calibrate.bands({"die": 25.0}, evaluate, 0.05)
    assert not table[0]["passed"]
    assert table[0]["pair"] == (2, 1)
    assert calibrate.worst_margin(evaluate("die", (2, 1)), calibrate.BARE_LIMITS)[0] >= 0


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
# Dies under a limit, corners and report
# ----------------------------------------------------------------------------

def built(speeds, tests):
    evaluate, _ = model(speeds)
    return evaluate, calibrate.bands(tests, evaluate, 0.05)


def test_die_under_a_limit_is_named(tmp_path):
    # the weak die reaches 19.5 MHz at 7/x hot, under the 20 MHz limit and not only the margin
    speeds = {("tt", "typ", "typ"): flat(30.0), ("ss", "wcs", "wcs"): flat(19.5 * 7 / 10)}
    tests = {("tt", "typ", "typ"): 27.0, ("ss", "wcs", "wcs"): 24.0}
    evaluate, table = built(speeds, tests)
    misses = calibrate.limit_misses(tests, table, evaluate)
    assert [miss["die"] for miss in misses] == [("ss", "wcs", "wcs")]
    assert misses[0]["rows"] == ["gbw_mhz"] and misses[0]["value"] == pytest.approx(19.5)

    lines = []
    calibrate.log_misses(misses, lines.append)
    assert "ss/wcs/wcs" in lines[0] and "gbw_mhz" in lines[0]

    path = tmp_path / "ota.dies.toml"
    calibrate.write_corners(misses, path)
    corners = tomllib.loads(path.read_text())["corner"]
    assert corners == [{"name": "die_ss_wcs_wcs", "process": "ss", "vdd": 1.2, "temp": 27, "res": "wcs", "cap": "wcs"}]
    assert path.read_text().splitlines()[3].startswith("# Generated by ")


def test_die_that_misses_only_a_margin_is_no_corner():
    # 21 MHz misses the 22 MHz calibration margin but meets the 20 MHz limit
    speeds = {("ss", "wcs", "wcs"): flat(21.0 * 7 / 10)}
    evaluate, table = built(speeds, {("ss", "wcs", "wcs"): 24.0})
    assert not table[0]["passed"]
    assert calibrate.limit_misses({("ss", "wcs", "wcs"): 24.0}, table, evaluate) == []


def test_typical_passives_are_left_to_the_kit(tmp_path):
    miss = {"die": ("fs", "typ", "bcs"), "pair": (4, 4), "rows": ["pm_deg"]}
    path = tmp_path / "dies.toml"
    calibrate.write_corners([miss], path)
    assert tomllib.loads(path.read_text())["corner"] == [
        {"name": "die_fs_typ_bcs", "process": "fs", "vdd": 1.2, "temp": 27, "cap": "bcs"}]


def test_signoff_includes_the_die_corners():
    config = tomllib.loads((ROOT / "signoff" / "ota.toml").read_text())
    assert str(calibrate.CORNERS.relative_to(ROOT)) in config["include"]


def test_no_miss_writes_no_corner(tmp_path):
    path = tmp_path / "dies.toml"
    calibrate.write_corners([], path)
    assert tomllib.loads(path.read_text()) == {}


@pytest.mark.parametrize("first, second", [((25.0, 150.0), (30.0, 120.0)), ((30.0, 120.0), (25.0, 150.0))])
def test_worst_per_row_in_both_orders(first, second):
    points = {calibrate.POINTS[0]: {**GOOD, "gbw_mhz": first[0], "idd_ua": first[1]},
              calibrate.POINTS[1]: {**GOOD, "gbw_mhz": second[0], "idd_ua": second[1]}}
    worst = calibrate.worst_per_row(points)
    low = calibrate.POINTS[0] if first[0] == 25.0 else calibrate.POINTS[1]
    assert worst["gbw_mhz"] == (25.0, low) and worst["idd_ua"] == (150.0, low)


def test_report_lists_every_die_and_the_pairs_left_out(tmp_path):
    dies = [("tt", "typ", "typ"), ("ss", "wcs", "wcs")]
    speeds = {dies[0]: flat(30.0), dies[1]: flat(30.0)}
    tests = {dies[0]: 27.0, dies[1]: 24.0}
    evaluate, table = built(speeds, tests)
    scans = {dies[1]: {pair: evaluate(dies[1], pair) for pair in calibrate.ALL_PAIRS}}
    path = tmp_path / "trim_report.md"
    calibrate.write_report(table, tests, evaluate, [], scans, path)
    text = path.read_text()
    assert text.splitlines()[2].startswith("Generated by ")
    assert "| tt/typ/typ | 27.000 |" in text and "| ss/wcs/wcs | 24.000 |" in text
    rows = [line for line in text.splitlines() if line.startswith("| ") and "/" in line.split("|")[1]
            and line.split("|")[1].strip()[0].isdigit()]
    assert len(rows) == 64
    # 3/7 draws more sink current than the rule allows and still clears every margin in the model
    assert "| 3/7 | no |" in text
    left_out = [line for line in text.splitlines() if line.startswith("Pairs left out by the 33-pair rule")]
    assert left_out[0].startswith("Pairs left out by the 33-pair rule that clear every calibration margin: ")
    assert "3/7" in left_out[0]
    assert "The largest worst margin within the rule is " in text


def test_report_says_when_the_rule_leaves_out_no_passing_pair(tmp_path):
    die = ("ff", "bcs", "bcs")
    evaluate, table = built({die: flat(30.0)}, {die: 30.0})

    def strict(die, pair):
        figures = evaluate(die, pair)
        if pair in calibrate.PAIRS:
            return figures
        return {point: {**values, "pm_deg": 50.0} for point, values in figures.items()}
    scans = {die: {pair: strict(die, pair) for pair in calibrate.ALL_PAIRS}}
    path = tmp_path / "trim_report.md"
    calibrate.write_report(table, {die: 30.0}, strict, [], scans, path)
    text = path.read_text()
    assert "Pairs left out by the 33-pair rule that clear every calibration margin: none." in text
    assert "Pairs left out by the 33-pair rule that meet every limit: none." in text


# ----------------------------------------------------------------------------
# Rz move on both netlist forms
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("line", ["XRz1 y nr1 vss rppd w=1e-06 l=4.9e-06 m=1 b=0",
                                  "X54 net_1 net_2 vss__label10xt100 rppd l=4.9u w=1u b=0 postsim=1"])
def test_rz_move_reaches_schematic_and_extracted_rppd(tmp_path, line):
    path = tmp_path / "ota.spice"
    path.write_text(f".subckt ota a b\n{line}\n.ends\n")
    moved = calibrate._subckt(path, 1.03).splitlines()[1]
    length = calibrate._number(moved.split(" l=")[1].split()[0])
    ohms = 260.0 * length / 1e-6 + 70e-6 / 1e-6
    assert ohms == pytest.approx((260.0 * 4.9 + 70.0) * 1.03)
    assert calibrate._subckt(path) == path.read_text()


def test_rz_move_without_rppd_cannot_run(tmp_path):
    path = tmp_path / "ota.spice"
    path.write_text(".subckt ota a b\nR1 a b 1k\n.ends\n")
    with pytest.raises(calibrate.CalibrationError, match="no rppd"):
        calibrate._subckt(path, 1.03)


# ----------------------------------------------------------------------------
# Sources of the table
# ----------------------------------------------------------------------------

CELL = """include = ["signoff/ota.limits.toml", "signoff/ota.dies.toml"]

[[cell]]
name       = "ota"
layout     = "build/gds/ota.gds"
schematic  = "build/netlist/ota.spice"
parasitics = "rc"
"""


@pytest.fixture
def project(tmp_path):
    """A small copy of the table's sources: netlist, layout script with two library modules, configuration."""
    root = tmp_path / "project"
    for name, text in {"build/netlist/ota.spice": "** sch_path: /somewhere/ota.sch\n.subckt ota a b\nR1 a b 1k\n.ends\n",
                       "ota/layout.py": "import sys\nfrom camp import capacitor  # noqa\n",
                       "camp/__init__.py": "",
                       "camp/capacitor.py": "from . import route\nfrom .component import Component\n",
                       "camp/route.py": "WIDTH = 0.3\n",
                       "camp/component.py": "class Component:\n    pass\n",
                       "camp/rules.py": "LIMIT = 1\n",
                       "signoff/ota.toml": CELL}.items():
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text(text)
    return root


TOOLS = {"signoff": ["echo", "signoff 1.6c"], "magic": ["echo", "8.3.629"]}
KEYS = calibrate.reference_keys((5, 5))
FIGURES = [26.5, 67.3, 63.5]
REFERENCE = list(zip(KEYS, FIGURES))


@pytest.fixture
def table(project):
    folder = project / "ota" / "trim"
    evaluate, _ = model({"a": flat(30.0)})
    stamp = calibrate.sources(project, TOOLS)
    calibrate.write(calibrate.bands({"a": 25.0}, evaluate, 0.05), {"a": 25.0}, 0.05, stamp, REFERENCE, folder)
    (project / "build" / "extracted").mkdir(parents=True)
    (project / "build" / "extracted" / "ota.spice").write_text(".subckt ota a b\n.ends\n")
    return folder


def checked(project, table, figures=FIGURES, tools=TOOLS):
    return calibrate.check(table, project / "build" / "extracted" / "ota.spice", project,
                           measured=lambda keys: list(figures), tools=tools, log=lambda line: None)


def test_layout_sources_follow_the_imports(project):
    assert calibrate.layout_files(project) == ["camp/__init__.py", "camp/capacitor.py", "camp/component.py",
                                               "camp/route.py", "ota/layout.py"]


def test_table_of_these_sources_and_figures_passes(project, table):
    assert checked(project, table) == []
    header = (table / "trim_table.csv").read_text()
    assert "# figure pm_deg ff/bcs/bcs 5/5 1.32 V -40 C 63.5000" in header
    assert "* source extraction sha256:" in (table / "trim_table.inc").read_text()


@pytest.mark.parametrize("name, edit", [
    ("schematic", lambda root: (root / "build/netlist/ota.spice").write_text(".subckt ota a b\nR1 a b 2k\n.ends\n")),
    ("layout", lambda root: (root / "ota/layout.py").write_text("import sys\nfrom camp import capacitor  # moved\n")),
    ("layout", lambda root: (root / "camp/route.py").write_text("WIDTH = 0.35\n")),
    ("extraction", lambda root: (root / "signoff/ota.toml").write_text(CELL.replace('"rc"', '"c"'))),
])
def test_table_one_source_change_old_fails(project, table, name, edit):
    edit(project)
    misses = checked(project, table)
    assert len(misses) == 1 and misses[0].startswith(f"source {name} differs")


@pytest.mark.parametrize("name", ["signoff", "magic"])
def test_other_tool_version_fails(project, table, name):
    tools = {**TOOLS, name: ["echo", "9.9"]}
    misses = checked(project, table, tools=tools)
    assert len(misses) == 1 and misses[0].startswith(f"source {name} differs")


def test_other_kit_fails(project, table, tmp_path, monkeypatch):
    kit = tmp_path / "pdk" / calibrate.KIT
    for name in calibrate.KIT_FILES:
        (kit / name).parent.mkdir(parents=True, exist_ok=True)
        (kit / name).write_text("nokit\n") if "." in Path(name).name else (kit / name).mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    misses = checked(project, table)
    assert len(misses) == 1 and misses[0].startswith("source kit differs")


def test_unrelated_files_and_comments_keep_the_sources(project, table):
    (project / "camp" / "rules.py").write_text("LIMIT = 2\n")
    (project / "signoff" / "ota.toml").write_text(CELL + "\n# a corner more\n[[corner]]\nname = \"x\"\n")
    path = project / "build/netlist/ota.spice"
    path.write_text(path.read_text().replace("/somewhere/", "/elsewhere/"))
    assert checked(project, table) == []


@pytest.mark.parametrize("index, factor, passes", [(0, 1.006, False), (0, 0.994, False),
                                                   (0, 1.0049, True), (0, 0.9951, True)])
def test_gbw_test_move(project, table, index, factor, passes):
    figures = list(FIGURES)
    figures[index] *= factor
    misses = checked(project, table, figures)
    assert (misses == []) == passes
    if not passes:
        assert misses[0].startswith("gbw_test of tt/typ/typ at 4/4, 1.2 V, 27 C moved")


@pytest.mark.parametrize("index, step, passes", [(1, 0.4, False), (1, -0.4, False), (2, 0.4, False), (2, -0.4, False),
                                                 (1, 0.29, True), (2, -0.29, True)])
def test_phase_margin_move(project, table, index, step, passes):
    figures = list(FIGURES)
    figures[index] += step
    misses = checked(project, table, figures)
    assert (misses == []) == passes
    if not passes:
        die = "tt/typ/typ at 4/4, 1.2 V, 27 C" if index == 1 else "ff/bcs/bcs at 5/5, 1.32 V, -40 C"
        assert misses[0].startswith(f"phase margin of {die} moved")


def test_sources_are_checked_before_any_run(project, table):
    (project / "camp" / "route.py").write_text("WIDTH = 0.4\n")

    def never(keys):
        raise AssertionError("ran ngspice on a stale table")
    assert calibrate.check(table, project / "build/extracted/ota.spice", project, measured=never, tools=TOOLS,
                           log=lambda line: None)


def edit_header(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


@pytest.mark.parametrize("case", ["no table", "no source line", "garbled source", "two figures", "garbled figure",
                                  "other die", "no extracted netlist", "no netlist", "no layout module", "no config",
                                  "two ota cells", "missing tool", "failing tool", "no kit"])
def test_check_cannot_run(project, table, tmp_path, monkeypatch, case):
    csv = table / "trim_table.csv"
    tools = TOOLS
    if case == "no table":
        shutil.rmtree(table)
    elif case == "no source line":
        csv.write_text("\n".join(line for line in csv.read_text().splitlines() if "source magic" not in line))
    elif case == "garbled source":
        edit_header(csv, "# source magic", "# source magik")
    elif case == "two figures":
        csv.write_text("\n".join(line for line in csv.read_text().splitlines() if "ff/bcs/bcs" not in line))
    elif case == "garbled figure":
        edit_header(csv, "67.3000", "67,3")
    elif case == "other die":
        edit_header(csv, "ff/bcs/bcs", "ss/wcs/wcs")
    elif case == "no extracted netlist":
        (project / "build" / "extracted" / "ota.spice").unlink()
    elif case == "no netlist":
        (project / "build" / "netlist" / "ota.spice").unlink()
    elif case == "no layout module":
        (project / "camp" / "route.py").unlink()
    elif case == "no config":
        (project / "signoff" / "ota.toml").unlink()
    elif case == "two ota cells":
        (project / "signoff" / "ota.toml").write_text(CELL + CELL.split("\n", 2)[2])
    elif case == "missing tool":
        tools = {**TOOLS, "magic": ["nosuchtool", "--version"]}
    elif case == "failing tool":
        tools = {**TOOLS, "magic": ["false"]}
    else:
        monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(calibrate.CalibrationError):
        checked(project, table, tools=tools)


def test_machine_tools_and_kit_are_read():
    found = calibrate.sources()
    assert set(found) == set(calibrate.SOURCES)
    assert found["signoff"].startswith("signoff ") and found["magic"][0].isdigit()
    assert found["kit"].startswith("sha256:")


def test_committed_table_records_its_sources():
    recorded, keys, values = calibrate.read_header()
    assert recorded == calibrate.sources()


# ----------------------------------------------------------------------------
# Rz move on either netlist
# ----------------------------------------------------------------------------

SCHEMATIC_STRIP = "XRz1 y nr1 vss rppd w=1e-06 l=4.9e-06 m=1 b=0\n"
EXTRACTED_STRIP = "X11 net_51 net_49 vss rppd l=4.9u w=1u b=0 postsim=1\n"


def strip_ohms(line):
    words = dict(word.split("=") for word in line.split() if word[:2] in ("w=", "l="))
    width, length = calibrate._number(words["w"]), calibrate._number(words["l"])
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
    with pytest.raises(calibrate.CalibrationError, match="no rppd"):
        calibrate._subckt(netlist, 1.03)


def test_rz_strip_without_its_length_fails(tmp_path):
    netlist = tmp_path / "ota.spice"
    netlist.write_text(".subckt ota a b\nX11 a b vss rppd w=1u b=0\n.ends\n")
    with pytest.raises(calibrate.CalibrationError, match="without w and l"):
        calibrate._subckt(netlist, 1.03)
