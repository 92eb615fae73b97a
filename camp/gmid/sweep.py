# ============================================================================
# sweep.py    ngspice sweep writing the gm/Id tables
# ============================================================================

import argparse
import math
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from camp.gmid import COLUMNS, CORNERS, DEVICES, GENERATOR, KIT_NAME, LENGTHS, TABLES

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "gmid"

WIDTH = 10.0         # um, total over the fingers
FINGERS = 4          # 2.5 um fingers, near the units of the OTA cells
VDS = 0.6            # V, magnitude
SUPPLY = 1.2         # V, PMOS source and body
VGS_START = 0.0      # V, magnitude
VGS_STOP = 1.2
VGS_STEP = 0.01
POINTS = 121
DIGITS = 5           # significant digits written, one more for gm_id

# The sweep starts at 0 V, because the lv NMOS reaches gm/Id = 18 only near
# |Vgs| = 0.1 V at ff, 125 C. Rows outside the limits below are dropped.
# Below gm/Id = 4 the device nears the triode edge at |Vds| = 0.6 V, and
# dropping those rows keeps each table near 60 kB.
ID_MIN = 1e-9        # A
GM_ID_MIN = 4.0      # 1/V
GM_ID_MAX = 40.0     # 1/V

# Measured columns, from the PSP operating point of each device inside the
# kit's subcircuit (@n.xm1.nsg13_lv_nmos[gm]) at every point of one .dc of
# |Vgs|. The other columns are computed from these. PSP gives the PMOS values
# as positive magnitudes.
#
#   id_a    ids (channel current)
#   gm_s    gm
#   gds_s   gds
#   cgg_f   cgg + cgsol + cgdol
#   vth_v   vth
#
# The PSP cgg leaves out the gate overlaps, so they are added. The sum matched
# the gate current of a 1 MHz AC run of single devices at tt and at ff, 125 C.
QUANTITIES = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "vth")


class SweepError(Exception):
    """One ngspice run failed or left an unusable value."""


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def instance(device, index):
    return f"n.xm{index + 1}.n{DEVICES[device]}"


def vectors(device):
    return [f"@{instance(device, index)}[{quantity}]"
            for index in range(len(LENGTHS)) for quantity in QUANTITIES]


def deck(device, corner):
    section, temperature = CORNERS[corner]
    model = DEVICES[device]
    lines = [
        f"gm/Id sweep of {model} at {corner}",
        f".lib cornerMOSlv.lib {section}",
        f".temp {temperature}",
    ]

    # Gate source is |Vgs| for both types.
    if device == "nmos":
        lines += [f"Vd d 0 {VDS}", f"Vgs g 0 {VGS_START}"]
        source = "0"
    else:
        lines += [f"Vs s 0 {SUPPLY}", f"Vd d 0 {SUPPLY - VDS:.3f}", f"Vgs s g {VGS_START}"]
        source = "s"
    for index, length in enumerate(LENGTHS):
        lines.append(f"Xm{index + 1} d g {source} {source} {model} w={WIDTH:g}u l={length:g}u ng={FINGERS}")

    names = vectors(device)
    lines += [
        ".control",
        "set num_threads=1",
        "save " + " ".join(names),
        f"dc Vgs {VGS_START} {VGS_STOP} {VGS_STEP}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata sweep.txt " + " ".join(names),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SweepError(f"PDK_ROOT is not set, so $PDK_ROOT/{KIT_NAME} cannot be found")
    kit = Path(root) / KIT_NAME
    if not (kit / "libs.tech" / "ngspice" / ".spiceinit").is_file():
        raise SweepError(f"{kit}/libs.tech/ngspice/.spiceinit does not exist")
    return kit


def run(kit, device, corner, build):
    name = f"{device}_{corner}"
    folder = build / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "sweep.cir").write_text(deck(device, corner))

    # PDK is set to another kit on some machines, and .spiceinit reads it.
    environment = dict(os.environ, PDK=KIT_NAME, PDK_ROOT=str(kit.parent), OMP_NUM_THREADS="1")
    started = time.monotonic()
    try:
        result = subprocess.run(["ngspice", "-b", "sweep.cir"], cwd=folder, env=environment,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise SweepError(f"{name}: ngspice cannot be started ({error})") from None
    (folder / "ngspice.log").write_text(result.stdout)
    elapsed = time.monotonic() - started

    log = os.path.relpath(folder / "ngspice.log")
    if result.returncode != 0:
        raise SweepError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    for line in result.stdout.splitlines():
        lowered = line.lower()
        if "error" in lowered or "fail" in lowered or "abort" in lowered:
            raise SweepError(f"{name}: ngspice printed {line.strip()!r}, see {log}")

    # ngspice prints the temperature it used, and a wrong .temp would pass silently.
    temperatures = {float(line.split("TEMP =")[1].split()[0])
                    for line in result.stdout.splitlines() if "Doing analysis at TEMP =" in line}
    if temperatures != {float(CORNERS[corner][1])}:
        raise SweepError(f"{name}: ngspice ran at TEMP {sorted(temperatures)}, not {CORNERS[corner][1]}, see {log}")

    return table(device, corner, read_sweep(folder / "sweep.txt", device, name)), elapsed


def read_sweep(path, device, name):
    if not path.is_file():
        raise SweepError(f"{name}: ngspice wrote no {path.name}")
    lines = path.read_text().splitlines()
    expected = vectors(device)
    header = lines[0].split() if lines else []
    if header[1:] != expected:
        raise SweepError(f"{name}: {path.name} does not hold the saved vectors")

    points = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise SweepError(f"{name}: {path.name}:{number} has {len(fields)} fields, {len(header)} expected")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SweepError(f"{name}: {path.name}:{number} holds {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise SweepError(f"{name}: {path.name}:{number} holds a value that is not finite")
        points.append(values)

    if len(points) != POINTS:
        raise SweepError(f"{name}: {path.name} holds {len(points)} points, {POINTS} expected")
    for step, values in enumerate(points):
        if abs(values[0] - (VGS_START + step * VGS_STEP)) > 1e-9:
            raise SweepError(f"{name}: {path.name} point {step} is at {values[0]} V")
    return points


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def table(device, corner, points):
    name = f"{device}_{corner}"
    rows = []
    for index, length in enumerate(LENGTHS):
        first = 1 + index * len(QUANTITIES)
        curve = []
        for step, values in enumerate(points):
            ids, gm, gds, cgg, cgsol, cgdol, vth = values[first:first + len(QUANTITIES)]
            if ids < ID_MIN:
                continue
            if gm <= 0 or gds <= 0 or cgg <= 0:
                raise SweepError(f"{name}: L = {length:g} um, vgs = {values[0]:.2f} V: "
                                 f"gm {gm:g}, gds {gds:g}, cgg {cgg:g} must be positive")
            cgg += cgsol + cgdol
            row = {
                "id_a":          ids,
                "gm_s":          gm,
                "gds_s":         gds,
                "cgg_f":         cgg,
                "gm_id":         gm / ids,
                "id_w_a_per_um": ids / WIDTH,
                "id_sq_a":       ids * length / WIDTH,
                "gm_gds":        gm / gds,
                "cgg_gm_s":      cgg / gm,
                "ft_hz":         gm / (2 * math.pi * cgg),
                "vth_v":         vth,
            }
            row = {column: float(f"{value:.{DIGITS}g}") for column, value in row.items()}
            row["gm_id"] = float(f"{gm / ids:.{DIGITS + 1}g}")
            curve.append({"l_um": length, "vgs_v": round(VGS_START + step * VGS_STEP, 2), **row})

        # The reader needs gm/Id to fall strictly with vgs, so the rows up to
        # the last one at the peak are dropped. The check runs on the values
        # as written, because gm/Id is flat to a few digits in weak inversion.
        curve = [row for row in curve if GM_ID_MIN <= row["gm_id"] <= GM_ID_MAX]
        if len(curve) < 2:
            raise SweepError(f"{name}: L = {length:g} um keeps {len(curve)} rows")
        peak = max(row["gm_id"] for row in curve)
        curve = curve[max(position for position, row in enumerate(curve) if row["gm_id"] == peak):]
        for lower, upper in zip(curve, curve[1:]):
            if not upper["gm_id"] < lower["gm_id"]:
                raise SweepError(f"{name}: L = {length:g} um, gm/Id rises at vgs = {upper['vgs_v']:.2f} V")
        rows += curve
    return rows


def text(device, corner, rows):
    section, temperature = CORNERS[corner]
    lines = [
        f"# generated by {GENERATOR} from $PDK_ROOT/{KIT_NAME} at {corner} ({section}, {temperature} C, "
        f"W = {WIDTH:g} um, ng = {FINGERS}, |Vds| = {VDS} V); do not edit",
        ",".join(COLUMNS),
    ]
    for row in rows:
        fields = [f"{row['l_um']:g}", f"{row['vgs_v']:.2f}"]
        fields += [f"{row[name]:g}" for name in COLUMNS[2:]]
        lines.append(",".join(fields))
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m camp.gmid.sweep",
                                     description="Sweep the lv MOS devices in ngspice and write the gm/Id tables.")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time (default 2)")
    parser.add_argument("--build", type=Path, default=BUILD, help="folder of the run folders (default build/gmid)")
    parser.add_argument("--tables", type=Path, default=TABLES, help="folder of the CSV tables (default camp/gmid)")
    options = parser.parse_args(argv)
    if options.jobs < 1:
        parser.error("--jobs must be 1 or more")

    try:
        kit = kit_root()
    except SweepError as error:
        print(f"gmid sweep failed: {error}", file=sys.stderr)
        return 1

    options.tables.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    runs = [(device, corner) for device in DEVICES for corner in CORNERS]
    failures = []
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        futures = {pool.submit(run, kit, device, corner, options.build.resolve()): (device, corner)
                   for device, corner in runs}
        for future, (device, corner) in futures.items():
            try:
                rows, elapsed = future.result()
            except SweepError as error:
                failures.append(str(error))
                continue
            path = options.tables / f"{device}_{corner}.csv"
            path.write_text(text(device, corner, rows))
            print(f"{os.path.relpath(path)}: {len(rows)} rows, {path.stat().st_size} bytes, ngspice {elapsed:.1f} s")

    for failure in failures:
        print(f"gmid sweep failed: {failure}", file=sys.stderr)
    print(f"{len(runs) - len(failures)} of {len(runs)} tables written in {time.monotonic() - started:.1f} s")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
