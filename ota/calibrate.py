# ============================================================================
# calibrate.py    Trim table of the OTA from gbw_test over 45 dies
# ============================================================================

import argparse
import ast
import concurrent.futures
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import tomllib
from pathlib import Path

from . import spec as specification

ROOT = Path(__file__).parents[1]
SPEC = specification.load()
NETLIST = ROOT / "build" / "netlist" / "ota.spice"
EXTRACTED = ROOT / "build" / "extracted" / "ota.spice"
TABLE = ROOT / "ota" / "trim"
CORNERS = ROOT / "signoff" / "ota.dies.toml"
RUNS = ROOT / "build" / "calibrate"
GENERATOR = "python3 -m ota.calibrate build"
NODESETS = "\n".join(line for line in (ROOT / "ota" / "xschem" / "nodeset.inc").read_text().splitlines()
                     if line.startswith(".nodeset"))

MOS = ("tt", "ss", "ff", "sf", "fs")
PASSIVE = ("typ", "wcs", "bcs")
DIES = [(mos, res, cap) for mos in MOS for res in PASSIVE for cap in PASSIVE]
ALL_PAIRS = [(tail, sink) for tail in range(8) for sink in range(8)]
PAIRS = [(tail, sink) for tail, sink in ALL_PAIRS if tail - 3 <= sink <= tail + 1]
SCANNED = [("ss", "wcs", "wcs"), ("ff", "bcs", "bcs")]
POINTS = [(SPEC.vdd_low, -40.0), (SPEC.vdd_low, 125.0), (SPEC.vdd_high, -40.0), (SPEC.vdd_high, 125.0), (SPEC.vdd, 27.0)]

TEST_FREQUENCY = 10e6        # lag between about 10 and 30 deg on every die
TEST_VDD, TEST_TEMP, TEST_CODE = SPEC.vdd, 27.0, (4, 4)
LAG_RANGE = (10.0, 30.0)

# limits of the locked rows, each cleared by its calibration margin
LIMITS = specification.calibration_limits()
BARE_LIMITS = {name: (limit, 0.0) for name, (limit, margin) in LIMITS.items()}
LEAST_GUARD = 0.05

# stale-table check on the extracted netlist (DR-23)
TYPICAL, FAST = ("tt", "typ", "typ"), ("ff", "bcs", "bcs")
FAST_POINT = (SPEC.vdd_high, -40.0)
GBW_TEST_MOVE = 0.005
PM_MOVE_DEG = 0.3

# sources of the table, kit files relative to $PDK_ROOT/ihp-sg13g2
KIT = "ihp-sg13g2"
KIT_FILES = ("libs.tech/ngspice/.spiceinit", "libs.tech/ngspice/models", "libs.tech/ngspice/osdi",
             "libs.tech/magic")
TOOLS = {"signoff": ["signoff", "--version"], "magic": ["magic", "--version"]}
SOURCES = ("schematic", "layout", "extraction", "signoff", "magic", "kit")

# test-error budget: a tester at 27 +/- 1 C, ibias within 0.5 %, lag read to 0.1 deg, load within 0.1 pF
BUDGET = {"temperature_c": 1.0, "ibias": 0.005, "lag_deg": 0.1, "load_f": 0.1e-12}
MOVES = {"rz": 0.03, "cl_f": 0.2e-12, "temperature_c": 3.0, "ibias": 0.01}


class CalibrationError(Exception):
    """The table cannot be built or checked (exit 2)."""


def die_name(die):
    return "/".join(die)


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


def pick(judge, highest_tail=7, order=current_order, fallback=None):
    """Least-current pair whose worst margin judge(pair) clears every row, as (pair, worst, passed).

    judge returns the worst margin as worst_margin does, value first. When no
    pair passes, the pair with the largest fallback(pair) is returned, or
    with the largest worst margin where no fallback is given.
    """
    best = None
    for pair in sorted(PAIRS, key=order):
        if pair[0] > highest_tail:
            continue
        worst = judge(pair)
        if worst[0] >= 0:
            return pair, worst, True
        rank = fallback(pair) if fallback else (worst[0],)
        if best is None or rank > best[2]:
            best = (pair, worst, rank)
    return best[0], best[1], False


def bands(tests, evaluate, guard):
    """Band edges of gbw_test with their pairs, from the slowest die up.

    tests maps a die to its gbw_test. evaluate(die, pair) returns the figures
    of that die at every point. Each band takes the least-current pair that
    passes every die whose gbw_test lies in the band or within the guard of
    it, with a tail code no higher than the band below. A band where no pair
    passes is marked failing and takes, in this order of weight, the pair
    under which its own die misses the bare limits least, then its
    neighbours within the guard, then the largest worst margin.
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

        def fallback(pair, own=die):
            bare = [worst_margin(evaluate(other, pair), BARE_LIMITS)[0] for other in covered]
            mine = worst_margin(evaluate(own, pair), BARE_LIMITS)[0]
            return min(mine, 0.0), min(min(bare), 0.0), judge(pair)[0]

        pair, worst, passed = pick(judge, highest_tail, fallback=fallback)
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
# Sources
# ----------------------------------------------------------------------------

def _sha(parts):
    digest = hashlib.sha256()
    for name, data in parts:
        digest.update(name.encode() + b"\0" + data + b"\0")
    return "sha256:" + digest.hexdigest()


def fingerprint(netlist=NETLIST):
    """sha256 of the OTA netlist without its comment lines, which hold a machine path."""
    path = Path(netlist)
    if not path.is_file():
        raise CalibrationError(f"{path}: no netlist, run make netlist-ota")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("*")]
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()


def layout_files(root=ROOT):
    """ota/layout.py and every camp module that it imports, directly or not."""
    root = Path(root)
    found, todo = set(), ["ota/layout.py", "camp/__init__.py"]
    while todo:
        name = todo.pop()
        if name in found:
            continue
        path = root / name
        if not path.is_file():
            raise CalibrationError(f"{path}: missing, the layout imports it")
        found.add(name)
        package = name.startswith("camp/")
        for node in ast.walk(ast.parse(path.read_text(), name)):
            # the package holds no names of its own, so "from camp import x" names a module
            modules = []
            if isinstance(node, ast.Import):
                modules = [alias.name for alias in node.names]
            elif isinstance(node, ast.ImportFrom) and (node.level == 0 or package and node.level == 1):
                base = node.module if node.level == 0 else ".".join(filter(None, ("camp", node.module)))
                modules = [f"{base}.{alias.name}" for alias in node.names] if base == "camp" else [base]
            for module in modules:
                parts = module.split(".")
                if parts[0] == "camp" and len(parts) > 1:
                    todo.append("/".join(parts) + ".py")
    return sorted(found)


def extraction_settings(config):
    """The ota cell's table in the sign-off configuration, which sets the extraction."""
    path = Path(config)
    if not path.is_file():
        raise CalibrationError(f"{path}: no sign-off configuration")
    try:
        cells = [cell for cell in tomllib.loads(path.read_text()).get("cell", []) if cell.get("name") == "ota"]
    except tomllib.TOMLDecodeError as error:
        raise CalibrationError(f"{path}: {error}") from error
    if len(cells) != 1:
        raise CalibrationError(f"{path}: {len(cells)} [[cell]] tables named ota, not one")
    return cells[0]


def tool_version(command):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise CalibrationError(f"{' '.join(command)}: {error}") from error
    lines = (result.stdout + result.stderr).split("\n")
    text = " ".join(line.strip() for line in lines if line.strip())
    if result.returncode != 0 or not text:
        raise CalibrationError(f"{' '.join(command)} exited {result.returncode} with {text!r}")
    return text


def kit_version(pdk_root=None):
    """Content hash of the kit's models and Magic technology, which has no version number of its own."""
    kit = Path(pdk_root or os.environ.get("PDK_ROOT", "")) / KIT
    parts = []
    for name in KIT_FILES:
        path = kit / name
        if not path.exists():
            raise CalibrationError(f"$PDK_ROOT/{KIT}/{name} is missing")
        files = [path] if path.is_file() else sorted(item for item in path.rglob("*") if item.is_file())
        parts += [(str(item.relative_to(kit)), item.read_bytes()) for item in files]
    return _sha(parts)


def sources(root=ROOT, tools=None, pdk_root=None):
    """Fingerprint of everything the extracted netlist is made from, by name."""
    root = Path(root)
    settings = json.dumps(extraction_settings(root / "signoff" / "ota.toml"), sort_keys=True)
    found = {"schematic": "sha256:" + fingerprint(root / "build" / "netlist" / "ota.spice"),
             "layout": _sha((name, (root / name).read_bytes()) for name in layout_files(root)),
             "extraction": _sha([("ota", settings.encode())])}
    for name, command in (tools or TOOLS).items():
        found[name] = tool_version(command)
    found["kit"] = kit_version(pdk_root)
    return found


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

SI = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def _number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnumk]?)", text.lower())
    if not match:
        raise CalibrationError(f"{text!r} is no number")
    return float(match.group(1)) * SI[match.group(2)]


def _subckt(netlist, rz_scale=1.0):
    """The OTA's netlist, with every rppd lengthened by rz_scale in resistance.

    The schematic writes w before l and the extracted netlist l before w, with
    unit prefixes, so both orders are read.
    """
    path = Path(netlist)
    if not path.is_file():
        raise CalibrationError(f"{path}: no netlist")
    text = path.read_text()
    if rz_scale == 1.0:
        return text

    def scale(match):
        line = match.group(0)
        width = re.search(r"\bw=(\S+)", line)
        length = re.search(r"\bl=(\S+)", line)
        if not width or not length:
            raise CalibrationError(f"{path}: rppd without w and l: {line}")
        width, length = _number(width.group(1)), _number(length.group(1))
        ohms = (260.0 * length / width + 70e-6 / width) * rz_scale
        return re.sub(r"\bl=\S+", f"l={(ohms - 70e-6 / width) * width / 260.0:.6g}", line)

    text, count = re.subn(r"^X\S*\s.*\srppd\s.*$", scale, text, flags=re.MULTILINE | re.IGNORECASE)
    if not count:
        raise CalibrationError(f"{path}: no rppd to move Rz with")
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
    kit = Path(os.environ.get("PDK_ROOT", "")) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not kit.is_file():
        raise CalibrationError(f"{kit} is missing")
    shutil.copy(kit, folder / ".spiceinit")
    (folder / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "PDK": KIT})
    (folder / "run.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*Error|meas.* failed", result.stdout + result.stderr, re.MULTILINE):
        raise CalibrationError(f"ngspice failed in {folder}, see run.out")
    return result.stdout


def _test_point(label, move=None):
    move = move or {}
    return TEST_POINT.format(name=label, temp=TEST_TEMP + move.get("temperature_c", 0.0), vdd=TEST_VDD,
                             ibias=SPEC.ibias_a * (1 + move.get("ibias", 0.0)),
                             cl=SPEC.cl_f + move.get("cl_f", 0.0), frequency=TEST_FREQUENCY)


def _lags(out):
    return {label: float(value) for label, value in re.findall(r"^test (\S+) (\S+)", out, re.MULTILINE)}


def _gbw_test(lag_deg):
    return TEST_FREQUENCY / math.tan(math.radians(lag_deg)) / 1e6


def die_test(die, netlist=EXTRACTED, folder=RUNS):
    """gbw_test of one die at the test condition and under each small move."""
    name = "_".join(die)
    points = {"nominal": {}}
    for key, step in MOVES.items():
        if key != "rz":
            points[f"{key}+"] = {key: step}
            points[f"{key}-"] = {key: -step}
    control = "\n".join(_test_point(label, move) for label, move in points.items())
    lags = _lags(_run(Path(folder) / f"test_{name}", deck(die, _subckt(netlist), control)))
    for sign, scale in (("+", 1 + MOVES["rz"]), ("-", 1 - MOVES["rz"])):
        out = _run(Path(folder) / f"test_{name}_rz{sign}", deck(die, _subckt(netlist, scale), _test_point(f"rz{sign}")))
        lags.update(_lags(out))
    if len(lags) != 1 + 2 * len(MOVES):
        raise CalibrationError(f"die {name}: {len(lags)} test points read")
    gbw = {label: _gbw_test(lag) for label, lag in lags.items()}
    return {"gbw_test_mhz": gbw["nominal"], "lag_deg": lags["nominal"], "moves": gbw}


def gbw_test(die, netlist=EXTRACTED, folder=RUNS):
    """gbw_test of one die at the test condition alone, one short run."""
    name = "_".join(die)
    lags = _lags(_run(Path(folder) / f"gbw_test_{name}", deck(die, _subckt(netlist), _test_point("nominal"))))
    if "nominal" not in lags:
        raise CalibrationError(f"die {name}: no test lag read")
    return _gbw_test(lags["nominal"])


def pair_figures(die, pair, netlist=EXTRACTED, folder=RUNS, points=POINTS):
    """gain, GBW, PM and supply current of one die at one pair, at every point."""
    name = "_".join(die) + f"_{pair[0]}{pair[1]}" + ("" if list(points) == POINTS else "_" + "_".join(
        f"{vdd:g}V{temp:g}C" for vdd, temp in points))
    control = []
    for index, (vdd, temp) in enumerate(points):
        control.append(PAIR_POINT.format(name=index, temp=temp, vdd=vdd, tail=pair[0], sink=pair[1],
                                         first=f"ac{2 * index + 1}"))
    out = _run(Path(folder) / f"pair_{name}", deck(die, _subckt(netlist), "\n".join(control)))
    idd = dict(re.findall(r"^idd (\d+) (\S+)", out, re.MULTILINE))
    loops = {index: values for index, *values in re.findall(r"^loop (\d+) (\S+) (\S+) (\S+)", out, re.MULTILINE)}
    figures = {}
    for index, point in enumerate(points):
        key = str(index)
        if key not in idd or key not in loops:
            raise CalibrationError(f"{name}: point {point} printed no figures")
        gain, unity, lag = (float(value) for value in loops[key])
        figures[point] = {"gain_db": gain, "gbw_mhz": unity / 1e6, "pm_deg": 180 + lag, "idd_ua": float(idd[key])}
    return figures


# ----------------------------------------------------------------------------
# Reference figures
# ----------------------------------------------------------------------------

def reference_keys(fast_pair):
    """The three figures that the table records, as (figure, die, pair, point)."""
    test_point = (TEST_VDD, TEST_TEMP)
    return [("gbw_test_mhz", TYPICAL, TEST_CODE, test_point),
            ("pm_deg", TYPICAL, TEST_CODE, test_point),
            ("pm_deg", FAST, tuple(fast_pair), FAST_POINT)]


def measure(keys, netlist=EXTRACTED, folder=RUNS / "check", workers=2):
    """Each reference figure from its own short run, in the order of keys."""
    def one(key):
        figure, die, pair, point = key
        if figure == "gbw_test_mhz":
            return gbw_test(die, netlist, folder)
        return pair_figures(die, pair, netlist, folder, [point])[point][figure]

    with concurrent.futures.ThreadPoolExecutor(max(1, min(workers, len(keys)))) as pool:
        return list(pool.map(one, keys))


def compare(keys, recorded, found):
    """Misses of the measured reference figures against those recorded (DR-23)."""
    misses = []
    for (figure, die, pair, point), old, new in zip(keys, recorded, found):
        where = f"{die_name(die)} at {pair[0]}/{pair[1]}, {point[0]:g} V, {point[1]:g} C"
        if figure == "gbw_test_mhz":
            move = new / old - 1
            if abs(move) > GBW_TEST_MOVE:
                misses.append(f"gbw_test of {where} moved {move * 100:+.2f} % ({old:.4f} to {new:.4f} MHz), "
                              f"more than {GBW_TEST_MOVE * 100:g} %")
        elif abs(new - old) > PM_MOVE_DEG:
            misses.append(f"phase margin of {where} moved {new - old:+.3f} deg ({old:.3f} to {new:.3f} deg), "
                          f"more than {PM_MOVE_DEG:g} deg")
    return misses


# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

def deck_stamp():
    """sha256 of what the runs are made of besides the netlist, so kept runs of other decks are not read."""
    conditions = json.dumps([POINTS, MOVES, TEST_FREQUENCY, TEST_VDD, TEST_TEMP, TEST_CODE])
    return _sha([("deck", deck(TYPICAL, "", TEST_POINT + PAIR_POINT).encode()), ("conditions", conditions.encode())])


def _key(die, pair=None):
    return "_".join(die) + ("" if pair is None else f"_{pair[0]}{pair[1]}")


def worst_per_row(point_figures):
    """Worst value of each row over the points, with its point: least, or greatest for the current."""
    worst = {}
    for point, figures in point_figures.items():
        for name, value in figures.items():
            greater = name == "idd_ua"
            if name not in worst or (value > worst[name][0] if greater else value < worst[name][0]):
                worst[name] = (value, point)
    return worst


def limit_misses(tests, table_bands, evaluate):
    """Every die whose worst figure at its band's pair misses a limit, as dicts, slowest first."""
    misses = []
    for die in sorted(tests, key=lambda d: tests[d]):
        pair, inside = lookup(table_bands, tests[die])
        figures = evaluate(die, pair)
        worst = worst_margin(figures, BARE_LIMITS)
        if worst[0] < 0:
            rows = sorted({name for point in figures for name, value in margins(figures[point], BARE_LIMITS).items()
                           if value < 0})
            misses.append({"die": die, "pair": pair, "rows": rows, "row": worst[1], "point": worst[2],
                           "value": figures[worst[2]][worst[1]]})
    return misses


def build(netlist=EXTRACTED, table=TABLE, corners=CORNERS, workers=None, folder=RUNS, dies=DIES, log=print,
          root=ROOT):
    workers = workers or max(1, min(8, os.cpu_count() or 1))
    folder = Path(folder)
    if not Path(netlist).is_file():
        raise CalibrationError(f"{netlist}: no extracted netlist, run make build/extracted/ota.spice")
    stamp = sources(root)
    cache_path = folder / "results.json"
    cache = json.loads(cache_path.read_text()) if cache_path.is_file() else {}
    if cache.get("sources") != stamp or cache.get("decks") != deck_stamp():
        cache = {"sources": stamp, "decks": deck_stamp(), "tests": {}, "pairs": {}}

    lock = threading.Lock()

    def save():
        folder.mkdir(parents=True, exist_ok=True)
        with lock:
            text = json.dumps(cache)
        cache_path.write_text(text)

    # gbw_test of every die and its moves
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        todo = [die for die in dies if _key(die) not in cache["tests"]]
        for die, found in zip(todo, pool.map(lambda d: die_test(d, netlist, folder), todo)):
            cache["tests"][_key(die)] = found
    save()
    tests = {die: cache["tests"][_key(die)]["gbw_test_mhz"] for die in dies}

    # guard from the budget, and the moves against half of it
    sensitivity = {"temperature_c": 0.0, "ibias": 0.0, "lag_deg": 0.0, "load_f": 0.0}
    for die in dies:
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
    for die in dies:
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

    # pair runs, each kept in the cache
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

    # Every pair runs on every die side by side first, because the band search
    # asks for them one at a time.
    scanned = [die for die in SCANNED if die in dies]
    jobs = [(die, pair) for die in dies for pair in sorted(PAIRS, key=current_order)]
    jobs += [(die, pair) for die in scanned for pair in ALL_PAIRS if pair not in PAIRS]
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        list(pool.map(lambda job: evaluate(*job), [job for job in jobs if _key(*job) not in cache["pairs"]]))
    save()

    table_bands = bands(tests, evaluate, guard)
    fast_test = tests[FAST] if FAST in tests else gbw_test(FAST, netlist, folder)
    keys = reference_keys(lookup(table_bands, fast_test)[0])
    reference = list(zip(keys, measure(keys, netlist, folder / "reference", workers)))
    misses = limit_misses(tests, table_bands, evaluate)
    scans = {die: {pair: evaluate(die, pair) for pair in ALL_PAIRS} for die in scanned}

    write(table_bands, tests, guard, stamp, reference, table)
    write_report(table_bands, tests, evaluate, misses, scans, Path(table) / "trim_report.md")
    write_corners(misses, corners)

    for die in sorted(tests, key=lambda d: tests[d]):
        pair, inside = lookup(table_bands, tests[die])
        worst = worst_margin(evaluate(die, pair))
        log(f"die {_key(die):<14} gbw_test {tests[die]:7.2f} MHz  pair {pair[0]}/{pair[1]}  "
            f"worst {worst[1]} {worst[0] * 100:+.1f} % at {worst[2][0]} V, {worst[2][1]:g} C")
    for band in table_bands:
        log(f"band {band['low']:7.2f} to {band['high']:7.2f} MHz  pair {band['pair'][0]}/{band['pair'][1]}  "
            + ("passes" if band["passed"] else "FAILS") + f"  worst {band['worst'][1]} {band['worst'][0] * 100:+.1f} %")
    for (figure, die, pair, point), value in reference:
        log(f"reference {figure} {die_name(die)} {pair[0]}/{pair[1]} {point[0]:g} V {point[1]:g} C {value:.4f}")
    log_misses(misses, log)
    log(f"guard {guard * 100:.2f} %, {len(cache['pairs'])} pair runs kept in {cache_path}")
    return table_bands, misses


def log_misses(misses, log=print):
    for miss in misses:
        vdd, temp = miss["point"]
        log(f"LIMIT MISS die {die_name(miss['die'])} at pair {miss['pair'][0]}/{miss['pair'][1]}: "
            f"{miss['row']} {miss['value']:.3f} at {vdd:g} V, {temp:g} C (rows missed: {', '.join(miss['rows'])}); "
            f"written as corner {corner_name(miss['die'])}")
    if not misses:
        log("every die meets every limit at its band's pair")


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def _head(sources_found, reference, guard):
    head = [f"generated by {GENERATOR}; do not edit"]
    head += [f"source {name} {sources_found[name]}" for name in SOURCES]
    for (figure, die, pair, point), value in reference:
        head.append(f"figure {figure} {die_name(die)} {pair[0]}/{pair[1]} {point[0]:g} V {point[1]:g} C {value:.4f}")
    head.append(f"test at {TEST_FREQUENCY / 1e6:g} MHz, {TEST_VDD} V, {TEST_TEMP:g} C, "
                f"code {TEST_CODE[0]}/{TEST_CODE[1]}, guard {guard * 100:.2f} %")
    return head


def write(table_bands, tests, guard, sources_found, reference, folder=TABLE):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    head = _head(sources_found, reference, guard)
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


def corner_name(die):
    return "die_" + "_".join(die)


def write_corners(misses, path=CORNERS):
    """Sign-off corners for the dies that miss a limit; the over_range rows take each to the four extremes."""
    lines = ["# " + "=" * 76,
             f"# {Path(path).name}    Dies that miss a limit at their trimmed pair",
             "# " + "=" * 76,
             f"# Generated by {GENERATOR} from the extracted netlist; do not edit.",
             f"# Each die is trimmed at {TEST_VDD:g} V and {TEST_TEMP:g} C like any other corner, and the",
             "# over_range rows of signoff/ota.toml run it at the supply and temperature extremes."]
    for miss in misses:
        mos, res, cap = miss["die"]
        lines += ["", f"# {', '.join(miss['rows'])} under the limit at pair {miss['pair'][0]}/{miss['pair'][1]}",
                  "[[corner]]",
                  f'name    = "{corner_name(miss["die"])}"',
                  f'process = "{mos}"',
                  f"vdd     = {TEST_VDD:g}",
                  f"temp    = {TEST_TEMP:g}"]
        lines += [f'{key:<7} = "{value}"' for key, value in (("res", res), ("cap", cap)) if value != "typ"]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


ROWS = [("gain_db", "Gain (dB)", "{:.1f}"), ("gbw_mhz", "GBW (MHz)", "{:.2f}"), ("pm_deg", "PM (deg)", "{:.2f}"),
        ("idd_ua", "Current (uA)", "{:.1f}")]


def _worst_cells(figures):
    worst = worst_per_row(figures)
    return [(form.format(worst[name][0]) + f" at {worst[name][1][0]:g} V, {worst[name][1][1]:g} C")
            for name, label, form in ROWS]


def write_report(table_bands, tests, evaluate, misses, scans, path):
    missed = {miss["die"]: miss for miss in misses}
    lines = ["# OTA trim table, per-die report", "",
             f"Generated by `{GENERATOR}` from the extracted netlist, with the sources named in the header of "
             "trim_table.csv; do not edit.", "",
             "## 1. Dies at their band's pair", "",
             "Each die is listed below, slowest first, with its gbw_test, the pair of the band that holds it, and the "
             "worst figure of each row over the five supply and temperature points ("
             + ", ".join(f"{vdd:g} V at {temp:g} C" for vdd, temp in POINTS)
             + "). The last column names the rows that miss their limit.", "",
             "| Die | gbw_test (MHz) | Pair | " + " | ".join(label for name, label, form in ROWS) + " | Limits |",
             "|---|---|---|" + "---|" * len(ROWS) + "---|"]
    for die in sorted(tests, key=lambda d: tests[d]):
        pair, inside = lookup(table_bands, tests[die])
        verdict = ("misses " + ", ".join(missed[die]["rows"])) if die in missed else "met"
        lines.append(f"| {die_name(die)} | {tests[die]:.3f} | {pair[0]}/{pair[1]} | "
                     + " | ".join(_worst_cells(evaluate(die, pair))) + f" | {verdict} |")
    for index, (die, pairs) in enumerate(scans.items(), start=2):
        lines += ["", f"## {index}. All 64 pairs on the {die_name(die)} die", "",
                  f"Every code pair of the {die_name(die)} die is listed below with the worst figure of each row over "
                  "the five points. A pair clears when every row clears its calibration margin, and meets when every "
                  "row meets its limit.", "",
                  "| Pair | In the 33-pair rule | " + " | ".join(label for name, label, form in ROWS)
                  + " | Clears margins | Meets limits |",
                  "|---|---|" + "---|" * len(ROWS) + "---|---|"]
        clearing, meeting = [], []
        for pair in sorted(pairs, key=current_order):
            clears = worst_margin(pairs[pair])[0] >= 0
            meets = worst_margin(pairs[pair], BARE_LIMITS)[0] >= 0
            if pair not in PAIRS:
                clearing += [pair] if clears else []
                meeting += [pair] if meets else []
            lines.append(f"| {pair[0]}/{pair[1]} | {'yes' if pair in PAIRS else 'no'} | "
                         + " | ".join(_worst_cells(pairs[pair]))
                         + f" | {'yes' if clears else 'no'} | {'yes' if meets else 'no'} |")
        lines.append("")
        for found, what in ((clearing, "clear every calibration margin"), (meeting, "meet every limit")):
            names = ", ".join(f"{tail}/{sink}" for tail, sink in found) or "none"
            lines.append(f"Pairs left out by the 33-pair rule that {what}: {names}.")
        for label, group in (("within", PAIRS), ("outside", [pair for pair in pairs if pair not in PAIRS])):
            best = max(group, key=lambda pair: worst_margin(pairs[pair])[0])
            value, row, point = worst_margin(pairs[best])
            lines.append(f"The largest worst margin {label} the rule is {value * 100:+.1f} % ({row} at "
                         f"{point[0]:g} V, {point[1]:g} C) at {best[0]}/{best[1]}.")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def read_table(folder=TABLE):
    """The committed bands, as bands() returns them (pair, low, high)."""
    path = Path(folder) / "trim_table.csv"
    if not path.is_file():
        raise CalibrationError(f"{path}: no trim table, run make calibrate")
    rows = [line.split(",") for line in path.read_text().splitlines() if line and not line.startswith("#")]
    return [{"low": float(row[0]), "high": float(row[1]), "pair": (int(row[2]), int(row[3])), "passed": row[4] == "1"}
            for row in rows[1:]]


FIGURE_LINE = re.compile(r"^# figure (\S+) (\w+)/(\w+)/(\w+) (\d)/(\d) (\S+) V (\S+) C (\S+)$")


def read_header(folder=TABLE):
    """Sources and reference figures recorded in the table's header, as (sources, keys, values)."""
    path = Path(folder) / "trim_table.csv"
    if not path.is_file():
        raise CalibrationError(f"{path}: no trim table, run make calibrate")
    found, keys, values = {}, [], []
    for line in path.read_text().splitlines():
        if line.startswith("# source "):
            parts = line[len("# source "):].split(" ", 1)
            if len(parts) != 2 or parts[0] not in SOURCES or parts[0] in found:
                raise CalibrationError(f"{path}: unread source line {line!r}")
            found[parts[0]] = parts[1]
        elif line.startswith("# figure "):
            match = FIGURE_LINE.match(line)
            if not match:
                raise CalibrationError(f"{path}: unread figure line {line!r}")
            try:
                figure, die = match.group(1), match.group(2, 3, 4)
                pair = (int(match.group(5)), int(match.group(6)))
                point = (float(match.group(7)), float(match.group(8)))
                values.append(float(match.group(9)))
            except ValueError as error:
                raise CalibrationError(f"{path}: unread figure line {line!r}") from error
            keys.append((figure, die, pair, point))
    absent = [name for name in SOURCES if name not in found]
    if absent:
        raise CalibrationError(f"{path}: no source {', '.join(absent)} in its header; run make calibrate")
    if len(keys) != 3 or keys != reference_keys(keys[2][2]) or keys[2][2] not in PAIRS:
        raise CalibrationError(f"{path}: the figures of its header are not the three of the check")
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise CalibrationError(f"{path}: a figure of its header is no positive number")
    return found, keys, values


def check(table=TABLE, netlist=EXTRACTED, root=ROOT, measured=None, tools=None, log=print):
    """Misses of the table against its sources and reference figures; an empty list passes."""
    recorded, keys, values = read_header(table)
    current = sources(root, tools)
    misses = [f"source {name} differs: {recorded[name]} in the table, {current[name]} now"
              for name in SOURCES if recorded[name] != current[name]]
    if misses:
        return misses
    if not Path(netlist).is_file():
        raise CalibrationError(f"{netlist}: no extracted netlist, run make build/extracted/ota.spice")
    found = measured(keys) if measured else measure(keys, netlist)
    for (figure, die, pair, point), old, new in zip(keys, values, found):
        log(f"{figure} {die_name(die)} {pair[0]}/{pair[1]} {point[0]:g} V {point[1]:g} C: "
            f"{new:.4f} now, {old:.4f} in the table")
    return compare(keys, values, found)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ota.calibrate")
    commands = parser.add_subparsers(dest="command", required=True)
    build_command = commands.add_parser("build", help="build the trim table from the extracted netlist")
    build_command.add_argument("--workers", type=int, help="ngspice runs at once (default: cores, at most 8)")
    build_command.add_argument("--dies", nargs="+", choices=[die_name(die) for die in DIES], metavar="MOS/RES/CAP",
                               help="only these dies, for a trial of the flow")
    build_command.add_argument("--out", type=Path, help="folder for the table, report and corners "
                                                        "(default: ota/trim and signoff/ota.dies.toml)")
    commands.add_parser("check", help="check the committed table against its sources and figures")
    options = parser.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        if options.command == "build":
            dies = [die for die in DIES if not options.dies or die_name(die) in options.dies]
            table, corners = TABLE, CORNERS
            if options.out:
                table, corners = options.out, options.out / CORNERS.name
            table_bands, misses = build(table=table, corners=corners, workers=options.workers, dies=dies)
            return 0 if all(band["passed"] for band in table_bands) and not misses else 1
        misses = check()
        for miss in misses:
            print(f"trim table FAIL: {miss}")
        if misses:
            print("trim table FAIL: run make calibrate", file=sys.stderr)
            return 1
        print("trim table PASS: its sources and reference figures hold")
        return 0
    except CalibrationError as error:
        print(f"trim table ERROR: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
