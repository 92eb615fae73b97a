# ============================================================================
# figures.py    Bench figures for CACE and the check of its run
# ============================================================================

import argparse
import fnmatch
import math
import re
import statistics
import sys
from pathlib import Path

import yaml

LOG = "ngspice_stdout.out"
FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")


class FiguresError(ValueError):
    """A run gave no usable figures."""


# ----------------------------------------------------------------------------
# Reading ngspice's output
# ----------------------------------------------------------------------------

def parse(text, where="log"):
    """Every "name = number" line of a bench's output, the last one of each name."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            value = float(match[2])
            if not math.isfinite(value):
                raise FiguresError(f"{where}: {match[1]} = {match[2]} is not finite")
            figures[match[1]] = value
    if not figures:
        raise FiguresError(f"{where}: no figures")
    return figures


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FiguresError(f"{path}: missing, so ngspice wrote nothing")
    return parse(path.read_text(errors="replace"), str(path))


def spread(samples):
    """Each figure over the samples as a list, with its mean minus and plus three sigma."""
    if len(samples) < 2:
        raise FiguresError(f"{len(samples)} samples, at least 2 needed for a sigma")
    names = set(samples[0])
    for index, figures in enumerate(samples):
        if set(figures) != names:
            raise FiguresError(f"sample {index + 1} gave {sorted(set(figures) ^ names)} unlike the first")
    out = {}
    for name in sorted(names):
        values = [figures[name] for figures in samples]
        mean, sigma = statistics.mean(values), statistics.stdev(values)
        out[name] = values
        out[f"{name}_low"] = [mean - 3 * sigma]
        out[f"{name}_high"] = [mean + 3 * sigma]
    return out


# ----------------------------------------------------------------------------
# CACE script
# ----------------------------------------------------------------------------

def postprocess(results, conditions):
    """Called by CACE once per condition set, after its runs."""
    folder = Path(conditions["simpath"])
    samples = conditions.get("sample")
    if isinstance(samples, list):
        # CACE hands over the folder of the last sample only; its siblings hold the others.
        logs = sorted(folder.parent.glob(f"run_*/{LOG}"))
        if len(logs) != len(samples):
            raise FiguresError(f"{folder.parent}: {len(logs)} sample logs for {len(samples)} samples")
        return spread([read(log) for log in logs])
    return {name: [value] for name, value in read(folder / LOG).items()}


# ----------------------------------------------------------------------------
# Check of a CACE run
# ----------------------------------------------------------------------------

def check(run_path, datasheet, patterns, skips=()):
    """Problems of the one CACE run under run_path: missing summary, parameter, result or plot."""
    run_path, problems = Path(run_path), []
    runs = sorted(run_path.glob("RUN_*"))
    if len(runs) != 1:
        return [f"{run_path}: {len(runs)} CACE runs, expected 1"]
    run = runs[0]
    parameters = yaml.safe_load(Path(datasheet).read_text())["parameters"]
    wanted = [name for name in parameters
              if any(fnmatch.fnmatch(name, pattern) for pattern in patterns)
              and not any(fnmatch.fnmatch(name, pattern) for pattern in skips)]
    if not wanted:
        problems.append(f"{datasheet}: no parameter matches {' '.join(patterns)}")
    if not (run / "summary.md").is_file():
        problems.append(f"{run}: no summary.md")
    for name in wanted:
        folder = run / "parameters" / name
        summary = folder / "simulation_summary.csv"
        if not summary.is_file():
            problems.append(f"{name}: no {summary.name}")
            continue
        rows = summary.read_text().splitlines()
        header = rows[0].split(",") if rows else []
        for figure in parameters[name]["spec"]:
            if figure not in header:
                problems.append(f"{name}: no result {figure}")
        if len(rows) < 2:
            problems.append(f"{name}: no runs in {summary.name}")
        for plot, entry in parameters[name].get("plot", {}).items():
            if not (folder / f"{plot}{entry.get('suffix', '.png')}").is_file():
                problems.append(f"{name}: no plot {plot}")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check one CACE run of the OTA datasheet.")
    parser.add_argument("run_path")
    parser.add_argument("datasheet")
    parser.add_argument("patterns", nargs="+", help="parameters run, as given to cace -p")
    parser.add_argument("--skip", nargs="*", default=[], help="parameters skipped, as given to cace -sp")
    args = parser.parse_args(argv)
    problems = check(args.run_path, args.datasheet, args.patterns, args.skip)
    for problem in problems:
        print(f"CACE check: {problem}", file=sys.stderr)
    if not problems:
        print(f"CACE check: every parameter, result and plot of {' '.join(args.patterns)} is there")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
