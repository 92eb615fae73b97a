# ============================================================================
# ideal_trim.py    Ideal mirror_trim decks and bench logs
# ============================================================================

import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).parents[2]
NETLIST = ROOT / "build" / "netlist" / "tb_trim.spice"
VDD = 1.2
RREF = 50e3          # ohm, sets the iref node at 0.5 V with 10 uA
BASE = 3             # units of the base leg
WEIGHTS = (1, 2, 4)  # units of the trim legs b0, b1, b2


def leg4_weight(dnl):
    """Weight of the 4-unit leg that puts the 3 to 4 step at dnl LSB.

    With w2 = 4 + d, the LSB is (7 + d) / 7 units and the 3 to 4 step is
    1 + d units, so its DNL is 6 d / (7 + d). The other steps get -d / (7 + d).
    """
    return 4 + 7 * dnl / (6 - dnl)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def subckt(weights=WEIGHTS, fail_code=None):
    """Ideal mirror_trim with B-source legs switched by the bit voltages.

    fail_code adds a node whose operating point has no solution at that code
    only: a square root of a sum that is negative there and nowhere else.
    """
    unit = f"v(iref, vss) / {RREF:g}"
    lines = [".subckt mirror_trim iref out vcas b0 b1 b2 vdd vss",
             f"Rref iref vss {RREF:g}",
             f"Bbase out vss I = {BASE} * {unit}"]
    for bit, weight in enumerate(weights):
        lines.append(f"Bleg{bit} out vss I = {weight!r} * {unit} * v(b{bit}, vss) / {VDD}")
    if fail_code is not None:
        terms = [f"({VDD} - v(b{bit}, vss))" if fail_code >> bit & 1 else f"v(b{bit}, vss)" for bit in range(3)]
        lines.append(f"Bfail nfail vss V = sqrt({' + '.join(terms)} - 0.5)")
        lines.append("Rfail nfail vss 1k")
    lines.append(".ends mirror_trim")
    return "\n".join(lines) + "\n"


def deck(cell, netlist=NETLIST):
    """The netlisted trim bench with the given cell and vdd, title line kept."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise FileNotFoundError(f"{netlist} is missing, run make netlists")
    title, body = netlist.read_text().split("\n", 1)
    if not any(line.split()[-1:] == ["mirror_trim"] for line in body.splitlines() if line.lower().startswith("x")):
        raise ValueError(f"{netlist} holds no mirror_trim instance")
    return f"{title}\n.param vdd={VDD}\n{cell}{body}"


def run(text, folder):
    """Run a deck with ngspice in its own folder and return (exit code, log)."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set")
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise RuntimeError("ngspice is not on PATH")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder)
    (folder / "deck.sp").write_text(text)

    # The kit's .spiceinit reads PDK, which names another kit on some machines.
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    log = folder / "run.log"
    with open(log, "w") as stream:
        code = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, env=env, stdout=stream,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    return code, log


# ----------------------------------------------------------------------------
# Logs written by hand
# ----------------------------------------------------------------------------

def currents(steps, base=30e-6, lsb=10e-6):
    """Output currents of codes 0 to n from n step sizes in LSB."""
    points = [base]
    for step in steps:
        points.append(points[-1] + step * lsb)
    return points


def log_text(down, up, iref=10e-6, drop=(), extra=()):
    """A trim bench log in ngspice's print format.

    drop leaves out the named values, and extra lines are added at the end.
    """
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    values = [(f"iout_down_{code}", down[code]) for code in range(len(down) - 1, -1, -1)]
    values += [("iref", iref)] + [(f"iout_up_{code}", up[code]) for code in range(len(up))]
    for name, number in values:
        if name not in drop:
            lines.append(f"{name} = {number:.10e}")
    return "\n".join(lines + list(extra)) + "\n"
