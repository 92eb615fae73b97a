# ============================================================================
# test_mirrorbench.py    Trim DNL and mirror ratio post scripts
# ============================================================================

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from camp import mirrorbench

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import ideal_trim as cases  # noqa: E402

ROOT = Path(__file__).parents[1]
LIMITS = tomllib.loads((ROOT / "signoff" / "camp.limits.toml").read_text())
DNL_LIMIT = next(row["max"] for row in LIMITS["spec"] if row["name"] == "trim_dnl")
CONFIG = tomllib.loads((ROOT / "signoff" / "camp.toml").read_text())
DNL6_LIMIT = next(row["max"] for row in CONFIG["spec"] if row["name"] == "trim6_dnl")
FIGURE = re.compile(r"^([a-z_]+) = (\S+)$")


def figures(text):
    return {match[1]: float(match[2]) for match in map(FIGURE.match, text.splitlines()) if match}


def post(capsys, *argv):
    code = mirrorbench.main([str(item) for item in argv])
    captured = capsys.readouterr()
    return code, figures(captured.out), captured


def trim_log(tmp_path, down_steps, up_steps=None, **options):
    down = cases.currents(down_steps)
    up = cases.currents(up_steps if up_steps is not None else down_steps)
    path = tmp_path / "run.log"
    path.write_text(cases.log_text(down, up, **options))
    return path


# ----------------------------------------------------------------------------
# DNL arithmetic
# ----------------------------------------------------------------------------

def test_ideal_steps_give_zero(tmp_path, capsys):
    code, found, _ = post(capsys, "dnl", trim_log(tmp_path, [1] * 7))
    assert code == 0
    assert found["dnl_abs_lsb"] == pytest.approx(0, abs=1e-9)
    assert found["hysteresis_pct_lsb"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("dnl, passes", [(0.501, False), (0.499, True)])
def test_dnl_against_limit(tmp_path, capsys, dnl, passes):
    # The two steps after the wide one give back its extra width, so the LSB stays put.
    steps = [1 + dnl, 1 - dnl / 2, 1 - dnl / 2, 1, 1, 1, 1]
    code, found, _ = post(capsys, "dnl", trim_log(tmp_path, steps))
    assert code == 0
    assert found["dnl_abs_lsb"] == pytest.approx(dnl, abs=1e-6)
    assert found["dnl_worst_step"] == 0
    assert (found["dnl_abs_lsb"] <= DNL_LIMIT) is passes


@pytest.mark.parametrize("positive, negative, worst", [(0.6, -0.3, 0.6), (0.3, -0.6, -0.6)])
@pytest.mark.parametrize("sweep", ["down", "up"])
def test_larger_sign_is_reported(tmp_path, capsys, positive, negative, worst, sweep):
    # Positive DNL at step 2 to 3 and negative DNL at step 5 to 6, the rest absorbs the sum.
    rest = -(positive + negative) / 5
    steps = [1 + rest, 1 + rest, 1 + positive, 1 + rest, 1 + rest, 1 + negative, 1 + rest]
    ideal = [1] * 7
    down, up = (steps, ideal) if sweep == "down" else (ideal, steps)
    code, found, captured = post(capsys, "dnl", trim_log(tmp_path, down, up))
    assert code == 0
    assert found["dnl_abs_lsb"] == pytest.approx(abs(worst), abs=1e-6)
    assert found["dnl_max_lsb"] == pytest.approx(positive, abs=1e-6)
    assert found["dnl_min_lsb"] == pytest.approx(negative, abs=1e-6)
    step = 2 if worst > 0 else 5
    assert found["dnl_worst_step"] == step
    assert f"code {step} to {step + 1} of the {sweep} sweep" in captured.out


def test_down_up_gap(tmp_path, capsys):
    down = cases.currents([1] * 7)
    up = list(down)
    up[5] += 0.02 * 10e-6
    path = tmp_path / "run.log"
    path.write_text(cases.log_text(down, up))
    code, found, _ = post(capsys, "dnl", path)
    assert code == 0
    assert found["hysteresis_pct_lsb"] == pytest.approx(2.0, abs=1e-6)


# ----------------------------------------------------------------------------
# Logs that give no figure
# ----------------------------------------------------------------------------

def assert_void(code, found, captured, message):
    assert code != 0
    assert found == {}
    assert message in captured.err
    assert "=" not in captured.err


def test_missing_file_fails(tmp_path, capsys):
    assert_void(*post(capsys, "dnl", tmp_path / "none.log"), "no such file")
    assert_void(*post(capsys, "ratio", tmp_path / "none.log"), "no such file")


def test_missing_code_fails(tmp_path, capsys):
    path = trim_log(tmp_path, [1] * 7, drop=("iout_up_5",))
    assert_void(*post(capsys, "dnl", path), "iout_up_5 is not printed")


def test_duplicated_code_fails(tmp_path, capsys):
    path = trim_log(tmp_path, [1] * 7, extra=("iout_down_2 = 5.0e-05",))
    assert_void(*post(capsys, "dnl", path), "iout_down_2 is printed 2 times")


@pytest.mark.parametrize("text, message", [("5.0e-0S", "not a number"), ("5.0e-05 A", "not a number"),
                                           ("", "not a number"), ("nan", "is nan"), ("inf", "is inf")])
def test_garbled_value_fails(tmp_path, capsys, text, message):
    path = trim_log(tmp_path, [1] * 7, drop=("iout_down_4",), extra=(f"iout_down_4 = {text}",))
    assert_void(*post(capsys, "dnl", path), message)


@pytest.mark.parametrize("sweep", ["down", "up"])
def test_zero_lsb_fails(tmp_path, capsys, sweep):
    flat = [0] * 7
    down, up = (flat, [1] * 7) if sweep == "down" else ([1] * 7, flat)
    assert_void(*post(capsys, "dnl", trim_log(tmp_path, down, up)), f"{sweep} sweep: LSB is 0 A")


# ----------------------------------------------------------------------------
# Mirror ratio
# ----------------------------------------------------------------------------

def ratio_log(tmp_path, iout="4.0800000000e-05", iref="1.0000000000e-05"):
    path = tmp_path / "run.log"
    lines = [f"iout = {iout}" if iout is not None else "", f"iref = {iref}" if iref is not None else ""]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("ratio, error", [(None, 2.0), ("4", 2.0), ("2", 104.0), ("4.2", 2.857142857)])
def test_ratio_error(tmp_path, capsys, ratio, error):
    argv = ["ratio", ratio_log(tmp_path)] + (["--ratio", ratio] if ratio else [])
    code, found, _ = post(capsys, *argv)
    assert code == 0
    assert found["ratio"] == pytest.approx(4.08, rel=1e-9)
    assert found["ratio_error_pct"] == pytest.approx(error, rel=1e-6)


def test_ratio_below_nominal_is_positive(tmp_path, capsys):
    code, found, _ = post(capsys, "ratio", ratio_log(tmp_path, iout="3.9200000000e-05"))
    assert code == 0
    assert found["ratio_error_pct"] == pytest.approx(2.0, rel=1e-6)


@pytest.mark.parametrize("iout, iref, message", [(None, "1e-05", "iout is not printed"),
                                                 ("4e-05", None, "iref is not printed"),
                                                 ("4e-05", "0", "iref is zero"),
                                                 ("nan", "1e-05", "iout is nan"),
                                                 ("4e-05", "1e-O5", "iref is not a number")])
def test_ratio_without_figure_fails(tmp_path, capsys, iout, iref, message):
    assert_void(*post(capsys, "ratio", ratio_log(tmp_path, iout, iref)), message)


# ----------------------------------------------------------------------------
# Six bits and INL
# ----------------------------------------------------------------------------

def msb_steps(dnl, bits=6):
    """Steps with the MSB step dnl LSB wide of the ideal, the others giving it back evenly."""
    top = 2 ** bits - 1
    steps = [1 - dnl / (top - 1)] * top
    steps[top // 2] = 1 + dnl
    return steps


def test_six_bit_ideal_steps_give_zero(tmp_path, capsys):
    code, found, _ = post(capsys, "dnl", "--bits", 6, trim_log(tmp_path, [1] * 63))
    assert code == 0
    assert found["dnl_abs_lsb"] == pytest.approx(0, abs=1e-9)
    assert found["inl_abs_lsb"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("dnl, passes", [(0.501, False), (0.499, True), (-0.501, False), (-0.499, True)])
def test_six_bit_msb_step_against_limit(tmp_path, capsys, dnl, passes):
    code, found, captured = post(capsys, "dnl", "--bits", 6, trim_log(tmp_path, msb_steps(dnl)))
    assert code == 0
    assert found["dnl_abs_lsb"] == pytest.approx(abs(dnl), abs=1e-6)
    assert found["dnl_msb_lsb"] == pytest.approx(dnl, abs=1e-6)
    assert found["dnl_worst_step"] == 31
    assert "code 31 to 32" in captured.out
    assert (found["dnl_abs_lsb"] <= DNL6_LIMIT) is passes


@pytest.mark.parametrize("rise, fall, worst, code", [(0.06, 0.08, -0.8, 40), (0.08, 0.06, 0.8, 10)])
def test_inl_picks_the_larger_bow_in_both_orders(tmp_path, capsys, rise, fall, worst, code):
    # a bow up to code 10 and back by code 20, and a bow down to code 40 and back by code 50
    steps = [1.0] * 63
    steps[0:10] = [1 + rise] * 10
    steps[10:20] = [1 - rise] * 10
    steps[30:40] = [1 - fall] * 10
    steps[40:50] = [1 + fall] * 10
    status, found, _ = post(capsys, "dnl", "--bits", 6, trim_log(tmp_path, steps))
    assert status == 0
    # by hand: 10 rise LSB at code 10, -10 fall LSB at code 40
    assert {10: 10 * rise, 40: -10 * fall}[code] == pytest.approx(worst)
    assert found["inl_worst_code"] == code
    assert found["inl_abs_lsb"] == pytest.approx(abs(worst), abs=1e-6)


def test_inl_of_a_three_bit_log(tmp_path, capsys):
    # the 3 to 4 step 0.5 LSB wide, steps 0 to 2 giving it back: code 3 is 0.5 LSB low
    code, found, _ = post(capsys, "dnl", trim_log(tmp_path, [5 / 6, 5 / 6, 5 / 6, 1.5, 1, 1, 1]))
    assert code == 0
    assert found["inl_abs_lsb"] == pytest.approx(0.5, abs=1e-6)
    assert found["inl_worst_code"] == 3


@pytest.mark.parametrize("bits", ["0", "7", "x", "2.5", ""])
def test_bad_bits_fail(tmp_path, capsys, bits):
    code, found, captured = post(capsys, "dnl", "--bits", bits, trim_log(tmp_path, [1] * 63))
    assert code == 2
    assert found == {}
    assert f"bits = {bits!r}: must be a whole number from 1 to 6" in captured.err


def test_six_bits_on_a_three_bit_log_fail(tmp_path, capsys):
    code, found, captured = post(capsys, "dnl", "--bits", 6, trim_log(tmp_path, [1] * 7))
    assert code == 2
    assert found == {}
    assert "iout_down_8 is not printed" in captured.err


def test_missing_six_bit_code_fails(tmp_path, capsys):
    code, found, captured = post(capsys, "dnl", "--bits", 6, trim_log(tmp_path, [1] * 63, drop=("iout_up_40",)))
    assert code == 2
    assert found == {}
    assert "iout_up_40 is not printed" in captured.err


# ----------------------------------------------------------------------------
# Post commands of signoff/camp.toml
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("bench, figure", [("trim", "dnl_abs_lsb"), ("trim6", "inl_abs_lsb"),
                                           ("mirror", "ratio_error_pct")])
def test_post_command_of_config(tmp_path, bench, figure):
    # signoff runs the post with bash from the project's root, SIGNOFF_DIR naming the run folder.
    command = next(entry["post"] for entry in CONFIG["bench"] if entry["name"] == bench)
    if bench == "trim":
        trim_log(tmp_path, [1] * 7)
    elif bench == "trim6":
        trim_log(tmp_path, [1] * 63)
    else:
        ratio_log(tmp_path)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", command], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert figure in figures(result.stdout)

    (tmp_path / "run.log").unlink()
    result = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", command], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert figures(result.stdout) == {}


# ----------------------------------------------------------------------------
# Ideal decks through ngspice
# ----------------------------------------------------------------------------

def simulate(tmp_path, capsys, weights=cases.WEIGHTS, fail_code=None):
    code, log = cases.run(cases.deck(cases.subckt(weights, fail_code)), tmp_path / "ngspice")
    return code, log, post(capsys, "dnl", log)


def printed(log):
    """Currents of the log by name, read apart from the post script."""
    values = {}
    for line in log.read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0].startswith("iout_"):
            values[words[0]] = float(words[2])
    return values


def test_ideal_deck_is_linear(tmp_path, capsys):
    code, log, (status, found, _) = simulate(tmp_path, capsys)
    assert code == 0, log.read_text()
    assert status == 0
    assert found["dnl_abs_lsb"] == pytest.approx(0, abs=1e-6)
    currents = printed(log)
    assert len(currents) == 16
    assert currents["iout_down_0"] == pytest.approx(30e-6, rel=1e-6)
    assert currents["iout_up_7"] == pytest.approx(100e-6, rel=1e-6)


@pytest.mark.parametrize("dnl, passes", [(0.501, False), (0.499, True), (-0.501, False), (-0.499, True)])
def test_ideal_deck_against_limit(tmp_path, capsys, dnl, passes):
    weights = (1, 2, cases.leg4_weight(dnl))
    code, log, (status, found, _) = simulate(tmp_path, capsys, weights)
    assert code == 0, log.read_text()
    assert status == 0
    assert found["dnl_abs_lsb"] == pytest.approx(abs(dnl), abs=1e-5)
    assert found["dnl_worst_step"] == 3
    assert (found["dnl_abs_lsb"] <= DNL_LIMIT) is passes


def test_ideal_deck_by_hand(tmp_path, capsys):
    # Step 3 to 4 of the up sweep from the printed currents:
    #   LSB = (I7 - I0) / 7, DNL = (I4 - I3) / LSB - 1
    code, log, (status, found, _) = simulate(tmp_path, capsys, (1, 2, cases.leg4_weight(0.501)))
    assert code == 0 and status == 0
    currents = printed(log)
    lsb = (currents["iout_up_7"] - currents["iout_up_0"]) / 7
    step = (currents["iout_up_4"] - currents["iout_up_3"]) / lsb - 1
    assert step == pytest.approx(0.501, abs=1e-6)
    assert found["dnl_max_lsb"] == pytest.approx(step, abs=1e-5)


def test_failed_operating_point_voids_run(tmp_path, capsys):
    code, log, (status, found, captured) = simulate(tmp_path, capsys, fail_code=3)
    text = log.read_text()
    assert "op simulation(s) aborted" in text
    assert status != 0
    assert found == {}
    assert "iout_down_3 is not printed" in captured.err
