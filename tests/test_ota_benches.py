# ============================================================================
# test_ota_benches.py    OTA step, psrr, noise and offset testbenches
# ============================================================================

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ota import calibrate

ROOT = Path(__file__).parents[1]
NETLIST = ROOT / "build" / "netlist"
FIGURE = re.compile(r"^([a-z][a-z0-9_]*)\s+=\s+(\S+)(?:\s+at=\s*(\S+))?$")

# tt, 1.2 V, 27 C, put after the deck's title line as signoff does
CORNER = """\
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include {ota}
.param vdd=1.2
.temp 27
"""

FIGURES = {
    "tb_step": {"slew_rise_vus", "slope_fall_vus", "slew_fall_vus", "slew_vus",
                "tail_low_v", "tail_high_v", "vds1_low_v", "vds1_high_v"},
    "tb_psrr": {"psrr_1khz_db"},
    "tb_noise": {"vn_1mhz_nv"},
    "tb_offset": {"offset_mv", "offset_abs_mv"},
}
TRIM = {"gbw_test_mhz", "code_tail", "code_sink", "test_in_range", "temp_c", "vdd_v", "temp_restore_c", "vdd_restore_mv"}


def deck(bench):
    path = NETLIST / f"{bench}.spice"
    assert path.is_file(), f"{path} is missing; make netlists writes it"
    return path.read_text()


def with_control(text, control):
    return re.sub(r"^\.control$.*?^\.endc$", control.strip(), text, count=1, flags=re.DOTALL | re.MULTILINE)


def run(folder, text):
    """Figures and the times of their measures, from one ngspice run of a deck."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder)
    title, rest = text.split("\n", 1)
    (folder / "run.sp").write_text(f"{title}\n{CORNER.format(ota=NETLIST / 'ota.spice')}{rest}")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "PDK": "ihp-sg13g2"})
    log = result.stdout + result.stderr
    assert result.returncode == 0 and "error" not in log.lower(), log[-3000:]
    values, times = {}, {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            assert match[1] not in values, f"{match[1]} is printed twice"
            values[match[1]] = float(match[2])
            if match[3]:
                times[match[1]] = float(match[3])
    return values, times


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    runs = {}

    def get(name):
        if name not in runs:
            runs[name] = run(tmp_path_factory.mktemp(name), deck(name))
        return runs[name]
    return get


# ----------------------------------------------------------------------------
# Printed figures
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(FIGURES))
def test_figures_are_printed(bench, name):
    values, _ = bench(name)
    assert set(values) == FIGURES[name] | TRIM
    assert all(math.isfinite(value) for value in values.values())
    pair, _ = calibrate.lookup(calibrate.read_table(), values["gbw_test_mhz"])
    assert (values["code_tail"], values["code_sink"]) == pair
    assert values["temp_restore_c"] == 0 and values["vdd_restore_mv"] == 0


@pytest.mark.parametrize("name", sorted(set(FIGURES) - {"tb_ac"}))
def test_every_bench_reads_the_gbw_test_of_the_ac_bench(bench, name):
    # A tester trims the die with inp at vdd/2, so every bench must measure
    # its gbw_test there, whatever its own input does afterwards.
    assert bench(name)[0]["gbw_test_mhz"] == pytest.approx(bench("tb_ac")[0]["gbw_test_mhz"], rel=1e-4)


def test_slew_is_the_lesser_edge(bench):
    values, times = bench("tb_step")
    assert values["slew_fall_vus"] == pytest.approx(-values["slope_fall_vus"])
    assert values["slew_vus"] == min(values["slew_rise_vus"], values["slew_fall_vus"])
    assert values["slew_vus"] > 0
    # rising edge at 0.5 us, falling edge at 1.5 us
    assert 0.5e-6 < times["slew_rise_vus"] < 0.6e-6
    assert 1.5e-6 < times["slope_fall_vus"] < 1.6e-6


def test_offset_magnitude(bench):
    values, _ = bench("tb_offset")
    assert values["offset_abs_mv"] == pytest.approx(abs(values["offset_mv"]))


# ----------------------------------------------------------------------------
# Bench circuits
# ----------------------------------------------------------------------------

def test_trim_bits_follow_code(tmp_path):
    control = """
.control
set num_threads=1
foreach code 0 1 2 3 4 5 6 7
  let sink = 7 - $code
  alter vcode_tail dc = $code
  alter vcode_sink dc = $&sink
  op
  let tail_$code = v(trim_tail2) * 4 + v(trim_tail1) * 2 + v(trim_tail0)
  let sink_$code = v(trim_sink2) * 4 + v(trim_sink1) * 2 + v(trim_sink0)
  let bits = vector(6)
  let bits[0] = v(trim_tail0)
  let bits[1] = v(trim_tail1)
  let bits[2] = v(trim_tail2)
  let bits[3] = v(trim_sink0)
  let bits[4] = v(trim_sink1)
  let bits[5] = v(trim_sink2)
  let level_$code = vecmax(abs(bits * (1.2 - bits)))
  print tail_$code
  print sink_$code
  print level_$code
end
.endc
"""
    values, _ = run(tmp_path, with_control(deck("tb_offset"), control))
    for code in range(8):
        assert values[f"tail_{code}"] == pytest.approx(1.2 * code, abs=1e-9)
        assert values[f"sink_{code}"] == pytest.approx(1.2 * (7 - code), abs=1e-9)
        assert values[f"level_{code}"] == pytest.approx(0, abs=1e-12)


def test_offset_sign_against_open_loop(bench, tmp_path):
    # inn held at vdd/2, inp swept until out reaches vdd/2
    text = deck("tb_offset")
    text = re.sub(r"^(x1 vdd 0 inp) out out ", r"\1 inn out ", text, count=1, flags=re.MULTILINE)
    text = text.replace("Binp inp_drive 0 V = v(vdd) / 2", "Vinp inp_drive 0 0.6\nBinn inn 0 V = v(vdd) / 2", 1)
    closed = bench("tb_offset")[0]
    control = f"""
.control
set num_threads=1
set numdgt=10
alter vcode_tail dc={closed['code_tail']:g}
alter vcode_sink dc={closed['code_sink']:g}
dc vinp 0.599 0.601 1u
meas dc inp_cross find v(inp) when v(out)=0.6
.endc
"""
    values, _ = run(tmp_path, with_control(text, control))
    open_loop_mv = 1000 * (0.6 - values["inp_cross"])
    assert open_loop_mv == pytest.approx(bench("tb_offset")[0]["offset_mv"], abs=0.002)


def test_noise_interpolation_off_grid(bench, tmp_path):
    # 7 points a decade from 1.3 kHz put 1 MHz between two points
    text = deck("tb_noise").replace("noise v(out) vtest dec 20 1k 100Meg", "noise v(out) vtest dec 7 1.3k 100Meg", 1)
    assert text != deck("tb_noise")
    values, _ = run(tmp_path, text)
    assert values["vn_1mhz_nv"] == pytest.approx(bench("tb_noise")[0]["vn_1mhz_nv"], rel=0.01)


def test_psrr_input_holds_dc_without_ripple(tmp_path):
    control = """
.control
set num_threads=1
set numdgt=10
op
let shift_mv = 1000 * (v(inp) - v(vdd) / 2)
print shift_mv
alter vdd acmag=1
ac lin 1 1k 1k
let ripple_db = db(v(inp) / v(vdd))
print ripple_db
.endc
"""
    values, _ = run(tmp_path, with_control(deck("tb_psrr"), control))
    assert abs(values["shift_mv"]) < 0.1
    assert values["ripple_db"] < -150
