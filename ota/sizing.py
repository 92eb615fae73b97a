# ============================================================================
# sizing.py    Hand sizing of the two-stage Miller OTA
# ============================================================================

import dataclasses
import functools
import math
import sys
from pathlib import Path

from camp import gmid
from . import spec as specification
from .spec import Spec, SpecError, locked_limit  # noqa: F401

ROOT = Path(__file__).parents[1]
REPORT = ROOT / "doc" / "ota_sizing.md"
LIMITS = specification.LIMITS

# kit figures
CMIM_AREA = 1.5e-15       # F/um2, cap_cmim CJ
CMIM_PERIMETER = 40e-18   # F/um, cap_cmim CJSW
RPPD_SHEET = 260.0        # ohm/sq
RPPD_END = 35.0           # ohm um per contact end
AVT = {"nmos": 3.9e-3, "pmos": 2.2e-3}    # V um, per device

# Cdg of the input pair over its Cgg, read from the PSP operating point at tt
# (126 of 396 fF on a 26.5/3 um device). The channel charge gives a
# right-half-plane zero at gm1/Cdg, near 200 MHz for a 3 um pair, which the
# chapter's model leaves out, about 18 deg of lag at 60 MHz.
CDG_SHARE = 0.32
SAMPLE_ALLOWANCE = 0.1     # of sigma, standard error of a 100-sample estimate

TRIM_UNITS = (1, 2, 4)
BASE_UNITS = 3
NOMINAL_CODE = 4


# rppd sheet and cmim scale of each passive corner
PASSIVE_CORNERS = {"typ": (260.0, 1.0), "wcs": (286.0, 1.1), "bcs": (234.0, 0.9)}

# dies that the sizing picks a pair for: name, gm/Id table, passive corner, supply end, temperature
DIES = (("slow_hot", "ss_hot", "wcs", "low", 125.0), ("fast_cold", "ff_cold", "bcs", "high", -40.0))


class RuleError(Exception):
    """A sizing rule fails, so no schematic is written (exit 1)."""


@dataclasses.dataclass
class Choices:
    """Design decisions the steps start from, sizes in um."""
    cc_unit: float = 5.5
    cc_sides: tuple = (2, 3, 4, 5, 6)     # square Cc arrays, least first
    l_pair: float = 3.0
    gm_id_pair: float = 17.0
    l_cascode: float = 0.5
    w_cascode: float = 8.0
    load_lengths: tuple = (0.5, 0.7, 1.0)   # M3, M4, shortest first
    l_second: float = 0.5        # M6
    pair_area_most: float = 120.0
    gm_id_second_least: float = 6.0
    gm_id_second_most: float = 12.0
    l_unit: float = 2.0          # M5, M7 and M8
    w_unit: float = 1.0
    l_switch: float = 0.13
    l_sink_cascode: float = 0.5
    bias_units: int = 1          # leg into the PMOS bias diode
    cascode_bias_share: float = 0.5
    l_bias: float = 4.0
    w_bias_p: float = 4.0        # Mp1 and Mp3, Mp2 takes its share
    cascode_headroom: float = 0.15
    rz_strips: int = 4
    rz_width: float = 1.0
    c1_drain_share: float = 0.15


# ----------------------------------------------------------------------------
# Kit figures and table lookups
# ----------------------------------------------------------------------------

def cmim(w, l):
    return CMIM_AREA * w * l + CMIM_PERIMETER * 2 * (w + l)


def rppd(w, l):
    return RPPD_SHEET * l / w + 2 * RPPD_END / w


@functools.lru_cache(maxsize=None)
def _table(device, corner, l_um):
    return tuple(row for row in gmid.load(device, corner) if math.isclose(row["l_um"], l_um, abs_tol=1e-6))


def _curve(device, corner, l_um):
    rows = _table(device, corner, round(l_um, 4))
    if not rows:
        raise ValueError(f"L = {l_um:g} um is not in the gm/Id tables of {device}")
    return rows


def at(device, corner, l_um, column, value):
    """Every column where column equals value, linear between the two table points that bracket it."""
    rows = _curve(device, corner, l_um)
    for lower, upper in zip(rows, rows[1:]):
        low, high = sorted((lower[column], upper[column]))
        if low <= value <= high and high > low:
            fraction = (value - lower[column]) / (upper[column] - lower[column])
            return {name: lower[name] + fraction * (upper[name] - lower[name]) for name in lower}
    span = (min(r[column] for r in rows), max(r[column] for r in rows))
    raise ValueError(f"{column} = {value:g} is outside {span[0]:.4g} to {span[1]:.4g} for {device} at {corner}, L = {l_um:g} um")


def point(device, corner, l_um, w_um, current):
    """Operating point of a device of w/l carrying current, from its current per square.

    The table's own gm, gds and Cgg belong to its 10 um device, so they are
    taken again from the ratios at this current.
    """
    found = at(device, corner, l_um, "id_sq_a", current * l_um / w_um)
    found["gm_s"] = found["gm_id"] * current
    found["gds_s"] = found["gm_s"] / found["gm_gds"]
    found["cgg_f"] = found["cgg_gm_s"] * found["gm_s"]
    return found


def input_transconductance(gbw_hz, cc):
    """Step 2: gm1 = 2 pi GBW Cc."""
    return 2 * math.pi * gbw_hz * cc


def second_transconductance(cl, cc, gm1, factor=2.2):
    """Step 4, the chapter's rule: gm6 >= 2.2 (CL/Cc) gm1."""
    return factor * cl / cc * gm1


def load_ratio(wl4, wl7, wl5):
    """Step 6: (W/L)6 = 2 (W/L)4 (W/L)7 / (W/L)5, so that Vy = Vx."""
    return 2 * wl4 * wl7 / wl5


def snap(value, step=0.05):
    return round(math.ceil(value / step - 1e-9) * step, 4)


# ----------------------------------------------------------------------------
# Estimates shared with the sizing check
# ----------------------------------------------------------------------------

def second_pole(gm6, cc, c1, c2):
    return gm6 * cc / (c1 * c2 + cc * (c1 + c2))


def _determinant(m):
    return (m[0][0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1]) - m[0][1] * (m[1][0] * m[2][2] - m[1][2] * m[2][0])
            + m[0][2] * (m[1][0] * m[2][1] - m[1][1] * m[2][0]))


def miller_stage(s, gm1, gm6, cc, c1, c2, rz):
    """Gain of the two stages from gm1 to out, solved on nodes y, nc and out.

    The factored form with p2, the Rz zero and 1/(Rz C1) put the phase 9 deg
    low at 30 MHz once Rz is several kohm, so the three nodes are solved as
    they stand. The stage outputs' own resistances are left out, because the
    dominant pole lies far below every frequency used here.
    """
    g = 1 / rz
    nodes = [[s * c1 + g, -g, 0], [-g, g + s * cc, -s * cc], [gm6, -s * cc, s * (c2 + cc)]]
    out = [row[:] for row in nodes]
    for row, value in zip(out, (gm1, 0, 0)):
        row[2] = value
    return -_determinant(out) / _determinant(nodes)


def loop_gain(omega, gm1, gm6, cc, c1, c2, rz, mirror_pole, cascode_pole=math.inf, pair_zero=math.inf):
    """Loop gain above the dominant pole: the two stages with Rz and Cc, the mirror doublet, the cascode
    pole and the input pair's right-half-plane zero gm1/Cdg1."""
    s = 1j * omega
    gain = miller_stage(s, gm1, gm6, cc, c1, c2, rz) * (1 - s / pair_zero)
    return gain * (1 + s / (2 * mirror_pole)) / (1 + s / mirror_pole) / (1 + s / cascode_pole)


def crossing(*values):
    """Unity-gain angular frequency of loop_gain, by bisection on a log scale."""
    low, high = 1e3, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop_gain(middle, *values)) > 1:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def lag(omega, *values):
    """Phase of loop_gain in deg, unwrapped below -180 over the frequencies used here."""
    gain = loop_gain(omega, *values)
    phase = math.degrees(math.atan2(gain.imag, gain.real))
    return phase if phase <= 0 else phase - 360


def phase_margin(*values):
    """PM in deg at the unity-gain crossing, same arguments as loop_gain without omega."""
    return 180 + lag(crossing(*values), *values)


def phase_crossing(target, *values):
    """Angular frequency where the phase of loop_gain first falls through target deg."""
    # The phase wraps far above the crossing, so the first bracket is found by a sweep.
    steps = [1e3 * 10 ** (index / 200) for index in range(1801)]
    bracket = next((pair for pair in zip(steps, steps[1:]) if lag(pair[1], *values) <= target), None)
    if bracket is None:
        raise ValueError(f"the phase never reaches {target:g} deg")
    low, high = bracket
    for _ in range(100):
        middle = math.sqrt(low * high)
        if lag(middle, *values) > target:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def offset_3sigma(w1, l1, w3, l3, gm1, gm3):
    return 3 * offset_sigma(w1, l1, w3, l3, gm1, gm3)


def offset_sigma(w1, l1, w3, l3, gm1, gm3):
    pair = AVT["nmos"] * math.sqrt(2 / (w1 * l1))
    load = AVT["pmos"] * math.sqrt(2 / (w3 * l3)) * gm3 / gm1
    return math.hypot(pair, load)


@dataclasses.dataclass
class Geometry:
    """What the offset estimate needs, from the sizing or from a netlist. Sizes in um, currents in A."""
    w1: float
    l1: float
    w3: float
    l3: float
    w6: float
    l6: float
    w1c: float
    l1c: float
    tail_base_a: float       # tail current at code 0
    tail_step_a: float       # per code
    sink_base_a: float
    sink_step_a: float
    cascode_bias_a: float    # Mb1 branch, which flows into the tail node

    def tail(self, code):
        return self.tail_base_a + code * self.tail_step_a

    def sink(self, code):
        return self.sink_base_a + code * self.sink_step_a


def pickable_pairs():
    from .calibrate import PAIRS
    return list(PAIRS)


def offset_at(geometry, corner, pair):
    """Systematic offset and sigma of one trim pair at one corner, in V.

    M6 must carry the sink's current, so node y settles at its Vsg for that
    current, which differs from Vsg4 = Vx by the pair's current ratio and by
    the unequal lengths of M4 and M6. The first stage's gain refers that to
    the input.
    """
    g = geometry
    drain1 = (g.tail(pair[0]) - g.cascode_bias_a) / 2
    p1 = point("nmos", corner, g.l1, g.w1, drain1)
    p3 = point("pmos", corner, g.l3, g.w3, drain1)
    p1c = point("nmos", corner, g.l1c, g.w1c, drain1)
    gain1 = p1["gm_s"] / (p3["gds_s"] + p1["gds_s"] / p1c["gm_gds"])
    vsg6 = at("pmos", corner, g.l6, "id_sq_a", g.sink(pair[1]) * g.l6 / g.w6)["vgs_v"]
    systematic = (p3["vgs_v"] - vsg6) / gain1          # as out - inp of the buffer
    sigma = offset_sigma(g.w1, g.l1, g.w3, g.l3, p1["gm_s"], p3["gm_s"])
    return {"systematic_v": systematic, "sigma_v": sigma, "gm3_gm1": p3["gm_s"] / p1["gm_s"], "gain1": gain1}


def offset_row(geometry, corner, pairs=None):
    """The offset row's own figure at one corner: the largest systematic offset
    of the pickable pairs, plus 3 sigma and the sample allowance at the pair
    with the largest sigma."""
    found = {pair: offset_at(geometry, corner, pair) for pair in (pairs or pickable_pairs())}
    systematic = max(found, key=lambda pair: abs(found[pair]["systematic_v"]))
    spread = max(found, key=lambda pair: found[pair]["sigma_v"])
    sigma = found[spread]["sigma_v"]
    return {"figure_v": abs(found[systematic]["systematic_v"]) + (3 + SAMPLE_ALLOWANCE) * sigma,
            "systematic_v": found[systematic]["systematic_v"], "systematic_pair": systematic,
            "sigma_v": sigma, "sigma_pair": spread, "gm3_gm1": found[spread]["gm3_gm1"]}


def offset_rows(geometry, pairs=None):
    return {corner: offset_row(geometry, corner, pairs) for corner in gmid.CORNERS}


# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Design:
    spec: Spec
    choices: Choices
    cc_units: int = 0
    reference_units: int = 0
    steps: list = dataclasses.field(default_factory=list)
    sizes: dict = dataclasses.field(default_factory=dict)      # device to (w, l, ng) per leg or unit
    figures: dict = dataclasses.field(default_factory=dict)
    dies: dict = dataclasses.field(default_factory=dict)       # die name to its pick and figures

    def step(self, title, rule, **numbers):
        self.steps.append((title, rule, numbers))


def size(spec=None, choices=None, corner="tt"):
    """The least square Cc array that meets rule 1 and whose sized design holds its phase margin at tt."""
    spec = spec or specification.load()
    c = choices or Choices()
    design, problem = None, "no array meets rule 1"
    for side in c.cc_sides:
        if side * side * cmim(c.cc_unit, c.cc_unit) < 0.22 * spec.cl_f:
            continue
        try:
            design = _size(spec, c, corner, side * side)
        except ValueError as error:
            problem = str(error)
            continue
        if all(numbers.get("holds", True) for title, _, numbers in design.steps if title == "Zero-nulling resistor"):
            break
    if design is None:
        raise RuleError(f"Miller capacitor: no square array of up to {c.cc_sides[-1] ** 2} units of "
                        f"{c.cc_unit:g} um meets Cc >= 0.22 CL = {0.22 * spec.cl_f * 1e12:.3f} pF with a design "
                        f"that the tables can size at GBW {spec.gbw_hz * spec.gbw_margin / 1e6:.4g} MHz ({problem})")
    design.dies = die_estimates(design)
    return design


def _size(spec, c, corner, cc_units):
    design = Design(spec, c, cc_units=cc_units)

    # 1. Miller capacitor
    cc = cc_units * cmim(c.cc_unit, c.cc_unit)
    design.step("Miller capacitor", "Cc >= 0.22 CL", cc_pf=cc * 1e12, limit_pf=0.22 * spec.cl_f * 1e12,
                units=cc_units, unit_um=c.cc_unit, holds=cc >= 0.22 * spec.cl_f)

    # 2. input pair transconductance
    gbw = spec.gbw_hz * spec.gbw_margin
    gm1_target = input_transconductance(gbw, cc)
    design.step("Input transconductance", "gm1 = 2 pi GBW Cc", gbw_mhz=gbw / 1e6, gm1_us=gm1_target * 1e6)

    # 3. tail current, set by the reference's unit
    # The most M8 units whose unit still gives the wanted tail at code 4, with
    # the cascode bias branch that flows into the tail node counted.
    needed = 2 * gm1_target / c.gm_id_pair
    reference_units = math.floor(spec.ibias_a * (BASE_UNITS + NOMINAL_CODE - c.bias_units * c.cascode_bias_share)
                                 / needed + 1e-9)
    if reference_units < 1:
        raise RuleError(f"Tail current: Itail = 2 gm1 / (gm/Id)1 = {needed * 1e6:.2f} uA needs more than "
                        f"{BASE_UNITS + NOMINAL_CODE} units of ibias = {spec.ibias_a * 1e6:g} uA")
    design.reference_units = reference_units
    unit = spec.ibias_a / reference_units
    tail = (BASE_UNITS + NOMINAL_CODE) * unit
    cascode_bias = c.bias_units * unit * c.cascode_bias_share
    drain1 = (tail - cascode_bias) / 2
    wanted = 2 * gm1_target / c.gm_id_pair + cascode_bias
    w_gmid = c.l_pair * drain1 / at("nmos", corner, c.l_pair, "gm_id", gm1_target / drain1)["id_sq_a"]
    design.step("Tail current", "Itail = 2 gm1 / (gm/Id)1, rounded to whole units of ibias / M8 units",
                wanted_ua=wanted * 1e6, unit_ua=unit * 1e6, tail_ua=tail * 1e6, cascode_bias_ua=cascode_bias * 1e6,
                drain1_ua=drain1 * 1e6, gm_id1_needed=gm1_target / drain1, w1_for_gm1_um=w_gmid)

    # 4. second stage transconductance, with C1 from the gm/Id table
    gm1 = gm1_target
    stretch = 1 + c.c1_drain_share
    c2 = spec.cl_f
    omega = spec.p2_factor * 2 * math.pi * gbw
    rule_ratio = second_transconductance(spec.cl_f, cc, gm1, spec.p2_factor)

    def rule_pole(gm_id):
        ratio = at("pmos", corner, c.l_second, "gm_id", gm_id)["cgg_gm_s"] * stretch
        denominator = cc - omega * ratio * (c2 + cc)
        return omega * cc * c2 / denominator if denominator > 0 else math.inf

    # 5. least second-stage current in whole sink units that meets both rules
    found = None
    for sink_scale in range(1, 40):
        second = (BASE_UNITS + NOMINAL_CODE) * sink_scale * unit
        for step in range(int(c.gm_id_second_most * 4), int(c.gm_id_second_least * 4) - 1, -1):
            gm_id6 = step / 4
            if second * gm_id6 >= max(rule_ratio, rule_pole(gm_id6)):
                found = (sink_scale, second, gm_id6)
                break
        if found:
            break
    if found is None:
        raise ValueError("no second-stage current of up to 39 sink units meets gm6 >= 2.2 (CL/Cc) gm1 and p2 >= 2.2 GBW")
    sink_scale, second, gm_id6 = found
    design.step("Second-stage transconductance", "gm6 >= 2.2 (CL/Cc) gm1 and p2 >= 2.2 GBW with C1 counted",
                gm6_ratio_rule_us=rule_ratio * 1e6, gm6_pole_rule_us=rule_pole(gm_id6) * 1e6,
                gm_id6=gm_id6, gm6_us=second * gm_id6 * 1e6)
    design.step("Second-stage current", "I2 = gm6 / (gm/Id)6, in whole sink units of (BASE + 4) M5 units",
                sink_unit_scale=sink_scale, i2_ua=second * 1e6)

    # 6. systematic offset: (W/L)6 / (W/L)4 = 2 (W/L)7 / (W/L)5, L7 = L5, L6 free of L4
    l6 = c.l_second
    w6 = snap(l6 * second / at("pmos", corner, l6, "gm_id", gm_id6)["id_sq_a"], 0.05)

    def load_widths(l4):
        # M4 widths near the target whose M6 lands exactly on the 50 nm grid, so rule 6 holds exactly
        target = w6 * l4 / (l6 * 2 * sink_scale)
        exact = [w4 for w4 in (snap(target * 0.9 + 0.05 * step) for step in range(int(target * 0.2 / 0.05) + 1))
                 if abs(2 * sink_scale * w4 * l6 / l4 / 0.05 - round(2 * sink_scale * w4 * l6 / l4 / 0.05)) < 1e-6]
        w4 = min(exact, key=lambda width: abs(width - target)) if exact else snap(target, 0.05)
        return w4, round(snap(2 * sink_scale * w4 * l6 / l4 - 1e-6, 0.05), 4)

    # 7. load length, then pair width, on the offset row's own figure at every corner
    def geometry(w1, l4):
        w4, w6_drawn = load_widths(l4)
        return Geometry(w1=w1, l1=c.l_pair, w3=w4, l3=l4, w6=w6_drawn, l6=l6, w1c=c.w_cascode, l1c=c.l_cascode,
                        tail_base_a=BASE_UNITS * unit, tail_step_a=unit,
                        sink_base_a=BASE_UNITS * sink_scale * unit, sink_step_a=sink_scale * unit,
                        cascode_bias_a=cascode_bias)

    def worst_corner(shape):
        rows = offset_rows(shape)
        corner_name = max(rows, key=lambda name: rows[name]["figure_v"])
        return corner_name, rows

    w1_least = snap(max(w_gmid, 1.0), 0.5)
    chosen = None
    for l4 in c.load_lengths:
        w1 = w1_least
        while w1 * c.l_pair <= c.pair_area_most:
            name, rows = worst_corner(geometry(w1, l4))
            if rows[name]["figure_v"] <= spec.offset_margin * spec.offset_limit_v:
                chosen = (w1, l4, name, rows)
                break
            w1 = snap(w1 + 0.5, 0.5)
        if chosen:
            break
    if chosen is None:
        l4 = c.load_lengths[-1]
        w1 = snap(c.pair_area_most / c.l_pair - 0.5, 0.5)
        name, rows = worst_corner(geometry(w1, l4))
        chosen = (w1, l4, name, rows)
    w1, l4, worst_name, rows = chosen
    w4, w6 = load_widths(l4)
    design.step("Systematic offset", "(W/L)6/(W/L)4 = 2 (W/L)7/(W/L)5, L6 may be shorter than L4",
                w4_um=w4, l4_um=l4, w6_um=w6, l6_um=l6, ratio_64=(w6 / l6) / (w4 / l4), ratio_75=2 * sink_scale)
    worst_row = rows[worst_name]
    design.step("Offset from area",
                "largest systematic offset of the pickable pairs + (3 + 0.1) sigma within the design margin of the row's limit "
                "at every corner; "
                "the load is lengthened before the pair is widened",
                w1_um=w1, area1_um2=w1 * c.l_pair, l4_um=l4, area4_um2=w4 * l4,
                **{f"{name}_mv": row["figure_v"] * 1e3 for name, row in rows.items()},
                worst_systematic_mv=worst_row["systematic_v"] * 1e3, worst_sigma_mv=worst_row["sigma_v"] * 1e3,
                worst_gm3_gm1=worst_row["gm3_gm1"], target_mv=spec.offset_margin * spec.offset_limit_v * 1e3,
                limit_mv=spec.offset_limit_v * 1e3,
                holds=worst_row["figure_v"] <= spec.offset_margin * spec.offset_limit_v)

    p1 = point("nmos", corner, c.l_pair, w1, drain1)
    gm1 = p1["gm_s"]
    p3 = point("pmos", corner, l4, w4, drain1)
    p6 = point("pmos", corner, l6, w6, second)
    sigma3 = offset_3sigma(w1, c.l_pair, w4, l4, gm1, p3["gm_s"])

    # 8. Rz over the rppd corners
    c1 = p6["cgg_gm_s"] * p6["gm_s"] * stretch
    mirror_pole = p3["gm_s"] / (2 * p3["cgg_f"] * stretch)
    p2c = point("nmos", corner, c.l_cascode, c.w_cascode, drain1)
    cascode_pole = p2c["gm_s"] / (p2c["cgg_f"] * stretch)
    pair_zero = gm1 / (CDG_SHARE * p1["cgg_f"])
    values = (gm1, p6["gm_s"], cc, c1, c2)
    cancel = (1 + c2 / cc) / p6["gm_s"]

    def worst(rz):
        return min(phase_margin(*values, rz * scale, mirror_pole, cascode_pole, pair_zero) for scale in (0.9, 1.0, 1.1))

    # Rz near the value that puts its zero on p2; far above it the zero falls under the crossing
    candidates = [cancel * (0.5 + step / 100) for step in range(101)]
    rz = max(candidates, key=worst)
    strip = snap((rz / c.rz_strips - 2 * RPPD_END / c.rz_width) * c.rz_width / RPPD_SHEET, 0.05)
    rz_drawn = c.rz_strips * rppd(c.rz_width, strip)
    pm = worst(rz_drawn)
    unity = crossing(*values, rz_drawn, mirror_pole, cascode_pole, pair_zero) / (2 * math.pi)
    p2 = second_pole(p6["gm_s"], cc, c1, c2)
    design.step("Zero-nulling resistor", "Rz with the worst PM over rppd +/- 10 %",
                rz_kohm=rz_drawn / 1e3, cancel_kohm=cancel / 1e3, strips=c.rz_strips, strip_um=strip, c1_ff=c1 * 1e15,
                c1_over_cc=c1 / cc, p2_mhz=p2 / (2 * math.pi) / 1e6, mirror_pole_mhz=mirror_pole / (2 * math.pi) / 1e6,
                cascode_pole_mhz=cascode_pole / (2 * math.pi) / 1e6, pair_zero_mhz=pair_zero / (2 * math.pi) / 1e6,
                unity_mhz=unity / 1e6, pm_deg=pm, holds=pm >= spec.pm_deg)

    # cascodes and their biases
    p1c = point("nmos", corner, c.l_cascode, c.w_cascode, drain1)
    target = p1c["vgs_v"] + c.cascode_headroom
    bias_point = at("nmos", corner, c.l_bias, "vgs_v", target)
    w_bias1 = snap(c.l_bias * cascode_bias / bias_point["id_sq_a"], 0.05)
    sink_unit = sink_scale * unit
    w_sink_cascode = snap(c.w_cascode * sink_scale * unit / drain1 / 2, 0.05)
    p7c = point("nmos", corner, c.l_sink_cascode, w_sink_cascode, sink_unit)
    p7 = point("nmos", corner, c.l_unit, c.w_unit * sink_scale, sink_unit)
    target7 = p7c["vgs_v"] + 2 / p7["gm_id"] + c.cascode_headroom
    bias7 = at("nmos", corner, c.l_bias, "vgs_v", target7)
    w_bias7 = snap(c.l_bias * c.bias_units * unit / bias7["id_sq_a"], 0.05)
    design.step("Cascodes and their gates", "gate of M1c, M2c one diode above the tail, Vgs1c + 0.15 V",
                vgs1c_v=p1c["vgs_v"], diode_vgs_v=target, w_diode_um=w_bias1, vcas7_v=target7, w_diode7_um=w_bias7)

    design.sizes = {
        "M1": (w1, c.l_pair), "M2": (w1, c.l_pair),
        "M1c": (c.w_cascode, c.l_cascode), "M2c": (c.w_cascode, c.l_cascode),
        "M3": (w4, l4), "M4": (w4, l4), "M6": (w6, l6),
        "M5 unit": (c.w_unit, c.l_unit), "M8 unit": (c.w_unit, c.l_unit),
        "M7 unit": (c.w_unit * sink_scale, c.l_unit), "M7c unit": (w_sink_cascode, c.l_sink_cascode),
        "switch unit": (c.w_unit, c.l_switch), "sink switch unit": (c.w_unit * sink_scale, c.l_switch),
        "Mb1": (w_bias1, c.l_bias), "Mb7": (w_bias7, c.l_bias),
        "Mp1": (c.w_bias_p, c.l_unit), "Mp2": (c.w_bias_p * c.cascode_bias_share, c.l_unit), "Mp3": (c.w_bias_p, c.l_unit),
        "Mnb": (c.w_unit, c.l_unit),
        "Cc unit": (c.cc_unit, c.cc_unit), "Rz strip": (c.rz_width, strip),
    }
    design.figures = {"cc_f": cc, "gm1_s": gm1, "gm6_s": p6["gm_s"], "c1_f": c1, "rz_ohm": rz_drawn,
                      "p2_hz": p2 / (2 * math.pi), "pm_deg": pm, "gbw_hz": gm1 / (2 * math.pi * cc), "unity_hz": unity,
                      "mirror_pole_hz": mirror_pole / (2 * math.pi), "cascode_pole_hz": cascode_pole / (2 * math.pi),
                      "offset_3sigma_tt_v": sigma3, "offset_figure_v": worst_row["figure_v"],
                      "offset_worst_corner": worst_name, "m6_fingers": 2 * sink_scale, "pair_zero_hz": pair_zero / (2 * math.pi),
                      "tail_a": tail, "second_a": second, "unit_a": unit,
                      "sink_scale": sink_scale, "reference_units": reference_units}
    design.figures.update(_corner_estimates(design, corner))
    return design


def _corner_estimates(design, corner):
    """Gain at ss_hot with the tail at code 7, input range at ss_hot and ss_cold, supply current."""
    c, spec, f = design.choices, design.spec, design.figures
    unit, scale = f["unit_a"], f["sink_scale"]
    w1, l1 = design.sizes["M1"]
    w4, l4 = design.sizes["M4"]
    w6, _ = design.sizes["M6"]
    cascode_bias = c.bias_units * unit * c.cascode_bias_share
    out = {}

    # gain, tail at the top of its trim range
    tail = (BASE_UNITS + 7) * unit
    drain1 = (tail - cascode_bias) / 2
    second = f["second_a"]
    p1 = point("nmos", "ss_hot", l1, w1, drain1)
    p1c = point("nmos", "ss_hot", c.l_cascode, c.w_cascode, drain1)
    p4 = point("pmos", "ss_hot", l4, w4, drain1)
    p6 = point("pmos", "ss_hot", c.l_second, w6, second)
    p7 = point("nmos", "ss_hot", c.l_unit, c.w_unit * scale * 7, second)
    p7c = point("nmos", "ss_hot", c.l_sink_cascode, design.sizes["M7c unit"][0] * 7, second)
    stack1 = p1c["gm_gds"] / p1["gds_s"]
    first = p1["gm_s"] / (p4["gds_s"] + 1 / stack1)
    stack7 = p7c["gm_gds"] / p7["gds_s"]
    second_gain = p6["gm_s"] / (p6["gds_s"] + 1 / stack7)
    out["gain_ss_hot_db"] = 20 * math.log10(first * second_gain)

    # input common-mode range
    for name, vdd in (("ss_hot", 1.08), ("ss_cold", 1.08)):
        drain1 = (7 * unit - cascode_bias) / 2
        q1 = point("nmos", name, l1, w1, drain1)
        q1c = point("nmos", name, c.l_cascode, c.w_cascode, drain1)
        q3 = point("pmos", name, l4, w4, drain1)
        q5 = point("nmos", name, c.l_unit, c.w_unit * 7, 7 * unit)
        qb = point("nmos", name, c.l_bias, design.sizes["Mb1"][0], cascode_bias)
        qp = point("pmos", name, c.l_unit, design.sizes["Mp2"][0], cascode_bias)
        low = q1["vgs_v"] + 2 / q5["gm_id"] + 0.005
        high = min(vdd - q3["vgs_v"] - 2 / q1c["gm_id"] + q1["vgs_v"] - qb["vgs_v"] + q1c["vgs_v"],
                   vdd - 2 / qp["gm_id"] - qb["vgs_v"] + q1["vgs_v"])
        out[f"input_low_{name}_v"] = low
        out[f"input_high_{name}_v"] = high

    out["supply_ua"] = (7 * unit + 2 * c.bias_units * unit + f["second_a"] + spec.ibias_a) * 1e6
    return out


# ----------------------------------------------------------------------------
# Estimates at the picked pairs
# ----------------------------------------------------------------------------

def pair_estimate(design, table, passive, pair):
    """Gain, GBW, PM and supply current of one trim pair with one die's tables and passives.

    The units are those of ota.calibrate (dB, MHz, deg, uA), so its pick
    can judge them.
    """
    c, spec, f = design.choices, design.spec, design.figures
    unit, scale = f["unit_a"], f["sink_scale"]
    w1, l1 = design.sizes["M1"]
    w4, l4 = design.sizes["M4"]
    w6, l6 = design.sizes["M6"]
    sheet, cap_scale = PASSIVE_CORNERS[passive]
    stretch = 1 + c.c1_drain_share
    cascode_bias = c.bias_units * unit * c.cascode_bias_share
    tail = (BASE_UNITS + pair[0]) * unit
    second = (BASE_UNITS + pair[1]) * scale * unit
    drain1 = (tail - cascode_bias) / 2

    # gain
    p1 = point("nmos", table, l1, w1, drain1)
    p1c = point("nmos", table, c.l_cascode, c.w_cascode, drain1)
    p3 = point("pmos", table, l4, w4, drain1)
    p6 = point("pmos", table, l6, w6, second)
    sink_units = BASE_UNITS + pair[1]
    p7 = point("nmos", table, c.l_unit, c.w_unit * scale * sink_units, second)
    p7c = point("nmos", table, c.l_sink_cascode, design.sizes["M7c unit"][0] * sink_units, second)
    first = p1["gm_s"] / (p3["gds_s"] + p1["gds_s"] / p1c["gm_gds"])
    second_gain = p6["gm_s"] / (p6["gds_s"] + p7["gds_s"] / p7c["gm_gds"])

    # loop gain with the die's Cc and Rz
    cc = f["cc_f"] * cap_scale
    rz = f["rz_ohm"] * sheet / PASSIVE_CORNERS["typ"][0]
    c1 = p6["cgg_gm_s"] * p6["gm_s"] * stretch
    mirror_pole = p3["gm_s"] / (2 * p3["cgg_f"] * stretch)
    cascode_pole = p1c["gm_s"] / (p1c["cgg_f"] * stretch)
    pair_zero = p1["gm_s"] / (CDG_SHARE * p1["cgg_f"])
    values = (p1["gm_s"], p6["gm_s"], cc, c1, spec.cl_f, rz, mirror_pole, cascode_pole, pair_zero)
    supply = tail + 2 * c.bias_units * unit + second + spec.ibias_a
    return {"gain_db": 20 * math.log10(first * second_gain), "gbw_mhz": crossing(*values) / (2 * math.pi) / 1e6,
            "pm_deg": phase_margin(*values), "idd_ua": supply * 1e6}


def die_estimates(design):
    """ota.calibrate's own pick on the estimates of the slow-hot and fast-cold dies."""
    from . import calibrate

    spec = design.spec
    limits = {"gain_db": (spec.gain_db, spec.calibration["gain_db"]),
              "gbw_mhz": (spec.gbw_hz / 1e6, spec.calibration["gbw_mhz"]),
              "pm_deg": (spec.pm_limit_deg, spec.calibration["pm_deg"]),
              "idd_ua": (spec.current_limit_a * 1e6, spec.calibration["idd_ua"])}
    out = {}
    for name, table, passive, end, temperature in DIES:
        supply = spec.vdd_low if end == "low" else spec.vdd_high
        place = (supply, temperature)
        found = {}

        def judge(pair):
            try:
                found[pair] = pair_estimate(design, table, passive, pair)
            except ValueError:
                return (-math.inf, "tables", place)
            return calibrate.worst_margin({place: found[pair]}, limits)

        def order(pair):
            # the calibration's order, by the current that this sizing draws
            unit, scale = design.figures["unit_a"], design.figures["sink_scale"]
            return (pair[0] + scale * pair[1]) * unit, pair[0], pair[1]

        pair, worst, passed = calibrate.pick(judge, order=order)
        if pair not in found:
            raise RuleError(f"{name} die: no trim pair can be estimated from the {table} tables")
        out[name] = {"table": table, "passive": passive, "vdd": supply, "temp_c": temperature, "pair": pair,
                     "passed": passed, "worst_row": worst[1], "worst_margin": worst[0], **found[pair]}
    return out


def failures(design):
    """Every sizing rule that fails, with its figures."""
    spec = design.spec
    out = []
    for number, (title, rule, numbers) in enumerate(design.steps, start=1):
        if numbers.get("holds", True) is False:
            shown = ", ".join(f"{key} {value:.4g}" for key, value in numbers.items() if not isinstance(value, bool))
            out.append(f"step {number} {title}: {rule} does not hold ({shown})")
    rows = (("dc_gain", "gain_db", spec.gain_db, "dB", 1), ("gbw", "gbw_mhz", spec.gbw_hz / 1e6, "MHz", 1),
            ("phase_margin", "pm_deg", spec.pm_limit_deg, "deg", 1),
            ("supply_current", "idd_ua", spec.current_limit_a * 1e6, "uA", -1))
    for name, die in design.dies.items():
        pair = f"{die['pair'][0]}/{die['pair'][1]}"
        if not die["passed"]:
            row = next(row for row, figure, *_ in rows if figure == die["worst_row"]) if die["worst_row"] in \
                [figure for _, figure, *_ in rows] else die["worst_row"]
            out.append(f"trim: no pair clears every row by its calibration margin at the {name} die; the best, "
                       f"{pair}, misses {row} by {-die['worst_margin'] * 100:.2f} % of its limit")
        for row, figure, limit, unit, sign in rows:
            if not sign * (die[figure] - limit) >= 0:
                out.append(f"{row}: estimated {die[figure]:.4g} {unit} at the {name} die ({die['table']}, "
                           f"{die['passive']}, {die['vdd']:g} V, {die['temp_c']:g} C) at its pick {pair} is "
                           f"{'under' if sign > 0 else 'over'} the limit {limit:g} {unit}")
    return out


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def report(design):
    lines = ["# OTA sizing report", "",
             "Generated by `make schematic` (ota/xschem/make_ota.py with ota/sizing.py) from ota/spec.toml, the "
             "limits of signoff/ota.limits.toml and the gm/Id tables in camp/gmid. Do not edit. The steps follow "
             "Chapter 9, Operational Amplifier Design, section Hand Design: From Specification to Sizes, with C1 in "
             "the second pole and device area for offset added. Every step is sized at tt, except step 7, which "
             "holds the offset row's own figure at all seven corners over the 33 pickable trim pairs. The estimates "
             f"of section {len(design.steps) + 3} are made at the slow-hot and fast-cold dies, each at the pair that "
             "the calibration's pick takes on those estimates. The phase margin comes from the two stages solved on "
             "nodes y, nc and out, with the mirror doublet, the cascode pole and the input pair's right-half-plane "
             "zero gm1/Cdg1. The tables hold "
             "|Vds| = 0.6 V and no body effect, so the Vgs of the cascodes and of their bias diode, and with them the "
             "input range, are estimates only. The input range is measured by the DC sweep of the benches.", ""]
    for number, (title, rule, numbers) in enumerate(design.steps, start=1):
        lines += [f"## {number}. {title}", "", f"Rule: {rule}.", "", "| Quantity | Value |", "|---|---|"]
        for key, value in numbers.items():
            text = ("yes" if value else "no") if isinstance(value, bool) else f"{value:.4g}"
            lines.append(f"| {key} | {text} |")
        lines.append("")
    lines += [f"## {len(design.steps) + 1}. Sizes", "", "The sizes below go into ota/xschem/ota.sch, in um.", "",
              "| Device | W | L |", "|---|---|---|"]
    lines += [f"| {name} | {w:g} | {l:g} |" for name, (w, l) in design.sizes.items()]
    lines += ["", f"## {len(design.steps) + 2}. Estimates", "", "The estimates below are hand figures, not simulations.", "",
              "| Figure | Value |", "|---|---|"]
    lines += [f"| {key} | {value if isinstance(value, str) else format(value, '.4g')} |"
              for key, value in design.figures.items()]
    lines += ["", f"## {len(design.steps) + 3}. Estimates at the picked pairs", "",
              "The table below gives the estimates of each die at the least-current pair that clears every row by "
              "its calibration margin, against the locked limits. The gm/Id tables of the die's MOS corner are used "
              "with its Cc and Rz, so the supply only selects the calibration's point.", "",
              "| Die | Tables | Passives | vdd (V) | T (C) | Pair | Gain (dB) | GBW (MHz) | PM (deg) | Current (uA) |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for name, die in design.dies.items():
        lines.append(f"| {name} | {die['table']} | {die['passive']} | {die['vdd']:g} | {die['temp_c']:g} | "
                     f"{die['pair'][0]}/{die['pair'][1]} | {die['gain_db']:.4g} | {die['gbw_mhz']:.4g} | "
                     f"{die['pm_deg']:.4g} | {die['idd_ua']:.4g} |")
    spec = design.spec
    lines.append(f"| limit | | | | | | {spec.gain_db:g} min | {spec.gbw_hz / 1e6:g} min | {spec.pm_limit_deg:g} min | "
                 f"{spec.current_limit_a * 1e6:g} max |")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Sizing check on the netlist
# ----------------------------------------------------------------------------

class CheckError(Exception):
    """The check cannot run (exit 2)."""


SUFFIXES = {"meg": 1e6, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "g": 1e9}
LEGS = ["A"] + [f"T{bit}" for bit in range(len(TRIM_UNITS))]
NOMINAL_LEGS = ["A", "T2"]      # code 4
NEEDED = (["XM1", "XM2", "XM1c", "XM2c", "XM3", "XM4", "XM6", "XM8", "XMnb", "XMp1", "XMp2"]
          + [f"XM5{leg}" for leg in LEGS] + [f"XM7{leg}" for leg in LEGS] + [f"XM7c{leg}" for leg in LEGS])
# PSP's cgg leaves out the overlaps, so they are read as well, as the gm/Id tables do.
OP_VALUES = [("xm1", "nmos", "gm"), ("xm1", "nmos", "cdg"), ("xm6", "pmos", "gm"), ("xm6", "pmos", "cgg"),
             ("xm6", "pmos", "cgsol"), ("xm6", "pmos", "cgdol"), ("xm3", "pmos", "gm"), ("xm3", "pmos", "cgg"),
             ("xm3", "pmos", "cgsol"), ("xm3", "pmos", "cgdol"), ("xm2c", "nmos", "gm"), ("xm2c", "nmos", "cgg")]


def value(text, where):
    number = text.lower()
    for suffix, scale in SUFFIXES.items():
        if number.endswith(suffix):
            number, factor = number[:-len(suffix)], scale
            break
    else:
        factor = 1.0
    try:
        return float(number) * factor
    except ValueError:
        raise CheckError(f"{where}: size {text!r} cannot be read") from None


def read_instances(path, cell, hint="make netlists"):
    """Instances of one subcircuit: name to (nodes, model, parameters in SI); any other line inside fails."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no netlist, run {hint}")
    devices, inside = {}, False
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            if words[0][0] not in "xX" or len(words) < 3:
                raise CheckError(f"{path}:{number}: {line.strip()!r} is no device instance")
            nodes = [word for word in words[1:] if "=" not in word]
            parameters = {}
            for word in words[1:]:
                if "=" in word:
                    key, text = word.split("=", 1)
                    parameters[key.lower()] = value(text, f"{path}:{number} {words[0]} {key}")
            devices[words[0]] = (nodes[:-1], nodes[-1], parameters)
    if not devices:
        raise CheckError(f"{path}: no subcircuit {cell} with devices")
    return devices


def read_netlist(path, cell="ota"):
    """The OTA's instances, each device that the rules read present with its w and l."""
    devices = read_instances(path, cell, "make netlist-ota")
    missing = [name for name in NEEDED if name not in devices]
    if missing:
        raise CheckError(f"{path}: devices missing from {cell}: {', '.join(missing)}")
    for name in NEEDED:
        for key in ("w", "l"):
            if key not in devices[name][2]:
                raise CheckError(f"{path}: {name} has no {key}")
    return devices


def operating_point(netlist, folder, spec=None):
    """gm and Cgg of the devices in OP_VALUES at tt, code 4/4, in the closed unity-gain buffer."""
    import os
    import shutil
    import subprocess

    spec = spec or specification.load()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not kit.is_file():
        raise CheckError(f"{kit}: the kit's .spiceinit is missing, so ngspice cannot load its models")
    shutil.copy(kit, folder / ".spiceinit")
    probes = " ".join(f"@n.x1.{name}.nsg13_lv_{kind}[{key}]" for name, kind, key in OP_VALUES)
    deck = f"""* sizing check operating point
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include {Path(netlist).resolve()}
.param vdd={spec.vdd}
Vdd vdd 0 {{vdd}}
Ib vdd ibias {spec.ibias_a}
Vin inp 0 {{vdd/2}}
Vlow low 0 0
CL out 0 {spec.cl_f}
X1 vdd 0 inp out out ibias low low vdd low low vdd ota
.control
set num_threads=1
op
print {probes}
.endc
.end
"""
    (folder / "op.sp").write_text(deck)
    environment = {**os.environ, "PDK": "ihp-sg13g2"}
    try:
        result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True,
                                env=environment, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise CheckError(f"ngspice did not run: {error}") from None
    found = {}
    for line in result.stdout.splitlines():
        if line.startswith("@n.x1.") and "=" in line:
            name, text = line.split("=", 1)
            found[name.strip()] = float(text)
    wanted = {f"@n.x1.{name}.nsg13_lv_{kind}[{key}]": (name, key) for name, kind, key in OP_VALUES}
    if result.returncode != 0 or "error" in result.stdout.lower() or set(found) != set(wanted):
        raise CheckError(f"ngspice op in {folder} failed or printed no values:\n{result.stdout[-2000:]}")
    return {wanted[name]: number for name, number in found.items()}


def wl(devices, name):
    parameters = devices[name][2]
    return parameters["w"] / parameters["l"]


def geometry_of(devices, spec):
    """Offset geometry of a netlist: the smaller device of each pair, currents from the W/L ratios to M8."""
    def smaller(names):
        name = min(names, key=lambda n: devices[n][2]["w"] * devices[n][2]["l"])
        return devices[name][2]["w"] * 1e6, devices[name][2]["l"] * 1e6

    w1, l1 = smaller(("XM1", "XM2"))
    w3, l3 = smaller(("XM3", "XM4"))
    reference = wl(devices, "XM8")
    ibias = spec.ibias_a
    return Geometry(w1=w1, l1=l1, w3=w3, l3=l3,
                    w6=devices["XM6"][2]["w"] * 1e6, l6=devices["XM6"][2]["l"] * 1e6,
                    w1c=devices["XM1c"][2]["w"] * 1e6, l1c=devices["XM1c"][2]["l"] * 1e6,
                    tail_base_a=ibias * wl(devices, "XM5A") / reference, tail_step_a=ibias * wl(devices, "XM5T0") / reference,
                    sink_base_a=ibias * wl(devices, "XM7A") / reference, sink_step_a=ibias * wl(devices, "XM7T0") / reference,
                    cascode_bias_a=ibias * wl(devices, "XMnb") / reference * wl(devices, "XMp2") / wl(devices, "XMp1"))


def check(netlist, folder="build/sizing", spec=None):
    """Failed rules and the figures they were judged on."""
    spec = spec or specification.load()
    devices = read_netlist(netlist)
    figures, failures = {}, []

    cc = sum(cmim(p["w"] * 1e6, p["l"] * 1e6) for n, m, p in devices.values() if m == "cap_cmim")
    rz = sum(rppd(p["w"] * 1e6, p["l"] * 1e6) for n, m, p in devices.values() if m == "rppd")
    figures.update(cc_pf=cc * 1e12, rz_kohm=rz / 1e3)
    if not cc >= 0.22 * spec.cl_f:
        failures.append(f"cc_load: Cc = {cc * 1e12:.3f} pF is under 0.22 CL = {0.22 * spec.cl_f * 1e12:.3f} pF")

    left = wl(devices, "XM6") / wl(devices, "XM4")
    right = 2 * sum(wl(devices, f"XM7{leg}") for leg in NOMINAL_LEGS) / sum(wl(devices, f"XM5{leg}") for leg in NOMINAL_LEGS)
    figures.update(ratio_64=left, ratio_75_doubled=right, ratio_error_pct=(left / right - 1) * 100)
    if abs(left / right - 1) > 0.01:
        failures.append(f"ratio: (W/L)6/(W/L)4 = {left:.4g} against 2 (W/L)7/(W/L)5 = {right:.4g}, "
                        f"{(left / right - 1) * 100:+.2f} % (limit 1 %)")

    def length(name):
        return devices[name][2]["l"]

    for group, names in (("L4 = L3", ["XM4", "XM3"]),
                         ("L7 = L5 = L8", ["XM8"] + [f"XM5{leg}" for leg in LEGS] + [f"XM7{leg}" for leg in LEGS])):
        lengths = {name: length(name) for name in names}
        if max(lengths.values()) - min(lengths.values()) > 1e-12:
            failures.append(f"lengths: {group} does not hold: " + ", ".join(f"{k} {v * 1e6:g} um" for k, v in lengths.items()))

    op = operating_point(netlist, folder, spec)
    gm1, gm6, gm3 = op[("xm1", "gm")], op[("xm6", "gm")], op[("xm3", "gm")]
    rule = second_transconductance(spec.cl_f, cc, gm1, spec.p2_factor)
    figures.update(gm1_us=gm1 * 1e6, gm6_us=gm6 * 1e6, gm6_rule_us=rule * 1e6)
    if not gm6 >= rule:
        failures.append(f"gm6: {gm6 * 1e6:.1f} uS is under 2.2 (CL/Cc) gm1 = {rule * 1e6:.1f} uS")

    # offset row's own figure at every corner, against the row's limit
    try:
        rows = offset_rows(geometry_of(devices, spec))
    except ValueError as error:
        raise CheckError(f"offset estimate: {error}") from None
    worst = max(rows, key=lambda name: rows[name]["figure_v"])
    figures.update({f"offset_{name}_mv": row["figure_v"] * 1e3 for name, row in rows.items()})
    figures.update(offset_worst_mv=rows[worst]["figure_v"] * 1e3)
    if not rows[worst]["figure_v"] <= spec.offset_limit_v:
        failures.append(f"offset: estimated {rows[worst]['figure_v'] * 1e3:.2f} mV at {worst} (systematic "
                        f"{rows[worst]['systematic_v'] * 1e3:+.2f} mV, sigma {rows[worst]['sigma_v'] * 1e3:.2f} mV) "
                        f"is over {spec.offset_limit_v * 1e3:.1f} mV")

    stretch = 1 + Choices().c1_drain_share
    c1 = (op[("xm6", "cgg")] + op[("xm6", "cgsol")] + op[("xm6", "cgdol")]) * stretch
    c3 = op[("xm3", "cgg")] + op[("xm3", "cgsol")] + op[("xm3", "cgdol")]
    mirror_pole = gm3 / (2 * c3 * stretch)
    cascode_pole = op[("xm2c", "gm")] / (op[("xm2c", "cgg")] * stretch)
    pair_zero = gm1 / op[("xm1", "cdg")]
    values = (gm1, gm6, cc, c1, spec.cl_f)
    pm = min(phase_margin(*values, rz * scale, mirror_pole, cascode_pole, pair_zero) for scale in (0.9, 1.0, 1.1))
    figures.update(pm_nominal_deg=phase_margin(*values, rz, mirror_pole, cascode_pole, pair_zero))
    lag_135 = phase_crossing(-135, *values, rz, mirror_pole, cascode_pole, pair_zero)
    figures.update(c1_ff=c1 * 1e15, p2_mhz=second_pole(gm6, cc, c1, spec.cl_f) / (2 * math.pi) / 1e6,
                   pair_zero_mhz=pair_zero / (2 * math.pi) / 1e6, lag_135_mhz=lag_135 / (2 * math.pi) / 1e6, pm_deg=pm)
    if not pm >= spec.pm_deg:
        failures.append(f"phase_margin: estimated {pm:.1f} deg over Rz +/- 10 % is under {spec.pm_deg:g} deg")
    return failures, figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["check"]:
        if len(argv) != 2:
            print("usage: python3 -m ota.sizing check NETLIST", file=sys.stderr)
            return 2
        try:
            failures, figures = check(argv[1])
        except CheckError as error:
            print(f"sizing check ERROR: {error}", file=sys.stderr)
            return 2
        for key, number in figures.items():
            print(f"{key} = {number:.5g}")
        for failure in failures:
            print(f"FAIL {failure}")
        print("sizing check " + ("PASS" if not failures else f"FAIL: {', '.join(f.split(':')[0] for f in failures)}"))
        return 1 if failures else 0

    design, failed = sized()
    if design is None or failed:
        return 1
    REPORT.write_text(report(design))
    return 0


def sized(spec=None):
    """The design and its failed rules, printed; None when the specification cannot be read."""
    try:
        design = size(spec)
    except (SpecError, RuleError) as error:
        print(f"sizing FAIL {error}", file=sys.stderr)
        return None, [str(error)]
    for title, rule, numbers in design.steps:
        print(f"{title}: " + ", ".join(f"{k}={v:.4g}" if not isinstance(v, bool) else f"{k}={v}" for k, v in numbers.items()))
    for name, die in design.dies.items():
        print(f"{name} die at pair {die['pair'][0]}/{die['pair'][1]}: " + ", ".join(
            f"{key}={die[key]:.4g}" for key in ("gain_db", "gbw_mhz", "pm_deg", "idd_ua")))
    failed = failures(design)
    for failure in failed:
        print(f"sizing FAIL {failure}", file=sys.stderr)
    if failed:
        print("no schematic or report written", file=sys.stderr)
    return design, failed


if __name__ == "__main__":
    sys.exit(main())
