# ============================================================================
# crossings.py    ac bench at every crossing of the OTA's ranges
# ============================================================================

import argparse
import concurrent.futures
import csv
import io
import math
import os
import re
import shutil
import subprocess
import sys
import threading
from pathlib import Path

from . import spec as specification
from .cace.deck import DeckError, cut

ROOT = Path(__file__).parents[1]
BENCH = ROOT / "build" / "netlist" / "tb_ac.spice"
NETLIST = ROOT / "build" / "extracted" / "ota.spice"
SIGNOFF = ROOT / "signoff" / "ota.toml"
RUNS = ROOT / "build" / "crossings"
SUMMARY = ROOT / "doc" / "crossings.csv"
DOCUMENT = ROOT / "doc" / "crossings.md"
GENERATOR = "python3 -m ota.crossings"

KIT = "ihp-sg13g2"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT / "libs.tech" / "ngspice"

# the kit has diode corners tt, ss and ff only; signoff takes dio_tt for sf and fs
DIODE = {"ss": "ss", "ff": "ff"}

PRINTED = ("gbw_test_mhz", "code_tail", "code_sink", "test_in_range", "temp_c", "vdd_v",
           "idd_ua", "gain_db", "gbw_mhz", "pm_deg")
COLUMNS = ("case", "mos", "res", "cap", "vdd", "temp", "status", "reason", *PRINTED, "cpu_s")


class CrossingError(Exception):
    """The study cannot be set up (exit 2)."""


# ----------------------------------------------------------------------------
# Cases and limits
# ----------------------------------------------------------------------------

def _unique(values):
    return list(dict.fromkeys(values))


def ranges(limits=specification.LIMITS, design=specification.DESIGN):
    """MOS, passive, supply and temperature values that the specification's ranges allow."""
    corners = specification.read_toml(limits).get("corner")
    if not isinstance(corners, list) or not corners:
        raise CrossingError(f"{limits}: no [[corner]] entries")
    mos = _unique(corner["process"] for corner in corners)
    passive = _unique(["typ"] + [corner[key] for corner in corners for key in ("res", "cap") if key in corner])
    temps = sorted(_unique(float(corner["temp"]) for corner in corners))
    inputs = specification.design_inputs(design)
    supplies = [inputs["supply.low"], inputs["supply.high"]]
    return {"mos": mos, "res": passive, "cap": passive, "vdd": supplies, "temp": temps}


def case_name(mos, res, cap, vdd, temp):
    return f"{mos}_{res}_{cap}_{vdd:.2f}V_{temp:g}C"


def cases(axes, points="all"):
    """Every crossing, the four supply and temperature extremes of every die first."""
    hottest, coldest = max(axes["temp"]), min(axes["temp"])
    out = []
    for extreme in (True, False):
        if points == "extremes" and not extreme:
            continue
        for mos in axes["mos"]:
            for res in axes["res"]:
                for cap in axes["cap"]:
                    for vdd in axes["vdd"]:
                        for temp in axes["temp"]:
                            if (temp in (hottest, coldest)) == extreme:
                                out.append({"case": case_name(mos, res, cap, vdd, temp), "mos": mos, "res": res,
                                            "cap": cap, "vdd": vdd, "temp": temp})
    return out


def row_limits(limits=specification.LIMITS, bench="ac"):
    """Figure of every locked row on the bench to its (min, max), None where open."""
    out = {}
    for name, row in specification.locked_rows(limits).items():
        figure = str(row.get("figure", ""))
        if not figure.startswith(f"{bench}."):
            continue
        ends = tuple(row.get(end) for end in ("min", "max"))
        if all(end is None for end in ends):
            raise CrossingError(f"{limits}: row {name} has no limit")
        out[figure.split(".", 1)[1]] = tuple(None if end is None else float(end) for end in ends)
    if not out:
        raise CrossingError(f"{limits}: no row on bench {bench}")
    return out


def restore_limits(config=SIGNOFF):
    """The own rows on the trim procedure's restore errors, as (temperature in C, supply in mV)."""
    rows = {row.get("name"): row for row in specification.read_toml(config).get("spec", [])}
    try:
        return float(rows["temp_restore"]["max"]), float(rows["vdd_restore"]["max"])
    except (KeyError, TypeError, ValueError):
        raise CrossingError(f"{config}: rows temp_restore and vdd_restore need a max") from None


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def deck(case, body, netlist):
    """The bench under the corner's conditions, written as signoff writes its run decks."""
    mos, models = case["mos"], MODELS / "models"
    conditions = f"""* crossing {case['case']}: {mos}, {case['vdd']:g} V, {case['temp']:g} C, res {case['res']}, cap {case['cap']}
.lib {models}/cornerMOSlv.lib mos_{mos}
.lib {models}/cornerMOShv.lib mos_{mos}
.lib {models}/cornerRES.lib res_{case['res']}
.lib {models}/cornerCAP.lib cap_{case['cap']}
.lib {models}/cornerHBT.lib hbt_typ
.lib {models}/cornerDIO.lib dio_{DIODE.get(mos, 'tt')}
.include {models}/sg13g2_bondpad.lib
.option seed=1
.temp {case['temp']:g}
.param vdd={case['vdd']:g}
.include {netlist}
"""
    return conditions + body + f".param vdd={case['vdd']:g}\n.end\n"


def bench_body(bench=BENCH):
    """The bench deck without its title, its schematic OTA and .end."""
    bench = Path(bench)
    if not bench.is_file():
        raise CrossingError(f"{bench}: missing (make build/netlist/tb_ac.spice)")
    try:
        return cut(bench.read_text(), str(bench)).split("\n", 1)[1]
    except DeckError as error:
        raise CrossingError(str(error)) from None


# ----------------------------------------------------------------------------
# Judging one case
# ----------------------------------------------------------------------------

def read_output(text):
    """Figures printed by the bench, or the reason they cannot be read."""
    found = {}
    for name, value in re.findall(r"^\s*(\w+)\s*=\s*(\S+)\s*$", text, re.MULTILINE):
        if name not in PRINTED:
            continue
        try:
            number = float(value)
        except ValueError:
            return None, f"{name} printed as {value!r}"
        if not math.isfinite(number):
            return None, f"{name} printed as {value!r}"
        if name in found and found[name] != number:
            return None, f"{name} printed twice"
        found[name] = number
    missing = [name for name in PRINTED if name not in found]
    if missing:
        return None, "no " + ", ".join(missing)
    return found, ""


def judge(case, figures, reason, limits, restore):
    """Status of one case: pass, miss (a row or a check of the trim fails) or error (no figures)."""
    if figures is None:
        return "error", reason or "no output"
    misses = []
    for name, (low, high) in limits.items():
        value = figures[name]
        if low is not None and value < low:
            misses.append(f"{name} {value:.4g} < {low:g}")
        if high is not None and value > high:
            misses.append(f"{name} {value:.4g} > {high:g}")
    if figures["test_in_range"] != 1:
        misses.append(f"test_in_range {figures['test_in_range']:g} (gbw_test {figures['gbw_test_mhz']:.4g} MHz)")
    if abs(figures["temp_c"] - case["temp"]) > restore[0]:
        misses.append(f"final analysis at {figures['temp_c']:g} C")
    if 1000 * abs(figures["vdd_v"] - case["vdd"]) > restore[1]:
        misses.append(f"final analysis at {figures['vdd_v']:g} V")
    return ("miss", "; ".join(misses)) if misses else ("pass", "")


def worst(results, limits):
    """Worst value of every row over the cases that printed figures, with its case (first of equals)."""
    out = {}
    for name, (low, _) in limits.items():
        for result in results:
            value = result.get(name)
            if value is None or value == "":
                continue
            value = float(value)
            if name not in out or (value < out[name][0] if low is not None else value > out[name][0]):
                out[name] = (value, result["case"])
    return out


# ----------------------------------------------------------------------------
# Running
# ----------------------------------------------------------------------------

def run_case(case, body, netlist, folder, limits, restore):
    folder = Path(folder) / case["case"]
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(MODELS / ".spiceinit", folder / ".spiceinit")
    (folder / "run.sp").write_text(deck(case, body, netlist))

    # wait4 gives this child's own CPU time, which a pool of threads cannot read from getrusage
    with open(folder / "run.out", "w") as output:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=output,
                                   stderr=subprocess.STDOUT, env={**os.environ, "PDK": KIT})
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = (folder / "run.out").read_text(errors="replace")

    figures, reason = read_output(text)
    if process.returncode != 0:
        figures, reason = None, f"ngspice exit {process.returncode}" + (f", {reason}" if reason else "")
    status, reason = judge(case, figures, reason, limits, restore)
    result = {**case, "status": status, "reason": reason, "cpu_s": round(usage.ru_utime + usage.ru_stime, 2)}
    result.update({name: "" for name in PRINTED})
    result.update(figures or {})
    return result


def run(points="all", workers=2, bench=BENCH, netlist=NETLIST, folder=RUNS, log=print):
    if shutil.which("ngspice") is None:
        raise CrossingError("ngspice is not on PATH")
    if not (MODELS / ".spiceinit").is_file():
        raise CrossingError(f"{MODELS / '.spiceinit'} is missing")
    if not Path(netlist).is_file():
        raise CrossingError(f"{netlist}: missing (signoff extract signoff/ota.toml ota)")
    body, limits, restore = bench_body(bench), row_limits(), restore_limits()
    todo = cases(ranges(), points)
    shutil.rmtree(folder, ignore_errors=True)

    results, lock = {}, threading.Lock()
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run_case, case, body, Path(netlist).resolve(), folder, limits, restore): case
                   for case in todo}
        for future in concurrent.futures.as_completed(futures):
            result = future.result()
            with lock:
                results[result["case"]] = result
                log(f"crossings: {len(results)} of {len(todo)} done, {result['case']} {result['status']}"
                    + (f" ({result['reason']})" if result["reason"] else ""), flush=True)
    return [results[case["case"]] for case in todo]


# ----------------------------------------------------------------------------
# Summary and document
# ----------------------------------------------------------------------------

def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise CrossingError("git rev-parse failed: " + done.stderr.strip())
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                            ":!doc/crossings.csv", ":!doc/crossings.md"],
                           cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return done.stdout.strip() + (" with uncommitted edits" if dirty else "")


def write_summary(results, record, path=SUMMARY):
    buffer = io.StringIO()
    buffer.write(f"# generated by {GENERATOR} run; commit {record['commit']}; command {record['command']}; "
                 f"do not edit\n")
    writer = csv.DictWriter(buffer, fieldnames=COLUMNS, lineterminator="\n")
    writer.writeheader()
    for result in results:
        writer.writerow({key: result[key] for key in COLUMNS})
    Path(path).write_text(buffer.getvalue())


def read_summary(path=SUMMARY):
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"{path}: missing (make crossings)")
    lines = path.read_text().splitlines()
    match = re.fullmatch(r"# generated by .*; commit (.+); command (.+); do not edit", lines[0] if lines else "")
    if not match:
        raise CrossingError(f"{path}: first line is no run record")
    rows = list(csv.DictReader(lines[1:]))
    if not rows or tuple(rows[0]) != COLUMNS:
        raise CrossingError(f"{path}: columns differ from {', '.join(COLUMNS)}")
    for row in rows:
        if row["status"] not in ("pass", "miss", "error"):
            raise CrossingError(f"{path}: case {row['case']} has status {row['status']!r}")
    return {"commit": match[1], "command": match[2]}, rows


def _limit_text(low, high, unit):
    return f">= {low:g} {unit}" if low is not None else f"<= {high:g} {unit}"


def document(record, rows, limits=None):
    limits = limits or row_limits()
    units = {name: row.get("unit", "") for name, row in
             ((str(row.get("figure", "")).split(".", 1)[-1], row) for row in specification.locked_rows().values())}
    axes = ranges()
    full = cases(axes)
    ran = {row["case"] for row in rows}
    failing = [row for row in rows if row["status"] != "pass"]
    cpu = sum(float(row["cpu_s"] or 0) for row in rows)
    worst_of = worst([row for row in rows if row["status"] != "error"], limits)

    lines = [
        "# OTA crossings",
        "",
        f"<!-- generated by {GENERATOR} doc from doc/crossings.csv; do not edit -->",
        "",
        "The two-stage Miller OTA is trimmed once at test (27 C, 1.2 V) and keeps its code pair over every supply "
        "and temperature. The corners of the locked table move the passives with the transistors in the direction "
        "that costs most. This study runs the ac bench, with its trim procedure, on the extracted netlist at every "
        "crossing that the specification's ranges allow, so slow and cold, fast and hot at low supply and every "
        "transistor corner against every passive corner are covered as well.",
        "",
        "## 1. Conditions",
        "",
        "The crossings are the product of the values below, read from signoff/ota.limits.toml and ota/spec.toml.",
        "",
        "| Axis | Values |",
        "|---|---|",
        f"| MOS corner | {', '.join(axes['mos'])} |",
        f"| rppd corner | {', '.join(axes['res'])} |",
        f"| cmim corner | {', '.join(axes['cap'])} |",
        f"| vdd (V) | {', '.join(f'{value:g}' for value in axes['vdd'])} |",
        f"| T (C) | {', '.join(f'{value:g}' for value in axes['temp'])} |",
        "",
        f"This gives {len(full)} cases. Each deck is written as signoff writes its run decks (the corner's model "
        "libraries, .temp and .param vdd ahead of the bench), includes build/extracted/ota.spice and runs the bench "
        "deck build/netlist/tb_ac.spice with the committed trim table. Each die therefore gets the pair that the "
        "table gives its own gbw_test. A case passes when every ac row of the locked table holds, test_in_range "
        "is 1 and the final analysis runs at the case's temperature and supply within the restore rows of "
        "signoff/ota.toml. A case whose output lacks a figure or holds one that cannot be read is failed.",
        "",
        "## 2. Run",
        "",
        f"The figures below come from `{record['command']}` at commit {record['commit']}, one thread per ngspice run.",
        "",
        "| Item | Value |",
        "|---|---|",
        f"| cases run | {len(rows)} of {len(full)} |",
        f"| passed | {sum(row['status'] == 'pass' for row in rows)} |",
        f"| missed a row or a trim check | {sum(row['status'] == 'miss' for row in rows)} |",
        f"| no figures | {sum(row['status'] == 'error' for row in rows)} |",
        f"| ngspice CPU time | {cpu / 60:.1f} min |",
        "",
    ]
    missing = [case["case"] for case in full if case["case"] not in ran]
    if missing:
        lines += [f"The {len(missing)} cases below were not run: {', '.join(missing)}.", ""]

    lines += [
        "## 3. Worst figures",
        "",
        "The worst value of every row over the cases that printed figures is given below with the case where it lies.",
        "",
        "| Row | Limit | Worst | Case |",
        "|---|---|---|---|",
    ]
    for name, (low, high) in limits.items():
        if name in worst_of:
            value, where = worst_of[name]
            lines.append(f"| {name} | {_limit_text(low, high, units.get(name, ''))} | {value:.2f} | {where} |")
        else:
            lines.append(f"| {name} | {_limit_text(low, high, units.get(name, ''))} | none read | |")
    lines.append("")

    lines += ["## 4. Failing cases", ""]
    if failing:
        lines += [
            "Every case that missed a row, left the trim table or printed no figures is listed below. None of "
            "them has been mended in the design.",
            "",
            "| Case | Status | gbw_test (MHz) | Pair | Reason |",
            "|---|---|---|---|---|",
        ]
        for row in failing:
            pair = f"{float(row['code_tail']):g}/{float(row['code_sink']):g}" if row["code_tail"] else ""
            test = f"{float(row['gbw_test_mhz']):.2f}" if row["gbw_test_mhz"] else ""
            lines.append(f"| {row['case']} | {row['status']} | {test} | {pair} | {row['reason']} |")
    else:
        lines.append("Every case that was run passed.")
    lines.append("")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    commands = parser.add_subparsers(dest="command", required=True)
    running = commands.add_parser("run", help="run the crossings and write the summary and the document")
    running.add_argument("--workers", type=int, default=2, help="ngspice runs at once, one thread each")
    running.add_argument("--points", choices=("all", "extremes"), default="all",
                         help="all supply and temperature points, or the four extremes only")
    commands.add_parser("doc", help="write the document from the committed summary")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "run":
            if arguments.workers < 1:
                raise CrossingError("--workers must be 1 or more")
            command = f"{GENERATOR} run --workers {arguments.workers}" + \
                (f" --points {arguments.points}" if arguments.points != "all" else "")
            record = {"commit": commit(), "command": command}
            results = run(arguments.points, arguments.workers)
            write_summary(results, record)
        record, rows = read_summary()
        DOCUMENT.write_text(document(record, rows))
    except (CrossingError, specification.SpecError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2
    failing = [row["case"] for row in rows if row["status"] != "pass"]
    print(f"crossings: {len(rows) - len(failing)} of {len(rows)} cases pass; {SUMMARY.relative_to(ROOT)} and "
          f"{DOCUMENT.relative_to(ROOT)} written")
    return 1 if failing else 0


if __name__ == "__main__":
    sys.exit(main())
