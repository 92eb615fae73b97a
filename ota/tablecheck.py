# ============================================================================
# tablecheck.py    A bench's trim codes against the table's lookup
# ============================================================================

import decimal
import sys
from pathlib import Path

from . import calibrate
from . import spec as specification

NAMES = ("gbw_test_mhz", "code_tail", "code_sink")


class TableCheckError(Exception):
    """The run's codes cannot be checked (exit 1)."""


def read(path):
    """gbw_test as printed (its text and value) and the two codes."""
    path = Path(path)
    if not path.is_file():
        raise TableCheckError(f"{path}: missing")
    try:
        return specification.printed(path.read_text(errors="replace"), NAMES, path)
    except specification.SpecError as error:
        raise TableCheckError(str(error)) from None


def resolution(text):
    """Half a unit in the last printed digit."""
    return 0.5 * 10.0 ** decimal.Decimal(text).as_tuple().exponent


def allowed(table, text, value):
    """The pairs that a value printed as text may take: its band's, and a neighbour's within its last digit."""
    window = resolution(text)
    return {calibrate.lookup(table, value + step)[0] for step in (-window, 0.0, window)}


def code_error(table, found):
    """0 when the codes are a pair the lookup allows, else the number of codes off the band's pair."""
    codes = (round(found["code_tail"][1]), round(found["code_sink"][1]))
    pairs = allowed(table, *found["gbw_test_mhz"])
    if codes in pairs:
        return 0, codes, pairs
    pair, _ = calibrate.lookup(table, found["gbw_test_mhz"][1])
    return sum(code != wanted for code, wanted in zip(codes, pair)), codes, pairs


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m ota.tablecheck RUN_LOG", file=sys.stderr)
        return 2
    try:
        table = calibrate.read_table()
        error, codes, pairs = code_error(table, read(argv[0]))
    except (TableCheckError, calibrate.CalibrationError, decimal.InvalidOperation, ValueError, IndexError) as problem:
        print(f"tablecheck ERROR: {problem}", file=sys.stderr)
        return 1
    print(f"code_error = {error}")
    if error:
        print(f"tablecheck: codes {codes[0]}/{codes[1]}, the table gives "
              + " or ".join(f"{tail}/{sink}" for tail, sink in sorted(pairs)), file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
