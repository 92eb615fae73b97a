# ============================================================================
# test_cmrange.py    Common-mode range post script and its bench
# ============================================================================

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from ota import calibrate, cmrange
from camp.mirrorbench import read_log, value

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import cmrange_logs as cases  # noqa: E402

ROOT = Path(__file__).parents[1]
FIGURE = re.compile(r"^([a-z_]+) = (\S+)$")
NAMES = {"cm_low_v", "cm_high_v", "cm_low_frac", "cm_high_frac", "cm_margin_mv", "gain_at_mid_db"}
MIDDLE = cases.VDD / 2


def figures(text):
    return {match[1]: float(match[2]) for match in map(FIGURE.match, text.splitlines()) if match}


def post(capsys, path):
    code = cmrange.main([str(path)])
    captured = capsys.readouterr()
    return code, figures(captured.out), captured


def write(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    return path


def sweep_log(tmp_path, points, **options):
    return write(tmp_path, cases.log_text(cases.point_lines(points), **options))


def assert_void(code, found, captured, message):
    assert code != 0
    assert found == {}
    assert message in captured.err
    assert "=" not in captured.err


# ----------------------------------------------------------------------------
# Range ends
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("slope_low, slope_high", [(1000, 250), (250, 1000)])
def test_both_ends_with_unequal_slopes(tmp_path, capsys, slope_low, slope_high):
    low, high = 0.21234, 0.84171
    code, found, _ = post(capsys, sweep_log(tmp_path, cases.trapezoid(low, high, slope_low, slope_high)))
    assert code == 0
    assert set(found) == NAMES
    assert found["cm_low_v"] == pytest.approx(low, abs=1e-5)
    assert found["cm_high_v"] == pytest.approx(high, abs=1e-5)
    assert found["cm_low_frac"] == pytest.approx(low / cases.VDD, abs=1e-5)
    assert found["cm_high_frac"] == pytest.approx(high / cases.VDD, abs=1e-5)
    assert found["cm_margin_mv"] == pytest.approx((high - MIDDLE) * 1e3, abs=0.01)
    assert found["gain_at_mid_db"] == pytest.approx(80, abs=1e-6)


def test_margin_from_the_nearer_end(tmp_path, capsys):
    low, high = 0.52, 0.95
    code, found, _ = post(capsys, sweep_log(tmp_path, cases.trapezoid(low, high, 600, 600)))
    assert code == 0
    assert found["cm_margin_mv"] == pytest.approx((MIDDLE - low) * 1e3, abs=0.01)


def test_middle_outside_a_single_range(tmp_path, capsys):
    # One range that misses vdd/2 is still given, with a negative margin.
    low, high = 0.65, 0.9
    code, found, _ = post(capsys, sweep_log(tmp_path, cases.trapezoid(low, high, 600, 600)))
    assert code == 0
    assert found["cm_margin_mv"] == pytest.approx((MIDDLE - low) * 1e3, abs=0.01)
    assert found["cm_margin_mv"] < 0
    assert found["gain_at_mid_db"] < cases.GAIN_DB


@pytest.mark.parametrize("side", ["low", "high"])
@pytest.mark.parametrize("offset_db, inside", [(-0.01, False), (0.01, True)])
def test_point_just_past_or_inside(tmp_path, capsys, side, offset_db, inside):
    # The point at 0.3 V (low side) or 0.9 V (high side) reads 62.99 or 63.01 dB.
    slope = 1000
    grid = 0.3 if side == "low" else 0.9
    shift = offset_db / slope
    low, high = (grid - shift, 0.9) if side == "low" else (0.3, grid + shift)
    points = cases.trapezoid(low, high, slope, slope)
    at_grid = dict(points)[grid]
    assert at_grid == pytest.approx(cases.GAIN_DB + offset_db, abs=1e-9)

    code, found, _ = post(capsys, sweep_log(tmp_path, points))
    assert code == 0
    end = found[f"cm_{side}_v"]
    assert end == pytest.approx(low if side == "low" else high, abs=1e-6)
    # A point at 63.01 dB lies in the range, one at 62.99 dB does not.
    assert (end < grid if side == "low" else end > grid) is inside


@pytest.mark.parametrize("peak, passes", [(63.01, True), (62.99, False)])
def test_single_point_at_threshold(tmp_path, capsys, peak, passes):
    # A triangle whose top is the one point at vdd/2, falling 2 dB a step.
    grid = [round(0.03 + index * cases.STEP, 6) for index in range(209)]
    points = [(vin, peak - 400 * abs(vin - MIDDLE)) for vin in grid]
    code, found, captured = post(capsys, sweep_log(tmp_path, points))
    if passes:
        assert code == 0
        assert found["cm_low_v"] == pytest.approx(MIDDLE - 0.01 / 400, abs=1e-6)
        assert found["cm_high_v"] == pytest.approx(MIDDLE + 0.01 / 400, abs=1e-6)
        assert found["gain_at_mid_db"] == pytest.approx(63.01, abs=1e-6)
    else:
        assert_void(code, found, captured, "no point reaches 63 dB, the best is 62.99 dB at 0.6 V")


# ----------------------------------------------------------------------------
# Ranges that give no figure
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("low, high, end", [(0.01, 0.8, "first point (0.03 V)"), (0.2, 1.2, "last point (1.07 V)")])
def test_range_cut_by_sweep_end(tmp_path, capsys, low, high, end):
    path = sweep_log(tmp_path, cases.trapezoid(low, high, 600, 600))
    assert_void(*post(capsys, path), f"at the {end}, so the sweep cuts the range")


def test_no_point_reaches_limit(tmp_path, capsys):
    path = sweep_log(tmp_path, cases.trapezoid(0.2, 0.9, 600, 600, peak=62.5))
    assert_void(*post(capsys, path), "no point reaches 63 dB, the best is 62.5 dB")


def two_ranges(first, second):
    one = dict(cases.trapezoid(*first, 600, 600))
    two = dict(cases.trapezoid(*second, 600, 600))
    return [(vin, max(one[vin], two[vin])) for vin in one]


def test_two_ranges_give_the_one_holding_middle(tmp_path, capsys):
    path = sweep_log(tmp_path, two_ranges((0.15, 0.4), (0.5, 0.85)))
    code, found, captured = post(capsys, path)
    assert code == 0
    assert found["cm_low_v"] == pytest.approx(0.5, abs=1e-5)
    assert found["cm_high_v"] == pytest.approx(0.85, abs=1e-5)
    assert found["cm_margin_mv"] == pytest.approx(100, abs=0.01)
    assert "2 separate ranges" in captured.out


def test_two_ranges_around_middle_fail(tmp_path, capsys):
    path = sweep_log(tmp_path, two_ranges((0.15, 0.55), (0.65, 0.95)))
    assert_void(*post(capsys, path), "2 separate ranges (0.1500 to 0.5500 V, 0.6500 to 0.9500 V) and none holds vdd/2")


# ----------------------------------------------------------------------------
# Logs that give no figure
# ----------------------------------------------------------------------------

def good_lines():
    return cases.point_lines(cases.trapezoid(0.2, 0.9, 600, 600))


def test_missing_file_fails(tmp_path, capsys):
    assert_void(*post(capsys, tmp_path / "none.log"), "no such file")


@pytest.mark.parametrize("name", ["vdd_v", "cm_points"])
def test_missing_value_fails(tmp_path, capsys, name):
    path = write(tmp_path, cases.log_text(good_lines(), omit=(name,)))
    assert_void(*post(capsys, path), f"{name} is not printed")


def test_duplicated_supply_fails(tmp_path, capsys):
    path = write(tmp_path, cases.log_text(good_lines()) + "vdd_v = 1.2\n")
    assert_void(*post(capsys, path), "vdd_v is printed 2 times")


@pytest.mark.parametrize("text, message", [("0", "vdd_v is 0 V"), ("1.2 V", "vdd_v is not a number"),
                                           ("nan", "vdd_v is nan")])
def test_garbled_supply_fails(tmp_path, capsys, text, message):
    path = write(tmp_path, cases.log_text(good_lines(), omit=("vdd_v",)) + f"vdd_v = {text}\n")
    assert_void(*post(capsys, path), message)


def test_missing_point_fails(tmp_path, capsys):
    lines = good_lines()
    del lines[50]
    path = write(tmp_path, cases.log_text(lines, count=len(lines) + 1))
    assert_void(*post(capsys, path), f"cm_points is {len(lines) + 1} but the log holds {len(lines)} points")


def test_gap_in_sweep_fails(tmp_path, capsys):
    # The count agrees, so only the spacing shows the lost points.
    lines = good_lines()
    del lines[50:58]
    path = write(tmp_path, cases.log_text(lines))
    assert_void(*post(capsys, path), "45 mV from 0.275 V to the next point, the sweep steps 40 mV at most")


def test_duplicated_point_fails(tmp_path, capsys):
    lines = good_lines()
    lines.insert(40, lines[40])
    path = write(tmp_path, cases.log_text(lines))
    assert_void(*post(capsys, path), "the point at 0.23 V is printed twice")


def test_falling_vin_fails(tmp_path, capsys):
    lines = good_lines()
    lines[40], lines[41] = lines[41], lines[40]
    path = write(tmp_path, cases.log_text(lines))
    assert_void(*post(capsys, path), "vin falls from 0.235 V to 0.23 V")


@pytest.mark.parametrize("text, message", [("", "cm_point 61 is garbled"),
                                           ("0.33", "cm_point 61 is garbled"),
                                           ("0.33 80 80", "cm_point 61 is garbled"),
                                           ("0.33 80 dB", "cm_point 61 is garbled"),
                                           ("0.3S 80", "vin of cm_point 61 is not a number"),
                                           ("0.33 8O", "gain of cm_point 61 is not a number"),
                                           ("0.33 nan", "gain of cm_point 61 is nan"),
                                           ("inf 80", "vin of cm_point 61 is inf")])
def test_garbled_point_fails(tmp_path, capsys, text, message):
    lines = good_lines()
    lines[60] = f"cm_point = {text}"
    path = write(tmp_path, cases.log_text(lines))
    assert_void(*post(capsys, path), message)


def test_too_few_points_fail(tmp_path, capsys):
    points = [(0.55 + index * 0.005, 70 - 2 * abs(index - 4)) for index in range(9)]
    points[0], points[-1] = (0.55, 60), (0.59, 60)
    assert_void(*post(capsys, sweep_log(tmp_path, points)), "9 points, at least 10 are needed")


def test_middle_outside_sweep_fails(tmp_path, capsys):
    points = cases.trapezoid(0.1, 0.3, 600, 600, stop=0.5)
    assert_void(*post(capsys, sweep_log(tmp_path, points)), "vdd/2 (0.6 V) lies outside the sweep")


# ----------------------------------------------------------------------------
# Coarse steps and fine crossings
# ----------------------------------------------------------------------------

def gain(vin, low, high, slope_low=600, slope_high=600, peak=80.0):
    return min(peak, cases.GAIN_DB + slope_low * (vin - low), cases.GAIN_DB + slope_high * (high - vin))


def bench_grid(gains, start=0.024, last=199, coarse=8):
    """inp of each point the bench runs: every coarse-th grid point, the last, and each crossing interval."""
    ends = sorted(set(range(0, last + 1, coarse)) | {last})
    run = set(ends)
    for left, right in zip(ends, ends[1:]):
        if (gains(start + left * cases.STEP) < cases.GAIN_DB) != (gains(start + right * cases.STEP) < cases.GAIN_DB):
            run.update(range(left + 1, right))
    return [round(start + index * cases.STEP, 6) for index in sorted(run)]


def bench_points(low, high, slope_low=600, slope_high=600):
    def gains(vin):
        return gain(vin, low, high, slope_low, slope_high)
    return [(vin, gains(vin)) for vin in bench_grid(gains)]


@pytest.mark.parametrize("slope_low, slope_high", [(1000, 250), (250, 1000)])
def test_bench_shaped_sweep(tmp_path, capsys, slope_low, slope_high):
    low, high = 0.21234, 0.84171
    points = bench_points(low, high, slope_low, slope_high)
    assert len(points) == 40
    code, found, captured = post(capsys, sweep_log(tmp_path, points))
    assert code == 0, captured.err
    assert found["cm_low_v"] == pytest.approx(low, abs=1e-5)
    assert found["cm_high_v"] == pytest.approx(high, abs=1e-5)
    assert found["gain_at_mid_db"] == pytest.approx(80, abs=1e-6)


def test_gap_away_from_crossings_passes(tmp_path, capsys):
    lines = good_lines()
    del lines[50]
    code, found, _ = post(capsys, write(tmp_path, cases.log_text(lines)))
    assert code == 0
    assert found["cm_low_v"] == pytest.approx(0.2, abs=1e-5)


@pytest.mark.parametrize("gap, passes", [(0.04, True), (0.04002, False)])
def test_coarse_step_limit(tmp_path, capsys, gap, passes):
    # Flat at 80 dB between 0.4 V and the next point, so only the step is judged.
    vins = [vin for vin, _ in cases.trapezoid(0.2, 0.9, 600, 600)]
    vins = [vin for vin in vins if not 0.4 < vin < 0.445] + [round(0.4 + gap, 6)]
    points = [(vin, gain(vin, 0.2, 0.9)) for vin in sorted(vins)]
    code, found, captured = post(capsys, sweep_log(tmp_path, points))
    if passes:
        assert code == 0, captured.err
        assert found["cm_low_v"] == pytest.approx(0.2, abs=1e-5)
    else:
        assert_void(code, found, captured, "40.02 mV from 0.4 V to the next point, the sweep steps 40 mV at most")


@pytest.mark.parametrize("side", ["low", "high"])
@pytest.mark.parametrize("shift, passes", [(0.0, True), (0.00002, False)])
def test_fine_step_limit_at_crossing(tmp_path, capsys, side, shift, passes):
    # The point above the low crossing or below the high one moves away from
    # its partner, widening their bracket from 5 mV to 5.02 mV.
    low, high = 0.21234, 0.84171
    points = bench_points(low, high)
    vins = [vin for vin, _ in points]
    if side == "low":
        index = next(index for index, (_, gain_db) in enumerate(points) if gain_db >= cases.GAIN_DB)
        vins[index] = round(vins[index] + shift, 6)
    else:
        index = max(index for index, (_, gain_db) in enumerate(points) if gain_db >= cases.GAIN_DB)
        vins[index] = round(vins[index] - shift, 6)
    points = [(vin, gain(vin, low, high)) for vin in vins]
    code, found, captured = post(capsys, sweep_log(tmp_path, points))
    if passes:
        assert code == 0, captured.err
        assert found[f"cm_{side}_v"] == pytest.approx(low if side == "low" else high, abs=1e-5)
    else:
        assert_void(code, found, captured, f"the {side} end lies between points 5.02 mV apart")


def test_sweep_without_fine_pass_fails(tmp_path, capsys):
    grid = [round(0.024 + index * cases.STEP, 6) for index in [*range(0, 200, 8), 199]]
    points = [(vin, gain(vin, 0.21234, 0.84171)) for vin in grid]
    path = sweep_log(tmp_path, points)
    assert_void(*post(capsys, path), "the low end lies between points 40 mV apart (0.184 and 0.224 V)")


@pytest.mark.parametrize("held_below", [True, False])
@pytest.mark.parametrize("fine_at_held", [True, False])
def test_fine_steps_needed_only_at_the_range_given(tmp_path, capsys, held_below, fine_at_held):
    # Two ranges, one holding vdd/2 (0.6 V). Only the ends of that one must be
    # resolved in 5 mV steps, the other may be run at 40 mV all through.
    held, other = ((0.4523, 0.7377), (0.8642, 0.9718)) if held_below else ((0.4523, 0.7377), (0.1342, 0.2218))
    fine = held if fine_at_held else other

    def gains(vin):
        return max(gain(vin, *held), gain(vin, *other))

    grid = bench_grid(lambda vin: gain(vin, *fine))
    assert len(grid) == 40
    points = [(vin, gains(vin)) for vin in grid]
    code, found, captured = post(capsys, sweep_log(tmp_path, points))
    if fine_at_held:
        assert code == 0, captured.err
        assert found["cm_low_v"] == pytest.approx(held[0], abs=1e-5)
        assert found["cm_high_v"] == pytest.approx(held[1], abs=1e-5)
        assert "2 separate ranges" in captured.out
    else:
        assert_void(code, found, captured, "the low end lies between points 40 mV apart")


# ----------------------------------------------------------------------------
# Post command of signoff/ota.toml
# ----------------------------------------------------------------------------

def test_post_command_of_config(tmp_path):
    # signoff runs the post with bash from the project's root, SIGNOFF_DIR naming the run folder.
    config = tomllib.loads((ROOT / "signoff" / "ota.toml").read_text())
    benches = {entry["name"]: entry for entry in config.get("bench", [])}
    assert "cmrange" in benches, "signoff/ota.toml has no cmrange bench"
    assert benches["cmrange"]["deck"] == "build/netlist/tb_cmrange.spice"
    command = benches["cmrange"]["post"]

    sweep_log(tmp_path, cases.trapezoid(0.2, 0.9, 600, 600))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", command], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert set(figures(result.stdout)) == NAMES

    (tmp_path / "run.log").unlink()
    result = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", command], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert figures(result.stdout) == {}


# ----------------------------------------------------------------------------
# Bench through ngspice at tt
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def tt_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cmrange_tt")
    text = cases.deck(cases.bench_netlist(folder / "netlist"), cases.ota_netlist(folder / "netlist"))
    code, log = cases.run(text, folder / "ngspice")
    assert code == 0, log.read_text()[-3000:]
    return log


def test_bench_holds_middle_at_tt(tt_run, capsys):
    printed = read_log(tt_run)
    assert value(printed, "vdd_v") == cases.VDD
    assert value(printed, "test_in_range") == 1
    assert value(printed, "temp_restore_c") == 0 and value(printed, "vdd_restore_mv") == 0
    pair, _ = calibrate.lookup(calibrate.read_table(), value(printed, "gbw_test_mhz"))
    assert (value(printed, "code_tail"), value(printed, "code_sink")) == pair
    # 26 coarse points (0.024 V to 0.984 V in 40 mV steps, and 1.019 V) and the
    # 7 fine points inside each of the two intervals that cross 63 dB
    points = cases.printed_points(tt_run)
    assert len(points) == 40
    assert points[0][0] == pytest.approx(0.02 * cases.VDD)
    assert points[-1][0] == pytest.approx(1.019)

    code, found, captured = post(capsys, tt_run)
    assert code == 0, captured.err
    assert found["cm_low_v"] < MIDDLE < found["cm_high_v"]
    assert found["cm_margin_mv"] > 0
    assert found["gain_at_mid_db"] >= cases.GAIN_DB


def test_bench_ends_by_hand(tt_run, capsys):
    # Low end from the two printed points that bracket 63 dB:
    #   vin = v1 + (63 - g1) (v2 - v1) / (g2 - g1)
    points = cases.printed_points(tt_run)
    index = next(index for index, (_, gain) in enumerate(points) if gain >= cases.GAIN_DB)
    (v1, g1), (v2, g2) = points[index - 1], points[index]
    by_hand = v1 + (63 - g1) * (v2 - v1) / (g2 - g1)
    code, found, _ = post(capsys, tt_run)
    assert code == 0
    assert v1 < by_hand <= v2
    assert found["cm_low_v"] == pytest.approx(by_hand, abs=1e-6)


def test_bench_agrees_with_full_grid_at_tt(tt_run, tmp_path, capsys):
    # Steps of one grid point in both passes give the 5 mV sweep of the whole
    # span, as the bench ran before its coarse pass.
    bench = Path(cases.bench_netlist(tmp_path / "netlist")).read_text()
    full, found = re.subn(r"\$(index|left) \+ 8$", r"$\1 + 1", bench, flags=re.M)
    assert found == 2
    (tmp_path / "full.spice").write_text(full)
    code, log = cases.run(cases.deck(tmp_path / "full.spice", cases.ota_netlist(tmp_path / "netlist")),
                          tmp_path / "ngspice")
    assert code == 0, log.read_text()[-3000:]

    every = dict(cases.printed_points(log))
    assert len(every) == 200
    for vin, gain_db in cases.printed_points(tt_run):
        assert every[vin] == gain_db

    _, coarse, _ = post(capsys, tt_run)
    _, fine, _ = post(capsys, log)
    for name in ("cm_low_frac", "cm_high_frac"):
        assert coarse[name] == pytest.approx(fine[name], abs=1e-6)
    assert coarse["gain_at_mid_db"] == pytest.approx(fine["gain_at_mid_db"], abs=0.1)


def test_trim_test_sees_the_closed_buffer(tt_run, tmp_path):
    # The loop must be closed for the trim test, so the die reads the gbw_test
    # of tb_ac. Left open, it reads about 2.9 MHz at tt.
    text = cases.deck(cases.bench_netlist(tmp_path / "netlist", "tb_ac"), cases.ota_netlist(tmp_path / "netlist"))
    code, log = cases.run(text, tmp_path / "ngspice")
    assert code == 0, log.read_text()[-3000:]
    buffer, cmrange_run = read_log(log), read_log(tt_run)
    assert value(cmrange_run, "gbw_test_mhz") == pytest.approx(value(buffer, "gbw_test_mhz"), rel=1e-4)
    for name in ("code_tail", "code_sink"):
        assert value(cmrange_run, name) == value(buffer, name)
