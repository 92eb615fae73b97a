# ============================================================================
# test_relosc.py    Oscillator sizing, trim arithmetic and start-up times
# ============================================================================

import copy
import re
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import ideal_trim as cases  # noqa: E402
from ota.spec import SpecError  # noqa: E402
from relosc import sizing, start  # noqa: E402

TRIM = ROOT / "relosc" / "trim"
NETLIST = ROOT / "build" / "netlist" / "relosc.spice"
MODELS = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "ngspice", "models")

sys.path.insert(0, str(ROOT / "relosc" / "xschem"))
import make_relosc  # noqa: E402


@pytest.fixture(scope="module")
def parts():
    return sizing.design_inputs(), sizing.locked(), sizing.comparator()


def failures(inputs, limits, table):
    return {rule[0] for rule in sizing.check(sizing.size(inputs, limits, table))}


def value(inputs, limits, table, name):
    d = sizing.size(inputs, limits, table)
    sizing.check(d)
    return next(rule[1] for rule in d.rules if rule[0] == name)


# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

def test_shipped_specification_passes(parts):
    assert failures(*parts) == set()


@pytest.mark.parametrize("die", ["tt", "ss", "ff"])
def test_step_just_past_its_margin(parts, die):
    inputs, limits, table = copy.deepcopy(parts)
    step = value(inputs, limits, table, f"step_{die}") / 100
    inputs["margin.step"] = step * 1.001
    assert f"step_{die}" not in failures(inputs, limits, table)
    inputs["margin.step"] = step * 0.999
    assert f"step_{die}" in failures(inputs, limits, table)


@pytest.mark.parametrize("die", ["tt", "ss", "ff"])
def test_delay_change_just_past_its_margin(parts, die):
    inputs, limits, table = copy.deepcopy(parts)
    change = value(inputs, limits, table, f"delay_change_{die}") * 1e-9
    inputs["margin.delay_change"] = change * 1.001
    assert f"delay_change_{die}" not in failures(inputs, limits, table)
    inputs["margin.delay_change"] = change * 0.999
    assert f"delay_change_{die}" in failures(inputs, limits, table)


@pytest.mark.parametrize("die", ["tt", "ss", "ff"])
def test_frequency_trim_just_past_either_end(parts, die):
    inputs, limits, table = copy.deepcopy(parts)
    f = value(inputs, limits, table, f"frequency_trim_{die}")
    limits["frequency_trim.min"] = f * 1.0001
    assert f"frequency_trim_{die}" in failures(inputs, limits, table)
    limits["frequency_trim.min"], limits["frequency_trim.max"] = f * 0.99, f * 0.9999
    assert f"frequency_trim_{die}" in failures(inputs, limits, table)


def test_trim_low_just_past(parts):
    inputs, limits, table = copy.deepcopy(parts)
    f = value(inputs, limits, table, "trim_low_ff")
    limits["trim_low.max"] = f / (1 - inputs["margin.range"]) * 1.0001
    assert "trim_low_ff" not in failures(inputs, limits, table)
    limits["trim_low.max"] = f / (1 - inputs["margin.range"]) * 0.9999
    assert "trim_low_ff" in failures(inputs, limits, table)


def test_trim_high_just_past(parts):
    inputs, limits, table = copy.deepcopy(parts)
    f = value(inputs, limits, table, "trim_high_ss")
    limits["trim_high.min"] = f / (1 + inputs["margin.range"]) * 0.9999
    assert "trim_high_ss" not in failures(inputs, limits, table)
    limits["trim_high.min"] = f / (1 + inputs["margin.range"]) * 1.0001
    assert "trim_high_ss" in failures(inputs, limits, table)


def test_threshold_just_past(parts):
    inputs, limits, table = copy.deepcopy(parts)
    inputs["design.threshold"] = 0.401
    assert "threshold" in failures(inputs, limits, table)


@pytest.mark.parametrize("row", ["frequency", "frequency_3sigma"])
def test_budget_just_past(parts, row):
    inputs, limits, table = copy.deepcopy(parts)
    total = value(inputs, limits, table, f"budget_{row}") / 100
    target = inputs["target.frequency"] / 1e6
    limits["frequency.min"], limits["frequency.max"] = target * (1 - total * 1.001), target * (1 + total * 1.001)
    assert f"budget_{row}" not in failures(inputs, limits, table)
    limits["frequency.min"], limits["frequency.max"] = target * (1 - total * 0.999), target * (1 + total * 1.1)
    assert f"budget_{row}" in failures(inputs, limits, table)


def test_supply_current_just_past(parts):
    inputs, limits, table = copy.deepcopy(parts)
    total = value(inputs, limits, table, "supply_current_ff_hot")
    limits["supply_current.max"] = total * 1.001
    assert "supply_current_ff_hot" not in failures(inputs, limits, table)
    limits["supply_current.max"] = total * 0.999
    assert "supply_current_ff_hot" in failures(inputs, limits, table)


def test_missing_specification_fails(tmp_path):
    with pytest.raises(SpecError, match="missing"):
        sizing.design_inputs(tmp_path / "spec.toml")


def test_garbled_specification_fails(tmp_path):
    path = tmp_path / "spec.toml"
    path.write_text("[design\nthreshold = 0.37 V\n")
    with pytest.raises(SpecError, match="not TOML"):
        sizing.design_inputs(path)


def test_specification_without_a_key_fails(tmp_path):
    path = tmp_path / "spec.toml"
    path.write_text(sizing.DESIGN.read_text().replace('latch_delay     = "0.3 ns"', ""))
    with pytest.raises(SpecError, match="design.latch_delay"):
        sizing.design_inputs(path)


def test_garbled_comparator_table_fails(tmp_path):
    path = tmp_path / "comparator.toml"
    path.write_text(sizing.COMPARATOR.read_text().replace("delay_ns = ", "delay_ns = x", 1))
    with pytest.raises(SpecError):
        sizing.comparator(path)


def test_comparator_table_of_another_variant_fails(tmp_path):
    path = tmp_path / "comparator.toml"
    path.write_text(re.sub(r'variant   = "\w+"', 'variant   = "a0"', sizing.COMPARATOR.read_text()))
    with pytest.raises(SpecError, match="variant"):
        sizing.comparator(path)


def test_failing_sizing_writes_no_schematic(tmp_path):
    path = tmp_path / "spec.toml"
    path.write_text(sizing.DESIGN.read_text().replace('threshold       = "0.37 V"', 'threshold       = "0.45 V"'))
    views = [make_relosc.HERE / "relosc.sch", make_relosc.HERE / "spec.inc"]
    before = [view.read_text() for view in views]
    assert make_relosc.main([str(path)]) == 1
    assert [view.read_text() for view in views] == before


def test_committed_views_follow_the_sizing():
    design, failed = sizing.sized()
    assert not failed
    assert (make_relosc.HERE / "relosc.sch").read_text() == make_relosc.schematic(design)
    assert (make_relosc.HERE / "spec.inc").read_text() == make_relosc.include(design)
    assert (TRIM / "trim.ctl").read_text() == make_relosc.expand()


# ----------------------------------------------------------------------------
# Trim arithmetic through pick.ctl and closer.ctl
# ----------------------------------------------------------------------------

def control(tmp_path, lets, block):
    text = "* trim arithmetic\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n" + (TRIM / "spec.ctl").read_text() + \
        "".join(f"let {name} = {number}\n" for name, number in lets.items()) + (TRIM / f"{block}.ctl").read_text() + \
        "echo \"code_pick = $&code_pick\"\n" * (block == "pick") + \
        "echo \"code_keep = $&code_keep\"\n" * (block == "closer") + ".endc\n.end\n"
    code, log = cases.run(text, tmp_path)
    found = dict(re.findall(r"^(code_\w+) = (\S+)$", log.read_text(), re.M))
    assert code == 0 and found, log.read_text()
    return float(next(iter(found.values())))


def test_pick_below_code_zero_clips(tmp_path):
    f_mid = 20e6
    assert (89.5 + 32) * 10e6 / f_mid - 89.5 < 0
    assert control(tmp_path, {"freq_mid": f_mid}, "pick") == 0
    assert sizing.pick_code(f_mid, 10e6, 89.5, 32, 63) == 0


def test_pick_above_the_top_clips(tmp_path):
    f_mid = 7e6
    assert (89.5 + 32) * 10e6 / f_mid - 89.5 > 63
    assert control(tmp_path, {"freq_mid": f_mid}, "pick") == 63
    assert sizing.pick_code(f_mid, 10e6, 89.5, 32, 63) == 63


def test_pick_inside_the_range(tmp_path):
    f_mid = 9.5e6
    expected = sizing.pick_code(f_mid, 10e6, 89.5, 32, 63)
    assert 0 < expected < 63
    assert control(tmp_path, {"freq_mid": f_mid}, "pick") == expected


@pytest.mark.parametrize("freq_a, freq_b, keep", [
    (9.95e6, 10.02e6, "b"),    # below, neighbour above and closer
    (9.98e6, 10.05e6, "a"),    # below, neighbour above and farther
    (10.05e6, 9.98e6, "b"),    # above, neighbour below and closer
    (10.02e6, 9.95e6, "a"),    # above, neighbour below and farther
])
def test_closer_keeps_the_nearer_measured_code(tmp_path, freq_a, freq_b, keep):
    code_b = 41 if freq_a < 10e6 else 39
    expected = {"a": 40, "b": code_b}[keep]
    lets = {"code_a": 40, "freq_a": freq_a, "code_b": code_b, "freq_b": freq_b}
    assert control(tmp_path, lets, "closer") == expected
    assert sizing.closer_code(40, freq_a, 10e6, 63, lambda other: freq_b) == expected


# ----------------------------------------------------------------------------
# Start-up times
# ----------------------------------------------------------------------------

def waveform(path, en_at, enable_edges, supply_at, supply_edges, vdd=1.2, stop=None):
    """Square clocks with rising edges at the given times, in wrdata's eight columns."""
    stop = stop or max(enable_edges[-1], supply_edges[-1]) + 20e-9
    lines, time, step = [], 0.0, 1e-9

    def clock(edges, at):
        previous = [edge for edge in edges if edge <= at]
        if not previous:
            return 0.0
        index = len(previous) - 1
        later = edges[index + 1] if index + 1 < len(edges) else previous[-1] + 100e-9
        return vdd if at < previous[-1] + (later - previous[-1]) / 2 else 0.0

    while time <= stop:
        en = vdd if time >= en_at else 0.0
        supply = min(vdd, max(0.0, (time - supply_at + 0.9e-6) / 1e-6 * vdd))
        row = [time, en, time, clock(enable_edges, time), time, supply, time, clock(supply_edges, time)]
        lines.append(" ".join(f"{number:.9e}" for number in row))
        time += step
    path.write_text("\n".join(lines) + "\n")


def edges(first, periods):
    out = [first]
    for period in periods:
        out.append(out[-1] + period)
    return out


def test_start_settles_on_the_third_period(tmp_path):
    path = tmp_path / "start.txt"
    enable = edges(150e-9, [150e-9, 120e-9] + [100e-9] * 8)
    supply = edges(1100e-9, [130e-9, 110e-9] + [100e-9] * 8)
    waveform(path, 100e-9, enable, 1000e-9, supply)
    enable_ns, supply_ns = start.startup(start.read(path))
    assert enable_ns == pytest.approx(enable[3] * 1e9 - 100, abs=1.0)
    assert supply_ns == pytest.approx(supply[3] * 1e9 - 1000, abs=1.0)


def test_start_period_just_past_three_percent(tmp_path):
    path = tmp_path / "start.txt"
    enable = edges(150e-9, [103.5e-9, 102.5e-9] + [100e-9] * 8)
    supply = edges(1100e-9, [100e-9] * 10)
    waveform(path, 100e-9, enable, 1000e-9, supply)
    enable_ns, _ = start.startup(start.read(path))
    assert enable_ns == pytest.approx(enable[2] * 1e9 - 100, abs=1.0)


def test_start_that_never_settles_fails(tmp_path):
    path = tmp_path / "start.txt"
    enable = edges(150e-9, [100e-9 * 1.04 ** index for index in range(10)])
    supply = edges(1100e-9, [100e-9] * 10)
    waveform(path, 100e-9, enable, 1000e-9, supply)
    with pytest.raises(start.StartError, match="never settles"):
        start.startup(start.read(path))


def test_start_without_enough_periods_fails(tmp_path):
    path = tmp_path / "start.txt"
    waveform(path, 100e-9, edges(150e-9, [100e-9] * 3), 1000e-9, edges(1100e-9, [100e-9] * 10))
    with pytest.raises(start.StartError, match="too few"):
        start.startup(start.read(path))


def test_start_missing_file_fails(tmp_path, capsys):
    assert start.main([str(tmp_path / "start.txt")]) == 1
    assert "missing" in capsys.readouterr().err


def test_start_garbled_file_fails(tmp_path):
    path = tmp_path / "start.txt"
    path.write_text("0 0 0 0 0 0 0 0\n1e-9 0 1e-9 x 1e-9 0 1e-9 0\n")
    with pytest.raises(start.StartError, match="not a number"):
        start.read(path)


# ----------------------------------------------------------------------------
# Sizing against one transient at tt
# ----------------------------------------------------------------------------

def test_sizing_estimate_against_a_transient(tmp_path):
    design, _ = sizing.sized()
    code = design.dies["tt"]["code"]
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing, run make netlists")
    bits = " ".join("0" if code >> bit & 1 else "vdd" for bit in range(6))
    text = f"""* relosc at tt, code {code}
.lib {MODELS}/cornerMOSlv.lib mos_tt
.lib {MODELS}/cornerRES.lib res_typ
.lib {MODELS}/cornerCAP.lib cap_typ
.include {NETLIST}
Vdd vdd 0 1.2
Ib vdd ibias 5u
Ven en 0 1.2
x1 vdd 0 ibias en clk {bits} relosc
Cclk clk 0 50f
.control
set num_threads=1
tran 0.1n 700n
meas tran r3 when v(clk)=0.6 rise=3
meas tran r6 when v(clk)=0.6 rise=6
meas tran cross when v(x1.c1)=v(x1.vth) rise=3
set cross = $&cross
meas tran flip when v(x1.q)=0.6 rise=1 td=$cross
let freq_hz = 3 / (r6 - r3)
let delay_s = flip - cross
echo "freq_hz = $&freq_hz"
echo "delay_s = $&delay_s"
.endc
.end
"""
    status, log = cases.run(text, tmp_path)
    found = dict(re.findall(r"^(\w+) = (\S+)$", log.read_text(), re.M))
    assert status == 0 and "freq_hz" in found and "delay_s" in found, log.read_text()
    assert float(found["freq_hz"]) == pytest.approx(sizing.frequency(design, code), rel=0.01)
    estimate = sizing.delay(design, code) + design.inputs["design.latch_delay"]
    assert float(found["delay_s"]) == pytest.approx(estimate, abs=0.4e-9)
