# ============================================================================
# sizing.py    Relaxation oscillator sizing from its specification
# ============================================================================

import dataclasses
import math
import sys
from pathlib import Path

from camp import gmid
from ota.sizing import AVT
from ota.sizing import CheckError as NumberError
from ota.sizing import read_instances
from ota.sizing import value as si_value
from ota.spec import SpecError, quantity, read_tables, read_toml
from relosc.comparator import CHOSEN, RPPD_TC1

ROOT = Path(__file__).parents[1]
DESIGN = ROOT / "relosc" / "spec.toml"
LIMITS = ROOT / "signoff" / "relosc.limits.toml"
COMPARATOR = ROOT / "relosc" / "comparator.toml"

# table, key: unit ("" for a plain number)
KEYS = {
    "bias":   {"current": "A"},
    "load":   {"clk": "F"},
    "target": {"frequency": "Hz"},
    "supply": {"nominal": "V", "low": "V", "high": "V"},
    "design": {"threshold": "V", "reference_units": "", "base_units": "", "centre_code": "", "trim_bits": "", "unit_w": "m",
               "unit_l": "m", "reference_gain": "", "node_cap": "F", "latch_delay": "s", "latch_time": "s", "logic_cap": "F", "clm_high": ""},
    "margin": {"step": "%", "delay_change": "s", "range": "%", "extraction": "%", "dnl": ""},
}

# kit values: rppd sheet and head resistance, its first-order TC, cmim density
RSH = 260.0
RHEAD = 35e-6
RPPD_W = 0.5e-6
CMIM_DENSITY = 1.5e-3
CMIM_PERIMETER = 40e-12
PASSIVE_SPREAD = {"tt": 1.0, "wcs": 1.1, "bcs": 0.9}
BETA_MISMATCH = 3.3e-3    # lv PMOS mobility, per square root of W L in um^2
DIES = {"tt": "tt", "ss": "wcs", "ff": "bcs"}

TRIM_TEMP = 27.0
EXTREMES = ((1.08, -40.0), (1.08, 125.0), (1.32, -40.0), (1.32, 125.0))


class SizingError(ValueError):
    """The specification cannot be sized."""


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def design_inputs(path=DESIGN):
    out = read_tables(path, KEYS, convert=_quantity)
    for key in ("design.reference_units", "design.centre_code", "design.trim_bits"):
        if out[key] != int(out[key]):
            raise SpecError(f"{path}: {key} must be a whole number")
    if 2 * out["design.base_units"] != int(2 * out["design.base_units"]):
        raise SpecError(f"{path}: design.base_units must be a whole number of half units")
    if not out["supply.low"] <= out["supply.nominal"] <= out["supply.high"]:
        raise SpecError(f"{path}: supply.nominal must lie between supply.low and supply.high")
    return out


def _quantity(text, unit, where):
    return _time_or_frequency(text, unit, where) if unit in ("Hz", "s") else quantity(text, unit, where)


def _time_or_frequency(text, unit, where):
    # ota.spec reads SI prefixes on any unit; "MHz" and "ns" need the same
    return quantity(text, unit, where)


def locked(path=LIMITS):
    rows = read_toml(path).get("spec")
    if not isinstance(rows, list):
        raise SpecError(f"{path}: no [[spec]] rows")
    rows = {row.get("name"): row for row in rows}
    wanted = {"frequency_trim": ("min", "max"), "frequency": ("min", "max"), "frequency_3sigma": ("min", "max"),
              "trim_low": ("max",), "trim_high": ("min",), "duty_cycle": ("min", "max"),
              "supply_current": ("max",)}
    out = {}
    for name, ends in wanted.items():
        for end in ends:
            value = rows.get(name, {}).get(end)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise SpecError(f"{path}: row {name} has no numeric {end}")
            out[f"{name}.{end}"] = float(value)
    return out


def comparator(path=COMPARATOR):
    """Simulated delay and current per die, supply and temperature, at the ramp of ramp_ns."""
    found = read_toml(path)
    if found.get("variant") != CHOSEN:
        raise SpecError(f"{path}: made from variant {found.get('variant')!r}, the schematic draws {CHOSEN!r}")
    ramp, threshold = found.get("ramp_ns"), found.get("threshold")
    points = found.get("point")
    if not all(isinstance(value, (int, float)) and value > 0 for value in (ramp, threshold)) \
            or not isinstance(points, list):
        raise SpecError(f"{path}: needs ramp_ns, threshold and [[point]] rows")
    table = {"ramp": ramp * 1e-9, "threshold": threshold, "points": {}}
    for point in points:
        try:
            key = (point["die"], float(point["vdd"]), float(point["temp"]))
            values = tuple(float(point[name]) for name in ("delay_ns", "idle_ua", "busy_ua"))
        except (KeyError, TypeError, ValueError):
            raise SpecError(f"{path}: garbled point {point!r}") from None
        if not all(value > 0 for value in values):
            raise SpecError(f"{path}: point {point!r} out of range")
        table["points"][key] = (values[0] * 1e-9, values[1] * 1e-6, values[2] * 1e-6)
    for die in DIES:
        for vdd, temp in ((1.2, TRIM_TEMP),) + EXTREMES:
            if (die, vdd, temp) not in table["points"]:
                raise SpecError(f"{path}: no point for die {die} at {vdd} V, {temp:g} C")
    return table


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Design:
    inputs: dict
    limits: dict
    comparator: dict
    r_th: float = 0.0
    r_length: float = 0.0
    c: float = 0.0
    c_side: float = 0.0
    rules: list = dataclasses.field(default_factory=list)
    budget: list = dataclasses.field(default_factory=list)
    dies: dict = dataclasses.field(default_factory=dict)
    currents: dict = dataclasses.field(default_factory=dict)


def reference_current(d):
    return d.inputs["bias.current"] * d.inputs["design.reference_gain"]


def charge_current(d, code):
    i = d.inputs
    return reference_current(d) * (i["design.base_units"] + code) / i["design.reference_units"]


def node_capacitance(d, passive=1.0, c=None):
    """Timing capacitor with its cmim perimeter, scaled by the die, plus the devices on the node."""
    c = d.c if c is None else c
    side = math.sqrt(c / CMIM_DENSITY)
    return (c + CMIM_PERIMETER * 4 * side) * passive + d.inputs["design.node_cap"]


def delay(d, code, die="tt", vdd=1.2, temp=TRIM_TEMP):
    """Simulated delay at the table's ramp, scaled by the square root of the ramp's slope.

    The first stage integrates gm times the overdrive on its trip node, so the delay goes
    as one over the square root of the slope.
    """
    simulated = d.comparator["points"][(die, vdd, temp)][0]
    passive = PASSIVE_SPREAD[DIES[die]]
    reference = d.comparator["threshold"] * passive / d.comparator["ramp"]
    slope = charge_current(d, code) / node_capacitance(d, passive)
    return simulated * math.sqrt(reference / slope)


def frequency(d, code, die="tt", vdd=1.2, temp=TRIM_TEMP):
    passive = PASSIVE_SPREAD[DIES[die]]
    v_th = reference_current(d) * d.r_th * passive * (1 + RPPD_TC1 * (temp - TRIM_TEMP))
    ramp = node_capacitance(d, passive) * v_th / charge_current(d, code)
    return 1 / (2 * (ramp + delay(d, code, die, vdd, temp) + d.inputs["design.latch_delay"]))


def unit_gm_id(d):
    """gm/Id of one charging unit at its current per square, from the tt table's longest length.

    From that length on, gm/Id follows the current per square alone, so a longer unit
    is read there too.
    """
    i = d.inputs
    per_square = reference_current(d) / i["design.reference_units"] * i["design.unit_l"] / i["design.unit_w"]
    longest = max(gmid.LENGTHS)
    rows = sorted((row for row in gmid.load("pmos", "tt") if row["l_um"] == longest), key=lambda row: row["id_sq_a"])
    if not rows or not rows[0]["id_sq_a"] <= per_square <= rows[-1]["id_sq_a"]:
        raise SizingError(f"a unit current of {per_square * 1e9:.3g} nA per square is outside the PMOS table")
    for lower, upper in zip(rows, rows[1:]):
        if upper["id_sq_a"] >= per_square:
            share = math.log(per_square / lower["id_sq_a"]) / math.log(upper["id_sq_a"] / lower["id_sq_a"])
            return lower["gm_id"] + share * (upper["gm_id"] - lower["gm_id"])
    return rows[-1]["gm_id"]


def unit_sigma(d):
    """Relative current sigma of one charging unit from the kit's Vth and mobility mismatch."""
    i = d.inputs
    root_area = math.sqrt(i["design.unit_w"] * i["design.unit_l"] * 1e12)
    return math.hypot(unit_gm_id(d) * AVT["pmos"], BETA_MISMATCH) / root_area


def msb_dnl_3sigma(d):
    """3 sigma of the DNL in LSB where the MSB leg replaces all the others (code 31 to 32)."""
    return 3 * unit_sigma(d) * math.sqrt(top(d))


def mid(d):
    return 2 ** int(d.inputs["design.trim_bits"]) // 2


def top(d):
    return 2 ** int(d.inputs["design.trim_bits"]) - 1


def pick_code(f_mid, target, base, mid_code, top_code):
    """Code from f proportional to base + code, clipped to the trim's range."""
    code = math.floor((base + mid_code) * target / f_mid - base + 0.5)
    return min(max(code, 0), top_code)


def closer_code(code, f_code, target, top_code, measure):
    """The code or its neighbour on the target's side, whichever lands closer."""
    other = code + 1 if f_code < target else code - 1
    if not 0 <= other <= top_code:
        return code
    return other if abs(measure(other) - target) < abs(f_code - target) else code


def size(inputs, limits, table):
    d = Design(inputs, limits, table)
    i = inputs
    target = i["target.frequency"]
    d.r_th = i["design.threshold"] / reference_current(d)
    d.r_length = RPPD_W * (d.r_th - 2 * RHEAD / RPPD_W) / RSH

    # C from half a period less the delay, which depends on C through the slope;
    # the typical die sits at centre_code, below mid, because the dies spread
    # further up than down in a law that is linear in the code
    centre = int(i["design.centre_code"])
    d.c = charge_current(d, centre) / (2 * target * i["design.threshold"])
    for _ in range(100):
        half = 1 / (2 * target) - delay(d, centre) - i["design.latch_delay"]
        d.c += charge_current(d, centre) * half / i["design.threshold"] - node_capacitance(d)
    if not d.c > 0:
        raise SizingError("no timing capacitor fits half a period")
    d.c_side = math.sqrt(d.c / CMIM_DENSITY)
    return d


# ----------------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------------


def check(d):
    i, lim = d.inputs, d.limits
    target, base = i["target.frequency"], i["design.base_units"]
    rules = d.rules = []

    def rule(name, value, limit, held, unit, scale=1.0):
        rules.append((name, value * scale, limit * scale, held, unit))

    for die in DIES:
        f_mid = frequency(d, mid(d), die)
        code = pick_code(f_mid, target, base, mid(d), top(d))
        code = closer_code(code, frequency(d, code, die), target, top(d), lambda other: frequency(d, other, die))
        f_code = frequency(d, code, die)
        step = frequency(d, code + 1, die) / f_code - 1 if code < top(d) \
            else f_code / frequency(d, code - 1, die) - 1
        t_trim = delay(d, code, die)
        change = max(abs(delay(d, code, die, vdd, temp) - t_trim) for vdd, temp in EXTREMES)
        drift = [frequency(d, code, die, vdd, temp) / f_code - 1 for vdd, temp in EXTREMES]
        d.dies[die] = {"f_mid": f_mid, "code": code, "f_code": f_code, "step": step, "delay": t_trim,
                       "delay_change": change, "drift": drift,
                       "f_low": frequency(d, 0, die), "f_high": frequency(d, top(d), die)}
        rule(f"step_{die}", step, i["margin.step"], step <= i["margin.step"], "%", 100)
        rule(f"delay_change_{die}", change, i["margin.delay_change"], change <= i["margin.delay_change"], "ns", 1e9)
        rule(f"frequency_trim_{die}", f_code, lim["frequency_trim.min"] * 1e6,
             lim["frequency_trim.min"] * 1e6 <= f_code <= lim["frequency_trim.max"] * 1e6, "MHz", 1e-6)

    low = d.dies["ff"]["f_low"]
    high = d.dies["ss"]["f_high"]
    low_limit = lim["trim_low.max"] * 1e6 * (1 - i["margin.range"])
    high_limit = lim["trim_high.min"] * 1e6 * (1 + i["margin.range"])
    rule("trim_low_ff", low, low_limit, low <= low_limit, "MHz", 1e-6)
    rule("trim_high_ss", high, high_limit, high >= high_limit, "MHz", 1e-6)
    rule("threshold", i["design.threshold"], 0.4, i["design.threshold"] <= 0.4, "V")
    dnl = msb_dnl_3sigma(d)
    rule("dnl_msb_3sigma", dnl, i["margin.dnl"], dnl <= i["margin.dnl"], "LSB")

    # error budget per row, from the worst die (DR-24)
    allowed = min(lim["frequency.max"] * 1e6 / target - 1, 1 - lim["frequency.min"] * 1e6 / target)
    step = max(die["step"] for die in d.dies.values())
    resistor = RPPD_TC1 * max(abs(temp - TRIM_TEMP) for _, temp in EXTREMES)
    delay_part = 2 * target * max(die["delay_change"] for die in d.dies.values())
    extraction = i["margin.extraction"]
    d.budget = [("frequency", 0.5 * step, resistor, delay_part, extraction),
                ("frequency_3sigma", 0.87 * step, resistor, delay_part, extraction)]
    for name, *parts in d.budget:
        rule(f"budget_{name}", sum(parts), allowed, sum(parts) <= allowed, "%", 100)

    # current at the ff die, 125 C and the high supply, branch by branch (DR-27)
    vdd, hot = EXTREMES[-1]
    ff = d.dies["ff"]
    f_hot = frequency(d, ff["code"], "ff", vdd, hot)
    clm = i["design.clm_high"]
    _, idle, busy = d.comparator["points"][("ff", vdd, hot)]
    tripped = f_hot * (delay(d, ff["code"], "ff", vdd, hot) + i["design.latch_time"])
    each = idle + (busy - idle) * tripped
    d.currents = {"bias input": i["bias.current"], "bias diode": reference_current(d) * clm,
                  "reference": reference_current(d) * clm, "charging": charge_current(d, ff["code"]) * clm,
                  "comparator 1": each, "comparator 2": each,
                  "logic and clk": (i["design.logic_cap"] + i["load.clk"]) * vdd * f_hot}
    total = sum(d.currents.values())
    rule("supply_current_ff_hot", total, lim["supply_current.max"] * 1e-6,
         total <= lim["supply_current.max"] * 1e-6, "uA", 1e6)
    return [r for r in rules if not r[3]]


def sized(design=DESIGN, limits=LIMITS, table=COMPARATOR):
    d = size(design_inputs(design), locked(limits), comparator(table))
    return d, check(d)


# ----------------------------------------------------------------------------
# Netlist check
# ----------------------------------------------------------------------------

class CheckError(Exception):
    """The netlist cannot be checked (exit 2)."""


def read_netlist(path, cell="relosc"):
    """Instances of the cell's subcircuit: name to (nodes, model, sizes in SI)."""
    try:
        return read_instances(path, cell)
    except NumberError as error:
        raise CheckError(str(error)) from None


def check_netlist(path, d):
    """Differences between the netlist's devices and those the sizing draws."""
    sys.path.insert(0, str(ROOT / "relosc" / "xschem"))
    import make_relosc

    wanted, found = make_relosc.devices(d), read_netlist(path)
    failures = [f"{name}: missing" for name in wanted if name not in found]
    failures += [f"{name}: not drawn by the sizing" for name in found if name not in wanted]
    for name in (name for name in wanted if name in found):
        nodes, model, sizes = wanted[name]
        got_nodes, got_model, got_sizes = found[name]
        if got_model != model:
            failures.append(f"{name}: model {got_model}, the sizing draws {model}")
        if got_nodes != nodes:
            failures.append(f"{name}: nodes {' '.join(got_nodes)}, the sizing draws {' '.join(nodes)}")
        for key, size in sizes.items():
            got = got_sizes.get(key)
            if got is None or abs(got - size) > 1e-6 * abs(size):
                failures.append(f"{name}: {key} = {got:.6g}, the sizing draws {size:.6g}" if got is not None
                                else f"{name}: no {key}")
        if got_sizes.get("m", 1) != 1:
            failures.append(f"{name}: m = {got_sizes['m']:g}, the sizing draws 1")
    return failures


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def report(d):
    i = d.inputs
    lines = ["relosc sizing",
             f"  R_th          {d.r_th / 1e3:8.2f} kohm  rppd {RPPD_W * 1e6:.2f} x {d.r_length * 1e6:.2f} um",
             f"  C1, C2        {d.c * 1e12:8.4f} pF    cmim {d.c_side * 1e6:.2f} x {d.c_side * 1e6:.2f} um",
             f"  I_c mid       {charge_current(d, mid(d)) * 1e6:8.3f} uA    base {i['design.base_units']:g}"
             f" + code, reference {int(i['design.reference_units'])} units, typical die at code"
             f" {int(i['design.centre_code'])}",
             f"  unit          {i['design.unit_w'] * 1e6:g} x {i['design.unit_l'] * 1e6:g} um, gm/Id {unit_gm_id(d):.1f},"
             f" sigma {100 * unit_sigma(d):.2f} %, MSB step 3-sigma DNL {msb_dnl_3sigma(d):.3f} LSB",
             "", "  die  f_mid MHz  code  f MHz    step %  t_d ns  change ns  f(0) MHz  f(top) MHz"]
    for name, die in d.dies.items():
        lines.append(f"  {name:3}  {die['f_mid'] / 1e6:9.3f}  {die['code']:4d}  {die['f_code'] / 1e6:7.3f}"
                     f"  {100 * die['step']:6.3f}  {die['delay'] * 1e9:6.2f}  {die['delay_change'] * 1e9:9.2f}"
                     f"  {die['f_low'] / 1e6:8.3f}  {die['f_high'] / 1e6:10.3f}")
    lines += ["", "  error budget    trim step %  rppd %  delay %  extraction %  total %"]
    for name, step, resistor, delay_part, extraction in d.budget:
        lines.append(f"  {name:16} {100 * step:10.2f}  {100 * resistor:6.2f}  {100 * delay_part:7.2f}"
                     f"  {100 * extraction:12.2f}  {100 * (step + resistor + delay_part + extraction):7.2f}")
    lines += ["", "  current at ff, 125 C, high supply"]
    for name, value in d.currents.items():
        lines.append(f"  {name:16} {value * 1e6:7.2f} uA")
    lines += ["", "  rule                        value      limit"]
    for name, value, limit, held, unit in d.rules:
        lines.append(f"  {'pass' if held else 'FAIL'} {name:22} {value:9.3f}  {limit:9.3f} {unit}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["check"]:
        if len(argv) != 2:
            print("usage: python3 -m relosc.sizing check NETLIST", file=sys.stderr)
            return 2
        try:
            d, failed = sized()
            failures = check_netlist(argv[1], d)
        except (SpecError, SizingError, CheckError) as error:
            print(f"sizing check ERROR: {error}", file=sys.stderr)
            return 2
        failures = [f"rule {name}" for name, *_ in failed] + failures
        for failure in failures:
            print(f"FAIL {failure}")
        print("sizing check " + ("PASS" if not failures else f"FAIL: {len(failures)} differences"))
        return 1 if failures else 0
    try:
        d, failed = sized(*argv)
    except (SpecError, SizingError) as error:
        print(f"sizing FAIL {error}", file=sys.stderr)
        return 1
    print(report(d), end="")
    for name, *_ in failed:
        print(f"sizing FAIL {name}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
