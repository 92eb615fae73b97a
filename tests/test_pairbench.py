# ============================================================================
# test_pairbench.py    Ratio error of the interleaved cmim pair
# ============================================================================

import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from camp import pairbench

ROOT = Path(__file__).parents[1]
CONFIG = tomllib.loads((ROOT / "signoff" / "camp.toml").read_text())
LIMIT = next(row["max"] for row in CONFIG["spec"] if row["name"] == "pair_ratio_error")
FIGURE = re.compile(r"^([a-z_]+) = (\S+)$")


def figures(text):
    return {match[1]: float(match[2]) for match in map(FIGURE.match, text.splitlines()) if match}


def log(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n" + text)
    return path


def post(capsys, path):
    code = pairbench.main([str(path)])
    captured = capsys.readouterr()
    return code, figures(captured.out), captured.err


def caps(a, b):
    return f"cap_a_pf = {a!r}\ncap_b_pf = {b!r}\n"


def test_equal_capacitors_give_zero(tmp_path, capsys):
    code, found, _ = post(capsys, log(tmp_path, caps(0.47, 0.47)))
    assert code == 0
    assert found == {"cap_a_pf": 0.47, "cap_b_pf": 0.47, "ratio": 1.0, "ratio_error_pct": 0.0}


@pytest.mark.parametrize("a, b", [(0.5, 0.495), (0.495, 0.5)])
def test_error_is_the_same_in_both_orders(tmp_path, capsys, a, b):
    code, found, _ = post(capsys, log(tmp_path, caps(a, b)))
    assert code == 0
    assert found["ratio_error_pct"] == pytest.approx(200 * 0.005 / 0.995, rel=1e-5)
    assert found["ratio"] == pytest.approx(a / b, rel=1e-5)


# Capacitors about 0.47 pF apart by just over and just under the row's limit
@pytest.mark.parametrize("apart, passes", [(1.001, False), (0.999, True)])
def test_just_past_and_inside_the_limit(tmp_path, capsys, apart, passes):
    mean = 0.47
    a, b = mean * (1 + apart * LIMIT / 200), mean * (1 - apart * LIMIT / 200)
    code, found, _ = post(capsys, log(tmp_path, caps(a, b)))
    assert code == 0
    assert (found["ratio_error_pct"] <= LIMIT) is passes


@pytest.mark.parametrize("text, message", [
    ("cap_a_pf = 0.47\n", "cap_b_pf is not printed"),
    ("cap_a_pf = 0.47\ncap_b_pf = 0.4x7\n", "cap_b_pf is not a number ('0.4x7')"),
    ("cap_a_pf = nan\ncap_b_pf = 0.47\n", "cap_a_pf is nan"),
    ("cap_a_pf = 0.47\ncap_a_pf = 0.46\ncap_b_pf = 0.47\n", "cap_a_pf is printed 2 times"),
    ("cap_a_pf = 0.47\ncap_b_pf = 0\n", "cap_b_pf is 0, must be a positive capacitance"),
    ("cap_a_pf = -0.47\ncap_b_pf = 0.47\n", "cap_a_pf is -0.47, must be a positive capacitance"),
])
def test_missing_or_garbled_log_fails(tmp_path, capsys, text, message):
    code, found, error = post(capsys, log(tmp_path, text))
    assert code == 2
    assert found == {}
    assert message in error


def test_missing_log_fails(tmp_path, capsys):
    code, found, error = post(capsys, tmp_path / "run.log")
    assert code == 2
    assert found == {}
    assert "no such file" in error


def test_post_command_of_config(tmp_path):
    # signoff runs the post with bash from the project's root, SIGNOFF_DIR naming the run folder.
    command = next(entry["post"] for entry in CONFIG["bench"] if entry["name"] == "pair")
    log(tmp_path, caps(0.47, 0.469))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", command], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "ratio_error_pct" in figures(result.stdout)

    (tmp_path / "run.log").unlink()
    result = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", command], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert figures(result.stdout) == {}
