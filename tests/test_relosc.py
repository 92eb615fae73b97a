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
BASE = sizing.design_inputs()["design.base_units"]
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


@pytest.mark.parametrize("row, store, key", [("supply_current_ff_hot", 1, "supply_current.max"),
                                             ("dnl_msb_3sigma", 0, "margin.dnl")])
def test_bound_just_past(parts, row, store, key):
    # store 0 is the design inputs, 1 the locked limits
    found = copy.deepcopy(parts)
    estimate = value(*found, row)
    found[store][key] = estimate * 1.001
    assert row not in failures(*found)
    found[store][key] = estimate * 0.999
    assert row in failures(*found)


def test_dnl_of_the_former_unit_fails(parts):
    inputs, limits, table = copy.deepcopy(parts)
    inputs["design.unit_w"], inputs["design.unit_l"] = 1e-6, 4e-6
    assert value(inputs, limits, table, "dnl_msb_3sigma") == pytest.approx(0.591, abs=0.005)
    assert "dnl_msb_3sigma" in failures(inputs, limits, table)


def test_dnl_grows_with_the_bits(parts):
    inputs, limits, table = copy.deepcopy(parts)
    six = value(inputs, limits, table, "dnl_msb_3sigma")
    inputs["design.trim_bits"] = 5
    five = sizing.msb_dnl_3sigma(sizing.size(inputs, limits, table))
    assert five == pytest.approx(six * (31 / 63) ** 0.5)


def test_unit_current_outside_the_table_fails(parts):
    inputs, limits, table = copy.deepcopy(parts)
    inputs["design.unit_w"] = 1e-3
    with pytest.raises(sizing.SizingError, match="outside the PMOS table"):
        sizing.msb_dnl_3sigma(sizing.size(inputs, limits, table))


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
# Netlist against the sizing
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def design():
    d, failed = sizing.sized()
    assert not failed
    return d


def netlist(tmp_path, edit=None):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing, run make netlists")
    text = NETLIST.read_text()
    if edit:
        old, new = edit
        assert old in text
        text = text.replace(old, new, 1)
    path = tmp_path / "relosc.spice"
    path.write_text(text)
    return path


def test_netlist_matches_the_sizing(tmp_path, design):
    assert sizing.check_netlist(netlist(tmp_path), design) == []


def test_netlist_with_the_msb_leg_open_fails(tmp_path, design):
    path = netlist(tmp_path, ("XMc5 cm ", "XMc5 msb_open "))
    assert [failure for failure in sizing.check_netlist(path, design) if failure.startswith("XMc5: nodes")]


def test_netlist_with_a_wider_leg_fails(tmp_path, design):
    line = next(line for line in NETLIST.read_text().splitlines() if line.startswith("XMc5 "))
    width = re.search(r" w=(\S+)", line).group(1)
    path = netlist(tmp_path, (line, line.replace(f" w={width}", " w=49u")))
    assert any(failure.startswith("XMc5: w =") for failure in sizing.check_netlist(path, design))


def test_netlist_with_a_multiplier_fails(tmp_path, design):
    line = next(line for line in NETLIST.read_text().splitlines() if line.startswith("XMc0 "))
    path = netlist(tmp_path, (line, line.replace(" m=1", " m=2")))
    assert "XMc0: m = 2, the sizing draws 1" in sizing.check_netlist(path, design)


def test_netlist_missing_and_extra_devices_fail(tmp_path, design):
    line = next(line for line in NETLIST.read_text().splitlines() if line.startswith("XCf "))
    path = netlist(tmp_path, (line, line.replace("XCf ", "XCg ")))
    found = sizing.check_netlist(path, design)
    assert "XCf: missing" in found and "XCg: not drawn by the sizing" in found


def test_netlist_missing_file_fails(tmp_path, design):
    with pytest.raises(sizing.CheckError, match="no netlist"):
        sizing.check_netlist(tmp_path / "relosc.spice", design)


def test_netlist_garbled_size_fails(tmp_path, design):
    path = netlist(tmp_path, (" l=6u ", " l=6q "))
    with pytest.raises(sizing.CheckError, match="cannot be read"):
        sizing.check_netlist(path, design)


def test_netlist_without_the_subcircuit_fails(tmp_path, design):
    path = netlist(tmp_path, (".subckt relosc ", ".subckt other "))
    with pytest.raises(sizing.CheckError, match="no subcircuit relosc"):
        sizing.check_netlist(path, design)


def test_check_command_passes_and_fails(tmp_path, capsys):
    assert sizing.main(["check", str(netlist(tmp_path))]) == 0
    assert sizing.main(["check", str(netlist(tmp_path, ("XMc5 cm ", "XMc5 msb_open ")))]) == 1
    assert "FAIL XMc5: nodes" in capsys.readouterr().out
    assert sizing.main(["check", str(tmp_path / "none.spice")]) == 2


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
    assert (BASE + 32) * 10e6 / f_mid - BASE < 0
    assert control(tmp_path, {"freq_mid": f_mid}, "pick") == 0
    assert sizing.pick_code(f_mid, 10e6, BASE, 32, 63) == 0


def test_pick_above_the_top_clips(tmp_path):
    f_mid = 7e6
    assert (BASE + 32) * 10e6 / f_mid - BASE > 63
    assert control(tmp_path, {"freq_mid": f_mid}, "pick") == 63
    assert sizing.pick_code(f_mid, 10e6, BASE, 32, 63) == 63


def test_pick_inside_the_range(tmp_path):
    f_mid = 9.5e6
    expected = sizing.pick_code(f_mid, 10e6, BASE, 32, 63)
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

def waveform(path, at, edges, kind="enable", vdd=1.2):
    """A square clock with rising edges at the given times and its starting signal, in wrdata's four columns."""
    stop = edges[-1] + 20e-9
    lines, time, step = [], 0.0, 1e-9

    def clock(moment):
        previous = [edge for edge in edges if edge <= moment]
        if not previous:
            return 0.0
        index = len(previous) - 1
        later = edges[index + 1] if index + 1 < len(edges) else previous[-1] + 100e-9
        return vdd if moment < previous[-1] + (later - previous[-1]) / 2 else 0.0

    while time <= stop:
        if kind == "enable":
            signal = vdd if time >= at else 0.0
        else:
            signal = min(vdd, max(0.0, (time - at + 0.9e-6) / 1e-6 * vdd))
        row = [time, signal, time, clock(time)]
        lines.append(" ".join(f"{number:.9e}" for number in row))
        time += step
    path.write_text("\n".join(lines) + "\n")
    return path


def edges(first, periods):
    out = [first]
    for period in periods:
        out.append(out[-1] + period)
    return out


def test_start_settles_on_the_third_period(tmp_path):
    enable = edges(150e-9, [150e-9, 120e-9] + [100e-9] * 8)
    supply = edges(1100e-9, [130e-9, 110e-9] + [100e-9] * 8)
    enable_path = waveform(tmp_path / start.ENABLE_FILE, 100e-9, enable)
    supply_path = waveform(tmp_path / start.SUPPLY_FILE, 1000e-9, supply, "supply")
    assert start.startup(start.read(enable_path), start.ENABLE_POINT) == pytest.approx(enable[3] * 1e9 - 100, abs=1.0)
    assert start.startup(start.read(supply_path), start.SUPPLY_POINT) == pytest.approx(supply[3] * 1e9 - 1000, abs=1.0)


def test_start_period_just_past_three_percent(tmp_path):
    enable = edges(150e-9, [103.5e-9, 102.5e-9] + [100e-9] * 8)
    path = waveform(tmp_path / start.ENABLE_FILE, 100e-9, enable)
    assert start.startup(start.read(path), start.ENABLE_POINT) == pytest.approx(enable[2] * 1e9 - 100, abs=1.0)


def test_start_that_never_settles_fails(tmp_path):
    path = waveform(tmp_path / start.ENABLE_FILE, 100e-9, edges(150e-9, [100e-9 * 1.04 ** index for index in range(10)]))
    with pytest.raises(start.StartError, match="never settles"):
        start.startup(start.read(path), start.ENABLE_POINT)


def test_start_without_enough_periods_fails(tmp_path):
    path = waveform(tmp_path / start.ENABLE_FILE, 100e-9, edges(150e-9, [100e-9] * 3))
    with pytest.raises(start.StartError, match="too few"):
        start.startup(start.read(path), start.ENABLE_POINT)


def test_start_command_prints_both_times(tmp_path, capsys):
    waveform(tmp_path / start.ENABLE_FILE, 100e-9, edges(150e-9, [100e-9] * 10))
    waveform(tmp_path / start.SUPPLY_FILE, 1000e-9, edges(1100e-9, [100e-9] * 10), "supply")
    assert start.main([str(tmp_path)]) == 0
    found = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))
    assert float(found["enable_ns"]) == pytest.approx(150, abs=1.0)
    assert float(found["supply_ns"]) == pytest.approx(200, abs=1.0)


def test_start_missing_file_fails(tmp_path, capsys):
    waveform(tmp_path / start.ENABLE_FILE, 100e-9, edges(150e-9, [100e-9] * 10))
    assert start.main([str(tmp_path)]) == 1
    assert "start_supply.txt: missing" in capsys.readouterr().err


def test_start_garbled_file_fails(tmp_path):
    path = tmp_path / start.ENABLE_FILE
    path.write_text("0 0 0 0\n1e-9 0 1e-9 x\n")
    with pytest.raises(start.StartError, match="not a number"):
        start.read(path)


def test_start_file_of_the_former_layout_fails(tmp_path):
    path = tmp_path / start.ENABLE_FILE
    path.write_text("0 0 0 0 0 0 0 0\n")
    with pytest.raises(start.StartError, match="8 columns, not 4"):
        start.read(path)


# ----------------------------------------------------------------------------
# Mismatch probe of the freq bench
# ----------------------------------------------------------------------------

def probe_deck(library):
    """The freq bench's probe pair and the control lines that read it, on one MOS library."""
    deck = ROOT / "build" / "netlist" / "tb_freq.spice"
    if not deck.is_file():
        pytest.fail(f"{deck} is missing, run make netlists")
    lines = deck.read_text().splitlines()
    devices = [line for line in lines if line.split()[:1] in (["Ip1"], ["Ip2"], ["XMx1"], ["XMx2"])]
    first = next(index for index, line in enumerate(lines) if line.startswith("* Mx1 and Mx2"))
    last = next(index for index, line in enumerate(lines) if line.startswith("let trim_ends"))
    assert len(devices) == 4
    return "\n".join([f"* probe on {library}", f".lib {MODELS}/cornerMOSlv.lib {library}", ".option seed=2",
                      *devices, ".control", *lines[first:last + 1], 'echo "trim_ends = $&trim_ends"',
                      ".endc", ".end", ""])


@pytest.mark.parametrize("library, ends", [("mos_tt", 1), ("mos_tt_mismatch", 0)])
def test_probe_tells_a_sample_from_a_corner(tmp_path, library, ends):
    status, log = cases.run(probe_deck(library), tmp_path)
    found = dict(re.findall(r"^(trim_ends) = (\S+)$", log.read_text(), re.M))
    assert status == 0 and found, log.read_text()
    assert float(found["trim_ends"]) == ends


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
