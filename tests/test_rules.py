# ============================================================================
# test_rules.py    Guard ring check on drawn and built layouts
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from camp import rules
from camp.kit import KIT, LAYERS

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import rules_layouts as cases  # noqa: E402

CELLS = Path(__file__).parents[1] / "cells"
SCRIPTS = sorted(CELLS.glob("*.py"))
X, Y = cases.CENTRE


def run_all(capsys, *paths):
    code = rules.main([str(path) for path in paths])
    return code, capsys.readouterr().out.strip().splitlines()


def run(capsys, *paths):
    """The exit code and the violation and verdict lines, less the figure lines of lu_b and wide_metal."""
    code, lines = run_all(capsys, *paths)
    return code, [line for line in lines if " figure: " not in line.split(",")[0]]


def places(result):
    return [(violation.kind, violation.x, violation.y) for violation in result.violations]


# ----------------------------------------------------------------------------
# Ring closure
# ----------------------------------------------------------------------------

def test_closed_ptap_ring_passes(tmp_path, capsys):
    path = cases.write(tmp_path / "closed.gds", cases.ring("ptap"), cases.transistor("nmos", X, Y))
    result = rules.check(path)
    assert result.passed, result.violations
    assert result.gates == {"nmos": 1, "pmos": 0}
    code, lines = run(capsys, path)
    assert code == 0
    assert lines == [f"rules PASS: {path}, cell rules, 0 violations, 1 gate checked (1 nmos, 0 pmos), "
                     "1 tap ring and 0 straps checked for ties, N+ at most 4.000 um from a tie (LU.b 20 um), "
                     "no space beside a wide line within reach"]


@pytest.mark.parametrize("side", ["bottom", "top", "left", "right"])
def test_ring_without_a_side_fails(tmp_path, capsys, side):
    path = cases.write(tmp_path / f"no_{side}.gds", cases.ring("ptap", missing=side), cases.transistor("nmos", X, Y))
    assert places(rules.check(path)) == [("nmos", X, Y)]
    code, lines = run(capsys, path)
    assert code == 1
    assert lines[0] == "guard_ring: nmos gate at (5.000, 4.000) um is in no closed ptap ring"
    assert lines[-1].startswith("rules FAIL: ")
    assert ", 1 violation, " in lines[-1]


# A 5 nm gap in the right side opens the ring; the same pieces one grid step
# longer abut and close it. The gap is cut in the Activ or in the pSD over it.
@pytest.mark.parametrize("layer", ["activ", "psd"])
@pytest.mark.parametrize("gap, passes", [(0.005, False), (0.0, True)])
def test_gap_of_one_grid_step(tmp_path, layer, gap, passes):
    ring = cases.ring("ptap", gap=gap, gap_layer=layer)
    path = cases.write(tmp_path / f"gap_{layer}.gds", ring, cases.transistor("nmos", X, Y))
    result = rules.check(path)
    assert result.passed is passes, result.violations
    assert places(result) == ([] if passes else [("nmos", X, Y)])


def test_ring_joined_at_a_corner_point_is_open(tmp_path):
    path = cases.write(tmp_path / "kiss.gds", cases.ring("ptap", kiss=True), cases.transistor("nmos", X, Y))
    assert places(rules.check(path)) == [("nmos", X, Y)]


def test_poly_across_ring_opens_it(tmp_path, capsys):
    # GatPoly over the left side cuts the tap under it and makes a gate there,
    # one under the ring's pSD outside NWell, so of neither type.
    poly = [("gatpoly", (-1.5, 3.75, 0.5, 4.25))]
    path = cases.write(tmp_path / "poly_across.gds", cases.ring("ptap"), poly, cases.transistor("nmos", X, Y))
    assert places(rules.check(path)) == [("gate", -0.5, 4.0), ("nmos", X, Y)]
    assert run(capsys, path)[1][0] == "gate_type: gate at (-0.500, 4.000) um is under pSD outside NWell"


# A 5 nm pSD strip that crosses the ntap ring's right side (x 10 to 11) cuts
# it. Stopping short of the outer edge, it leaves the ring closed only when
# the ntap left beside it is Act.a (0.15 um) wide.
@pytest.mark.parametrize("right, passes", [(11.2, False), (10.995, False), (10.855, False), (10.85, True)])
def test_psd_across_ntap_ring(tmp_path, right, passes):
    strip = [("psd", (9.8, 4.0, right, 4.005))]
    path = cases.write(tmp_path / "psd_across.gds", cases.ring("ntap"), strip, cases.transistor("pmos", X, Y))
    assert places(rules.check(path)) == ([] if passes else [("pmos", X, Y)])


# ----------------------------------------------------------------------------
# Slivers
# ----------------------------------------------------------------------------

# The right side has a 0.5 um gap, bridged by one bar drawn on the layer given.
# The bridge closes the ring only when it is at least Act.a (0.15 um) wide.
@pytest.mark.parametrize("tap, layer", [("ptap", "activ"), ("ptap", "psd"), ("ntap", "activ")])
@pytest.mark.parametrize("width, passes", [(0.005, False), (0.145, False), (0.15, True), (0.5, True)])
def test_ring_closed_by_a_bridge(tmp_path, capsys, tap, layer, width, passes):
    device = "nmos" if tap == "ptap" else "pmos"
    gap_layer = "psd" if layer == "psd" else "activ"
    ring = cases.ring(tap, gap=0.5, gap_layer=gap_layer)
    path = cases.write(tmp_path / "bridge.gds", ring, cases.closing_piece(width, layer), cases.transistor(device, X, Y))
    result = rules.check(path)
    assert places(result) == ([] if passes else [(device, X, Y)])
    code, lines = run(capsys, path)
    assert code == (0 if passes else 1)
    if not passes:
        assert lines[0] == f"guard_ring: {device} gate at (5.000, 4.000) um is in no closed {tap} ring"


def test_open_ring_without_bridge_fails(tmp_path):
    path = cases.write(tmp_path / "open.gds", cases.ring("ptap", gap=0.5), cases.transistor("nmos", X, Y))
    assert places(rules.check(path)) == [("nmos", X, Y)]


# ----------------------------------------------------------------------------
# Gate type
# ----------------------------------------------------------------------------

def test_nmos_in_nwell_fails(tmp_path, capsys):
    # A closed ntap ring whose NWell fills the hole, around a gate with no pSD
    path = cases.write(tmp_path / "nmos_nwell.gds", cases.ring("ntap"), cases.transistor("nmos", X, Y))
    result = rules.check(path)
    assert (result.gates, result.untyped) == ({"nmos": 0, "pmos": 0}, 1)
    assert places(result) == [("gate", X, Y)]
    code, lines = run(capsys, path)
    assert code == 1
    assert lines == ["gate_type: gate at (5.000, 4.000) um is in NWell without pSD",
                     f"rules FAIL: {path}, cell rules, 1 violation, 1 gate checked (0 nmos, 0 pmos, 1 of neither type)"
                     ", 1 tap ring and 0 straps checked for ties, no N+ outside a well, "
                     "no space beside a wide line within reach"]


def test_pmos_outside_nwell_fails(tmp_path, capsys):
    path = cases.write(tmp_path / "pmos_bare.gds", cases.ring("ptap"), cases.transistor("pmos", X, Y))
    result = rules.check(path)
    assert (result.gates, result.untyped) == ({"nmos": 0, "pmos": 0}, 1)
    assert run(capsys, path)[1][0] == "gate_type: gate at (5.000, 4.000) um is under pSD outside NWell"


def test_gate_across_nwell_edge_fails(tmp_path):
    well = [("nwell", (X, 0.0, 10.0, 8.0))]
    path = cases.write(tmp_path / "edge.gds", cases.ring("ptap"), well, cases.transistor("nmos", X, Y))
    result = rules.check(path)
    assert places(result) == [("gate", X, Y)]
    assert result.violations[0].fault == "crosses the NWell edge"


def test_gate_partly_under_psd_fails(tmp_path):
    psd = [("psd", (X - 1.0, Y - 1.2, X + 1.0, Y))]
    path = cases.write(tmp_path / "half.gds", cases.ring("ntap"), cases.transistor("nmos", X, Y), psd)
    result = rules.check(path)
    assert places(result) == [("gate", X, Y)]
    assert result.violations[0].fault == "is only partly under pSD in NWell"


# ----------------------------------------------------------------------------
# Ring type
# ----------------------------------------------------------------------------

def test_nmos_in_ntap_ring_fails(tmp_path, capsys):
    # NWell covers only the ring's band, so the transistor stays outside NWell.
    path = cases.write(tmp_path / "nmos_ntap.gds", cases.ring("ntap", well="band"), cases.transistor("nmos", X, Y))
    result = rules.check(path)
    assert result.gates == {"nmos": 1, "pmos": 0}
    # an ntap ties no N+ in the substrate, so LU.b fails too
    assert places(result) == [("nmos", X, Y), ("nplus", X, Y)]
    assert run(capsys, path)[1][0] == "guard_ring: nmos gate at (5.000, 4.000) um is in no closed ptap ring"


def test_pmos_in_ptap_ring_fails(tmp_path, capsys):
    path = cases.write(tmp_path / "pmos_ptap.gds", cases.ring("ptap"), cases.transistor("pmos", X, Y, well=True))
    result = rules.check(path)
    assert result.gates == {"nmos": 0, "pmos": 1}
    assert places(result) == [("pmos", X, Y)]
    assert run(capsys, path)[1][0] == "guard_ring: pmos gate at (5.000, 4.000) um is in no closed ntap ring"


def test_pmos_in_ntap_ring_passes(tmp_path):
    path = cases.write(tmp_path / "pmos_ntap.gds", cases.ring("ntap"), cases.transistor("pmos", X, Y))
    result = rules.check(path)
    assert result.passed, result.violations
    assert result.gates == {"nmos": 0, "pmos": 1}


def test_ntap_ring_with_a_gap_fails(tmp_path):
    path = cases.write(tmp_path / "pmos_gap.gds", cases.ring("ntap", gap=0.005), cases.transistor("pmos", X, Y))
    assert places(rules.check(path)) == [("pmos", X, Y)]


# ----------------------------------------------------------------------------
# Transistors across the ring
# ----------------------------------------------------------------------------

def test_gate_through_ring_fails(tmp_path):
    # The gate runs through the bottom side: the ring is cut under its GatPoly,
    # and the ring's pSD over part of the channel leaves the gate of neither type.
    path = cases.write(tmp_path / "through.gds", cases.ring("ptap"), cases.straddling_gate())
    result = rules.check(path)
    assert places(result) == [("gate", 5.0, -0.5)]
    assert result.violations[0].fault == "is partly under pSD outside NWell"


def test_finger_outside_ring_fails(tmp_path):
    # The ring stays closed around the inner finger, so only the outer one is reported.
    shapes, inside, outside = cases.straddling_fingers()
    path = cases.write(tmp_path / "fingers.gds", cases.ring("ptap"), shapes)
    result = rules.check(path)
    assert result.gates == {"nmos": 2, "pmos": 0}
    assert places(result) == [("nmos", *outside)]
    assert inside[0] < cases.INNER[2] < outside[0]


# ----------------------------------------------------------------------------
# Reported positions
# ----------------------------------------------------------------------------

FREE = [(-6.0, 2.5), (17.25, 11.75)]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_two_violations_in_either_order(tmp_path, capsys, order):
    loose = [cases.transistor("nmos", *FREE[index]) for index in order]
    path = cases.write(tmp_path / "two.gds", loose[0], cases.ring("ptap"), cases.transistor("nmos", X, Y), loose[1])
    result = rules.check(path)
    assert result.gates == {"nmos": 3, "pmos": 0}
    assert places(result) == [("nmos", -6.0, 2.5), ("nmos", 17.25, 11.75)]
    code, lines = run(capsys, path)
    assert code == 1
    assert lines[:2] == ["guard_ring: nmos gate at (-6.000, 2.500) um is in no closed ptap ring",
                         "guard_ring: nmos gate at (17.250, 11.750) um is in no closed ptap ring"]
    assert lines[2] == (f"rules FAIL: {path}, cell rules, 2 violations, 3 gates checked (3 nmos, 0 pmos), "
                        "1 tap ring and 0 straps checked for ties, N+ at most 7.853 um from a tie (LU.b 20 um), "
                        "no space beside a wide line within reach")


def test_position_by_hand(tmp_path, capsys):
    # Activ x 21.40 to 23.05, y 3.10 to 5.30; GatPoly x 21.95 to 22.45, y 2.90 to 5.50.
    # The gate is their overlap, x 21.95 to 22.45 and y 3.10 to 5.30, so its
    # centre is ((21.95 + 22.45) / 2, (3.10 + 5.30) / 2) = (22.20, 4.20).
    shapes = [("activ", (21.4, 3.1, 23.05, 5.3)), ("gatpoly", (21.95, 2.9, 22.45, 5.5))]
    path = cases.write(tmp_path / "hand.gds", cases.ring("ptap"), cases.transistor("nmos", X, Y), shapes)
    result = rules.check(path)
    assert len(result.violations) == 1
    assert result.violations[0].x == pytest.approx(22.2, abs=1e-9)
    assert result.violations[0].y == pytest.approx(4.2, abs=1e-9)
    assert run(capsys, path)[1][0] == "guard_ring: nmos gate at (22.200, 4.200) um is in no closed ptap ring"


# ----------------------------------------------------------------------------
# Layouts with nothing to ring
# ----------------------------------------------------------------------------

def test_no_transistor_passes(tmp_path, capsys):
    path = cases.write(tmp_path / "ring_only.gds", cases.ring("ptap"))
    code, lines = run(capsys, path)
    assert code == 0
    assert lines == [f"rules PASS: {path}, cell rules, 0 violations, 0 gates checked (0 nmos, 0 pmos), no transistors"
                     ", 1 tap ring and 0 straps checked for ties, no N+ outside a well, "
                     "no space beside a wide line within reach"]


def test_transistor_without_taps_fails(tmp_path, capsys):
    # Activ and GatPoly only: no pSD and no NWell in the file at all.
    path = cases.write(tmp_path / "bare.gds", cases.transistor("nmos", X, Y))
    code, lines = run(capsys, path)
    assert code == 1
    assert lines[0] == "guard_ring: nmos gate at (5.000, 4.000) um is in no closed ptap ring"


def test_poly_outside_activ_is_no_transistor(tmp_path):
    shapes = [("gatpoly", (0.0, 0.0, 0.5, 6.0)), ("psd", (-0.2, -0.2, 0.7, 6.2))]
    result = rules.check(cases.write(tmp_path / "poly.gds", shapes))
    assert result.passed
    assert result.gates == {"nmos": 0, "pmos": 0}


# ----------------------------------------------------------------------------
# Kit PCells
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("device, tap", [("nmos", "ptap"), ("pmos", "ntap")])
def test_real_row_in_own_ring_passes(tmp_path, device, tap):
    result = rules.check(cases.real_row(tmp_path / f"{device}.gds", device, tap))
    assert result.passed, result.violations
    assert result.gates[device] == 4


@pytest.mark.parametrize("device, tap", [("nmos", None), ("pmos", None), ("pmos", "ptap")])
def test_real_row_without_own_ring_fails(tmp_path, device, tap):
    result = rules.check(cases.real_row(tmp_path / f"{device}_{tap}.gds", device, tap))
    assert result.gates[device] == 4
    rings = [violation for violation in result.violations if violation.rule == "guard_ring"]
    assert len(rings) == 4
    assert {violation.kind for violation in rings} == {device}
    # with no ptap at all, the NMOS row's N+ has no substrate tie either
    latch = {violation.rule for violation in result.violations if violation.rule != "guard_ring"}
    assert latch == ({"lu_b"} if device == "nmos" else set())


def test_real_passives_without_rings_fail(tmp_path):
    # rsil has no SalBlock and rhigh has nSD, so only the rppd counts as a body.
    # The lone cmim unit has no dummy ring and no vss.
    result = rules.check(cases.real_passives(tmp_path / "passives.gds"))
    assert result.gates == {"nmos": 0, "pmos": 0}
    assert (result.rppd, result.sites) == (1, 1)
    assert sorted((violation.rule, violation.kind) for violation in result.violations) == [
        ("cmim_dummy", "dummy"), ("cmim_site", "array"), ("guard_ring", "rppd")]


# ----------------------------------------------------------------------------
# rppd segments
# ----------------------------------------------------------------------------

def test_real_rppd_in_ring_passes(tmp_path):
    path, component = cases.real_rppd(tmp_path / "rppd.gds")
    result = rules.check(path)
    assert result.passed, result.violations
    assert result.rppd == component.info["segments"] + 2


@pytest.mark.parametrize("side", ["bottom", "top", "left", "right"])
def test_real_rppd_without_a_ring_side_fails(tmp_path, capsys, side):
    path, component = cases.real_rppd(tmp_path / f"rppd_no_{side}.gds", missing=side)
    result = rules.check(path)
    info = component.info
    bodies = [("rppd", round(index * info["pitch"] + info["w"] / 2, 4), round(info["l"] / 2, 4))
              for index in range(-1, info["segments"] + 1)]
    assert places(result) == bodies
    code, lines = run(capsys, path)
    assert code == 1
    assert lines[0] == "guard_ring: rppd body at (-1.500, 2.450) um is in no closed ptap ring"
    assert lines[-1] == (f"rules FAIL: {path}, cell rppd, 6 violations, 0 gates checked (0 nmos, 0 pmos), "
                         "no transistors, 6 rppd bodies checked, no N+ outside a well, "
                         "least wide-line space 1.270 um on Metal1 (M1.e 0.22 um)")


def test_plain_rppd_body_needs_a_ring(tmp_path):
    # GatPoly under pSD, SalBlock over its middle; the body is their overlap.
    body = [("gatpoly", (4.5, 2.0, 5.5, 6.0)), ("psd", (4.3, 1.8, 5.7, 6.2)),
            (rules.layer_map()["salblock"], (4.3, 2.5, 5.7, 5.5))]
    loose = cases.write(tmp_path / "loose.gds", body)
    ringed = cases.write(tmp_path / "ringed.gds", body, cases.ring("ptap"))
    assert places(rules.check(loose)) == [("rppd", 5.0, 4.0)]
    result = rules.check(ringed)
    assert result.passed, result.violations
    assert result.rppd == 1


# ----------------------------------------------------------------------------
# cmim arrays
# ----------------------------------------------------------------------------

def test_real_cmim_passes(tmp_path, capsys):
    path, _ = cases.real_cmim(tmp_path / "cmim.gds")
    code, lines = run(capsys, path)
    assert code == 0
    assert lines == [f"rules PASS: {path}, cell cmim_array, 0 violations, 0 gates checked (0 nmos, 0 pmos), "
                     "no transistors, 16 cmim sites checked (12 dummies), no N+ outside a well, "
                     "no space beside a wide line within reach"]


# Site (1, 0) is an end of the dummy chain beside the top plate exit, so
# removing it leaves every other dummy on vss.
@pytest.mark.parametrize("wrapped", [False, True])
def test_real_cmim_missing_dummy_fails(tmp_path, capsys, wrapped):
    path, array = cases.real_cmim(tmp_path / "cmim_missing.gds", missing=[(1, 0)], wrapped=wrapped)
    result = rules.check(path)
    centre = cases.site_centre(array, 1, 0, cases.WRAP_AT if wrapped else (0.0, 0.0))
    assert places(result) == [("site", *centre)]
    assert (result.sites, result.dummies) == (16, 12)
    code, lines = run(capsys, path)
    assert code == 1
    assert lines[0] == f"cmim_site: cmim site at ({centre[0]:.3f}, {centre[1]:.3f}) um holds no unit"


def test_real_cmim_wrapped_passes(tmp_path):
    path, _ = cases.real_cmim(tmp_path / "ota.gds", wrapped=True)
    result = rules.check(path)
    assert result.passed, result.violations
    assert (result.cell, result.sites, result.dummies) == ("ota", 16, 12)


@pytest.mark.parametrize("site", [(3, 3), (1, 0)])
def test_real_cmim_dummy_top_plate_off_vss_fails(tmp_path, capsys, site):
    path, array = cases.real_cmim(tmp_path / "cmim_cut.gds", cut=site)
    result = rules.check(path)
    assert places(result) == [("dummy", *cases.site_centre(array, *site))]
    assert run(capsys, path)[1][0].endswith(" um has its top plate off vss")


def test_real_cmim_without_vss_label_fails(tmp_path, capsys):
    path, array = cases.real_cmim(tmp_path / "cmim_unlabelled.gds", labels=False)
    result = rules.check(path)
    assert len(result.violations) == 12
    assert {violation.kind for violation in result.violations} == {"dummy"}
    code, lines = run(capsys, path)
    assert code == 1
    assert lines[0] == ("cmim_dummy: cmim dummy at (2.500, 2.500) um has its top and bottom plates off vss, "
                        "and the cell labels no vss on a metal pin layer")


def test_real_cmim_missing_dummy_column_fails(tmp_path):
    # Without its right column the array reads as 4 x 3 sites, so active
    # units stand on the perimeter, and the corner dummy (2, 0) loses the
    # Metal5 that joined its bottom plate to vss.
    path, array = cases.real_cmim(tmp_path / "cmim_column.gds", missing=[(3, row) for row in range(4)])
    result = rules.check(path)
    assert (result.sites, result.dummies) == (12, 10)
    assert [(violation.kind, violation.x, violation.y, violation.fault) for violation in result.violations] == [
        ("dummy", *cases.site_centre(array, 2, 0), "has its bottom plate off vss"),
        ("dummy", *cases.site_centre(array, 2, 1), "has its top and bottom plates off vss"),
        ("dummy", *cases.site_centre(array, 2, 2), "has its top and bottom plates off vss"),
    ]


# The pair's two exits cut the dummies' TopMetal2 into two arcs, each with
# its own stack down to the Metal5 ring.
@pytest.mark.parametrize("rows, columns", [(4, 4), (2, 2), (2, 6)])
def test_real_pair_passes(tmp_path, capsys, rows, columns):
    path, _ = cases.real_pair(tmp_path / "pair.gds", rows=rows, columns=columns)
    code, lines = run(capsys, path)
    assert code == 0, lines
    sites, dummies = (rows + 2) * (columns + 2), 2 * (rows + columns) + 4
    assert f"{sites} cmim sites checked ({dummies} dummies)" in lines[-1]


def test_real_pair_missing_dummy_fails(tmp_path, capsys):
    path, array = cases.real_pair(tmp_path / "pair_missing.gds", missing=[(2, 5)])
    result = rules.check(path)
    assert places(result) == [("site", *cases.site_centre(array, 2, 5))]
    assert run(capsys, path)[0] == 1


def test_real_pair_right_tie_removed_fails(tmp_path):
    # the arc from the bottom row round the right column up to the upper right corner
    path, array = cases.real_pair(tmp_path / "pair_tie.gds", tie="right")
    result = rules.check(path)
    arc = [(i, 0) for i in range(1, 6)] + [(5, j) for j in range(1, 6)]
    assert sorted(places(result)) == sorted(("dummy", *cases.site_centre(array, *site)) for site in arc)
    assert {violation.fault for violation in result.violations} == {"has its top plate off vss"}


# Bare MIM boxes on a 6.8 um pitch, 4 x 4 sites. They have no plates, so
# only the site faults are compared.
def _mim_grid(skip=(), moved=None, sizes=None):
    boxes = []
    for i in range(4):
        for j in range(4):
            if (i, j) in skip:
                continue
            width, height = (sizes or {}).get((i, j), (5.0, 5.0))
            x, y = i * 6.8 + (5.0 - width) / 2, j * 6.8 + (5.0 - height) / 2
            if (i, j) == moved:
                x += 0.1
            boxes.append(("mim", (x, y, x + width, y + height)))
    return boxes


def _site_faults(result):
    return [(violation.kind, violation.x, violation.y, violation.fault)
            for violation in result.violations if violation.rule == "cmim_site"]


def test_plain_cmim_full_grid(tmp_path):
    result = rules.check(cases.write(tmp_path / "full.gds", _mim_grid()))
    assert _site_faults(result) == []
    assert (result.sites, result.dummies) == (16, 12)
    assert len(result.violations) == 12


def test_plain_cmim_missing_site(tmp_path):
    result = rules.check(cases.write(tmp_path / "missing.gds", _mim_grid(skip={(2, 2)})))
    assert _site_faults(result) == [("site", 16.1, 16.1, "holds no unit")]


def test_plain_cmim_off_grid(tmp_path):
    result = rules.check(cases.write(tmp_path / "moved.gds", _mim_grid(moved=(0, 3))))
    assert _site_faults(result) == [("site", 2.5, 22.9, "holds no unit"),
                                    ("unit", 2.6, 22.9, "is off the array's 6.800 um grid")]


def test_plain_cmim_odd_size(tmp_path):
    result = rules.check(cases.write(tmp_path / "resized.gds", _mim_grid(sizes={(3, 0): (4.6, 5.0)})))
    assert _site_faults(result) == [
        ("unit", 22.9, 2.5, "is 4.600 x 5.000 um, not 5.000 x 5.000 um like the active units")]


def test_plain_cmim_unit_no_rectangle(tmp_path):
    # The corner unit loses a 1 um square at its own corner but keeps its 5 x 5 um extent.
    grid = _mim_grid(skip={(0, 0)})
    notch = [("mim", (0.0, 0.0, 4.0, 5.0)), ("mim", (4.0, 0.0, 5.0, 4.0))]
    notched = cases.write(tmp_path / "notched.gds", grid, notch)
    assert _site_faults(rules.check(notched)) == [("unit", 2.5, 2.5, "is no rectangle")]


def test_plain_cmim_too_small(tmp_path):
    row = [("mim", (6.8 * i, 0.0, 6.8 * i + 5.0, 5.0)) for i in range(4)]
    result = rules.check(cases.write(tmp_path / "row.gds", row))
    assert _site_faults(result) == [
        ("array", 12.7, 2.5, "is 1 x 4 sites, too few for a dummy ring around active units")]


# ----------------------------------------------------------------------------
# Ties
# ----------------------------------------------------------------------------

def tied(kind="ptap", cuts=(2, 2, 2), label="vss"):
    return [cases.ring(kind, label=False), cases.via_stack(cuts=cuts), cases.rail(label)]


def faults(result):
    return [(violation.rule, violation.kind, violation.x, violation.y, violation.fault)
            for violation in result.violations]


def test_ring_tied_by_two_cuts_a_step_passes(tmp_path, capsys):
    path = cases.write(tmp_path / "tied.gds", *tied())
    result = rules.check(path)
    assert result.passed, result.violations
    assert (result.rings, result.straps) == (1, 1)
    code, lines = run(capsys, path)
    assert code == 0
    assert lines == [f"rules PASS: {path}, cell rules, 0 violations, 0 gates checked (0 nmos, 0 pmos), no transistors, "
                     "1 tap ring and 1 strap checked for ties, no N+ outside a well, "
                     "no space beside a wide line within reach"]


# One cut short of two at each step in turn
@pytest.mark.parametrize("step, cuts, place", [
    ("via1", (1, 2, 2), "(1.700, -0.500)"),
    ("via2", (2, 1, 2), "(1.700, -0.500)"),
    ("via3", (2, 2, 1), "(1.700, -0.500)"),
])
def test_one_cut_step_fails_tie_cuts(tmp_path, capsys, step, cuts, place):
    path = cases.write(tmp_path / f"one_{step}.gds", *tied(cuts=cuts))
    code, lines = run(capsys, path)
    assert code == 1
    assert lines[0] == ("tie_cuts: ptap ring at (5.000, 4.000) um "
                        f"reaches vss only through a via step of one cut at {place} um")
    assert ", 1 violation, " in lines[-1]


def test_missing_via3_fails_tie(tmp_path, capsys):
    path = cases.write(tmp_path / "no_via3.gds", *tied(cuts=(2, 2, 0)))
    code, lines = run(capsys, path)
    assert code == 1
    assert lines[0] == "tie: ptap ring at (5.000, 4.000) um reaches no vss pin by metal and cuts"


# The ring's Metal1 is joined to nothing. A labelled tap beside it reaches it
# through the substrate, through plain Activ (no pSD) or through one NWell.
# The Activ under the ring's pSD joins the ring's taps and moves its box
# right to x = 11.1 um, so the centre to 5.05 um.
@pytest.mark.parametrize("kind, path_by, x", [("ptap", "substrate", X), ("ptap", "activ", 5.05), ("ntap", "nwell", X)])
def test_tie_through_substrate_or_well_fails(tmp_path, capsys, kind, path_by, x):
    rail = cases.RAILS[kind]
    shapes = [cases.ring(kind, label=False), cases.tap_patch(kind, rail)]
    if path_by == "activ":
        shapes.append([("activ", (10.5, 2.5, 16.5, 3.5))])
    if path_by == "nwell":
        shapes.append([("nwell", (11.0, 1.0, 19.0, 5.0))])
    path = cases.write(tmp_path / f"{path_by}.gds", *shapes)
    result = rules.check(path)
    assert result.rings == 1
    assert faults(result) == [("tie", kind, x, Y, f"reaches no {rail} pin by metal and cuts")]
    assert run(capsys, path)[0] == 1


def test_ring_without_cont_fails(tmp_path):
    # Its Metal1 holds the vss label, but no Cont joins it to the taps.
    ring = [shape for shape in cases.ring("ptap") if shape[0] != "cont"]
    result = rules.check(cases.write(tmp_path / "no_cont.gds", ring))
    assert faults(result) == [
        ("tie", "ptap", X, Y, "has no Metal1 on Cont over its taps, so it reaches no vss pin by metal and cuts")]


def test_ntap_ring_tied_to_vdd_passes(tmp_path):
    result = rules.check(cases.write(tmp_path / "ntap_vdd.gds", *tied("ntap", label="vdd")))
    assert result.passed, result.violations
    assert (result.rings, result.straps) == (1, 1)


def test_ntap_ring_tied_to_vss_fails(tmp_path, capsys):
    path = cases.write(tmp_path / "ntap_vss.gds", *tied("ntap", label="vss"))
    code, lines = run(capsys, path)
    assert code == 1
    assert lines[0] == ("tie: ntap ring at (5.000, 4.000) um reaches no vdd pin by metal and cuts, "
                        "and the cell labels no vdd on a metal pin layer")


def test_ptap_ring_tied_to_vdd_fails(tmp_path):
    result = rules.check(cases.write(tmp_path / "ptap_vdd.gds", *tied("ptap", label="vdd")))
    assert [violation.rule for violation in result.violations] == ["tie"]


def test_rings_without_vss_label_fail(tmp_path, capsys):
    # The strap is drawn but labelled nowhere, so it is no supply strap either.
    path = cases.write(tmp_path / "unlabelled.gds", *tied(label=None))
    result = rules.check(path)
    assert (result.rings, result.straps) == (1, 0)
    code, lines = run(capsys, path)
    assert code == 1
    assert lines[0] == ("tie: ptap ring at (5.000, 4.000) um reaches no vss pin by metal and cuts, "
                        "and the cell labels no vss on a metal pin layer")


@pytest.mark.parametrize("bad_first", [False, True])
def test_two_rings_name_the_bad_one(tmp_path, capsys, bad_first):
    good = [cases.ring("ptap", label=False), cases.via_stack()]
    bad = [cases.shifted(cases.ring("ptap", label=False), cases.SHIFT),
           cases.shifted(cases.via_stack(cuts=(2, 2, 1)), cases.SHIFT)]
    parts = bad + good if bad_first else good + bad
    path = cases.write(tmp_path / "two_rings.gds", *parts, cases.rail())
    result = rules.check(path)
    assert result.rings == 2
    assert faults(result) == [("tie_cuts", "ptap", X + cases.SHIFT, Y,
                               "reaches vss only through a via step of one cut at (15.700, -0.500) um")]
    assert ", 2 tap rings and 1 strap checked for ties, " in run(capsys, path)[1][-1]


# Via4 cuts over the labelled strap and over the loose one, in both orders.
# The Metal5 bar between them is a strap of its own, tied by the left cuts.
BAR = "reaches vss only through a via step of one cut at (13.250, -4.000) um"


@pytest.mark.parametrize("left, right, bar, loose", [
    (1, 1, BAR, "reaches vss only through 2 via steps of one cut, the first at (16.250, -4.000) um"),
    (1, 2, BAR, "reaches vss only through a via step of one cut at (13.250, -4.000) um"),
    (2, 1, None, "reaches vss only through a via step of one cut at (16.250, -4.000) um"),
    (2, 2, None, None),
])
def test_strap_joined_by_via4(tmp_path, left, right, bar, loose):
    result = rules.check(cases.write(tmp_path / "bridge.gds", cases.bridge(left, right)))
    assert result.straps == 3
    expected = [("tie_cuts", "metal5", 15.0, -4.0, bar), ("tie_cuts", "metal4", 23.0, -4.0, loose)]
    assert faults(result) == [fault for fault in expected if fault[-1] is not None]


# A Metal5 bar on one Via4 cut over the labelled strap, reaching beyond the
# cut to the right. Up to PAD_REACH (1 um) it is a via pad, past it a strap.
@pytest.mark.parametrize("reach, straps, rules_found", [(1.0, 1, []), (1.005, 2, ["tie_cuts"])])
def test_via_pad_reach(tmp_path, reach, straps, rules_found):
    cut = (4.905, -4.095, 5.095, -3.905)
    bar = [("metal5", (cut[0], cut[1], round(cut[2] + reach, 4), cut[3])), ("via4", cut)]
    result = rules.check(cases.write(tmp_path / "pad.gds", cases.rail(), bar))
    assert result.straps == straps
    assert [violation.rule for violation in result.violations] == rules_found


def test_ties_by_hand(tmp_path, capsys):
    # A ptap ring tied to the vss strap by one cut at each of Via1, Via2 and
    # Via3, and an ntap ring 14 um to the right tied to a vdd strap by two.
    # By hand: 2 rings; 2 straps (the Metal2 and Metal3 pads are below
    # Metal4 and count as none); 3 one-cut steps on the ptap ring's only
    # way, the first the Via1 at x 2.0 - 0.3 = 1.7 um on the ring's bottom side.
    vdd_rail = (12.0, -8.0, 28.0, -6.0)
    shapes = [cases.ring("ptap", label=False), cases.via_stack(cuts=(1, 1, 1)),
              cases.rail("vss", (-2.0, -5.0, 10.0, -3.0)),
              cases.shifted(cases.ring("ntap", label=False), cases.SHIFT),
              cases.shifted(cases.via_stack(rail=vdd_rail), cases.SHIFT), cases.rail("vdd", vdd_rail)]
    path = cases.write(tmp_path / "hand.gds", *shapes)
    code, lines = run(capsys, path)
    assert code == 1
    assert lines == ["tie_cuts: ptap ring at (5.000, 4.000) um reaches vss only through 3 via steps of one cut, "
                     "the first at (1.700, -0.500) um",
                     f"rules FAIL: {path}, cell rules, 1 violation, 0 gates checked (0 nmos, 0 pmos), no transistors, "
                     "2 tap rings and 2 straps checked for ties, no N+ outside a well, "
                     "no space beside a wide line within reach"]


@pytest.mark.parametrize("keep", [0.3, 0.9])
def test_truncated_tied_gds(tmp_path, capsys, keep):
    source = cases.write(tmp_path / "tied.gds", *tied())
    code, lines = run(capsys, cases.truncated(tmp_path / "cut.gds", source, keep))
    assert code == 2
    assert lines[0].startswith("rules FAIL: ")


def test_tie_without_layer_map(tmp_path, capsys, monkeypatch):
    path = cases.write(tmp_path / "tied.gds", *tied())
    kit_root = _fake_kit(tmp_path, lambda text: text.replace("via3_drw = get_polygons(49, 0)", ""))
    monkeypatch.setenv("PDK_ROOT", str(kit_root))
    code, lines = run(capsys, path)
    assert code == 2
    assert "layer via3_drw cannot be read" in lines[-1]


# ----------------------------------------------------------------------------
# lu_b
# ----------------------------------------------------------------------------

def lu_b_lines(lines):
    return [line for line in lines if line.startswith("lu_b")]


# Just past LU.b's 20 um and just inside it: the N+ bar's far edge lies
# level with the tie, so the distance is the edge's x less the tie's right side.
@pytest.mark.parametrize("distance, passes", [(20.01, False), (19.99, True), (20.0, True)])
def test_lu_b_limit(tmp_path, capsys, distance, passes):
    path = cases.write(tmp_path / "lu_b.gds", cases.tie(), cases.nplus_right(distance))
    result = rules.check(path)
    assert result.passed is passes, result.violations
    assert result.lu_b.value == pytest.approx(distance, abs=1e-6)
    code, lines = run_all(capsys, path)
    assert code == (0 if passes else 1)
    far = round(1.0 + distance, 4)
    figure = (f"lu_b figure: largest distance from N+ outside a well to a substrate tie {distance:.3f} um "
              f"at ({far:.3f}, 0.750) um, limit 20 um (LU.b)")
    if passes:
        assert lu_b_lines(lines) == [figure]
    else:
        assert lu_b_lines(lines) == [f"lu_b: N+ area at ({far:.3f}, 0.750) um lies {distance:.3f} um from the "
                                     "nearest substrate tie, past the 20 um of LU.b", figure]
    assert lines[-1].endswith(f", N+ at most {distance:.3f} um from a tie (LU.b 20 um), no wide lines")


def test_lu_b_by_hand(tmp_path, capsys):
    # Tie Activ x 0 to 1, y 0 to 1; N+ Activ x 4 to 7, y 5 to 9. The N+
    # corner farthest from the tie is (7, 9), and the tie's nearest point to
    # it is its corner (1, 1): sqrt((7 - 1)^2 + (9 - 1)^2) = sqrt(36 + 64) = 10.000 um.
    path = cases.write(tmp_path / "hand.gds", cases.tie(), cases.nplus((4.0, 5.0, 7.0, 9.0)))
    code, lines = run_all(capsys, path)
    assert code == 0
    assert lines == ["lu_b figure: largest distance from N+ outside a well to a substrate tie 10.000 um "
                     "at (7.000, 9.000) um, limit 20 um (LU.b)",
                     f"rules PASS: {path}, cell rules, 0 violations, 0 gates checked (0 nmos, 0 pmos), no transistors, "
                     "N+ at most 10.000 um from a tie (LU.b 20 um), no wide lines"]


# Two N+ bars at unequal distances, drawn in either order: the farther one is the figure.
@pytest.mark.parametrize("right, above", [(12.0, 15.0), (15.0, 12.0)])
@pytest.mark.parametrize("flip", [False, True])
def test_lu_b_worst_of_two(tmp_path, right, above, flip):
    bars = [cases.nplus_right(right), cases.nplus_above(above)]
    path = cases.write(tmp_path / "two.gds", cases.tie(), *(bars[::-1] if flip else bars))
    result = rules.check(path)
    assert result.passed
    assert result.lu_b.value == pytest.approx(15.0, abs=1e-6)
    assert (result.lu_b.x, result.lu_b.y) == ((16.0, 0.75) if right > above else (0.75, 16.0))


@pytest.mark.parametrize("flip", [False, True])
def test_lu_b_two_violations(tmp_path, capsys, flip):
    bars = [cases.nplus_right(21.0), cases.nplus_above(25.0)]
    path = cases.write(tmp_path / "two.gds", cases.tie(), *(bars[::-1] if flip else bars))
    code, lines = run_all(capsys, path)
    assert code == 1
    assert lu_b_lines(lines) == [
        "lu_b: N+ area at (22.000, 0.750) um lies 21.000 um from the nearest substrate tie, past the 20 um of LU.b",
        "lu_b: N+ area at (0.750, 26.000) um lies 25.000 um from the nearest substrate tie, past the 20 um of LU.b",
        "lu_b figure: largest distance from N+ outside a well to a substrate tie 25.000 um at (0.750, 26.000) um, "
        "limit 20 um (LU.b)"]
    assert ", 2 violations, " in lines[-1]


def test_lu_b_without_a_tie(tmp_path, capsys):
    path = cases.write(tmp_path / "untied.gds", cases.nplus((0.0, 0.0, 2.0, 1.0)))
    code, lines = run_all(capsys, path)
    assert code == 1
    assert lines[0] == ("lu_b: N+ area at (1.000, 0.500) um has no substrate tie in the layout "
                        "(ptap: Activ under pSD outside NWell)")
    assert lines[-1].endswith(", N+ with no substrate tie (LU.b 20 um), no wide lines")


def test_lu_b_n_plus_in_nwell_is_no_case(tmp_path, capsys):
    # Activ with no pSD inside NWell is an ntap, not N+ in the substrate.
    well = [("nwell", (29.0, -1.0, 33.0, 3.0))]
    path = cases.write(tmp_path / "ntap.gds", cases.tie(), cases.nplus((30.0, 0.0, 32.0, 2.0)), well)
    code, lines = run_all(capsys, path)
    assert code == 0
    assert lines[-1].endswith(", no N+ outside a well, no wide lines")


def test_lu_b_tie_needs_psd(tmp_path):
    # Activ with no pSD is N+ itself, so it ties nothing.
    path = cases.write(tmp_path / "no_psd.gds", cases.nplus(cases.TIE), cases.nplus_right(5.0))
    result = rules.check(path)
    assert [violation.rule for violation in result.violations] == ["lu_b", "lu_b"]


# A corner of N+ exactly 20 um from a corner of the tie along a diagonal
# (12, 16), where the disc's sides fall short of the circle, passes; one grid
# step further along x fails.
@pytest.mark.parametrize("dx, passes", [(12.0, True), (12.005, False)])
def test_lu_b_diagonal_limit(tmp_path, dx, passes):
    corner = (round(1.0 + dx, 4), 17.0)
    path = cases.write(tmp_path / "diagonal.gds", cases.tie(), cases.nplus((corner[0] - 1.0, 16.0, *corner)))
    result = rules.check(path)
    assert result.passed is passes, result.violations
    assert result.lu_b.value == pytest.approx(((dx ** 2 + 16.0 ** 2) ** 0.5), abs=1e-4)
    assert (result.lu_b.x, result.lu_b.y) == corner


# ----------------------------------------------------------------------------
# wide_metal
# ----------------------------------------------------------------------------

def wide_lines(lines):
    return [line for line in lines if line.startswith("wide_metal")]


METALS_1_TO_5 = ["metal1", "metal2", "metal3", "metal4", "metal5"]
NAME = {"metal1": "Metal1", "metal2": "Metal2", "metal3": "Metal3", "metal4": "Metal4", "metal5": "Metal5",
        "topmetal2": "TopMetal2"}
E_RULE = {"metal1": "M1.e", "metal2": "M2.e", "metal3": "M3.e", "metal4": "M4.e", "metal5": "M5.e"}
F_RULE = {metal: rule[:-1] + "f" for metal, rule in E_RULE.items()}


def _space_case(tmp_path, metal, width, space, run, passes, rule, limit):
    path = cases.write(tmp_path / f"{metal}.gds", cases.wide_pair(metal, width, space, run))
    result = rules.check(path)
    assert result.passed is passes, result.violations
    figures = {figure.wide.rule: figure for figure in result.wide}
    assert (figures[rule].value, figures[rule].width, figures[rule].run) == (space, width, run)
    assert [violation.rule for violation in result.violations] == ([] if passes else ["wide_metal"])
    if not passes:
        fault = (f"is {space:.3f} um beside a line {width:.3f} um wide over a run of {run:.3f} um, "
                 f"under the {limit} um of {rule}")
        assert result.violations[0].fault == fault
        assert str(result.violations[0]).startswith(f"wide_metal: {NAME[metal]} space at (")
    return result


@pytest.mark.parametrize("space, passes", [(0.215, False), (0.22, True)])
def test_metal1_wide(tmp_path, space, passes):
    _space_case(tmp_path, "metal1", 0.5, space, 2.0, passes, "M1.e", "0.22")


@pytest.mark.parametrize("metal", METALS_1_TO_5[1:])
@pytest.mark.parametrize("space, passes", [(0.235, False), (0.24, True)])
def test_metal2_to_5_wide(tmp_path, metal, space, passes):
    _space_case(tmp_path, metal, 0.5, space, 2.0, passes, E_RULE[metal], "0.24")


@pytest.mark.parametrize("metal", METALS_1_TO_5)
@pytest.mark.parametrize("space, passes", [(0.595, False), (0.6, True)])
def test_ten_um_class(tmp_path, metal, space, passes):
    result = _space_case(tmp_path, metal, 10.5, space, 12.0, passes, F_RULE[metal], "0.6")
    # the narrower class holds the same space, well inside its limit
    assert {figure.wide.rule: figure.value for figure in result.wide}[E_RULE[metal]] == space


@pytest.mark.parametrize("space, passes", [(4.995, False), (5.0, True)])
def test_topmetal2_wide(tmp_path, space, passes):
    _space_case(tmp_path, "topmetal2", 5.5, space, 52.0, passes, "TM2.bR", "5")


# A 0.2 um space beside a wide Metal1 line: a run of 0.995 um is no parallel
# run of the rule, one of 1.005 um is.
@pytest.mark.parametrize("run, passes", [(0.995, True), (1.0, True), (1.005, False)])
def test_run_just_under_one_um(tmp_path, run, passes):
    path = cases.write(tmp_path / "run.gds", cases.wide_pair("metal1", 0.5, 0.2, run))
    result = rules.check(path)
    assert result.passed is passes, result.violations


# A 0.22 um space beside a line just under and just over the wide width
@pytest.mark.parametrize("metal, width, passes", [("metal1", 0.3, True), ("metal1", 0.305, False),
                                                  ("metal3", 0.39, True), ("metal3", 0.395, False)])
def test_line_just_under_wide_width(tmp_path, capsys, metal, width, passes):
    space = 0.2
    path = cases.write(tmp_path / "narrow.gds", cases.wide_pair(metal, width, space, 2.0))
    result = rules.check(path)
    assert result.passed is passes, result.violations
    code, lines = run_all(capsys, path)
    assert code == (0 if passes else 1)
    if passes:
        assert lines[-1].endswith(", no N+ outside a well, no wide lines")


def test_wide_metal_by_hand(tmp_path, capsys):
    # Metal2 x 0 to 5, y 0 to 0.6, is 0.6 um wide (over 0.39). A Metal2 line
    # x 1.0 to 3.5, y 0.9 to 1.1 stands above it: space 0.9 - 0.6 = 0.300 um,
    # run 3.5 - 1.0 = 2.500 um, placed at the middle of the run and of the
    # space, ((1.0 + 3.5) / 2, (0.6 + 0.9) / 2) = (2.250, 0.750).
    shapes = [("metal2", (0.0, 0.0, 5.0, 0.6)), ("metal2", (1.0, 0.9, 3.5, 1.1))]
    path = cases.write(tmp_path / "hand.gds", shapes)
    code, lines = run_all(capsys, path)
    assert code == 0
    assert lines == ["wide_metal figure: M2.e, Metal2 wider than 0.39 um over a run above 1 um: least space 0.300 um "
                     "at (2.250, 0.750) um beside width 0.600 um over run 2.500 um, limit 0.24 um",
                     f"rules PASS: {path}, cell rules, 0 violations, 0 gates checked (0 nmos, 0 pmos), no transistors, "
                     "no N+ outside a well, least wide-line space 0.300 um on Metal2 (M2.e 0.24 um)"]


# Two lines beside one wide line at unequal spaces, drawn in either order
@pytest.mark.parametrize("spaces", [(0.3, 0.26), (0.26, 0.3)])
def test_wide_metal_least_of_two(tmp_path, spaces):
    lines = [cases.beside("metal2", 0.5, space, 2.0, x) for space, x in zip(spaces, (1.0, 5.0))]
    path = cases.write(tmp_path / "two.gds", lines[0], [("metal2", (0.0, 0.0, 8.0, 0.5))], lines[1])
    result = rules.check(path)
    assert result.passed
    (figure,) = result.wide
    assert (figure.value, figure.x) == (0.26, 2.0 if spaces[0] == 0.26 else 6.0)


# Unequal margins on two layers, in either order: the summary names the smaller margin.
@pytest.mark.parametrize("flip", [False, True])
def test_wide_metal_summary_names_least_margin(tmp_path, capsys, flip):
    one = cases.wide_pair("metal1", 0.5, 0.25, 2.0)                # 0.03 um over 0.22
    two = cases.shifted(cases.wide_pair("metal2", 0.5, 0.3, 2.0), 10.0)   # 0.06 um over 0.24
    path = cases.write(tmp_path / "margins.gds", *([two, one] if flip else [one, two]))
    code, lines = run_all(capsys, path)
    assert code == 0
    assert len(wide_lines(lines)) == 2
    assert lines[-1].endswith(", least wide-line space 0.250 um on Metal1 (M1.e 0.22 um)")


@pytest.mark.parametrize("flip", [False, True])
def test_wide_metal_two_violations(tmp_path, capsys, flip):
    lines = [cases.beside("metal4", 0.5, space, 2.0, x) for space, x in ((0.23, 1.0), (0.2, 5.0))]
    path = cases.write(tmp_path / "two.gds", [("metal4", (0.0, 0.0, 8.0, 0.5))], *(lines[::-1] if flip else lines))
    code, printed = run_all(capsys, path)
    assert code == 1
    # violations stand in order of place, lowest first: the 0.2 um space lies lower
    assert [line.split(" um is ")[1][:5] for line in wide_lines(printed) if "figure" not in line] == ["0.200", "0.230"]
    assert ", 2 violations, " in printed[-1]


def test_limits_from_the_kit():
    bounds = rules.limits()
    assert bounds.lu_b == 20.0
    assert [(wide.rule, wide.space, wide.width, wide.run) for wide in bounds.wide] == [
        ("M1.e", 0.22, 0.3, 1.0), ("M1.f", 0.6, 10.0, 10.0),
        ("M2.e", 0.24, 0.39, 1.0), ("M2.f", 0.6, 10.0, 10.0), ("M3.e", 0.24, 0.39, 1.0), ("M3.f", 0.6, 10.0, 10.0),
        ("M4.e", 0.24, 0.39, 1.0), ("M4.f", 0.6, 10.0, 10.0), ("M5.e", 0.24, 0.39, 1.0), ("M5.f", 0.6, 10.0, 10.0),
        ("TM2.bR", 5.0, 5.0, 50.0)]


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace('"LU_b": 20.0,', ""), "rule LU_b cannot be read"),
    (lambda text: text.replace('"Mn_e": 0.24,', '"Mn_e": -0.24,'), "rule Mn_e = -0.24 is no length"),
])
def test_rule_value_fault(tmp_path, capsys, monkeypatch, edit, message):
    path = cases.write(tmp_path / "lu_b.gds", cases.tie(), cases.nplus_right(5.0))
    monkeypatch.setenv("PDK_ROOT", str(_fake_kit(tmp_path, edit, rules.RULE_VALUES)))
    code, lines = run_all(capsys, path)
    assert code == 2
    assert message in lines[-1]


@pytest.mark.parametrize("make", ["missing", "garbled"])
def test_lu_b_and_wide_metal_unreadable(tmp_path, capsys, make):
    path = tmp_path / "absent.gds" if make == "missing" else cases.garbled(tmp_path / "garbled.gds")
    clean = cases.write(tmp_path / "clean.gds", cases.tie(), cases.nplus_right(5.0),
                        cases.wide_pair("metal2", 0.5, 0.3, 2.0))
    code, lines = run_all(capsys, clean, path)
    assert code == 2
    assert lines[-1].startswith(f"rules FAIL: {path}: ")
    assert lines[-2].startswith("rules PASS: ") and "N+ at most 5.000 um" in lines[-2]


# ----------------------------------------------------------------------------
# Unreadable input
# ----------------------------------------------------------------------------

def test_missing_gds(tmp_path, capsys):
    code, lines = run(capsys, tmp_path / "absent.gds")
    assert code == 2
    assert lines == [f"rules FAIL: {tmp_path / 'absent.gds'}: no such GDS file"]


def test_garbled_gds(tmp_path, capsys):
    code, lines = run(capsys, cases.garbled(tmp_path / "garbled.gds"))
    assert code == 2
    assert "cannot be read" in lines[-1]


@pytest.mark.parametrize("keep", [0.0, 0.1, 0.5, 0.98])
def test_truncated_gds(tmp_path, capsys, keep):
    source = cases.write(tmp_path / "closed.gds", cases.ring("ptap"), cases.transistor("nmos", X, Y))
    path = cases.truncated(tmp_path / "cut.gds", source, keep)
    code, lines = run(capsys, path)
    assert code == 2
    assert len(lines) == 1
    assert lines[0].startswith(f"rules FAIL: {path}: cannot be read (")


def test_no_top_cell(tmp_path, capsys):
    code, lines = run(capsys, cases.empty(tmp_path / "none.gds", cell=False))
    assert code == 2
    assert "0 top cells" in lines[-1]


def test_two_top_cells(tmp_path, capsys):
    ringed = [cases.ring("ptap"), cases.transistor("nmos", X, Y)]
    path = cases.write(tmp_path / "two.gds", *ringed, cells={"copy": ringed})
    code, lines = run(capsys, path)
    assert code == 2
    assert "2 top cells (copy, rules)" in lines[-1]


def test_empty_top_cell(tmp_path, capsys):
    code, lines = run(capsys, cases.empty(tmp_path / "empty.gds"))
    assert code == 2
    assert "holds no shapes" in lines[-1]


def test_undefined_cell(tmp_path, capsys):
    path = cases.with_ghost(tmp_path / "ghost.gds", cases.ring("ptap"), cases.transistor("nmos", X, Y))
    code, lines = run(capsys, path)
    assert code == 2
    assert "places library_device, which the file does not define" in lines[-1]


def test_every_file_is_reported(tmp_path, capsys):
    clean = cases.write(tmp_path / "clean.gds", cases.ring("ptap"), cases.transistor("nmos", X, Y))
    loose = cases.write(tmp_path / "loose.gds", cases.transistor("nmos", X, Y))
    assert run(capsys, clean, clean)[0] == 0
    code, lines = run(capsys, clean, loose)
    assert code == 1
    assert lines[0].startswith("rules PASS: ")
    assert lines[-1].startswith("rules FAIL: ")
    code, lines = run(capsys, tmp_path / "absent.gds", loose, clean)
    assert code == 2
    assert len([line for line in lines if line.startswith("rules ")]) == 3


# ----------------------------------------------------------------------------
# Kit layer map
# ----------------------------------------------------------------------------

def test_layer_map_matches_camp():
    numbers = rules.layer_map()
    assert set(numbers) == set(rules.NEEDED) | set(rules.KIT_ONLY)
    assert {name: numbers[name] for name in rules.NEEDED} == {name: LAYERS[name] for name in rules.NEEDED}


def test_kit_only_layers(tmp_path):
    numbers = rules.layer_map()
    assert {name: numbers[name] for name in rules.KIT_ONLY} == {
        "nsd": (7, 0), "nsd_block": (7, 21), "salblock": (28, 0), "polyres": (128, 0),
        "via3": (49, 0), "via4": (66, 0), "vmim": (129, 0), "pwell_block": (46, 21), "digisub": (60, 0),
        "ind": (27, 0)}

    # The rppd PCell draws its body on these numbers.
    path, _ = cases.real_rppd(tmp_path / "rppd.gds")
    layout = db.Layout()
    layout.read(str(path))
    drawn = {(info.layer, info.datatype) for info in (layout.get_info(index) for index in layout.layer_indexes())}
    assert {numbers[name] for name in ("gatpoly", "psd", "salblock", "polyres")} <= drawn


def test_tap_width_is_act_a():
    assert rules.tap_width() == 0.15


def _fake_kit(tmp_path, edit, target=rules.LAYER_MAP):
    for relative in (rules.LAYER_MAP, rules.RULE_VALUES):
        real = Path(os.environ["PDK_ROOT"]) / KIT / relative
        fake = tmp_path / "pdk" / KIT / relative
        fake.parent.mkdir(parents=True, exist_ok=True)
        text = real.read_text()
        fake.write_text(edit(text) if relative == target else text)
    return tmp_path / "pdk"


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("psd_drw = get_polygons(14, 0)", ""), "layer psd_drw cannot be read"),
    (lambda text: text.replace("nwell_drw = get_polygons(31, 0)", "nwell_drw = get_polygons(21, 0)"),
     "layer nwell_drw is 21/0 in the kit but 31/0 in camp.kit.LAYERS"),
])
def test_layer_map_fault(tmp_path, capsys, monkeypatch, edit, message):
    path = cases.write(tmp_path / "closed.gds", cases.ring("ptap"), cases.transistor("nmos", X, Y))
    monkeypatch.setenv("PDK_ROOT", str(_fake_kit(tmp_path, edit)))
    code, lines = run(capsys, path)
    assert code == 2
    assert message in lines[-1]


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace('"Act_a": 0.15,', ""), "rule Act_a cannot be read"),
    (lambda text: text.replace('"Act_a": 0.15,', '"Act_a": 0.0,'), "rule Act_a = 0.0 is no width"),
    (lambda text: text[:200], "rule Act_a cannot be read"),
])
def test_tap_width_fault(tmp_path, capsys, monkeypatch, edit, message):
    path = cases.write(tmp_path / "closed.gds", cases.ring("ptap"), cases.transistor("nmos", X, Y))
    monkeypatch.setenv("PDK_ROOT", str(_fake_kit(tmp_path, edit, rules.RULE_VALUES)))
    code, lines = run(capsys, path)
    assert code == 2
    assert message in lines[-1]


def test_layer_map_absent(tmp_path, capsys, monkeypatch):
    path = cases.write(tmp_path / "closed.gds", cases.ring("ptap"), cases.transistor("nmos", X, Y))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "no_kit"))
    assert run(capsys, path)[0] == 2
    monkeypatch.delenv("PDK_ROOT")
    code, lines = run(capsys, path)
    assert code == 2
    assert "PDK_ROOT is not set" in lines[-1]


# ----------------------------------------------------------------------------
# Built cells
# ----------------------------------------------------------------------------

@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """Each cell, built on first use by its own script in cells/."""
    folder = tmp_path_factory.mktemp("cells")
    paths = {}

    # The scripts import camp from this checkout, not from wherever the venv was installed.
    root = str(Path(__file__).parents[1])
    env = {**os.environ, "PYTHONPATH": os.pathsep.join(filter(None, [root, os.environ.get("PYTHONPATH")]))}

    def build(script):
        if script.stem not in paths:
            path = folder / f"{script.stem}.gds"
            done = subprocess.run([sys.executable, str(script), str(path)], capture_output=True, text=True, env=env)
            assert done.returncode == 0, done.stderr
            paths[script.stem] = path
        return paths[script.stem]

    return build


def test_cells_exist():
    assert SCRIPTS, f"{CELLS}: no cell scripts"


@pytest.mark.parametrize("script", SCRIPTS, ids=[script.stem for script in SCRIPTS])
def test_built_cell_passes(built, script):
    result = rules.check(built(script))
    assert result.passed, [str(violation) for violation in result.violations]
    assert result.cell == script.stem


# Figures printed by each clean passive cell
PASSIVES = {
    "cmim_array_cc":      ", 36 cmim sites checked (20 dummies)",
    "cmim_array_small":   ", 16 cmim sites checked (12 dummies)",
    "rppd_segment_rz":    ", 6 rppd bodies checked, 1 tap ring and 0 straps checked for ties",
    "rppd_segment_small": ", 5 rppd bodies checked, 1 tap ring and 0 straps checked for ties",
}

# The lu_b and wide_metal figures of each
PASSIVE_FIGURES = {
    "cmim_array_cc":      ", no N+ outside a well, no space beside a wide line within reach",
    "cmim_array_small":   ", no N+ outside a well, no space beside a wide line within reach",
    "rppd_segment_rz":    ", no N+ outside a well, least wide-line space 1.270 um on Metal1 (M1.e 0.22 um)",
    "rppd_segment_small": ", no N+ outside a well, least wide-line space 1.270 um on Metal1 (M1.e 0.22 um)",
}


@pytest.mark.parametrize("name", sorted(PASSIVES))
def test_built_passive_is_counted(built, capsys, name):
    path = built(CELLS / f"{name}.py")
    code, lines = run(capsys, path)
    assert code == 0
    assert lines == [f"rules PASS: {path}, cell {name}, 0 violations, 0 gates checked (0 nmos, 0 pmos), "
                     f"no transistors{PASSIVES[name]}{PASSIVE_FIGURES[name]}"]


def test_command_line(built):
    paths = [built(script) for script in SCRIPTS]
    done = subprocess.run([sys.executable, "-m", "camp.rules", *map(str, paths)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    lines = done.stdout.strip().splitlines()
    verdicts = [line for line in lines if line.startswith("rules ")]
    assert len(verdicts) == len(paths)
    assert all(line.startswith("rules PASS: ") for line in verdicts)
    assert all(line.startswith(("lu_b figure: ", "wide_metal figure: ")) for line in lines if line not in verdicts)


# ----------------------------------------------------------------------------
# Whole OTA
# ----------------------------------------------------------------------------

ROOT = Path(__file__).parents[1]


@pytest.fixture(scope="session")
def ota(tmp_path_factory):
    """The OTA netlisted from its schematic and laid out by ota/layout.py, as the Makefile does."""
    folder = tmp_path_factory.mktemp("ota")
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True)
    done = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", "cells/xschem/xschemrc",
                           "--tcl", "set undo_type memory; set top_is_subckt 1", "-o", str(folder),
                           "-N", "ota.spice", "ota/xschem/ota.sch"],
                          cwd=ROOT, capture_output=True, text=True, timeout=300, env={**os.environ, "HOME": str(home)})
    netlist = folder / "ota.spice"
    assert done.returncode == 0 and netlist.is_file(), done.stdout[-2000:] + done.stderr[-2000:]
    assert ".subckt ota " in netlist.read_text()
    path = folder / "ota.gds"
    done = subprocess.run([sys.executable, "ota/layout.py", str(netlist), str(path)],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr[-3000:]
    return path


def without_via3(source, path, keep=0):
    """The flat OTA less the Via3 cuts inside the placed pair_cascode, keeping the lowest keep of them; and its box."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    placed = [instance for instance in top.each_inst() if instance.cell.name == "pair_cascode"]
    assert len(placed) == 1
    box = placed[0].bbox()
    top.flatten(True)
    via3 = layout.layer(*rules.layer_map()["via3"])
    inside = sorted((shape for shape in top.shapes(via3).each() if shape.bbox().inside(box)),
                    key=lambda shape: (shape.bbox().bottom, shape.bbox().left))
    # keep=1 leaves one cut of one stack, a via step of one cut
    assert len(inside) >= max(keep, 1)
    for shape in inside[keep:]:
        top.shapes(via3).erase(shape)
    layout.write(str(path))
    return path, box.to_dtype(layout.dbu)


def cascode_faults(result, box):
    return [violation.rule for violation in result.violations
            if violation.kind == "ptap" and box.contains(db.DPoint(violation.x, violation.y))]


def test_ota_ties_pass(ota):
    result = rules.check(ota)
    assert result.rings == 9
    assert result.passed, [str(violation) for violation in result.violations]


def test_ota_cascode_ring_without_via3_fails_tie(ota, tmp_path):
    path, box = without_via3(ota, tmp_path / "ota_no_via3.gds")
    result = rules.check(path)
    assert cascode_faults(result, box) == ["tie"]
    assert [violation.rule for violation in result.violations].count("tie") == 1


def test_ota_cascode_ring_with_one_via3_fails(ota, tmp_path):
    path, box = without_via3(ota, tmp_path / "ota_one_via3.gds", keep=1)
    result = rules.check(path)
    assert cascode_faults(result, box) in (["tie"], ["tie_cuts"])

