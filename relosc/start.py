# ============================================================================
# start.py    Start-up times from the start bench's waveforms
# ============================================================================

import os
import sys
from pathlib import Path

TOLERANCE = 0.03
SETTLED_PERIODS = 4
SUPPLY_POINT = 0.9


class StartError(ValueError):
    """The waveforms give no start-up time."""


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read(path):
    """Columns of wrdata v(en) v(clk) v(vdd2) v(clk2): time, en, clk, vdd2, clk2."""
    path = Path(path)
    if not path.is_file():
        raise StartError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise StartError(f"{path}:{number}: not a number") from None
        if len(values) != 8:
            raise StartError(f"{path}:{number}: {len(values)} columns, not 8")
        rows.append((values[0], values[1], values[3], values[5], values[7]))
    if len(rows) < 2:
        raise StartError(f"{path}: no waveform")
    return [list(column) for column in zip(*rows)]


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def rising(times, values, level):
    edges = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if before < level <= after:
            share = (level - before) / (after - before)
            edges.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return edges


def settled_end(edges, start):
    """End of the first period from which every later period is within 3 % of the settled one.

    The settled period is the mean of the last four. A waveform whose last four
    periods are not within 3 % of their mean has not settled and fails.
    """
    edges = [edge for edge in edges if edge >= start]
    periods = [later - earlier for earlier, later in zip(edges, edges[1:])]
    if len(periods) < SETTLED_PERIODS + 1:
        raise StartError(f"{len(periods)} periods after {start * 1e9:.1f} ns, too few to settle")
    settled = sum(periods[-SETTLED_PERIODS:]) / SETTLED_PERIODS
    within = [abs(period / settled - 1) <= TOLERANCE for period in periods]
    if not all(within[-SETTLED_PERIODS:]):
        raise StartError("the last periods differ by more than 3 %, so the clock never settles")
    first = len(within)
    while first > 0 and within[first - 1]:
        first -= 1
    return edges[first + 1]


def startup(columns):
    times, enable, clock, supply, clock_supplied = columns
    enable_high, supply_high = max(enable), max(supply)
    if not enable_high > 0 or not supply_high > 0:
        raise StartError("en or vdd2 never rises")
    enable_edges = rising(times, enable, enable_high / 2)
    supply_edges = rising(times, supply, SUPPLY_POINT * supply_high)
    if not enable_edges or not supply_edges:
        raise StartError("en or vdd2 has no rising edge")
    enable_at, supply_at = enable_edges[0], supply_edges[0]
    enable_ns = settled_end(rising(times, clock, enable_high / 2), enable_at) - enable_at
    supply_ns = settled_end(rising(times, clock_supplied, supply_high / 2), supply_at) - supply_at
    return enable_ns * 1e9, supply_ns * 1e9


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        path = Path(argv[0])
    elif "SIGNOFF_DIR" in os.environ:
        path = Path(os.environ["SIGNOFF_DIR"]) / "start.txt"
    else:
        print("start FAIL no waveform file given and SIGNOFF_DIR unset", file=sys.stderr)
        return 1
    try:
        enable_ns, supply_ns = startup(read(path))
    except StartError as error:
        print(f"start FAIL {error}", file=sys.stderr)
        return 1
    print(f"enable_ns = {enable_ns:.3f}")
    print(f"supply_ns = {supply_ns:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
