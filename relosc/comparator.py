# ============================================================================
# comparator.py    Comparator delay over supply, temperature and die
# ============================================================================

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
SPICEINIT = KIT / "libs.tech" / "ngspice" / ".spiceinit"

# die: MOS, resistor and capacitor sections, resistor spread
DIES = {"tt": ("mos_tt", "res_typ", "cap_typ", 1.0),
        "ss": ("mos_ss", "res_wcs", "cap_wcs", 1.1),
        "ff": ("mos_ff", "res_bcs", "cap_bcs", 0.9)}
TRIM_POINT = (1.2, 27)
EXTREMES = [(1.08, -40), (1.08, 125), (1.32, -40), (1.32, 125)]

# The trim sets the ramp so that it reaches the die's own V_th in 45 ns at
# 27 C; V_th then follows the rppd's first-order TC over temperature.
RPPD_TC1 = 170e-6
RAMP = 45e-9
STOP = 70e-9
STEP = 10e-12
RUNS = 3

# ----------------------------------------------------------------------------
# Variants
# ----------------------------------------------------------------------------
# Sizes in um as (w, l, fingers) for the tail Mt, the input pair Mi and Mv,
# the mirror Ml and Mm, the trip stage Ms and its PMOS source Mk.

VARIANTS = {
    # pair on a tail from vbp, NMOS mirror, NMOS trip stage at the mirror level
    "a0": {"tail": (24, 1, 12), "pair": (4, 0.3, 2), "mirror": (0.5, 0.5, 1), "trip": (1, 0.5, 1),
           "source": (24, 1, 12)},
    # a0 with twice the tail, for more gm in the first stage
    "a1": {"tail": (48, 1, 24), "pair": (4, 0.3, 2), "mirror": (0.5, 0.5, 1), "trip": (1, 0.5, 1),
           "source": (24, 1, 12)},
    # a0 with a wider pair deeper in weak inversion and a smaller trip node
    "a2": {"tail": (24, 1, 12), "pair": (8, 0.3, 4), "mirror": (0.3, 0.3, 1), "trip": (0.6, 0.3, 1),
           "source": (24, 1, 12)},
    # a1 and a2 together
    "a3": {"tail": (48, 1, 24), "pair": (8, 0.3, 4), "mirror": (0.3, 0.3, 1), "trip": (0.6, 0.3, 1),
           "source": (24, 1, 12)},
}
CHOSEN = "a3"
TABLE = Path(__file__).parent / "comparator.toml"

# name, type, drain, gate, source, size
DEVICES = [("Mt", "pmos", "tail", "vbp", "vdd", "tail"),
           ("Mi", "pmos", "d", "inp", "tail", "pair"),
           ("Mv", "pmos", "o", "vth", "tail", "pair"),
           ("Ml", "nmos", "d", "d", "vss", "mirror"),
           ("Mm", "nmos", "o", "d", "vss", "mirror"),
           ("Ms", "nmos", "outb", "o", "vss", "trip"),
           ("Mk", "pmos", "outb", "vbp", "vdd", "source")]


def body(sizes):
    lines = []
    for name, kind, drain, gate, source, size in DEVICES:
        w, l, fingers = sizes[size]
        bulk = "vdd" if kind == "pmos" else "vss"
        lines.append(f"X{name} {drain} {gate} {source} {bulk} sg13_lv_{kind} w={w}u l={l}u ng={fingers}")
    return "\n".join(lines)


def design_threshold():
    # read late, because relosc.sizing imports this module
    from relosc import sizing
    return sizing.design_inputs()["design.threshold"]


def deck(sizes, die, vdd, temp, design):
    mos, res, cap, spread = DIES[die]
    slope = design * spread / RAMP
    threshold = design * spread * (1 + RPPD_TC1 * (temp - 27))
    crossing = threshold / slope
    return f"""* comparator delay, die {die}, {vdd} V, {temp} C
.lib {MODELS}/cornerMOSlv.lib {mos}
.lib {MODELS}/cornerRES.lib {res}
.lib {MODELS}/cornerCAP.lib {cap}
.temp {temp}
.option klu=0 reltol=1e-4

Vdd vdd 0 {vdd}
Vcmp vddc 0 {vdd}
Ibias vdd ibias 5u
XMb ibias ibias 0 0 sg13_lv_nmos w=4u l=2u ng=4
XMn vbp ibias 0 0 sg13_lv_nmos w=4u l=2u ng=4
XMp vbp vbp sp vdd sg13_lv_pmos w=180u l=4u ng=360
XSp sp 0 vdd vdd sg13_lv_pmos w=180u l=1u ng=360
Vth vth 0 {threshold:.5f}
Vin inp 0 pwl(0 0 {STOP} {slope * STOP:.5f})

.subckt cmp vdd vss vbp inp vth outb
{body(sizes)}
.ends
Xc vddc 0 vbp inp vth outb cmp

* two NAND2 inputs of the latch
XLp1 l1 outb vdd vdd sg13_lv_pmos w=1u l=0.13u
XLn1 l1 outb 0 0 sg13_lv_nmos w=1u l=0.13u
XLp2 l2 outb vdd vdd sg13_lv_pmos w=1u l=0.13u
XLn2 l2 outb 0 0 sg13_lv_nmos w=1u l=0.13u

.tran {STEP} {STOP}
.control
set num_threads=1
run
meas tran trip when v(outb)={vdd / 2} fall=1
let delay_ns = (trip - {crossing:.6e}) * 1e9
meas tran idle avg i(Vcmp) from=5n to=30n
meas tran busy avg i(Vcmp) from={STOP - 10e-9} to={STOP}
let idle_ua = -idle * 1e6
let busy_ua = -busy * 1e6
echo "delay_ns = $&delay_ns"
echo "idle_ua = $&idle_ua"
echo "busy_ua = $&busy_ua"
.endc
.end
"""


def simulate(sizes, die, vdd, temp, design):
    with tempfile.TemporaryDirectory(prefix="cmp_") as folder:
        folder = Path(folder)
        shutil.copy(SPICEINIT, folder / ".spiceinit")
        (folder / "cmp.sp").write_text(deck(sizes, die, vdd, temp, design))
        environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent), OMP_NUM_THREADS="1")
        done = subprocess.run(["ngspice", "-b", "cmp.sp"], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=600)
        found = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
        try:
            return float(found["delay_ns"]), float(found["idle_ua"]), float(found["busy_ua"])
        except (KeyError, ValueError):
            raise RuntimeError(f"{die} {vdd} V {temp} C: no delay\n{done.stdout[-2000:]}{done.stderr[-2000:]}")


def characterise(name, design):
    points = [(die, vdd, temp) for die in DIES for vdd, temp in [TRIM_POINT] + EXTREMES]
    with ThreadPoolExecutor(RUNS) as pool:
        return dict(zip(points, pool.map(lambda point: simulate(VARIANTS[name], *point, design), points)))


def table(name, results):
    worst = 0.0
    lines = [f"comparator {name}: delay in ns (change from the die's 1.2 V, 27 C), current in uA",
             "die  1.2 V 27 C     " + "  ".join(f"{v} V {t:>4} C      " for v, t in EXTREMES) + "  change  current"]
    for die in DIES:
        reference = results[(die, *TRIM_POINT)][0]
        cells, change, current = [], 0.0, 0.0
        for vdd, temp in [TRIM_POINT] + EXTREMES:
            delay, idle, _ = results[(die, vdd, temp)]
            change = max(change, abs(delay - reference))
            current = max(current, idle)
            cells.append(f"{delay:5.2f} ({delay - reference:+5.2f})")
        worst = max(worst, change)
        lines.append(f"{die:3}  " + "  ".join(cells) + f"  {change:6.2f}  {current:7.2f}")
    lines.append(f"worst change {worst:.2f} ns")
    return "\n".join(lines), worst


def toml(name, results, design):
    lines = ["# " + "=" * 76, "# comparator.toml    Simulated comparator delay and current", "# " + "=" * 76,
             f"# Generated by relosc/comparator.py from variant {name}; do not edit.", "",
             f'variant   = "{name}"', f"ramp_ns   = {RAMP * 1e9:g}", f"threshold = {design:g}", ""]
    for (die, vdd, temp), (delay, idle, busy) in results.items():
        lines += ["[[point]]", f'die      = "{die}"', f"vdd      = {vdd}", f"temp     = {temp}",
                  f"delay_ns = {delay:.4f}", f"idle_ua  = {idle:.4f}", f"busy_ua  = {busy:.4f}", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("variant", choices=sorted(VARIANTS))
    parser.add_argument("--write", action="store_true", help=f"write {TABLE.name} for the sizing")
    arguments = parser.parse_args(argv)
    design = design_threshold()
    results = characterise(arguments.variant, design)
    text, _ = table(arguments.variant, results)
    print(text)
    if arguments.write:
        TABLE.write_text(toml(arguments.variant, results, design))
    return 0


if __name__ == "__main__":
    sys.exit(main())
