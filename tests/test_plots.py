# ============================================================================
# test_plots.py    Loop-gain reading and offset spread of the datasheet plots
# ============================================================================

import cmath
import math
import statistics

import pytest

from ota import plots


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def two_poles(gain=1e4, first=1e3, second=50e6, per_decade=50):
    frequency = [10 ** (index / per_decade) for index in range(0, 10 * per_decade + 1)]
    loop = [gain / ((1 + 1j * f / first) * (1 + 1j * f / second)) for f in frequency]
    return frequency, [20 * math.log10(abs(value)) for value in loop], [math.degrees(cmath.phase(value)) for value in loop]


def hand_unity(gain=1e4, first=1e3, second=50e6):
    """|L| = 1 solved by bisection, and 180 deg less both poles' lag there."""
    low, high = first, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        size = gain / math.sqrt((1 + (middle / first) ** 2) * (1 + (middle / second) ** 2))
        low, high = (middle, high) if size > 1 else (low, middle)
    return low, 180 - math.degrees(math.atan(low / first) + math.atan(low / second))


def test_unity_against_a_hand_solution():
    crossing, margin = plots.unity(*two_poles())
    expected, expected_margin = hand_unity()
    # about 8 MHz and 81 deg; a factor of 2 or a lag read on the wrong side would miss both
    assert crossing == pytest.approx(expected, rel=2e-3)
    assert margin == pytest.approx(expected_margin, abs=0.1)


def test_unity_takes_the_first_falling_crossing():
    frequency, gain, phase = two_poles()
    gain = [-5.0, 3.0] + gain[2:]
    assert plots.unity(frequency, gain, phase)[0] == pytest.approx(hand_unity()[0], rel=2e-3)


def test_loop_that_never_reaches_unity_fails():
    frequency, gain, phase = two_poles(gain=0.5)
    with pytest.raises(plots.PlotError, match="never falls"):
        plots.unity(frequency, gain, phase)


def write_curve(path, rows):
    path.write_text("".join(f" {f:.6e} {g:.6e} {f:.6e} {p:.6e}\n" for f, g, p in rows))
    return path


def test_read_bode_gives_the_columns(tmp_path):
    frequency, gain, phase = two_poles()
    found = plots.read_bode(write_curve(tmp_path / "bode.txt", zip(frequency, gain, phase)))
    assert len(found[0]) == len(frequency)
    assert found[1][0] == pytest.approx(gain[0], rel=1e-6) and found[2][-1] == pytest.approx(phase[-1], rel=1e-6)


@pytest.mark.parametrize("line", [" 1.0e3 2.0e1 1.0e3\n", " 1.0e3 2.0e1 2.0e3 -9.0e1\n", " 1.0e3 abc 1.0e3 -9.0e1\n",
                                  " 1.0e3 nan 1.0e3 -9.0e1\n"])
def test_garbled_curve_fails(tmp_path, line):
    frequency, gain, phase = two_poles()
    path = write_curve(tmp_path / "bode.txt", zip(frequency, gain, phase))
    path.write_text(path.read_text() + line)
    with pytest.raises(plots.PlotError):
        plots.read_bode(path)


def test_short_or_missing_curve_fails(tmp_path):
    frequency, gain, phase = two_poles(per_decade=1)
    with pytest.raises(plots.PlotError, match="points"):
        plots.read_bode(write_curve(tmp_path / "bode.txt", list(zip(frequency, gain, phase))[:5]))
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_bode(tmp_path / "none.txt")


def test_bode_deck_writes_the_curve_before_endc():
    deck = "* run\n.control\nac dec 50 1 10G\nlet phase = 180 / pi * cph(loop)\nprint pm_deg\n.endc\n.end\n"
    changed = plots.bode_deck(deck)
    assert changed.index(plots.WRDATA) < changed.index(".endc") and changed.index("print pm_deg") < changed.index(plots.WRDATA)
    with pytest.raises(plots.PlotError):
        plots.bode_deck(deck.replace(".endc", ""))


# ----------------------------------------------------------------------------
# Corners and offsets
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [("tt", "ff_cold"), ("ff_cold", "tt")])
def test_least_corner_in_both_orders(order):
    values = {"tt": {"pm_deg": 68.2}, "ff_cold": {"pm_deg": 61.6}}
    assert plots.least({name: values[name] for name in order}, "pm_deg") == "ff_cold"


def write_samples(run, corner, values):
    for seed, value in enumerate(values, 1):
        folder = run / "spec" / "offset" / f"{corner}_sample_{seed}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"gbw_test_mhz = 26.5\noffset_mv = {value!r}\noffset_abs_mv = {abs(value)!r}\n")


def test_spread_against_a_hand_calculation():
    found = plots.spread([1.0, 2.0, 3.0, 4.0])
    # mean 2.5 mV, sample sigma sqrt(5/3) = 1.291 mV
    assert found["mean_mv"] == pytest.approx(2.5)
    assert found["sigma_mv"] == pytest.approx(math.sqrt(5 / 3))
    assert found["high_mv"] == pytest.approx(2.5 + 3 * math.sqrt(5 / 3))
    assert found["low_mv"] == pytest.approx(2.5 - 3 * math.sqrt(5 / 3))


@pytest.mark.parametrize("names", [["tt", "ss_hot"], ["ss_hot", "tt"]])
def test_widest_corner_in_both_orders(tmp_path, names):
    write_samples(tmp_path, "tt", [-1.0, 0.0, 1.0, 0.5])
    write_samples(tmp_path, "ss_hot", [-1.5, 0.2, 1.6, 0.4])
    samples, spreads, worst = plots.widest(tmp_path, names, 4)
    assert worst == "ss_hot"
    assert spreads["tt"]["sigma_mv"] == pytest.approx(statistics.stdev([-1.0, 0.0, 1.0, 0.5]))
    assert samples["ss_hot"] == [-1.5, 0.2, 1.6, 0.4]


def test_offsets_in_seed_order(tmp_path):
    write_samples(tmp_path, "tt", [float(seed) for seed in range(1, 12)])
    assert plots.offsets(tmp_path, "tt", 11) == [float(seed) for seed in range(1, 12)]


def test_missing_sample_fails(tmp_path):
    write_samples(tmp_path, "tt", [0.1, 0.2, 0.3])
    with pytest.raises(plots.PlotError, match="3 samples"):
        plots.offsets(tmp_path, "tt", 4)


@pytest.mark.parametrize("text", ["offset_mv = abc\n", "gbw_test_mhz = 26.5\n", "offset_mv = 0.1\noffset_mv = 0.2\n"])
def test_garbled_sample_fails(tmp_path, text):
    write_samples(tmp_path, "tt", [0.1, 0.2])
    (tmp_path / "spec" / "offset" / "tt_sample_2" / "run.log").write_text(text)
    with pytest.raises(plots.PlotError):
        plots.offsets(tmp_path, "tt", 2)


def test_locked_offset_row_is_read():
    (low, high), count = plots.offset_limit()
    assert (low, high, count) == (-5.0, 5.0, 100)
