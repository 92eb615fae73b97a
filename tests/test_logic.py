# ============================================================================
# test_logic.py    Inverter and NAND2 parameters, builds and bench
# ============================================================================

import re
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from camp import kit, logic

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import ideal_trim as spice  # noqa: E402

ROOT = Path(__file__).parents[1]
BENCH = ROOT / "build" / "netlist" / "tb_logic.spice"
GATES = {"inv": logic.inverter, "nand2": logic.nand2}
GOOD = {"wn": 1.0, "wp": 1.0, "l": 0.13, "fingers": 1}
VDD = 1.2


def texts(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    return {shape.text.string for index in layout.layer_indexes() for shape in top.each_shape(index) if shape.is_text()}


# ----------------------------------------------------------------------------
# Bad parameters
# ----------------------------------------------------------------------------

BAD = [
    ({"wn": 0.502}, "wn = 0.502 um: ", "0.15 um to 100.0 um"),
    ({"wn": 0.1}, "wn = 0.1 um: ", "0.15 um to 100.0 um"),
    ({"wp": 100.005}, "wp = 100.005 um: ", "0.15 um to 100.0 um"),
    ({"wp": 0.255}, "wp = 0.255 um: ", "multiple of 10 nm (0.15 um to 0.3 um)"),
    ({"wn": 0.295}, "wn = 0.295 um: ", "multiple of 10 nm (0.15 um to 0.3 um)"),
    ({"wn": "1"}, "wn = '1': ", "0.15 um to 100.0 um"),
    ({"l": 0.125}, "l = 0.125 um: ", "0.13 um to 10.0 um"),
    ({"l": 10.005}, "l = 10.005 um: ", "0.13 um to 10.0 um"),
    ({"fingers": 0}, "fingers = 0: ", "1 to 8"),
    ({"fingers": 9}, "fingers = 9: ", "1 to 8"),
    ({"fingers": 1.0}, "fingers = 1.0: ", "1 to 8"),
]


@pytest.mark.parametrize("gate", GATES)
@pytest.mark.parametrize("changes, starts, legal", BAD)
def test_bad_parameter_raises_and_writes_nothing(tmp_path, gate, changes, starts, legal):
    with pytest.raises(ValueError) as error:
        cell = GATES[gate](kit.new_layout(), gate, **{**GOOD, **changes})
        cell.write(tmp_path / f"{gate}.gds")
    assert str(error.value).startswith(starts), str(error.value)
    assert legal in str(error.value), str(error.value)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("wp", [0.29, 0.3, 0.305])
def test_finger_widths_the_pcell_contacts_are_taken(wp):
    cell = logic.nand2(kit.new_layout(), "nand2", wn=1.0, wp=wp)
    assert cell.info["wp"] == wp


# ----------------------------------------------------------------------------
# Builds
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("gate, pins", [("inv", {"a", "y", "vdd", "vss"}), ("nand2", {"a", "b", "y", "vdd", "vss"})])
def test_ports_on_metal(gate, pins):
    cell = GATES[gate](kit.new_layout(), gate, **GOOD)
    assert set(cell.ports) == pins
    assert {name: port.layer for name, port in cell.ports.items()} == {
        **{name: "metal2" for name in pins - {"vdd", "vss"}}, "vdd": "metal1", "vss": "metal1"}
    assert cell.ports["vss"].box.top < cell.ports["vdd"].box.bottom


@pytest.mark.parametrize("gate, pins", [("inv", {"a", "y", "vdd", "vss"}), ("nand2", {"a", "b", "y", "vdd", "vss"})])
def test_cell_script_labels_its_pins_and_passes_rules(tmp_path, gate, pins):
    path = tmp_path / f"{gate}.gds"
    result = subprocess.run([sys.executable, str(ROOT / "cells" / f"{gate}.py"), str(path)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert texts(path) == pins
    schematic = (ROOT / "cells" / f"{gate}.spice").read_text()
    assert set(next(line.split()[2:] for line in schematic.splitlines() if line.startswith(".subckt"))) == pins
    result = subprocess.run([sys.executable, "-m", "camp.rules", str(path)], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "2 tap rings" in result.stdout


# ----------------------------------------------------------------------------
# Bench against hand estimates
# ----------------------------------------------------------------------------

MODELS = ".lib cornerMOSlv.lib mos_tt\n.temp 27\n"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def printed(log):
    found = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                pass
    return found


def load_farads():
    """The output load as the bench netlist gives it."""
    line = next(line for line in BENCH.read_text().splitlines() if line.startswith("Cyi "))
    value = line.split()[3]
    assert value.endswith("f"), line
    return float(value[:-1]) * 1e-15


def bench(tmp_path, wp=None):
    if not BENCH.is_file():
        raise FileNotFoundError(f"{BENCH} is missing, run make netlists")
    cells = (ROOT / "cells" / "inv.spice").read_text() + (ROOT / "cells" / "nand2.spice").read_text()
    if wp is not None:
        cells = cells.replace("XP y a vdd vdd sg13_lv_pmos w=1u ", f"XP y a vdd vdd sg13_lv_pmos w={wp}u ")
        assert f"w={wp}u" in cells
    title, body = BENCH.read_text().split("\n", 1)
    code, log = spice.run(f"{title}\n{MODELS}.param vdd={VDD}\n{cells}{body}", tmp_path / "bench")
    assert code == 0, log.read_text()
    return printed(log)


def device_currents(tmp_path, wp=1.0):
    """Saturation and half-swing currents of the inverter's devices, and their crossing point.

    The crossing is where the NMOS with gate and drain at v carries the
    current of the PMOS with gate and drain at v, which is the inverter's
    switching threshold found with no feedback.
    """
    deck = f"""* inverter devices alone
{MODELS}
vdd vdd 0 {VDD}
vg g 0 {VDD}
vd d 0 {VDD}
vx x 0 0.6
xn d g 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xp e h vdd vdd sg13_lv_pmos w={wp}u l=0.13u ng=1
vh h 0 0
ve e 0 0
xnx x x 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xpx x x vdd vdd sg13_lv_pmos w={wp}u l=0.13u ng=1
vnx nx 0 0
.control
set num_threads=1
op
let in_full = -i(vd)
let ip_full = i(ve)
print in_full ip_full
alter vd dc = {VDD / 2}
alter ve dc = {VDD / 2}
op
let in_half = -i(vd)
let ip_half = i(ve)
print in_half ip_half
dc vx 0 {VDD} 0.0005
let inet = -i(vx)
meas dc vm_devices find v(x) when inet=0
print vm_devices
.endc
.end
"""
    code, log = spice.run(deck, tmp_path / "devices")
    assert code == 0, log.read_text()
    return printed(log)


def estimates(found, load):
    """Delay to half swing: C (vdd / 2) / I, with I the mean of the currents at vds = vdd and vdd / 2."""
    falling = load * VDD / 2 / ((found["in_full"] + found["in_half"]) / 2)
    rising = load * VDD / 2 / ((found["ip_full"] + found["ip_half"]) / 2)
    return falling * 1e12, rising * 1e12


@pytest.mark.parametrize("wp", [None, 3.0])
def test_inverter_against_hand_estimate(tmp_path, wp):
    figures = bench(tmp_path, wp)
    devices = device_currents(tmp_path, 1.0 if wp is None else wp)
    falling, rising = estimates(devices, load_farads())

    # The estimate leaves out the gate's own drain and Miller charge and the
    # input edge, so the bench reads up to half as much again. A factor of 2
    # or a swapped edge (3 to 1 with the wide PMOS) falls outside.
    assert 0.9 <= figures["tphl_inv_ps"] / falling <= 1.5, (figures["tphl_inv_ps"], falling)
    assert 0.9 <= figures["tplh_inv_ps"] / rising <= 1.5, (figures["tplh_inv_ps"], rising)
    print(f"wp {wp}: tphl {figures['tphl_inv_ps']:.1f} ps against {falling:.1f} ps, "
          f"tplh {figures['tplh_inv_ps']:.1f} ps against {rising:.1f} ps, "
          f"vm {figures['vm_inv']:.4f} V against {devices['vm_devices']:.4f} V, "
          f"currents {devices['in_full'] * 1e6:.1f} {devices['in_half'] * 1e6:.1f} "
          f"{devices['ip_full'] * 1e6:.1f} {devices['ip_half'] * 1e6:.1f} uA")
    assert figures["vm_inv"] == pytest.approx(devices["vm_devices"], abs=0.005)


def test_wider_pmos_moves_the_edges_apart(tmp_path):
    plain, wide = bench(tmp_path / "plain"), bench(tmp_path / "wide", 3.0)
    assert wide["tplh_inv_ps"] < 0.6 * plain["tplh_inv_ps"]
    assert wide["tphl_inv_ps"] > plain["tphl_inv_ps"]
    assert wide["vm_inv"] > plain["vm_inv"] + 0.05


@pytest.mark.parametrize("wp, slowest", [(0.3, "tplh_inv_ps"), (3.0, "tphl_inv_ps")])
def test_slowest_edge_in_both_orders(tmp_path, wp, slowest):
    figures = bench(tmp_path, wp)
    edges = {name: figures[name] for name in ("tphl_inv_ps", "tplh_inv_ps", "tphl_nand2_ps", "tplh_nand2_ps")}
    assert max(edges, key=edges.get) == slowest
    assert figures["delay_max_ps"] == pytest.approx(edges[slowest], rel=1e-9)


def test_delay_row_against_schematic(tmp_path):
    config = tomllib.loads((ROOT / "signoff" / "camp.toml").read_text())
    limit = next(row["max"] for row in config["spec"] if row["name"] == "logic_delay")
    figures = bench(tmp_path)
    assert figures["delay_max_ps"] <= limit


def test_missing_bench_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "BENCH", tmp_path / "tb_logic.spice")
    with pytest.raises(FileNotFoundError):
        bench(tmp_path)
