# ============================================================================
# test_cace.py    CACE datasheet, its deck cut, figures and comparison
# ============================================================================

import csv
from pathlib import Path

import pytest
import yaml

from ota.cace import compare, deck, figures, make_datasheet

ROOT = Path(__file__).parents[1]
LIMITS = ROOT / "signoff" / "ota.limits.toml"
CONFIG = ROOT / "signoff" / "ota.toml"


# ----------------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------------

def test_datasheet_matches_its_generator():
    assert make_datasheet.main(["--check"]) == 0


def test_row_held_by_every_sample_stays_with_signoff():
    # trim_lookup reads code_error, which only the offset bench's post script prints
    sheet = make_datasheet.build(LIMITS, CONFIG)
    assert "code_error" not in yaml.safe_dump(sheet)
    assert "offset_abs_mv" in sheet["parameters"]["offset_tt"]["spec"]


def test_datasheet_limits_follow_the_locked_table(tmp_path):
    moved = tmp_path / "limits.toml"
    moved.write_text(LIMITS.read_text().replace("min    = 20\n", "min    = 21\n", 1))
    sheet = make_datasheet.build(moved, CONFIG)
    for corner in ("tt", "ss_hot", "fs"):
        assert sheet["parameters"][f"ac_{corner}"]["spec"]["gbw_mhz"]["minimum"]["value"] == 21
    assert make_datasheet.build()["parameters"]["ac_tt"]["spec"]["gbw_mhz"]["minimum"]["value"] == 20


def test_datasheet_covers_every_corner_and_point():
    sheet = make_datasheet.build()
    parameters = sheet["parameters"]
    for corner in ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf", "fs"):
        for bench in ("ac", "step", "psrr", "noise", "offset", "ac_range", "offset_mc"):
            assert f"{bench}_{corner}" in parameters
    hot = parameters["ac_ss_hot"]["conditions"]
    assert (hot["mos"]["enumerate"], hot["res"]["enumerate"], hot["dio"]["enumerate"]) == (["ss"], ["wcs"], ["ss"])
    assert (hot["temperature"]["enumerate"], hot["vdd"]["enumerate"]) == ([125], [1.08])
    extremes = parameters["ac_range_fs"]["conditions"]
    assert (extremes["temperature"]["enumerate"], extremes["vdd"]["enumerate"]) == ([-40, 125], [1.08, 1.32])
    assert parameters["offset_mc_tt"]["conditions"]["sample"]["enumerate"] == list(range(1, 101))
    assert parameters["noise_tt"]["spec"]["vn_1mhz_nv"]["maximum"] == {"value": 30, "fail": False}


def test_datasheet_refuses_a_row_without_limit(tmp_path):
    broken = tmp_path / "limits.toml"
    broken.write_text(LIMITS.read_text().replace("min    = 60\nunit   = \"dB\"", "unit   = \"dB\"", 1))
    with pytest.raises(make_datasheet.DatasheetError, match="no limit"):
        make_datasheet.build(broken, CONFIG)


def test_datasheet_refuses_garbled_tables(tmp_path):
    garbled = tmp_path / "limits.toml"
    garbled.write_text("[[corner]\n")
    with pytest.raises(make_datasheet.DatasheetError, match="not TOML"):
        make_datasheet.build(garbled, CONFIG)
    with pytest.raises(make_datasheet.DatasheetError, match="missing"):
        make_datasheet.build(tmp_path / "none.toml", CONFIG)


# ----------------------------------------------------------------------------
# Deck cut
# ----------------------------------------------------------------------------

DECK = """** sch_path: tb.sch
x1 vdd 0 inp inn out ota
.control
op
.endc
.subckt ota vdd vss inp inn out
M1 a b c d nmos
.ends
.end
"""


def test_deck_keeps_the_bench_and_drops_the_ota():
    text = deck.cut(DECK)
    assert "x1 vdd 0 inp inn out ota" in text and ".control" in text
    assert ".subckt" not in text and "M1" not in text and "\n.end\n" not in text


@pytest.mark.parametrize("broken, says", [
    (DECK.replace("** sch_path", "sch_path"), "title"),
    (DECK.replace(".subckt ota", ".subckt other"), "other than ota"),
    (DECK.replace(".ends\n", ".ends\n.subckt ota x\n.ends\n"), "2 definitions"),
    (DECK.replace(".ends\n", ""), "no .ends"),
    (DECK.replace(".end\n", "").replace(".ends", ".ends\n"), "no .end"),
    (DECK.replace(".control\nop\n.endc\n", ""), "no control"),
    ("", "title"),
])
def test_deck_refuses_a_broken_deck(broken, says):
    with pytest.raises(deck.DeckError, match=says):
        deck.cut(broken)


def test_deck_cuts_every_bench_netlist():
    netlists = [ROOT / "build" / "netlist" / f"{name}.spice" for name in ("tb_ac", "tb_step", "tb_psrr", "tb_noise", "tb_offset")]
    for netlist in netlists:
        assert netlist.is_file(), f"{netlist} missing; make netlists"
        assert ".subckt ota" not in deck.cut(netlist.read_text(), str(netlist))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
gbw_test_mhz = 26.5567
code_tail                                    5
gain_db             =  7.837904e+01
slew_rise_vus       =  2.131113e+01 at=  5.051000e-07
pm_deg = 6.82241000e+01
pm_deg = 6.9e+01
"""


def test_figures_read_every_printed_figure():
    found = figures.parse(LOG)
    assert found == {"gbw_test_mhz": 26.5567, "gain_db": 78.37904, "slew_rise_vus": 21.31113, "pm_deg": 69.0}


def test_figures_refuse_a_log_without_figures_or_with_nan():
    with pytest.raises(figures.FiguresError, match="no figures"):
        figures.parse("Error: measure gain_db failed\n")
    with pytest.raises(figures.FiguresError, match="not finite"):
        figures.parse("gain_db = 1e999\n")


def test_spread_is_the_same_in_either_order():
    low = {"offset_mv": -1.0}
    high = {"offset_mv": 3.0}
    forward, backward = figures.spread([low, high]), figures.spread([high, low])
    assert forward["offset_mv_low"] == backward["offset_mv_low"]
    assert forward["offset_mv_high"] == pytest.approx([1.0 + 3 * 2 ** 1.5])
    assert forward["offset_mv_low"] == pytest.approx([1.0 - 3 * 2 ** 1.5])


def test_spread_refuses_one_sample_or_unlike_samples():
    with pytest.raises(figures.FiguresError, match="at least 2"):
        figures.spread([{"offset_mv": 1.0}])
    with pytest.raises(figures.FiguresError, match="unlike the first"):
        figures.spread([{"offset_mv": 1.0}, {"other": 1.0}])


def test_postprocess_reads_one_run_and_fails_without_its_log(tmp_path):
    (tmp_path / figures.LOG).write_text("psrr_1khz_db = 75.5\n")
    assert figures.postprocess({}, {"simpath": str(tmp_path)}) == {"psrr_1khz_db": [75.5]}
    with pytest.raises(figures.FiguresError, match="missing"):
        figures.postprocess({}, {"simpath": str(tmp_path / "none")})


def test_postprocess_needs_every_sample(tmp_path):
    for index, value in enumerate((1.0, 2.0, 4.0)):
        run = tmp_path / f"run_{index}"
        run.mkdir()
        (run / figures.LOG).write_text(f"offset_mv = {value}\n")
    found = figures.postprocess({}, {"simpath": str(tmp_path / "run_2"), "sample": [1, 2, 3]})
    assert sorted(found["offset_mv"]) == [1.0, 2.0, 4.0]
    with pytest.raises(figures.FiguresError, match="3 sample logs for 4 samples"):
        figures.postprocess({}, {"simpath": str(tmp_path / "run_2"), "sample": [1, 2, 3, 4]})


def fake_run(path, parameter, header, row, plots=()):
    folder = path / "RUN_1" / "parameters" / parameter
    folder.mkdir(parents=True, exist_ok=True)
    (path / "RUN_1" / "summary.md").write_text("# summary\n")
    (folder / "simulation_summary.csv").write_text(",".join(header) + "\n" + ",".join(row) + "\n")
    for plot in plots:
        (folder / f"{plot}.png").write_bytes(b"png")


def test_check_finds_a_missing_plot_result_or_summary(tmp_path):
    datasheet = tmp_path / "ota.yaml"
    datasheet.write_text(yaml.safe_dump({"parameters": {
        "ac_tt": {"spec": {"gain_db": {}}, "plot": {"gain_db_vs_temperature": {}}},
        "ac_ss": {"spec": {"gain_db": {}}}}}))
    fake_run(tmp_path / "good", "ac_tt", ["run", "gain_db"], ["run_0", "78.4"], ["gain_db_vs_temperature"])
    assert figures.check(tmp_path / "good", datasheet, ["*_tt"]) == []
    fake_run(tmp_path / "noplot", "ac_tt", ["run", "gain_db"], ["run_0", "78.4"])
    assert figures.check(tmp_path / "noplot", datasheet, ["*_tt"]) == ["ac_tt: no plot gain_db_vs_temperature"]
    fake_run(tmp_path / "noresult", "ac_tt", ["run", "pm_deg"], ["run_0", "68"], ["gain_db_vs_temperature"])
    assert figures.check(tmp_path / "noresult", datasheet, ["*_tt"]) == ["ac_tt: no result gain_db"]
    assert "no simulation_summary.csv" in figures.check(tmp_path / "good", datasheet, ["ac_*"])[0]
    (tmp_path / "good" / "RUN_1" / "summary.md").unlink()
    assert figures.check(tmp_path / "good", datasheet, ["*_tt"]) == [f"{tmp_path / 'good' / 'RUN_1'}: no summary.md"]
    assert "0 CACE runs" in figures.check(tmp_path / "none", datasheet, ["*_tt"])[0]


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("first, second, unit, agrees", [
    (100.0, 100.99, "MHz", True),
    (100.0, 101.02, "MHz", False),
    (101.02, 100.0, "MHz", False),
    (68.0, 68.29, "deg", True),
    (68.0, 68.31, "deg", False),
    (68.31, 68.0, "deg", False),
    (75.0, 74.71, "dB", True),
    (74.69, 75.0, "dB", False),
])
def test_agreement_at_each_tolerance(first, second, unit, agrees):
    assert compare.agree(first, second, unit)[0] is agrees


def test_comparison_rows_come_from_the_locked_table():
    names = [row for row, *_ in compare.rows()]
    assert {"dc_gain", "gbw", "phase_margin", "supply_current", "offset_systematic",
            "slew_rate", "input_noise", "psrr"} == set(names)


def write_values(path, entries):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        writer.writerows(entries)


def test_comparison_refuses_missing_or_garbled_inputs(tmp_path):
    with pytest.raises(compare.CompareError, match="signoff has not run"):
        compare.signoff_values(tmp_path / "values.csv")
    write_values(tmp_path / "values.csv", [["gbw", "tt", "n/a", "MHz", "layout"]])
    with pytest.raises(compare.CompareError, match="no number"):
        compare.signoff_values(tmp_path / "values.csv")
    (tmp_path / "plain.csv").write_text("gbw,tt,32\n")
    with pytest.raises(compare.CompareError, match="no columns"):
        compare.signoff_values(tmp_path / "plain.csv")
    with pytest.raises(compare.CompareError, match="0 CACE runs"):
        compare.cace_values(tmp_path / "short", "ac_tt")


def test_comparison_fails_a_lost_row(tmp_path):
    fake_run(tmp_path / "short", "ac_tt", ["run", "gain_db", "gbw_mhz", "pm_deg", "idd_ua"],
             ["run_0", "78.4", "32.7", "68.2", "128.4"])
    write_values(tmp_path / "values.csv", [["gbw", "tt", "32.7", "MHz", "layout"]])
    with pytest.raises(compare.CompareError, match="no row dc_gain at tt"):
        compare.compare(tmp_path / "short", tmp_path / "values.csv")
