# ============================================================================
# test_centroid.py    Centroid check on drawn and built pairs
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

from camp import centroid

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import centroid_layouts as cases  # noqa: E402

TOLERANCE = centroid.TOLERANCE
CELLS = Path(__file__).parents[1] / "cells"


def run(capsys, *argv):
    code = centroid.main([str(item) for item in argv])
    return code, capsys.readouterr().out.strip().splitlines()[-1]


# ----------------------------------------------------------------------------
# Drawn rows
# ----------------------------------------------------------------------------

def test_symmetric_row_passes(tmp_path):
    path = cases.write(tmp_path / "abba.gds", [(0.0, cases.abba())])
    result = centroid.check(path, pattern=["ABBA"])
    assert result.passed, result.failures
    assert result.rows == ["ABBA"]
    assert result.counts == {"A": 2, "B": 2}
    assert result.dx == pytest.approx(0.0, abs=1e-9)
    assert result.dy == pytest.approx(0.0, abs=1e-9)


def test_dummies_read_as_d(tmp_path):
    path = cases.write(tmp_path / "dabbad.gds", [(0.0, cases.abba((-1.0, 1.0, 3.0, 5.0, 7.0, 9.0), "DABBAD"))])
    result = centroid.check(path, pattern=["DABBAD"])
    assert result.passed, result.failures
    assert result.counts == {"A": 2, "B": 2}


@pytest.mark.parametrize("tolerance", [TOLERANCE, 0.05])
@pytest.mark.parametrize("step, passes", [(0.005, False), (-0.005, True)])
def test_shift_against_tolerance(tmp_path, tolerance, step, passes):
    shift = round(tolerance + step, 4)
    units = [cases.unit(1.0, "ga"), cases.unit(3.0 + shift, "gb"), cases.unit(5.0 + shift, "gb"), cases.unit(7.0, "ga")]
    path = cases.write(tmp_path / "shifted.gds", [(0.0, units)])
    result = centroid.check(path, tolerance=tolerance)
    assert result.dx == pytest.approx(shift, abs=1e-6)
    assert result.passed is passes, result.failures


@pytest.mark.parametrize("letters, dx", [("AABB", 4.0), ("BBAA", -4.0)])
def test_order_sets_sign_of_dx(tmp_path, capsys, letters, dx):
    path = cases.write(tmp_path / f"{letters}.gds", [(0.0, cases.abba(letters=letters))])
    result = centroid.check(path)
    assert result.dx == pytest.approx(dx, abs=1e-6)
    assert not result.passed
    code, verdict = run(capsys, path)
    assert code == 1
    assert verdict.startswith("centroid FAIL: |dx|")


@pytest.mark.parametrize("net, dy", [("ga", -3.0), ("gb", 3.0)])
def test_higher_device_sets_sign_of_dy(tmp_path, net, dy):
    # One device gets a second row 6 um up, centred over the first.
    path = cases.write(tmp_path / f"high_{net}.gds",
                       [(0.0, cases.abba()), (6.0, [cases.unit(3.0, net), cases.unit(5.0, net)])])
    result = centroid.check(path)
    assert result.dx == pytest.approx(0.0, abs=1e-6)
    assert result.dy == pytest.approx(dy, abs=1e-6)
    assert result.rows == ["ABBA", "AA" if net == "ga" else "BB"]
    assert any(failure.startswith("|dy|") for failure in result.failures)


def test_other_pattern_fails(tmp_path, capsys):
    path = cases.write(tmp_path / "abba.gds", [(0.0, cases.abba())])
    assert run(capsys, path, "--pattern", "ABBA")[0] == 0
    code, verdict = run(capsys, path, "--pattern", "ABAB")
    assert code == 1
    assert "differ from ABAB" in verdict
    assert run(capsys, path, "--pattern", "ABBA", "ABBA")[0] == 1


def test_unit_on_both_gates_fails(tmp_path):
    units = [cases.unit((0.6, "ga"), (1.4, "gb")), cases.unit(3.0, "gb"), cases.unit(5.0, "gb"),
             cases.unit((6.6, "ga"), (7.4, "ga"))]
    path = cases.write(tmp_path / "mixed.gds", [(0.0, units)])
    result = centroid.check(path)
    assert result.rows == ["XBBA"]
    assert any("2 gate nets" in failure for failure in result.failures)


def test_gate_without_via_is_not_on_ga(tmp_path):
    units = cases.abba()
    units[0] = cases.unit(1.0, "ga", via=False)
    path = cases.write(tmp_path / "open.gds", [(0.0, units)])
    result = centroid.check(path)
    assert result.rows == ["DBBA"]
    assert result.counts == {"A": 1, "B": 2}
    assert not result.passed


def test_label_on_two_nets_fails(tmp_path):
    # Two rows, each labelled on its own tracks, with no Metal3 between them.
    path = cases.write(tmp_path / "split.gds", [(0.0, cases.abba()), (6.0, cases.abba())], join=False)
    result = centroid.check(path)
    assert result.rows == ["ABBA", "ABBA"]
    assert "ga is open, its label sits on 2 separate gate nets" in result.failures
    assert "gb is open, its label sits on 2 separate gate nets" in result.failures


def test_device_without_channel_fails(tmp_path):
    path = cases.write(tmp_path / "only_b.gds", [(0.0, cases.abba(letters="DBBD"))])
    result = centroid.check(path)
    assert result.centroids["A"] is None
    assert "A has no channel on ga" in result.failures


def test_hand_calculation(tmp_path):
    # Channels are 0.5 um long; the bottom of the row is at y = 0.
    #   A at x = 1.0 (W = 1.0, area 0.5) and x = 7.0 (W = 2.0, area 1.0)
    #   B at x = 3.0 and x = 5.0 (W = 1.0, area 0.5 each)
    # xA = (0.5 * 1.0 + 1.0 * 7.0) / 1.5 = 5.0
    # yA = (0.5 * 0.5 + 1.0 * 1.0) / 1.5 = 0.833333
    # xB = (3.0 + 5.0) / 2 = 4.0, yB = 0.5
    # dx = -1.0, dy = -0.333333
    units = [cases.unit(1.0, "ga"), cases.unit(3.0, "gb"), cases.unit(5.0, "gb"), cases.unit(7.0, "ga", height=2.0)]
    path = cases.write(tmp_path / "hand.gds", [(0.0, units)])
    result = centroid.check(path)
    assert result.centroids["A"] == pytest.approx((5.0, 0.833333), abs=1e-6)
    assert result.centroids["B"] == pytest.approx((4.0, 0.5), abs=1e-6)
    assert result.dx == pytest.approx(-1.0, abs=1e-6)
    assert result.dy == pytest.approx(-0.333333, abs=1e-6)
    assert result.counts == {"A": 2, "B": 2}


# ----------------------------------------------------------------------------
# Unreadable input
# ----------------------------------------------------------------------------

def test_missing_gds(tmp_path, capsys):
    code, verdict = run(capsys, tmp_path / "absent.gds")
    assert code == 2
    assert "no such GDS file" in verdict


def test_garbled_gds(tmp_path, capsys):
    code, verdict = run(capsys, cases.garbled(tmp_path / "garbled.gds"))
    assert code == 2
    assert "cannot be read" in verdict


def test_missing_gb_label(tmp_path, capsys):
    path = cases.write(tmp_path / "no_gb.gds", [(0.0, cases.abba())], labels=("ga", "vss"))
    code, verdict = run(capsys, path)
    assert code == 2
    assert "no pin label gb" in verdict


def test_two_top_cells_need_a_name(tmp_path, capsys):
    path = cases.write(tmp_path / "two.gds", [(0.0, cases.abba())], second_top=True)
    code, verdict = run(capsys, path)
    assert code == 2
    assert "2 top cells" in verdict
    assert run(capsys, path, "--cell", "pair_copy")[0] == 0
    assert run(capsys, path, "--cell", "absent")[0] == 2


# ----------------------------------------------------------------------------
# Built pairs
# ----------------------------------------------------------------------------

@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """The pair cells, built by their own scripts in cells/."""
    folder = tmp_path_factory.mktemp("cells")
    paths = {}
    for name in ("dp_interdigitated_n", "dp_interdigitated_p", "dp_centroid_n", "dp_centroid_p"):
        paths[name] = folder / f"{name}.gds"
        done = subprocess.run([sys.executable, str(CELLS / f"{name}.py"), str(paths[name])], capture_output=True, text=True)
        assert done.returncode == 0, done.stderr
    return paths


@pytest.mark.parametrize("name, rows", [
    ("dp_interdigitated_n", ["DABBAABBAD"]),
    ("dp_interdigitated_p", ["DABBAD"]),
    ("dp_centroid_n",       ["DBAABD", "DABBAD"]),
    ("dp_centroid_p",       ["DBAABD", "DABBAD"]),
])
def test_built_pair(built, name, rows):
    result = centroid.check(built[name], pattern=rows)
    assert result.passed, result.failures
    assert result.cell == name
    assert result.counts["A"] == result.counts["B"] > 0


def test_built_centroid_by_hand(built):
    # dp_interdigitated_n: nmos w = 1.0, l = 0.5, ng = 2. The PCell's Activ is
    # 0.34 + 0.5 + 0.38 + 0.5 + 0.34 = 2.06 um wide, channels centred on it.
    # Unit pitch 2.06 + UNIT_GAP 0.42 = 2.48 um from x = 0.
    # A units at positions 1, 4, 5, 8 of DABBAABBAD, mean 4.5, so
    # xA = 4.5 * 2.48 + 2.06 / 2 = 11.16 + 1.03 = 12.19 um, and B (2, 3, 6, 7) likewise.
    result = centroid.check(built["dp_interdigitated_n"])
    assert result.centroids["A"][0] == pytest.approx(12.19, abs=1e-6)
    assert result.centroids["B"][0] == pytest.approx(12.19, abs=1e-6)
    assert result.counts == {"A": 8, "B": 8}


def test_command_line(built):
    done = subprocess.run([sys.executable, "-m", "camp.centroid", str(built["dp_centroid_n"]),
                           "--pattern", "DBAABD", "DABBAD"], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.strip().splitlines()[-1] == "centroid PASS"
