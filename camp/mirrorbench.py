# ============================================================================
# mirrorbench.py    Trim DNL, INL and mirror ratio from bench logs
# ============================================================================

import argparse
import math
import re
import sys
from pathlib import Path

BITS = 3
MOST_BITS = 6
SWEEPS = ("down", "up")
RATIO = 4.0

# A printed value is a bare name at the start of its line, followed by "=" and
# the value, so ngspice's own lines such as "Doing analysis at TEMP = 27" never
# match.
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")


class BenchError(Exception):
    """The log cannot give a figure (exit 2)."""


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_log(path):
    """Every printed value of a log, as raw strings under their names."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    printed = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            printed.setdefault(match.group(1), []).append(match.group(2))
    return printed


def value(printed, name, source="log"):
    """The one finite number printed under name."""
    texts = printed.get(name, [])
    if not texts:
        raise BenchError(f"{source}: {name} is not printed")
    if len(texts) > 1:
        raise BenchError(f"{source}: {name} is printed {len(texts)} times")
    try:
        number = float(texts[0])
    except ValueError:
        raise BenchError(f"{source}: {name} is not a number ({texts[0]!r})") from None
    if not math.isfinite(number):
        raise BenchError(f"{source}: {name} is {texts[0]}")
    return number


# ----------------------------------------------------------------------------
# Trim DNL
# ----------------------------------------------------------------------------

def sweeps(printed, source="log", bits=BITS):
    """Output currents of both sweeps, code 0 first."""
    bits = _bits(bits)
    return {sweep: [value(printed, f"iout_{sweep}_{code}", source) for code in range(2 ** bits)] for sweep in SWEEPS}


def dnl(currents):
    """Step DNL and endpoint INL of both sweeps, the worst step and the down/up gap.

    currents maps each sweep name to its 2**bits output currents, code 0 first.
    """
    steps = []           # (dnl in LSB, sweep, lower code)
    levels = []          # (inl in LSB, sweep, code)
    lsbs = {}
    for sweep, points in currents.items():
        top = len(points) - 1
        if top < 1 or top & (top + 1):
            raise BenchError(f"{sweep} sweep: {len(points)} codes, must be a power of 2 from 2 up")
        lsb = (points[-1] - points[0]) / top
        if not lsb > 0:
            raise BenchError(f"{sweep} sweep: LSB is {lsb:g} A, code {top} must sink more than code 0")
        lsbs[sweep] = lsb
        for code in range(top):
            steps.append(((points[code + 1] - points[code]) / lsb - 1, sweep, code))
        for code in range(top + 1):
            levels.append(((points[code] - points[0]) / lsb - code, sweep, code))

    worst = max(steps, key=lambda step: abs(step[0]))
    worst_inl = max(levels, key=lambda level: abs(level[0]))
    lsb = sum(lsbs.values()) / len(lsbs)
    gap = max(abs(down - up) for down, up in zip(*currents.values()))

    # the MSB step, from code 2**(n-1) - 1 to 2**(n-1), averaged over the sweeps
    msb = (len(next(iter(currents.values()))) - 1) // 2
    msb_steps = [step[0] for step in steps if step[2] == msb]
    return {
        "dnl_abs_lsb": abs(worst[0]),
        "dnl_max_lsb": max(step[0] for step in steps),
        "dnl_min_lsb": min(step[0] for step in steps),
        "dnl_worst_step": worst[2],
        "dnl_msb_lsb": sum(msb_steps) / len(msb_steps),
        "inl_abs_lsb": abs(worst_inl[0]),
        "inl_worst_code": worst_inl[2],
        "hysteresis_pct_lsb": 100 * gap / lsb,
    }, worst


def _bits(text):
    try:
        bits = int(text)
    except (TypeError, ValueError):
        raise BenchError(f"bits = {text!r}: must be a whole number from 1 to {MOST_BITS}") from None
    if isinstance(text, bool) or str(bits) != str(text).strip() or not 1 <= bits <= MOST_BITS:
        raise BenchError(f"bits = {text!r}: must be a whole number from 1 to {MOST_BITS}")
    return bits


# ----------------------------------------------------------------------------
# Mirror ratio
# ----------------------------------------------------------------------------

def ratio_error(printed, ratio=RATIO, source="log"):
    """Output-to-reference ratio and its error against the nominal ratio."""
    output = value(printed, "iout", source)
    reference = value(printed, "iref", source)
    if reference == 0:
        raise BenchError(f"{source}: iref is zero")
    measured = output / reference
    return {"ratio": measured, "ratio_error_pct": abs(measured / ratio - 1) * 100}


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def _ratio(text):
    number = float(text)
    if not (math.isfinite(number) and number > 0):
        raise argparse.ArgumentTypeError(f"ratio must be a positive number, not {text}")
    return number


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m camp.mirrorbench",
                                     description="Figures of the trim and mirror benches from an ngspice log.")
    commands = parser.add_subparsers(dest="command", required=True)
    trim = commands.add_parser("dnl", help="trim DNL and INL from iout_down_K and iout_up_K, K 0 to 2**bits - 1")
    trim.add_argument("log")
    trim.add_argument("--bits", default=str(BITS), help=f"trim bits, 1 to {MOST_BITS} (default {BITS})")
    mirror = commands.add_parser("ratio", help="ratio error from iout and iref")
    mirror.add_argument("log")
    mirror.add_argument("--ratio", type=_ratio, default=RATIO, help="nominal output-to-reference ratio (default 4)")
    options = parser.parse_args(argv)

    # A failed run prints its message to stderr and no figure at all.
    try:
        printed = read_log(options.log)
        if options.command == "dnl":
            figures, (worst, sweep, code) = dnl(sweeps(printed, options.log, options.bits))
        else:
            figures = ratio_error(printed, options.ratio, options.log)
    except BenchError as error:
        print(f"mirrorbench {options.command} failed: {error}", file=sys.stderr)
        return 2

    for name, number in figures.items():
        print(f"{name} = {number:.6g}")
    if options.command == "dnl":
        print(f"worst step: code {code} to {code + 1} of the {sweep} sweep, {worst:+.4f} LSB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
