# ============================================================================
# plots.py    Bode plot and offset histogram for the datasheet
# ============================================================================

import argparse
import math
import os
import shutil
import statistics
import subprocess
import sys
from pathlib import Path

from . import spec as specification

ROOT = Path(__file__).parents[1]
SIGNOFF_RUN = ROOT / "build" / "signoff" / "ota"
RUNS = ROOT / "build" / "plots"
BODE_PNG = ROOT / "doc" / "ota_bode.png"
OFFSET_PNG = ROOT / "doc" / "ota_offset.png"
GENERATOR = "python3 -m ota.plots"

KIT = "ihp-sg13g2"
WRDATA = "wrdata bode.txt gain phase\n"
LEAST_POINTS = 20
AGREEMENT = {"gbw": 0.01, "pm_deg": 0.5}     # curve against the bench's own measures


class PlotError(Exception):
    """A figure cannot be made from what is on disk (exit 2)."""


# ----------------------------------------------------------------------------
# Reading signoff's run folder
# ----------------------------------------------------------------------------

def corners(limits=specification.LIMITS):
    """Corner names of the locked table, in its order."""
    found = [corner["name"] for corner in specification.read_toml(limits).get("corner", [])]
    if not found:
        raise PlotError(f"{limits}: no [[corner]]")
    return found


def printed(path, names):
    """The figures a run printed as name = value, each once and finite."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    try:
        found = specification.printed(path.read_text(errors="replace"), names, path)
    except specification.SpecError as error:
        raise PlotError(str(error)) from None
    return {name: number for name, (_, number) in found.items()}


def ac_figures(run=SIGNOFF_RUN, names=None):
    """gbw_mhz and pm_deg of the ac bench at every corner of the locked table."""
    return {corner: printed(Path(run) / "spec" / "ac" / corner / "run.log", ("gbw_mhz", "pm_deg"))
            for corner in (names or corners())}


def least(figures, name):
    """The corner where a figure is least; ties go to the corner listed first."""
    return min(figures, key=lambda corner: figures[corner][name])


def offsets(run, corner, count):
    """offset_mv of every mismatch sample signoff ran at one corner, in seed order."""
    folder = Path(run) / "spec" / "offset"
    samples = sorted(folder.glob(f"{corner}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if len(samples) != count:
        raise PlotError(f"{folder}: {len(samples)} samples at {corner}, the offset row runs {count}")
    return [printed(path / "run.log", ("offset_mv",))["offset_mv"] for path in samples]


def spread(values):
    mean, sigma = statistics.fmean(values), statistics.stdev(values)
    return {"mean_mv": mean, "sigma_mv": sigma, "low_mv": mean - 3 * sigma, "high_mv": mean + 3 * sigma}


def widest(run, names, count):
    """Each corner's samples and spread, and the corner whose 3-sigma end lies furthest from zero."""
    found = {corner: offsets(run, corner, count) for corner in names}
    spreads = {corner: spread(values) for corner, values in found.items()}
    worst = max(names, key=lambda corner: (max(-spreads[corner]["low_mv"], spreads[corner]["high_mv"]),
                                           -names.index(corner)))
    return found, spreads, worst


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def bode_deck(text):
    """signoff's ac run deck with the loop gain and phase written out after its measures."""
    end = text.rfind("\n.endc")
    if end < 0 or "let phase" not in text:
        raise PlotError("the ac run deck has no .endc or no phase vector")
    return text[:end + 1] + WRDATA + text[end + 1:]


def read_bode(path):
    """Frequency, gain in dB and phase in deg from wrdata's columns (f, gain, f, phase)."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise PlotError(f"{path}:{number}: {line.strip()!r} is not four numbers") from None
        if len(values) != 4 or values[0] != values[2] or not all(map(math.isfinite, values)):
            raise PlotError(f"{path}:{number}: {line.strip()!r} is not f, gain, f, phase")
        rows.append((values[0], values[1], values[3]))
    if len(rows) < LEAST_POINTS:
        raise PlotError(f"{path}: {len(rows)} points, at least {LEAST_POINTS} needed")
    return [row[0] for row in rows], [row[1] for row in rows], [row[2] for row in rows]


def unity(frequency, gain, phase):
    """Unity-gain frequency (first falling crossing, log-linear) and phase margin there."""
    for index in range(1, len(gain)):
        if gain[index - 1] > 0 >= gain[index]:
            share = gain[index - 1] / (gain[index - 1] - gain[index])
            low, high = math.log10(frequency[index - 1]), math.log10(frequency[index])
            lag = phase[index - 1] + share * (phase[index] - phase[index - 1])
            return 10 ** (low + share * (high - low)), 180 + lag
    raise PlotError("the loop gain never falls through 0 dB")


def run_bode(run, corner, folder):
    """signoff's ac deck of one corner run again, with the curve written out."""
    source = Path(run) / "spec" / "ac" / corner
    for name in ("run.sp", "cells.spice"):
        if not (source / name).is_file():
            raise PlotError(f"{source / name}: missing, run signoff run signoff/ota.toml first")
    target = Path(folder) / corner
    shutil.rmtree(target, ignore_errors=True)
    target.mkdir(parents=True)
    shutil.copy(source / "cells.spice", target / "cells.spice")
    spiceinit = Path(os.environ.get("PDK_ROOT", "")) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise PlotError(f"{spiceinit}: missing")
    shutil.copy(spiceinit, target / ".spiceinit")
    (target / "run.sp").write_text(bode_deck((source / "run.sp").read_text()))
    with open(target / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=target, stdout=log, stderr=subprocess.STDOUT,
                              env={**os.environ, "PDK": KIT})
    if done.returncode != 0:
        raise PlotError(f"{target}: ngspice exit {done.returncode}, see run.log")
    curve = read_bode(target / "bode.txt")
    figures = printed(target / "run.log", ("gbw_mhz", "pm_deg", "code_tail", "code_sink"))
    crossing, margin = unity(*curve)
    if abs(crossing / 1e6 / figures["gbw_mhz"] - 1) > AGREEMENT["gbw"] or abs(margin - figures["pm_deg"]) > AGREEMENT["pm_deg"]:
        raise PlotError(f"{corner}: the curve crosses at {crossing / 1e6:.3f} MHz with {margin:.2f} deg, the bench "
                        f"measured {figures['gbw_mhz']:.3f} MHz and {figures['pm_deg']:.2f} deg")
    return curve, figures


# ----------------------------------------------------------------------------
# Pictures
# ----------------------------------------------------------------------------

def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    return pyplot


def draw_bode(curves, png, note):
    pyplot = _pyplot()
    figure, (top, bottom) = pyplot.subplots(2, 1, sharex=True, figsize=(7, 6))
    for label, ((frequency, gain, phase), figures) in curves.items():
        name = (f"{label}: {figures['gbw_mhz']:.1f} MHz, {figures['pm_deg']:.1f} deg, "
                f"pair {figures['code_tail']:.0f}/{figures['code_sink']:.0f}")
        top.semilogx(frequency, gain, label=name)
        bottom.semilogx(frequency, phase, label=name)
    top.axhline(0, color="grey", linewidth=0.8)
    bottom.axhline(-180, color="grey", linewidth=0.8)
    top.set_ylabel("loop gain (dB)")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.legend(fontsize=8)
    top.grid(True, which="both", linewidth=0.3)
    bottom.grid(True, which="both", linewidth=0.3)
    figure.suptitle(note, fontsize=9)
    figure.tight_layout()
    figure.savefig(png, dpi=100)
    pyplot.close(figure)


def draw_offsets(samples, spreads, limits, png, note):
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(len(samples), 1, sharex=True, figsize=(7, 2.6 * len(samples)))
    for axis, (corner, values) in zip(axes if len(samples) > 1 else [axes], samples.items()):
        found = spreads[corner]
        axis.hist(values, bins=20, color="steelblue")
        for end in ("low_mv", "high_mv"):
            axis.axvline(found[end], color="darkorange", linestyle="--")
        for end in limits:
            axis.axvline(end, color="red")
        axis.set_title(f"{corner}: mean {found['mean_mv']:.2f} mV, sigma {found['sigma_mv']:.2f} mV, "
                       f"3 sigma {found['low_mv']:.2f} to {found['high_mv']:.2f} mV ({len(values)} samples)", fontsize=9)
        axis.set_ylabel("samples")
    (axes[-1] if len(samples) > 1 else axes).set_xlabel("input offset (mV)")
    figure.suptitle(note, fontsize=9)
    figure.tight_layout()
    figure.savefig(png, dpi=100)
    pyplot.close(figure)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def offset_limit(limits=specification.LIMITS):
    row = specification.locked_rows(limits).get("offset_3sigma")
    if row is None or not {"min", "max", "samples"} <= set(row):
        raise PlotError(f"{limits}: row offset_3sigma needs min, max and samples")
    return (float(row["min"]), float(row["max"])), int(row["samples"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Datasheet pictures from a signoff run of the OTA.")
    parser.add_argument("what", choices=["bode", "offset"])
    parser.add_argument("--run", default=str(SIGNOFF_RUN), help="signoff's run folder (default build/signoff/ota)")
    parser.add_argument("--note", required=True, help="the run that made the figures, written on the picture")
    options = parser.parse_args(argv)
    try:
        names = corners()
        if options.what == "bode":
            figures = ac_figures(options.run, names)
            chosen = {"tt": "tt", "least GBW": least(figures, "gbw_mhz"), "least PM": least(figures, "pm_deg")}
            curves = {}
            for label, corner in chosen.items():
                curve, found = run_bode(options.run, corner, RUNS)
                crossing, margin = unity(*curve)
                curves[f"{corner} ({label})" if label != "tt" else "tt"] = (curve, found)
                print(f"{corner}: {label}, curve {crossing / 1e6:.3f} MHz {margin:.2f} deg, "
                      f"bench {found['gbw_mhz']:.3f} MHz {found['pm_deg']:.2f} deg")
            draw_bode(curves, BODE_PNG, options.note)
            print(f"wrote {BODE_PNG.relative_to(ROOT)}")
        else:
            limits, count = offset_limit()
            samples, spreads, worst = widest(options.run, names, count)
            for corner in names:
                found = spreads[corner]
                print(f"{corner}: mean {found['mean_mv']:.3f} sigma {found['sigma_mv']:.3f} "
                      f"ends {found['low_mv']:.3f} {found['high_mv']:.3f} mV")
            chosen = ["tt"] + ([worst] if worst != "tt" else [])
            draw_offsets({corner: samples[corner] for corner in chosen}, spreads, limits, OFFSET_PNG, options.note)
            print(f"widest corner {worst}; wrote {OFFSET_PNG.relative_to(ROOT)}")
    except (PlotError, specification.SpecError) as error:
        print(f"plots ERROR: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
