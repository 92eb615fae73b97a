# ============================================================================
# test_ota_ac.py    ac bench arithmetic on an ideal two-pole amplifier
# ============================================================================

import cmath
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ota import calibrate

ROOT = Path(__file__).parents[1]
BENCH = ROOT / "build" / "netlist" / "tb_ac.spice"
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)", re.MULTILINE)


def ideal(gain, unity_hz, pole2_hz, supply_a=100e-6):
    """An ota with A(s) = gain / ((1 + s/p1)(1 + s/p2)), a stiff output and a resistive supply current."""
    gm = 1e-3
    r1 = gain / gm
    c1 = gm / (2 * math.pi * unity_hz)
    r2 = 1e3
    c2 = 1 / (2 * math.pi * pole2_hz * r2)
    return f""".subckt ota vdd vss inp inn out ibias trim_tail0 trim_tail1 trim_tail2 trim_sink0 trim_sink1 trim_sink2
G1 vss n1 inp inn {gm}
R1 n1 vss {r1:.6g}
C1 n1 vss {c1:.6g}
E2 n2 vss n1 vss 1
R2 n2 n3 {r2:g}
C2 n3 vss {c2:.6g}
E3 out vss n3 vss 1
Rsupply vdd vss {1.2 / supply_a:.6g}
Rbias ibias vss 10k
.ends ota
"""


def expected(gain, unity_hz, pole2_hz):
    """Unity-gain frequency, PM and the closed buffer's gbw_test at 10 MHz, from A(s)."""
    p1 = unity_hz / gain

    def loop(f):
        return gain / ((1 + 1j * f / p1) * (1 + 1j * f / pole2_hz))

    low, high = 1.0, 1e11
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    crossing = math.sqrt(low * high)
    pm = 180 + math.degrees(cmath.phase(loop(crossing)))
    closed = loop(10e6) / (1 + loop(10e6))
    lag = -math.degrees(cmath.phase(closed))
    return crossing, pm, 10 / math.tan(math.radians(lag))


def run(tmp_path, cell):
    if not BENCH.is_file():
        raise FileNotFoundError(f"{BENCH} is missing, run make netlists")
    title, body = BENCH.read_text().split("\n", 1)
    body = re.sub(r"^\.subckt ota .*?^\.ends\n", "", body, flags=re.MULTILINE | re.DOTALL)
    (tmp_path / "bench.sp").write_text(f"{title}\n.param vdd=1.2\n{cell}{body}")
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", tmp_path)
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env={**os.environ, "PDK": "ihp-sg13g2"})
    return result, {name: float(value) for name, value in FIGURE.findall(result.stdout) if _number(value)}


def _number(text):
    try:
        float(text)
        return True
    except ValueError:
        return False


@pytest.mark.parametrize("gain, unity_hz, pole2_hz", [
    (3000.0, 30e6, 60e6),      # PM near 65 deg
    (3000.0, 30e6, 300e6),     # PM near 84 deg
    (800.0, 20e6, 40e6),       # gain of 58 dB, crossing near 18 MHz
])
def test_figures_of_an_ideal_amplifier(tmp_path, gain, unity_hz, pole2_hz):
    result, found = run(tmp_path, ideal(gain, unity_hz, pole2_hz))
    assert result.returncode == 0, result.stdout[-2000:]
    crossing, pm, gbw_test = expected(gain, unity_hz, pole2_hz)
    assert found["gain_db"] == pytest.approx(20 * math.log10(gain), abs=0.02)
    assert found["gbw_mhz"] == pytest.approx(crossing / 1e6, rel=0.01)
    assert found["pm_deg"] == pytest.approx(pm, abs=0.3)
    assert found["gbw_test_mhz"] == pytest.approx(gbw_test, rel=0.005)
    assert found["idd_ua"] == pytest.approx(110.0, rel=1e-3)
    # the trim procedure's pair is the table's lookup of its own gbw_test
    pair, inside = calibrate.lookup(calibrate.read_table(), found["gbw_test_mhz"])
    assert (found["code_tail"], found["code_sink"]) == pair
    assert found["test_in_range"] == int(24.2826 <= found["gbw_test_mhz"] <= 34.7601)
    assert found["temp_restore_c"] == 0 and found["vdd_restore_mv"] == 0


def test_hand_value_of_one_case(tmp_path):
    # A = 3000 / ((1 + jf/10 kHz)(1 + jf/60 MHz)) falls to 1 where f^2 (1 + f^2/3600) = 900 (f in MHz),
    # so f = 27.3 MHz and PM = 90 - atan(27.3/60) = 65.5 deg
    _, found = run(tmp_path, ideal(3000.0, 30e6, 60e6))
    assert found["gbw_mhz"] == pytest.approx(27.3, abs=0.1)
    assert found["pm_deg"] == pytest.approx(65.5, abs=0.3)


def test_no_crossing_voids_the_run(tmp_path):
    # A loop gain under 0 dB at every frequency leaves the unity measure without a value.
    result, found = run(tmp_path, ideal(0.5, 30e6, 60e6))
    assert "meas ac unity when gain=0 fall=1 failed" in result.stdout
    assert "gbw_mhz" not in found and "pm_deg" not in found
