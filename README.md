# CAMP

CAMP is a Python library of analog layout primitives for the IHP SG13G2 process. It draws with klayout.db and places the kit's own SG13_dev PCells (nmos, pmos, cmim, rppd, ptap1, ntap1 and via_stack), so every device in a layout is the kit's device and LVS sees the kit's parameters. A block is a short layout script that calls the primitives, and every layout is rebuilt from source on each run.

## 1. Primitives

The primitives built so far are listed below. Each draws its own dummies and guard ring.

| Primitive | Module | Contents |
|---|---|---|
| transistor row | camp.devices | kit PCell units in a pattern, gate contact straps, dummies with every terminal on the rail |
| guard ring | camp.guardring | closed ring of ptap1 on vss, or of ntap1 in NWell on vdd (1 um wide at least) |
| interdigitated pair | camp.diffpair | one row D ABBA ... ABBA D, gates above, source and drains on Metal2 tracks below |
| common-centroid pair | camp.diffpair | ABBA over BAAB, one shared source and drain block, gate blocks joined on Metal3 |
| mirror | camp.mirror | reference and output legs of one unit size, optional cascode on every leg, optional 3-bit binary-weighted trim with a series switch per leg |
| cap_cmim array | camp.capacitor | cmim units in a grid inside a ring of dummies on vss, active units in parallel, top plate out on TopMetal2 and bottom plate on Metal4 |
| rppd segment | camp.resistor | rppd strips in series with a dummy strip at each side on vss, in a ptap ring |

Sizes are in um on the 5 nm grid. A size off the grid, a finger under 0.3 um that is no multiple of 10 nm, a unit count that the pattern cannot take, a trim other than 3 bits, a mirror ratio that is no whole number of units, a cascode without its size and an unknown device or kit raise ValueError naming the parameter, its value and the legal range, and no file is written.

## 2. Test cells

The test cells below are built by the scripts in cells/, each beside a hand-written SPICE schematic.

| Cell | Device | Finger w / l (um) | Fingers per unit | Units per device or leg | Ring |
|---|---|---|---|---|---|
| dp_interdigitated_n | sg13_lv_nmos | 1.0 / 0.5 | 2 | 4 | ptap, vss |
| dp_interdigitated_p | sg13_lv_pmos | 0.25 / 0.13 | 2 | 2 | ntap, vdd |
| dp_centroid_n | sg13_lv_nmos | 5.5 / 3.0 | 1 | 4 | ptap, vss |
| dp_centroid_p | sg13_lv_pmos | 1.5 / 1.0 | 2 | 4 | ntap, vdd |
| mirror_trim | sg13_lv_nmos | 1.0 / 2.0, cascode 2.0 / 0.5, switch 1.0 / 0.13 | 1 | R 1, base 3, trim 1, 2, 4 | ptap, vss |
| mirror_cascode | sg13_lv_nmos | 1.0 / 2.0, cascode 2.0 / 0.5 | 1 | R 1, out 4 | ptap, vss |
| mirror_load_p | sg13_lv_pmos | 2.0 / 0.7 | 2 | R 2, out 2 | ntap, vdd |

The passive test cells are listed below, each beside its schematic.

| Cell | Device | Size | Ring |
|---|---|---|---|
| cmim_array_cc | cap_cmim | 4 x 4 active units of 5.5 x 5.5 um, about 0.74 pF | dummy units on vss |
| cmim_array_small | cap_cmim | 2 x 2 active units of 5 x 5 um, about 155 fF | dummy units on vss |
| rppd_segment_rz | rppd | 4 strips of 1 x 4.9 um in series, about 5.4 kohm | dummy strips and ptap on vss |
| rppd_segment_small | rppd | 3 strips of 0.5 x 2 um in series, about 3.5 kohm | dummy strips and ptap on vss |

dp_centroid_n is sized like the OTA input pair (22/3.0 um per device), mirror_trim like the OTA's trimmed second-stage sink, and mirror_load_p has the length of its first-stage load (0.7 um). cmim_array_cc and rppd_segment_rz are drawn as the OTA's Cc (0.740 pF) and Rz (5.376 kohm by hand), and own rows of signoff/camp.toml hold each within 15 % of that value at every corner. tests/test_sizing.py fails when these cells or rows no longer follow the sizing.

Four testbenches in cells/xschem are netlisted by xschem into build/netlist. The cap and res benches measure the passive cells, and doc/camp.md compares them with hand values. The trim bench steps the code of mirror_trim from 7 down to 0 and back with out held at vdd/2, and `python3 -m camp.mirrorbench dnl` turns the printed currents into dnl_abs_lsb. The mirror bench measures the 1:4 ratio of mirror_cascode, and `python3 -m camp.mirrorbench ratio` gives ratio_error_pct. Both scripts run as signoff's post commands.

## 3. OTA

The two-stage Miller OTA is sized by ota.sizing from the gm/Id tables in camp/gmid (made by `python3 -m camp.gmid.sweep`) and the offset limit of the locked table, and its schematic ota/xschem/ota.sch is typed out from the sizing by ota/xschem/make_ota.py (`make schematic`). Both the schematic and the sizing report doc/ota_sizing.md are generated and committed, and a test checks that they match their generators. `make sizing-check` netlists the schematic and checks the sizing rules on it, with the operating point from one ngspice run at tt and the offset estimate at all seven corners. ota/layout.py draws the whole OTA in one top cell ota on the primitives (`make build/gds/ota.gds`). It reads every device size and count from the schematic's netlist, so a new sizing gives a new layout with no edit. Six testbenches in ota/xschem (ac, step, psrr, noise, offset, cmrange) measure it, and signoff/ota.toml signs off the layout in DRC and LVS and simulates the netlist that signoff extracts from it with parasitics "rc". doc/ota_datasheet.md gives the figures after trim on the schematic and after extraction, the offset at every corner, the input range per corner and the layout's area and node capacitances (`make layout-figures` renders doc/ota_layout.png and writes doc/ota_layout_figures.txt). `make calibrate` builds the trim table ota/trim/trim_table.csv (and an ngspice include) over 45 dies outside CI, and `make test` fails when the netlist differs from the one the table was built from. Every bench runs the trim procedure ota/trim/procedure.ctl first, which xschem inlines at netlist time, so each die is trimmed once at 1.2 V and 27 C with inp at vdd/2 and keeps its pair at the corner.

## 4. Use

Two commands serve a fresh machine, run from the top of a clone.

| Command | What it does |
|---|---|
| `make` | installs the Python packages into .venv, builds every layout from source and runs `signoff run` on every configuration |
| `make test` | builds from source, runs the pytest suite, the own checks and the sizing check, and runs `signoff run` whole on every configuration (camp, ota and relosc); it fails on SIGNOFF FAIL or SIGNOFF ERROR |

CI runs `.ci/run`, which calls `make test` and then prints signoff/pending.

## 5. Tools

The project needs the tools below on the machine. `make` installs only the Python packages.

| Tool | Used for |
|---|---|
| Python 3.11 or newer with venv | the library, its tests and the own checks |
| xschem | netlisting the testbenches, with the kit's xschemrc |
| klayout (from PyPI) | drawing and reading GDS |
| IHP SG13G2 kit under $PDK_ROOT | PCells, DRC and LVS decks, ngspice models |
| signoff | DRC, LVS, extraction and the specification table |
| Magic, Netgen, KLayout, ngspice | run by signoff; ngspice also by the tests of the bench scripts |

The own checks are `python3 -m camp.centroid GDS`, which reads a built pair and reports the channel centroid of each device and the interdigitation pattern of each row, and `python3 -m camp.rules GDS ...`, which fails any transistor or rppd body that lies in no closed tap ring of its type, a tap ring or supply strap that reaches its pin only through the substrate, a well or a via step of one cut, and a cmim array with a site or a dummy plate off vss. `make test` runs the centroid check on every pair cell and the ring check on every built cell and the OTA. The kit's latch-up and wide-metal rules are left to the kit's deck, which signoff runs.

## 6. Sign-off

signoff/camp.toml signs off the primitive test cells and signoff/ota.toml the OTA. camp.toml includes the locked table signoff/camp.limits.toml and adds two own rows on the Cc and Rz test cells. Open items stand in signoff/pending, one row each, and `signoff run` prints the verdict on its last line. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item is listed as pending, and no release is cut while the list holds a row.

## 7. Relaxation oscillator

The trimmed relaxation oscillator relosc is designed on the schematic, and its layout is not drawn yet. relosc.sizing sizes it from relosc/spec.toml, the locked table and the comparator's simulated delay table relosc/comparator.toml (`python3 -m relosc.sizing`). `make schematic-relosc` types the schematic, its symbol and the trim procedure's constants out again from the sizing and writes nothing when a rule fails. `python3 -m relosc.comparator VARIANT` measures a comparator variant on its own at every die and supply and temperature extreme, and `--write` rewrites the table for the drawn variant. Three testbenches in relosc/xschem are netlisted into build/netlist. The freq and range benches trim each die with relosc/trim/trim.ctl first, and the start bench writes its waveforms for relosc/start.py, which prints enable_ns and supply_ns. doc/relosc_datasheet.md gives the design, the comparator's attempts and the figures.

`signoff run signoff/relosc.toml` on the schematic of commit 40ccc42 (freq at 7 corners and 90 samples, range and start at 7 corners) took 56.6 CPU-minutes (3366 s user and 31 s system time from `/usr/bin/time -v`) and 19 minutes of wall time on 8 cores shared with other runs. That is over the 17 CPU-minutes allowed on the schematic. The trim and corner measurements already start at the second rising edge and the picked code's run is sized for 0.9 of the target. On the freq deck of commit df24016 at tt, a time step of 250 ps (a quarter of a percent of the period) in place of 100 ps halved the run (16.9 s against 35.2 s of CPU) but moved the trimmed frequency by 0.17 %, more than the 0.1 % of a period that the measurement must hold, so the step was kept.
