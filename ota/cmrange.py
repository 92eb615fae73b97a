# ============================================================================
# cmrange.py    Input common-mode range from the buffer sweep
# ============================================================================

import argparse
import math
import sys
from collections import namedtuple
from pathlib import Path

from camp.mirrorbench import BenchError, read_log, value

# range limit and sweep checks (DR-12)
GAIN_DB       = 63.0
MIN_POINTS    = 10
FINE_STEP_V   = 0.005   # across each crossing that sets a figure
COARSE_STEP_V = 0.040   # anywhere else
STEP_SLACK_V  = 1e-5    # vin is printed with six significant digits

Point = namedtuple("Point", "vin gain")
Range = namedtuple("Range", "low high rise fall")


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def number(text, what):
    try:
        result = float(text)
    except ValueError:
        raise BenchError(f"{what} is not a number ({text!r})") from None
    if not math.isfinite(result):
        raise BenchError(f"{what} is {text}")
    return result


def sweep(printed, source="log"):
    """Supply and sweep points of a log, checked for order and spacing."""
    vdd = value(printed, "vdd_v", source)
    if not vdd > 0:
        raise BenchError(f"{source}: vdd_v is {vdd:g} V")

    texts = printed.get("cm_point", [])
    count = value(printed, "cm_points", source)
    if count != len(texts):
        raise BenchError(f"{source}: cm_points is {count:g} but the log holds {len(texts)} points")
    if len(texts) < MIN_POINTS:
        raise BenchError(f"{source}: {len(texts)} points, at least {MIN_POINTS} are needed")

    points = []
    for index, text in enumerate(texts, 1):
        fields = text.split()
        if len(fields) != 2:
            raise BenchError(f"{source}: cm_point {index} is garbled ({text!r})")
        points.append(Point(number(fields[0], f"{source}: vin of cm_point {index}"),
                            number(fields[1], f"{source}: gain of cm_point {index}")))

    for previous, point in zip(points, points[1:]):
        if point.vin == previous.vin:
            raise BenchError(f"{source}: the point at {point.vin:g} V is printed twice")
        if point.vin < previous.vin:
            raise BenchError(f"{source}: vin falls from {previous.vin:g} V to {point.vin:g} V")

    for previous, point in zip(points, points[1:]):
        if point.vin - previous.vin > COARSE_STEP_V + STEP_SLACK_V:
            gap = (point.vin - previous.vin) * 1e3
            raise BenchError(f"{source}: {gap:.4g} mV from {previous.vin:g} V to the next point, "
                             f"the sweep steps {COARSE_STEP_V * 1e3:g} mV at most")
    return vdd, points


# ----------------------------------------------------------------------------
# Range
# ----------------------------------------------------------------------------

def crossing(below, above):
    """Input voltage where the straight line between two points meets GAIN_DB."""
    return below.vin + (GAIN_DB - below.gain) * (above.vin - below.vin) / (above.gain - below.gain)


def gain_at(points, vin):
    for left, right in zip(points, points[1:]):
        if left.vin <= vin <= right.vin:
            return left.gain + (vin - left.vin) * (right.gain - left.gain) / (right.vin - left.vin)
    raise BenchError(f"vdd/2 ({vin:g} V) lies outside the sweep, "
                     f"{points[0].vin:g} V to {points[-1].vin:g} V")


def ranges(points):
    """Every stretch of the sweep at or above GAIN_DB, with the point pairs around its ends."""
    for end, point in (("first", points[0]), ("last", points[-1])):
        if point.gain >= GAIN_DB:
            raise BenchError(f"the loop gain is {point.gain:g} dB at the {end} point ({point.vin:g} V), "
                             f"so the sweep cuts the range")
    found = []
    for left, right in zip(points, points[1:]):
        if left.gain < GAIN_DB <= right.gain:
            rise = (left, right)
        elif right.gain < GAIN_DB <= left.gain:
            found.append(Range(crossing(*rise), crossing(right, left), rise, (left, right)))
    if not found:
        best = max(points, key=lambda point: point.gain)
        raise BenchError(f"no point reaches {GAIN_DB:g} dB, the best is {best.gain:g} dB at {best.vin:g} V")
    return found


def spans(found):
    return ", ".join(f"{span.low:.4f} to {span.high:.4f} V" for span in found)


def check_resolved(span):
    """Both ends of the range given must come from points at most FINE_STEP_V apart."""
    for end, (left, right) in (("low", span.rise), ("high", span.fall)):
        if right.vin - left.vin > FINE_STEP_V + STEP_SLACK_V:
            gap = (right.vin - left.vin) * 1e3
            raise BenchError(f"the {end} end lies between points {gap:.4g} mV apart "
                             f"({left.vin:g} and {right.vin:g} V), "
                             f"it needs {FINE_STEP_V * 1e3:g} mV steps at most")


def common_mode_range(vdd, points):
    """Figures of the range that holds vdd/2, and the list of every range."""
    middle = vdd / 2
    found = ranges(points)
    holding = [span for span in found if span.low <= middle <= span.high]
    if len(found) == 1:
        span = found[0]
    elif holding:
        span = holding[0]
    else:
        raise BenchError(f"{len(found)} separate ranges ({spans(found)}) and none holds vdd/2 ({middle:g} V)")
    check_resolved(span)

    return {
        "cm_low_v": span.low,
        "cm_high_v": span.high,
        "cm_low_frac": span.low / vdd,
        "cm_high_frac": span.high / vdd,
        "cm_margin_mv": min(middle - span.low, span.high - middle) * 1e3,
        "gain_at_mid_db": gain_at(points, middle),
    }, found


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ota.cmrange",
                                     description="Input common-mode range of the OTA buffer from the "
                                                 "tb_cmrange log: where the loop gain holds "
                                                 f"{GAIN_DB:g} dB or more.")
    parser.add_argument("log")
    options = parser.parse_args(argv)

    # A failed run prints its message to stderr and no figure at all.
    try:
        vdd, points = sweep(read_log(Path(options.log)), options.log)
        figures, found = common_mode_range(vdd, points)
    except BenchError as error:
        print(f"cmrange failed: {error}", file=sys.stderr)
        return 2

    for name, figure in figures.items():
        print(f"{name} = {figure:.6g}")
    if len(found) > 1:
        print(f"{len(found)} separate ranges at or above {GAIN_DB:g} dB ({spans(found)}), "
              f"the one holding vdd/2 is given")
    return 0


if __name__ == "__main__":
    sys.exit(main())
