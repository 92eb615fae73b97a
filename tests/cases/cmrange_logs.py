# ============================================================================
# cmrange_logs.py    Common-mode sweep logs and tb_cmrange decks
# ============================================================================

import re
import shutil
import subprocess
from pathlib import Path

from ideal_trim import run  # noqa: F401, the ngspice runner of every case script

ROOT = Path(__file__).parents[2]
NETLIST = ROOT / "build" / "netlist"
OTA = NETLIST / "ota.spice"
XSCHEMRC = ROOT / "cells" / "xschem" / "xschemrc"
VDD = 1.2
STEP = 0.005
GAIN_DB = 63.0


# ----------------------------------------------------------------------------
# Logs written by hand
# ----------------------------------------------------------------------------

def trapezoid(low, high, slope_low, slope_high, peak=80.0, start=0.03, stop=1.07, step=STEP):
    """Sweep points whose gain crosses GAIN_DB at low and high.

    The gain rises at slope_low and falls at slope_high (dB/V) and is flat at
    peak in between, so a crossing is exact when both of its neighbours lie
    on the slope.
    """
    points = []
    count = round((stop - start) / step)
    for index in range(count + 1):
        vin = round(start + index * step, 6)
        gain = min(peak, GAIN_DB + slope_low * (vin - low), GAIN_DB + slope_high * (high - vin))
        points.append((vin, gain))
    return points


def point_lines(points):
    """cm_point lines with six significant digits, as the bench's echo prints them."""
    return [f"cm_point = {vin:g} {gain:g}" for vin, gain in points]


def log_text(lines, vdd=VDD, count=None, omit=()):
    """A tb_cmrange log with the trim procedure's values ahead of the given cm_point lines.

    count is printed as cm_points (default: the number of lines), and omit
    leaves out the named values.
    """
    text = ["Circuit: ** sch_path: ota/xschem/tb_cmrange.sch",
            "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
            "gbw_test_mhz = 28.9528", "code_tail = 5", "code_sink = 4", "test_in_range = 1",
            "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
            "temp_c = 27", f"vdd_v = {vdd:g}", "temp_restore_c = 0", "vdd_restore_mv = 0"]
    for line in lines:
        text += ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
                 "Using SPARSE 1.3 as Direct Linear Solver", "No. of Data Rows : 1", line]
    text.append(f"cm_points = {len(lines) if count is None else count}")
    text = [line for line in text if line.split(" =")[0] not in omit]
    return "\n".join(text) + "\n"


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def xschem(schematic, folder, name, tcl="set undo_type memory"):
    """Netlist a schematic as the Makefile does, into folder."""
    if shutil.which("xschem") is None:
        raise RuntimeError("xschem is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC), "--tcl", tcl,
                    "-o", str(folder), "-N", name, str(schematic)],
                   cwd=ROOT, check=True, capture_output=True, stdin=subprocess.DEVNULL)
    netlist = folder / name
    if not netlist.is_file() or not netlist.stat().st_size:
        raise RuntimeError(f"xschem wrote no {name}")
    if "IS MISSING" in netlist.read_text():
        raise RuntimeError(f"{name}: a symbol is missing")
    return netlist


def bench_netlist(folder, bench="tb_cmrange"):
    built = NETLIST / f"{bench}.spice"
    if built.is_file():
        return built
    return xschem(ROOT / "ota" / "xschem" / f"{bench}.sch", folder, f"{bench}.spice")


def ota_netlist(folder):
    if OTA.is_file():
        return OTA
    return xschem(ROOT / "ota" / "xschem" / "ota.sch", folder, "ota.spice",
                  "set undo_type memory; set top_is_subckt 1")


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

# xschem copies the OTA's own schematic into the bench netlist. signoff drops
# that copy, and the deck built here drops it too, so only the included
# netlist is simulated.
OTA_COPY = re.compile(r"^\.subckt ota .*?^\.ends\s*$", re.S | re.M | re.I)


def deck(bench, ota, mos="tt", passives="typ", vdd=VDD, temp=None, codes=None):
    """The bench netlist with the kit's models, the OTA netlist and vdd.

    codes, a (tail, sink) pair, replaces the bench's own code parameters.
    """
    title, body = Path(bench).read_text().split("\n", 1)
    if not title.startswith("*"):
        raise ValueError(f"{bench}: the first line is no title line")
    body, copies = OTA_COPY.subn("", body)
    if copies > 1:
        raise ValueError(f"{bench}: {copies} copies of the OTA subcircuit")
    if codes is not None:
        body, found = re.subn(r"^\.param code_tail=\d+ code_sink=\d+$",
                              f".param code_tail={codes[0]} code_sink={codes[1]}", body, flags=re.M)
        if found != 1:
            raise ValueError(f"{bench}: no .param line of the codes")
    header = [title,
              f".lib cornerMOSlv.lib mos_{mos}",
              f".lib cornerRES.lib res_{passives}",
              f".lib cornerCAP.lib cap_{passives}",
              f".include {Path(ota).resolve()}",
              f".param vdd={vdd}"]
    if temp is not None:
        header.append(f".temp {temp}")
    return "\n".join(header) + "\n" + body


def printed_points(log):
    """(vin, gain) of every cm_point line, read apart from the post script."""
    points = []
    for line in Path(log).read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[:2] == ["cm_point", "="]:
            points.append((float(words[2]), float(words[3])))
    return points
