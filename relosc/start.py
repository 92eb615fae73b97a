# ============================================================================
# start.py    Start-up times from the start bench's waveforms
# ============================================================================

import os
import sys
from pathlib import Path

TOLERANCE = 0.03
SETTLED_PERIODS = 4
ENABLE_POINT = 0.5
SUPPLY_POINT = 0.9
ENABLE_FILE = "start_enable.txt"
SUPPLY_FILE = "start_supply.txt"


class StartError(ValueError):
    """The waveforms give no start-up time."""


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read(path):
    """Columns of wrdata v(SIGNAL) v(clk): time, the signal that starts the clock, clk."""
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
        if len(values) != 4:
            raise StartError(f"{path}:{number}: {len(values)} columns, not 4")
        rows.append((values[0], values[1], values[3]))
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


def startup(columns, point):
    """Time from the starting signal crossing point times its high level to the settled clock."""
    times, signal, clock = columns
    high = max(signal)
    if not high > 0:
        raise StartError("the starting signal never rises")
    starts = rising(times, signal, point * high)
    if not starts:
        raise StartError("the starting signal has no rising edge")
    return (settled_end(rising(times, clock, high / 2), starts[0]) - starts[0]) * 1e9


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        folder = Path(argv[0])
    elif "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        print("start FAIL no run folder given and SIGNOFF_DIR unset", file=sys.stderr)
        return 1
    try:
        enable_ns = startup(read(folder / ENABLE_FILE), ENABLE_POINT)
        supply_ns = startup(read(folder / SUPPLY_FILE), SUPPLY_POINT)
    except StartError as error:
        print(f"start FAIL {error}", file=sys.stderr)
        return 1
    print(f"enable_ns = {enable_ns:.3f}")
    print(f"supply_ns = {supply_ns:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
