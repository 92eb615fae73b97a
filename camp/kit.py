# ============================================================================
# kit.py    SG13G2 kit loading, layers and checked sizes
# ============================================================================

import math
import os
import shutil
import sys
import tempfile
from pathlib import Path

import klayout.db as db

KIT = "ihp-sg13g2"
LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"
GRID = 0.005

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

LAYERS = {
    "activ":       (1, 0),
    "gatpoly":     (5, 0),
    "cont":        (6, 0),
    "metal1":      (8, 0),
    "metal1_pin":  (8, 2),
    "psd":         (14, 0),
    "via1":        (19, 0),
    "metal2":      (10, 0),
    "metal2_pin":  (10, 2),
    "via2":        (29, 0),
    "metal3":      (30, 0),
    "metal3_pin":  (30, 2),
    "nwell":       (31, 0),
    "mim":         (36, 0),
    "metal4":      (50, 0),
    "metal4_pin":  (50, 2),
    "metal5":      (67, 0),
    "metal5_pin":  (67, 2),
    "topvia1":     (125, 0),
    "topmetal1":   (126, 0),
    "topmetal1_pin": (126, 2),
    "topvia2":     (133, 0),
    "topmetal2":   (134, 0),
    "topmetal2_pin": (134, 2),
    "text":        (63, 0),
}

DEVICES = {
    "nmos": ("nmos", "sg13_lv_nmos"),
    "pmos": ("pmos", "sg13_lv_pmos"),
}

_loaded = None


# ----------------------------------------------------------------------------
# PCell library
# ----------------------------------------------------------------------------

def load(kit=KIT):
    """Register SG13_dev once and return it."""
    global _loaded
    if kit != KIT:
        raise ValueError(f"kit = {kit!r}: legal kits are {KIT!r}")
    if _loaded is not None:
        return _loaded

    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError(f"PDK_ROOT is not set: CAMP looks for $PDK_ROOT/{KIT}/libs.tech/klayout/python")
    python = Path(root) / KIT / "libs.tech" / "klayout" / "python"
    api = python / "pycell4klayout-api" / "source" / "python"
    for folder in (python / "sg13g2_pycell_lib", api):
        if not folder.is_dir():
            raise RuntimeError(f"the {KIT} kit is incomplete: {folder} is missing")

    # SG13_dev registers itself only when both folders are on the path first.
    for folder in (str(api), str(python)):
        if folder not in sys.path:
            sys.path.insert(0, folder)

    # The kit writes each preprocessed module to a fixed name in the temporary
    # folder and removes it after import, so processes loading it at once
    # delete each other's files. The import gets a folder of its own.
    private = tempfile.mkdtemp(prefix="camp-kit-")
    saved = tempfile.tempdir
    tempfile.tempdir = private
    try:
        import sg13g2_pycell_lib  # noqa: F401
    finally:
        tempfile.tempdir = saved
        shutil.rmtree(private, ignore_errors=True)

    library = db.Library.library_by_name(LIBRARY)
    if library is None:
        raise RuntimeError(f"{python}: sg13g2_pycell_lib was imported but registered no library {LIBRARY}")
    _loaded = library
    return library


def new_layout(kit=KIT):
    load(kit)
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = TECHNOLOGY
    return layout


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def pcell(layout, name, **params):
    """A variant of a kit PCell; parameters in um are passed as strings."""
    load()
    text = {key: (f"{value:.4f}".rstrip("0").rstrip(".") + "u" if isinstance(value, float) else value)
            for key, value in params.items()}
    cell = layout.create_cell(name, LIBRARY, text)
    if cell is None:
        raise ValueError(f"device = {name!r}: {LIBRARY} has no such PCell")
    return cell


# ----------------------------------------------------------------------------
# Checked sizes
# ----------------------------------------------------------------------------

def on_grid(name, value, low=None, high=None):
    """A size in um on the 5 nm grid, or ValueError naming it."""
    legal = f"{low} um to {high} um on the {GRID * 1000:.0f} nm grid" if low is not None else f"the {GRID * 1000:.0f} nm grid"
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise ValueError(f"{name} = {value!r}: must be a number in um, legal range {legal}")
    steps = round(value / GRID)
    if abs(steps * GRID - value) > 1e-9:
        nearest = _nearest(value, GRID, low, high)
        raise ValueError(f"{name} = {value} um: off the grid, nearest legal {nearest}; legal range {legal}")
    if low is not None and value < low - 1e-9 or high is not None and value > high + 1e-9:
        raise ValueError(f"{name} = {value} um: out of range, legal range {legal}")
    return round(steps * GRID, 4)


def _nearest(value, step, low=None, high=None):
    """The legal values on the step's grid next below and above value, within low and high, as words."""
    below = round(math.floor(value / step + 1e-9) * step, 4)
    above = round(math.ceil(value / step - 1e-9) * step, 4)
    found = [candidate for candidate in (below, above)
             if (low is None or candidate >= low - 1e-9) and (high is None or candidate <= high + 1e-9)]
    if len(found) == 2:
        return f"values {found[0]:g} um below and {found[1]:g} um above"
    return f"value {found[0]:g} um {'above' if found[0] > value else 'below'}" if found else "value none"


def finger_width(name, value):
    """Widths under 0.3 um must be a multiple of 10 nm, or the PCell draws no contacts."""
    value = on_grid(name, value, 0.15, 100.0)
    if value < 0.3 and round(value * 1000) % 10:
        nearest = _nearest(value, 0.01, 0.15, 100.0)
        raise ValueError(f"{name} = {value} um: below 0.3 um a finger must be a multiple of 10 nm (0.15 um to 0.3 um), "
                         f"nearest legal {nearest}")
    return value


def count(name, value, low=1, high=64, even=False):
    if not isinstance(value, int) or isinstance(value, bool):
        raise ValueError(f"{name} = {value!r}: must be a whole number from {low} to {high}")
    if value < low or value > high:
        raise ValueError(f"{name} = {value}: legal range is {low} to {high}")
    if even and value % 2:
        raise ValueError(f"{name} = {value}: the pattern needs an even number from {low} to {high}")
    return value


def device(name, value):
    if value not in DEVICES:
        raise ValueError(f"{name} = {value!r}: legal devices are {', '.join(DEVICES)}")
    return value


def snap_out(box):
    """The smallest box on the grid that holds box."""
    def down(value):
        return round(math.floor(value / GRID + 1e-9) * GRID, 4)

    def up(value):
        return round(math.ceil(value / GRID - 1e-9) * GRID, 4)

    return db.DBox(down(box.left), down(box.bottom), up(box.right), up(box.top))


def um(value):
    """um to database units."""
    return int(round(value * 1000))


# ----------------------------------------------------------------------------
# Reading a GDS
# ----------------------------------------------------------------------------

class GdsError(Exception):
    """A GDS that cannot be read, or has no single top cell."""


def read_gds(path, cell=None, several="the check needs exactly one"):
    """The layout and its named cell, or its one top cell."""
    path = Path(path)
    if not path.is_file():
        raise GdsError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GdsError(f"{path}: cannot be read ({str(error).splitlines()[0]})") from None

    if cell is not None:
        top = layout.cell(cell)
        if top is None:
            raise GdsError(f"{path}: has no cell {cell!r}")
        return layout, top
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(top.name for top in tops)) or "none"
        raise GdsError(f"{path}: {len(tops)} top cells ({names}), {several}")
    return layout, tops[0]
