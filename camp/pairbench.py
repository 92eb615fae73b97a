# ============================================================================
# pairbench.py    Ratio error of the interleaved cmim pair
# ============================================================================

import argparse
import sys

from .mirrorbench import BenchError, read_log, value


def ratio_error(printed, source="log"):
    """Each capacitor, A over B, and the mismatch of the two about their mean."""
    caps = {}
    for name in ("cap_a_pf", "cap_b_pf"):
        caps[name] = value(printed, name, source)
        if not caps[name] > 0:
            raise BenchError(f"{source}: {name} is {caps[name]:g}, must be a positive capacitance")
    a, b = caps["cap_a_pf"], caps["cap_b_pf"]
    return {**caps, "ratio": a / b, "ratio_error_pct": 200 * abs(a - b) / (a + b)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m camp.pairbench",
                                     description="Ratio error of two matched capacitors from an ngspice log "
                                                 "that prints cap_a_pf and cap_b_pf.")
    parser.add_argument("log")
    options = parser.parse_args(argv)
    try:
        figures = ratio_error(read_log(options.log), options.log)
    except BenchError as error:
        print(f"pairbench failed: {error}", file=sys.stderr)
        return 2
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
