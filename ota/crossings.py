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
OFFSET_BENCH = ROOT / "build" / "netlist" / "tb_offset.spice"
NETLIST = ROOT / "build" / "extracted" / "ota.spice"
SIGNOFF = ROOT / "signoff" / "ota.toml"
RUNS = ROOT / "build" / "crossings"
SUMMARY = ROOT / "doc" / "crossings.csv"
OFFSET_SUMMARY = ROOT / "doc" / "crossings_offset.csv"
DOCUMENT = ROOT / "doc" / "crossings.md"
GENERATOR = "python3 -m ota.crossings"

KIT = "ihp-sg13g2"
MODELS = Path(os.environ.get("PDK_ROOT", "")) / KIT / "libs.tech" / "ngspice"

# the kit has diode corners tt, ss and ff only; signoff takes dio_tt for sf and fs
DIODE = {"ss": "ss", "ff": "ff"}

PRINTED = ("gbw_test_mhz", "code_tail", "code_sink", "test_in_range", "temp_c", "vdd_v",
           "idd_ua", "gain_db", "gbw_mhz", "pm_deg")
COLUMNS = ("case", "mos", "res", "cap", "vdd", "temp", "status", "reason", *PRINTED, "cpu_s")
OFFSET_PRINTED = ("gbw_test_mhz", "code_tail", "code_sink", "test_in_range", "temp_c", "vdd_v",
                  "offset_mv", "offset_abs_mv")
OFFSET_COLUMNS = ("case", "seed", "status", "reason", *OFFSET_PRINTED, "cpu_s")
OFFSET_ROW = "offset_3sigma"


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

def deck(case, body, netlist, seed=1, mismatch=False):
    """The bench under the corner's conditions, written as signoff writes its run decks."""
    mos, models = case["mos"], MODELS / "models"
    spread = "_mismatch" if mismatch else ""
    conditions = f"""* crossing {case['case']}: {mos}, {case['vdd']:g} V, {case['temp']:g} C, res {case['res']}, cap {case['cap']}
.lib {models}/cornerMOSlv.lib mos_{mos}{spread}
.lib {models}/cornerMOShv.lib mos_{mos}{spread}
.lib {models}/cornerRES.lib res_{case['res']}{spread}
.lib {models}/cornerCAP.lib cap_{case['cap']}{spread}
.lib {models}/cornerHBT.lib hbt_typ{spread}
.lib {models}/cornerDIO.lib dio_{DIODE.get(mos, 'tt')}
.include {models}/sg13g2_bondpad.lib
.option seed={seed}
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

def read_output(text, names=PRINTED):
    """Figures printed by the bench, or the reason they cannot be read."""
    error = re.search(r"^\s*Error\b.*$", text, re.MULTILINE)
    if error:
        return None, error[0].strip()
    try:
        found = specification.printed(text, names, "run")
    except specification.SpecError as problem:
        return None, str(problem).removeprefix("run: ")
    return {name: number for name, (_, number) in found.items()}, ""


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


def least_margin(result, limits):
    """Least margin of a case over the rows, as a fraction of each limit (negative misses)."""
    margins = []
    for name, (low, high) in limits.items():
        value = float(result[name])
        margins.append((value - low) / abs(low) if low is not None else (high - value) / abs(high))
    return min(margins)


def worst_cases(results, limits, count=2):
    """The cases with the least margin over the rows, among those that printed figures."""
    judged = [result for result in results if result["status"] != "error"]
    return sorted(judged, key=lambda result: least_margin(result, limits))[:count]


def offset_row(limits=specification.LIMITS):
    """Limits and sample count of the locked offset row."""
    row = specification.locked_rows(limits).get(OFFSET_ROW)
    try:
        return float(row["min"]), float(row["max"]), int(row["samples"])
    except (KeyError, TypeError, ValueError):
        raise CrossingError(f"{limits}: row {OFFSET_ROW} needs min, max and samples") from None


def spread(samples, low, high):
    """Mean and sample sigma of the offset, and whether mean -/+ 3 sigma lies within the limits.

    A sample without figures fails the statistic rather than being left out.
    """
    values = [float(sample["offset_mv"]) for sample in samples if sample["status"] == "pass"]
    if len(values) < 2:
        return None, None, False
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    holds = len(values) == len(samples) and low <= mean - 3 * sigma and mean + 3 * sigma <= high
    return mean, sigma, holds


# ----------------------------------------------------------------------------
# Running
# ----------------------------------------------------------------------------

def simulate(folder, text, names):
    """One ngspice run in its own folder: the figures or the reason there are none, and the CPU time."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(MODELS / ".spiceinit", folder / ".spiceinit")
    (folder / "run.sp").write_text(text)

    # wait4 gives this child's own CPU time, which a pool of threads cannot read from getrusage
    with open(folder / "run.out", "w") as output:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=output,
                                   stderr=subprocess.STDOUT, env={**os.environ, "PDK": KIT})
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)

    figures, reason = read_output((folder / "run.out").read_text(errors="replace"), names)
    if process.returncode != 0:
        figures, reason = None, f"ngspice exit {process.returncode}" + (f", {reason}" if reason else "")
    return figures, reason, round(usage.ru_utime + usage.ru_stime, 2)


def run_case(case, body, netlist, folder, limits, restore):
    figures, reason, cpu = simulate(Path(folder) / case["case"], deck(case, body, netlist), PRINTED)
    status, reason = judge(case, figures, reason, limits, restore)
    result = {**case, "status": status, "reason": reason, "cpu_s": cpu}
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


def run_sample(case, seed, body, netlist, folder):
    figures, reason, cpu = simulate(Path(folder) / f"{case['case']}_sample_{seed}",
                                    deck(case, body, netlist, seed, mismatch=True), OFFSET_PRINTED)
    result = {"case": case["case"], "seed": seed, "status": "error" if figures is None else "pass",
              "reason": reason, "cpu_s": cpu}
    result.update({name: "" for name in OFFSET_PRINTED})
    result.update(figures or {})
    return result


def run_offset(chosen, workers=2, bench=OFFSET_BENCH, netlist=NETLIST, folder=RUNS / "offset", log=print):
    """The offset bench over mismatch at each chosen case, seeds 1 to the locked sample count."""
    if not Path(netlist).is_file():
        raise CrossingError(f"{netlist}: missing (signoff extract signoff/ota.toml ota)")
    body, (_, _, count) = bench_body(bench), offset_row()
    todo = [(case, seed) for case in chosen for seed in range(1, count + 1)]
    shutil.rmtree(folder, ignore_errors=True)

    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_sample, case, seed, body, Path(netlist).resolve(), folder) for case, seed in todo]
        for future in concurrent.futures.as_completed(futures):
            result = future.result()
            results[(result["case"], result["seed"])] = result
            log(f"crossings offset: {len(results)} of {len(todo)} done, {result['case']} seed {result['seed']} "
                f"{result['status']}" + (f" ({result['reason']})" if result["reason"] else ""), flush=True)
    return [results[(case["case"], seed)] for case, seed in todo]


# ----------------------------------------------------------------------------
# Summary and document
# ----------------------------------------------------------------------------

def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise CrossingError("git rev-parse failed: " + done.stderr.strip())
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                            ":!doc/crossings.csv", ":!doc/crossings_offset.csv", ":!doc/crossings.md"],
                           cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return done.stdout.strip() + (" with uncommitted edits" if dirty else "")


def write_summary(results, record, path=SUMMARY, columns=COLUMNS):
    buffer = io.StringIO()
    buffer.write(f"# generated by {GENERATOR}; commit {record['commit']}; command {record['command']}; "
                 f"do not edit\n")
    writer = csv.DictWriter(buffer, fieldnames=columns, lineterminator="\n")
    writer.writeheader()
    for result in results:
        writer.writerow({key: result[key] for key in columns})
    Path(path).write_text(buffer.getvalue())


def read_summary(path=SUMMARY, columns=COLUMNS):
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"{path}: missing (make crossings)")
    lines = path.read_text().splitlines()
    match = re.fullmatch(r"# generated by .*; commit (.+); command (.+); do not edit", lines[0] if lines else "")
    if not match:
        raise CrossingError(f"{path}: first line is no run record")
    rows = list(csv.DictReader(lines[1:]))
    if not rows or tuple(rows[0]) != columns:
        raise CrossingError(f"{path}: columns differ from {', '.join(columns)}")
    for row in rows:
        if row["status"] not in ("pass", "miss", "error"):
            raise CrossingError(f"{path}: case {row['case']} has status {row['status']!r}")
    return {"commit": match[1], "command": match[2]}, rows


def _limit_text(low, high, unit):
    return f">= {low:g} {unit}" if low is not None else f"<= {high:g} {unit}"


def offset_section(offset, limits):
    """Section 5 from the offset summary, or a statement that it was not run."""
    lines = ["## 5. Offset over mismatch", ""]
    if offset is None:
        return lines + ["The offset over mismatch was not run at any crossing.", ""]
    record, samples = offset
    low, high, count = offset_row()
    lines += [
        f"The offset bench (build/netlist/tb_offset.spice) was run over mismatch at the two crossings with the "
        f"least margin over the ac rows, with the kit's mismatch libraries and seeds 1 to {count}, by "
        f"`{record['command']}` at commit {record['commit']}. Every sample is trimmed at test with its own "
        f"mismatch. The row {OFFSET_ROW} holds mean -/+ 3 sigma (sample sigma) within {low:g} and {high:g} mV, "
        f"and a sample without figures fails it. The {len(samples)} samples took "
        f"{sum(float(sample['cpu_s'] or 0) for sample in samples) / 60:.1f} min of ngspice CPU time.",
        "",
        "| Case | Samples read | Mean (mV) | Sigma (mV) | Mean - 3 sigma (mV) | Mean + 3 sigma (mV) | Pairs used | Holds |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for case in _unique(sample["case"] for sample in samples):
        mine = [sample for sample in samples if sample["case"] == case]
        mean, sigma, holds = spread(mine, low, high)
        read = sum(sample["status"] == "pass" for sample in mine)
        pairs = sorted(_unique(f"{float(sample['code_tail']):g}/{float(sample['code_sink']):g}"
                               for sample in mine if sample["status"] == "pass"))
        figures = ("none", "none", "none", "none") if mean is None else \
            (f"{mean:.3f}", f"{sigma:.3f}", f"{mean - 3 * sigma:.2f}", f"{mean + 3 * sigma:.2f}")
        lines.append(f"| {case} | {read} of {len(mine)} | {' | '.join(figures)} | {', '.join(pairs)} | "
                     f"{'yes' if holds else 'no'} |")
    return lines + [""]


def document(record, rows, limits=None, offset=None):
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
        missed = _unique(reason.split()[0] for row in failing for reason in row["reason"].split("; ") if reason)
        temps = _unique(f"{float(row['temp']):g} C" for row in failing)
        supplies = _unique(f"{float(row['vdd']):g} V" for row in failing)
        lines += [
            "Every case that missed a row, left the trim table or printed no figures is listed below. None of "
            f"them has been mended in the design. They miss {', '.join(missed)}, at {' and '.join(temps)} and "
            f"{' and '.join(supplies)}.",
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
    lines += offset_section(offset, limits)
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
    mismatch = commands.add_parser("offset", help="run the offset over mismatch at the two worst crossings")
    mismatch.add_argument("--workers", type=int, default=2, help="ngspice runs at once, one thread each")
    commands.add_parser("doc", help="write the document from the committed summaries")
    arguments = parser.parse_args(argv)

    try:
        if getattr(arguments, "workers", 1) < 1:
            raise CrossingError("--workers must be 1 or more")
        if arguments.command == "run":
            command = f"{GENERATOR} run --workers {arguments.workers}" + \
                (f" --points {arguments.points}" if arguments.points != "all" else "")
            record = {"commit": commit(), "command": command}
            write_summary(run(arguments.points, arguments.workers), record)
        record, rows = read_summary()
        if arguments.command == "offset":
            chosen = [{**row, "vdd": float(row["vdd"]), "temp": float(row["temp"])}
                      for row in worst_cases(rows, row_limits())]
            command = f"{GENERATOR} offset --workers {arguments.workers}"
            samples = run_offset(chosen, arguments.workers)
            write_summary(samples, {"commit": commit(), "command": command}, OFFSET_SUMMARY, OFFSET_COLUMNS)
        offset = read_summary(OFFSET_SUMMARY, OFFSET_COLUMNS) if OFFSET_SUMMARY.is_file() else None
        DOCUMENT.write_text(document(record, rows, offset=offset))
    except (CrossingError, specification.SpecError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2
    failing = [row["case"] for row in rows if row["status"] != "pass"]
    if offset is not None:
        low, high, _ = offset_row()
        for case in _unique(sample["case"] for sample in offset[1]):
            if not spread([sample for sample in offset[1] if sample["case"] == case], low, high)[2]:
                failing.append(f"{case} offset")
    print(f"crossings: {len(rows) - len(failing)} of {len(rows)} cases pass; {SUMMARY.relative_to(ROOT)} and "
          f"{DOCUMENT.relative_to(ROOT)} written")
    return 1 if failing else 0


if __name__ == "__main__":
    sys.exit(main())
