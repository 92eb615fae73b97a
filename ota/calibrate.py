# ============================================================================
# calibrate.py    Trim table of the OTA from gbw_test over 45 dies
# ============================================================================

import concurrent.futures
import dataclasses
import hashlib
import itertools
import json
import math
import os
import re
import shutil
import subprocess
import sys
import threading
from pathlib import Path

from . import spec as specification

ROOT = Path(__file__).parents[1]
SPEC = specification.load()
NETLIST = ROOT / "build" / "netlist" / "ota.spice"
TABLE = ROOT / "ota" / "trim"
RUNS = ROOT / "build" / "calibrate"
GENERATOR = "python3 -m ota.calibrate build"
NODESETS = "\n".join(line for line in (ROOT / "ota" / "xschem" / "nodeset.inc").read_text().splitlines()
                     if line.startswith(".nodeset"))

MOS = ("tt", "ss", "ff", "sf", "fs")
PASSIVE = ("typ", "wcs", "bcs")
DIES = [(mos, res, cap) for mos in MOS for res in PASSIVE for cap in PASSIVE]
PAIRS = [(tail, sink) for tail in range(8) for sink in range(8) if tail - 3 <= sink <= tail + 1]
POINTS = [(SPEC.vdd_low, -40.0), (SPEC.vdd_low, 125.0), (SPEC.vdd_high, -40.0), (SPEC.vdd_high, 125.0), (SPEC.vdd, 27.0)]

TEST_FREQUENCY = 10e6        # lag between about 10 and 30 deg on every die
TEST_VDD, TEST_TEMP, TEST_CODE = SPEC.vdd, 27.0, (4, 4)
LAG_RANGE = (10.0, 30.0)

# limits of the locked rows, each cleared by its calibration margin
LIMITS = specification.calibration_limits()
LEAST_GUARD = 0.05

# test-error budget: a tester at 27 +/- 1 C, ibias within 0.5 %, lag read to 0.1 deg, load within 0.1 pF
BUDGET = {"temperature_c": 1.0, "ibias": 0.005, "lag_deg": 0.1, "load_f": 0.1e-12}
MOVES = {"rz": 0.03, "cl_f": 0.2e-12, "temperature_c": 3.0, "ibias": 0.01}


class CalibrationError(Exception):
    """The table cannot be built or checked (exit 2)."""


# ----------------------------------------------------------------------------
# Pick rules
# ----------------------------------------------------------------------------

def current_order(pair):
    """Pairs by supply current: a tail unit is one M8 unit, a sink unit five."""
    tail, sink = pair
    return (3 + tail) + 5 * (3 + sink), tail, sink


def margins(figures, limits=None):
    """Margin of every row beyond its calibration margin, as a fraction of the limit (positive passes)."""
    out = {}
    for name, (limit, margin) in (limits or LIMITS).items():
        value = figures[name]
        if name == "gain_db" or name == "pm_deg":
            out[name] = (value - (limit + margin)) / limit
        elif name == "gbw_mhz":
            out[name] = (value - limit * (1 + margin)) / limit
        else:
            out[name] = (limit * (1 - margin) - value) / limit
    return out


def worst_margin(point_figures, limits=None):
    """Least margin over every row and point, with the row and point where it lies."""
    worst = None
    for point, figures in point_figures.items():
        for name, value in margins(figures, limits).items():
            if worst is None or value < worst[0]:
                worst = (value, name, point)
    return worst


def guard_from(sensitivity):
    """Band guard from the test-error budget, never under 5 %.

    sensitivity holds the relative move of gbw_test for one unit of each
    budget term: per C, per fraction of ibias, per deg of lag, per farad.
    """
    terms = [abs(sensitivity[name]) * BUDGET[name] for name in BUDGET]
    return max(LEAST_GUARD, sum(terms))


def pick(judge, highest_tail=7, order=current_order):
    """Least-current pair whose worst margin judge(pair) clears every row, as (pair, worst, passed).

    judge returns the worst margin as worst_margin does, value first. When no
    pair passes, the pair with the largest worst margin is returned.
    """
    best = None
    for pair in sorted(PAIRS, key=order):
        if pair[0] > highest_tail:
            continue
        worst = judge(pair)
        if worst[0] >= 0:
            return pair, worst, True
        if best is None or worst[0] > best[1][0]:
            best = (pair, worst)
    return best[0], best[1], False


def bands(tests, evaluate, guard):
    """Band edges of gbw_test with their pairs, from the slowest die up.

    tests maps a die to its gbw_test. evaluate(die, pair) returns the figures
    of that die at every point. Each band takes the least-current pair that
    passes every die whose gbw_test lies in the band or within the guard of
    it, with a tail code no higher than the band below. A band where no pair
    passes takes the pair with the largest worst margin and is marked failing.
    """
    order = sorted(tests, key=lambda die: tests[die])
    values = [tests[die] for die in order]
    edges = [math.sqrt(low * high) for low, high in zip(values, values[1:])]
    result = []
    highest_tail = 7
    for index, die in enumerate(order):
        low = edges[index - 1] if index else 0.0
        high = edges[index] if index < len(edges) else math.inf
        covered = [d for d in order if low / (1 + guard) <= tests[d] <= high * (1 + guard)]

        def judge(pair):
            worst = None
            for other in covered:
                found = worst_margin(evaluate(other, pair))
                if worst is None or found[0] < worst[0]:
                    worst = (*found, other)
            return worst

        pair, worst, passed = pick(judge, highest_tail)
        highest_tail = min(highest_tail, pair[0])
        result.append({"low": low, "high": high, "pair": pair, "passed": passed, "worst": worst,
                       "dies": [d for d in order if low <= tests[d] < high]})

    # neighbours with one pair become one band
    merged = []
    for band in result:
        if merged and merged[-1]["pair"] == band["pair"] and merged[-1]["passed"] == band["passed"]:
            merged[-1]["high"] = band["high"]
            merged[-1]["dies"] += band["dies"]
            merged[-1]["worst"] = min(merged[-1]["worst"], band["worst"], key=lambda w: w[0])
        else:
            merged.append(dict(band))
    return merged


def lookup(table, gbw_test):
    """Pair of the band holding gbw_test, and whether it lies inside the table."""
    for band in table:
        if band["low"] <= gbw_test < band["high"]:
            return band["pair"], True
    return (table[0] if gbw_test < table[0]["low"] else table[-1])["pair"], False


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def fingerprint(netlist=NETLIST):
    """sha256 of the OTA netlist without its comment lines, which hold a machine path."""
    path = Path(netlist)
    if not path.is_file():
        raise CalibrationError(f"{path}: no netlist, run make netlist-ota")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("*")]
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()


def _metres(text):
    return float(text[:-1]) * 1e-6 if text.endswith("u") else float(text)


def _subckt(netlist, rz_scale=1.0):
    """The netlist with every rppd strip's length set for rz_scale times its resistance.

    The schematic writes w before l in metres, Magic's extraction l before w in um.
    """
    text = Path(netlist).read_text()
    if rz_scale == 1.0:
        return text
    scaled = 0

    def scale(line):
        nonlocal scaled
        words = line.split()
        if "rppd" not in words:
            return line
        values = {word.split("=")[0]: word for word in words if word[:2] in ("w=", "l=")}
        if set(values) != {"w", "l"}:
            raise CalibrationError(f"{netlist}: rppd line without w and l: {line.strip()}")
        width, length = _metres(values["w"][2:]), _metres(values["l"][2:])
        ohms = (260.0 * length / width + 70e-6 / width) * rz_scale
        scaled += 1
        return line.replace(values["l"], f"l={(ohms - 70e-6 / width) * width / 260.0:.6g}", 1)

    text = "\n".join(scale(line) for line in text.split("\n"))
    if not scaled:
        raise CalibrationError(f"{netlist}: no rppd strip to scale by {rz_scale}")
    return text


def deck(die, body, control):
    mos, res, cap = die
    return f"""* calibration run
.lib cornerMOSlv.lib mos_{mos}
.lib cornerRES.lib res_{res}
.lib cornerCAP.lib cap_{cap}
{body}
{NODESETS}
.param vdd={TEST_VDD}
Vdd vdd 0 {{vdd}}
Ib vdd ibias {SPEC.ibias_a:.6g}
Bcm cm 0 V = v(vdd) / 2
Vinp inp cm dc 0 ac 0
CL out 0 {SPEC.cl_f:.6g}
Vtian out inn dc 0 ac 0
Itian 0 out dc 0 ac 0
Vcode_tail code_tail 0 4
Vcode_sink code_sink 0 4
Btail0 trim_tail0 0 V = v(vdd) * (floor(v(code_tail) + 0.5) - 2 * floor((v(code_tail) + 0.5) / 2))
Btail1 trim_tail1 0 V = v(vdd) * (floor((v(code_tail) + 0.5) / 2) - 2 * floor((v(code_tail) + 0.5) / 4))
Btail2 trim_tail2 0 V = v(vdd) * floor((v(code_tail) + 0.5) / 4)
Bsink0 trim_sink0 0 V = v(vdd) * (floor(v(code_sink) + 0.5) - 2 * floor((v(code_sink) + 0.5) / 2))
Bsink1 trim_sink1 0 V = v(vdd) * (floor((v(code_sink) + 0.5) / 2) - 2 * floor((v(code_sink) + 0.5) / 4))
Bsink2 trim_sink2 0 V = v(vdd) * floor((v(code_sink) + 0.5) / 4)
X1 vdd 0 inp inn out ibias trim_tail0 trim_tail1 trim_tail2 trim_sink0 trim_sink1 trim_sink2 ota
.control
set num_threads=1
set numdgt=8
* as in the benches, so the rppd nodes between the Rz strips cannot start singular
option rshunt=1e12
* KLU and a longer first Newton run, as in the trim procedure: on the extracted
* netlist a pair's five points took 169 s of CPU with Sparse and gmin stepping, 9 s so
option klu itl1=300
{control}
.endc
.end
"""


TEST_POINT = """option temp={temp}
alter vdd dc={vdd}
alter ib dc={ibias}
alter cl {cl}
op
alter vinp acmag=1
ac lin 1 {frequency} {frequency}
let lag = -180 / pi * ph(v(out) / v(inp))
echo "test {name} $&lag"
alter vinp acmag=0
"""

# Loop gain by Tian on the benches' grid of 20 points a decade, up to 1 GHz,
# which holds every die's unity frequency; an out-of-sweep crossing fails its measure.
PAIR_POINT = """option temp={temp}
alter vdd dc={vdd}
alter vcode_tail dc={tail}
alter vcode_sink dc={sink}
op
let idd = -i(vdd) * 1e6
echo "idd {name} $&idd"
alter vtian acmag=1
alter itian acmag=0
ac dec 20 10 1G
let vx1 = v(out)
let ix1 = i(vtian)
alter vtian acmag=0
alter itian acmag=1
ac dec 20 10 1G
let loop = -1 / (1 - 1 / (2 * ({first}.ix1 * v(out) - {first}.vx1 * i(vtian)) + {first}.vx1 + i(vtian)))
let gain = db(loop)
let phase = 180 / pi * cph(loop)
meas ac gain_dc find gain at=10
meas ac unity when gain=0 fall=1
meas ac lag_unity find phase when gain=0 fall=1
echo "loop {name} $&gain_dc $&unity $&lag_unity"
alter itian acmag=0
"""


def _run(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not kit.is_file():
        raise CalibrationError(f"{kit} is missing")
    shutil.copy(kit, folder / ".spiceinit")
    (folder / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "PDK": "ihp-sg13g2"})
    (folder / "run.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*Error|meas.* failed", result.stdout + result.stderr, re.MULTILINE):
        raise CalibrationError(f"ngspice failed in {folder}, see run.out")
    return result.stdout


def die_test(die, netlist=NETLIST, folder=RUNS):
    """gbw_test of one die at the test condition and under each small move."""
    name = "_".join(die)
    points = {"nominal": {}}
    for key, step in MOVES.items():
        if key != "rz":
            points[f"{key}+"] = {key: step}
            points[f"{key}-"] = {key: -step}
    control = []
    for label, move in points.items():
        control.append(TEST_POINT.format(name=label, temp=TEST_TEMP + move.get("temperature_c", 0.0),
                                         vdd=TEST_VDD, ibias=SPEC.ibias_a * (1 + move.get("ibias", 0.0)),
                                         cl=SPEC.cl_f + move.get("cl_f", 0.0), frequency=TEST_FREQUENCY))
    lags = {}
    out = _run(Path(folder) / f"test_{name}", deck(die, _subckt(netlist), "\n".join(control)))
    lags.update({label: float(value) for label, value in re.findall(r"^test (\S+) (\S+)", out, re.MULTILINE)})
    for sign, scale in (("+", 1 + MOVES["rz"]), ("-", 1 - MOVES["rz"])):
        one = TEST_POINT.format(name=f"rz{sign}", temp=TEST_TEMP, vdd=TEST_VDD, ibias=SPEC.ibias_a, cl=SPEC.cl_f,
                                frequency=TEST_FREQUENCY)
        out = _run(Path(folder) / f"test_{name}_rz{sign}", deck(die, _subckt(netlist, scale), one))
        lags.update({label: float(value) for label, value in re.findall(r"^test (\S+) (\S+)", out, re.MULTILINE)})
    if len(lags) != 1 + 2 * len(MOVES):
        raise CalibrationError(f"die {name}: {len(lags)} test points read")
    gbw = {label: TEST_FREQUENCY / math.tan(math.radians(lag)) / 1e6 for label, lag in lags.items()}
    return {"gbw_test_mhz": gbw["nominal"], "lag_deg": lags["nominal"], "moves": gbw}


def pair_figures(die, pair, netlist=NETLIST, folder=RUNS):
    """gain, GBW, PM and supply current of one die at one pair, at every point."""
    name = "_".join(die) + f"_{pair[0]}{pair[1]}"
    control = []
    for index, (vdd, temp) in enumerate(POINTS):
        control.append(PAIR_POINT.format(name=index, temp=temp, vdd=vdd, tail=pair[0], sink=pair[1],
                                         first=f"ac{2 * index + 1}"))
    out = _run(Path(folder) / f"pair_{name}", deck(die, _subckt(netlist), "\n".join(control)))
    idd = dict(re.findall(r"^idd (\d+) (\S+)", out, re.MULTILINE))
    loops = {index: values for index, *values in re.findall(r"^loop (\d+) (\S+) (\S+) (\S+)", out, re.MULTILINE)}
    figures = {}
    for index, point in enumerate(POINTS):
        key = str(index)
        if key not in idd or key not in loops:
            raise CalibrationError(f"{name}: point {point} printed no figures")
        gain, unity, lag = (float(value) for value in loops[key])
        figures[point] = {"gain_db": gain, "gbw_mhz": unity / 1e6, "pm_deg": 180 + lag, "idd_ua": float(idd[key])}
    return figures


# ----------------------------------------------------------------------------
# Build and check
# ----------------------------------------------------------------------------

def _key(die, pair=None):
    return "_".join(die) + ("" if pair is None else f"_{pair[0]}{pair[1]}")


def build(netlist=NETLIST, table=TABLE, workers=None, folder=RUNS, log=print):
    workers = workers or max(1, min(8, os.cpu_count() or 1))
    folder = Path(folder)
    cache_path = folder / "results.json"
    stamp = fingerprint(netlist)
    cache = json.loads(cache_path.read_text()) if cache_path.is_file() else {}
    if cache.get("fingerprint") != stamp:
        cache = {"fingerprint": stamp, "tests": {}, "pairs": {}}

    lock = threading.Lock()

    def save():
        folder.mkdir(parents=True, exist_ok=True)
        with lock:
            text = json.dumps(cache)
        cache_path.write_text(text)

    # 1. gbw_test of every die and its moves
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        todo = [die for die in DIES if _key(die) not in cache["tests"]]
        for die, found in zip(todo, pool.map(lambda d: die_test(d, netlist, folder), todo)):
            cache["tests"][_key(die)] = found
    save()
    tests = {die: cache["tests"][_key(die)]["gbw_test_mhz"] for die in DIES}

    # 2. guard from the budget, and the moves against half of it
    sensitivity = {"temperature_c": 0.0, "ibias": 0.0, "lag_deg": 0.0, "load_f": 0.0}
    for die in DIES:
        found = cache["tests"][_key(die)]
        nominal, moves = found["gbw_test_mhz"], found["moves"]
        spread = {name: max(abs(moves[f"{name}+"] / nominal - 1), abs(moves[f"{name}-"] / nominal - 1)) for name in MOVES}
        sensitivity["temperature_c"] = max(sensitivity["temperature_c"], spread["temperature_c"] / MOVES["temperature_c"])
        sensitivity["ibias"] = max(sensitivity["ibias"], spread["ibias"] / MOVES["ibias"])
        sensitivity["load_f"] = max(sensitivity["load_f"], spread["cl_f"] / MOVES["cl_f"])
        lag = math.radians(found["lag_deg"])
        sensitivity["lag_deg"] = max(sensitivity["lag_deg"], math.radians(1) / (math.sin(lag) * math.cos(lag)))
        found["spread"] = spread
    guard = guard_from(sensitivity)
    problems = []
    for die in DIES:
        found = cache["tests"][_key(die)]
        for name, value in found["spread"].items():
            if value > guard / 2:
                problems.append(f"die {_key(die)}: gbw_test moves {value * 100:.2f} % under the {name} move, "
                                f"over half the guard ({guard * 50:.2f} %)")
        if not LAG_RANGE[0] <= found["lag_deg"] <= LAG_RANGE[1]:
            problems.append(f"die {_key(die)}: lag {found['lag_deg']:.1f} deg at {TEST_FREQUENCY / 1e6:g} MHz "
                            f"is outside {LAG_RANGE[0]:g} to {LAG_RANGE[1]:g} deg")
    if problems:
        raise CalibrationError("\n".join(problems))

    # 3. bands, each pair run on demand and kept
    def evaluate(die, pair):
        key = _key(die, pair)
        if key not in cache["pairs"]:
            found = pair_figures(die, pair, netlist, folder)
            with lock:
                cache["pairs"][key] = {json.dumps(point): figures for point, figures in found.items()}
                count = len(cache["pairs"])
            if count % 20 == 0:
                save()
        return {tuple(json.loads(point)): figures for point, figures in cache["pairs"][key].items()}

    def warm(pairs):
        with concurrent.futures.ThreadPoolExecutor(workers) as pool:
            list(pool.map(lambda job: evaluate(*job), pairs))

    # Every pair runs on every die side by side first, because the band search
    # asks for them one at a time; the results are kept, so a rerun costs little.
    warm([(die, pair) for die in DIES for pair in sorted(PAIRS, key=current_order)
          if _key(die, pair) not in cache["pairs"]])
    save()
    table_bands = bands(tests, evaluate, guard)
    write(table_bands, tests, guard, stamp, table)
    for die in sorted(DIES, key=lambda d: tests[d]):
        pair, inside = lookup(table_bands, tests[die])
        worst = worst_margin(evaluate(die, pair))
        log(f"die {_key(die):<14} gbw_test {tests[die]:7.2f} MHz  pair {pair[0]}/{pair[1]}  "
            f"worst {worst[1]} {worst[0] * 100:+.1f} % at {worst[2][0]} V, {worst[2][1]:g} C")
    for band in table_bands:
        log(f"band {band['low']:7.2f} to {band['high']:7.2f} MHz  pair {band['pair'][0]}/{band['pair'][1]}  "
            + ("passes" if band["passed"] else "FAILS") + f"  worst {band['worst'][1]} {band['worst'][0] * 100:+.1f} %")
    log(f"guard {guard * 100:.2f} %, {len(cache['pairs'])} pair runs kept in {cache_path}")
    return table_bands


def write(table_bands, tests, guard, stamp, folder=TABLE):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    head = [f"generated by {GENERATOR}; do not edit",
            f"netlist sha256 {stamp}",
            f"test at {TEST_FREQUENCY / 1e6:g} MHz, {TEST_VDD} V, {TEST_TEMP:g} C, code {TEST_CODE[0]}/{TEST_CODE[1]}, "
            f"guard {guard * 100:.2f} %"]
    rows = ["low_mhz,high_mhz,code_tail,code_sink,passes,worst_row,worst_margin_pct"]
    for band in table_bands:
        high = "inf" if math.isinf(band["high"]) else f"{band['high']:.4f}"
        rows.append(f"{band['low']:.4f},{high},{band['pair'][0]},{band['pair'][1]},"
                    f"{int(band['passed'])},{band['worst'][1]},{band['worst'][0] * 100:.2f}")
    (folder / "trim_table.csv").write_text("\n".join(f"# {line}" for line in head) + "\n" + "\n".join(rows) + "\n")
    edges = " ".join(f"{band['high']:.4f}" for band in table_bands[:-1])
    inc = [f"* {line}" for line in head]
    low = min(tests.values()) / (1 + guard)
    high = max(tests.values()) * (1 + guard)
    inc += [f"let trim_low_mhz = {low:.4f}", f"let trim_high_mhz = {high:.4f}",
            f"compose trim_edges_mhz values {edges}" if edges else "let trim_edges_mhz = 0",
            "compose trim_tail values " + " ".join(str(band["pair"][0]) for band in table_bands),
            "compose trim_sink values " + " ".join(str(band["pair"][1]) for band in table_bands)]
    (folder / "trim_table.inc").write_text("\n".join(inc) + "\n")


def read_table(folder=TABLE):
    """The committed bands, as bands() returns them (pair, low, high)."""
    path = Path(folder) / "trim_table.csv"
    if not path.is_file():
        raise CalibrationError(f"{path}: no trim table, run make calibrate")
    rows = [line.split(",") for line in path.read_text().splitlines() if line and not line.startswith("#")]
    return [{"low": float(row[0]), "high": float(row[1]), "pair": (int(row[2]), int(row[3])), "passed": row[4] == "1"}
            for row in rows[1:]]


def check(netlist=NETLIST, table=TABLE):
    """The table's fingerprint must be that of the netlist the benches use."""
    path = Path(table) / "trim_table.csv"
    if not path.is_file():
        raise CalibrationError(f"{path}: no trim table, run make calibrate")
    match = re.search(r"^# netlist sha256 ([0-9a-f]{64})$", path.read_text(), re.MULTILINE)
    if not match:
        raise CalibrationError(f"{path}: no netlist fingerprint in its header")
    stamp = fingerprint(netlist)
    if match.group(1) != stamp:
        raise CalibrationError(f"{path} was built from another netlist ({match.group(1)[:12]} against "
                               f"{stamp[:12]} of {netlist}); run make calibrate")
    return stamp


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    command = argv[0] if argv else ""
    try:
        if command == "build":
            table_bands = build()
            return 0 if all(band["passed"] for band in table_bands) else 1
        if command == "check":
            stamp = check()
            print(f"trim table PASS: built from this netlist ({stamp[:12]})")
            return 0
    except CalibrationError as error:
        print(f"trim table ERROR: {error}", file=sys.stderr)
        return 2
    print("usage: python3 -m ota.calibrate build | check", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
