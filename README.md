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
| mirror | camp.mirror | reference and output legs of one unit size, optional cascode on every leg, optional binary-weighted trim of 1 to 6 bits with a series switch per leg, rows folded into groups with tap bars between them, centroid offset of every leg |
| cap_cmim array | camp.capacitor | cmim units filling a grid inside a ring of dummies on vss, active units in parallel about the centre, top plate out on TopMetal2 and bottom plate on Metal4 |
| interleaved cap_cmim pair | camp.capacitor | two capacitors A and B interleaved in one grid about one centroid (ABAB over BABA by default) inside one dummy ring, each with its own top and bottom ports |
| rppd segment | camp.resistor | rppd strips in series with a dummy strip at each side on vss, in a ptap ring |
| inverter, NAND2 | camp.logic | kit nmos and pmos PCells, NMOS in a ptap ring below PMOS in an ntap ring, a, b and y on Metal2 |

Sizes are in um on the 5 nm grid. A size off the grid, a finger under 0.3 um that is no multiple of 10 nm, a unit count that the pattern cannot take, a trim outside 1 to 6 bits, a mirror ratio that is no whole number of units, a cascode without its size and an unknown device or kit raise ValueError naming the parameter, its value and the legal range (for a size off the grid also the nearest legal values below and above), and no file is written.

## 2. Test cells

The test cells below are built by the scripts in cells/, each beside a hand-written SPICE schematic.

| Cell | Device | Finger w / l (um) | Fingers per unit | Units per device or leg | Ring |
|---|---|---|---|---|---|
| dp_interdigitated_n | sg13_lv_nmos | 1.0 / 0.5 | 2 | 4 | ptap, vss |
| dp_interdigitated_p | sg13_lv_pmos | 0.25 / 0.13 | 2 | 2 | ntap, vdd |
| dp_centroid_n | sg13_lv_nmos | 5.5 / 3.0 | 1 | 4 | ptap, vss |
| dp_centroid_p | sg13_lv_pmos | 1.5 / 1.0 | 2 | 4 | ntap, vdd |
| mirror_trim | sg13_lv_nmos | 1.0 / 2.0, cascode 2.0 / 0.5, switch 1.0 / 0.13 | 1 | R 1, base 3, trim 1, 2, 4 | ptap, vss |
| mirror_trim6 | sg13_lv_pmos | 2.0 / 5.0, switch 2.0 / 0.13 | 1 | R 2, base 98, trim 1 to 32, in 4 groups | ntap, vdd |
| mirror_cascode | sg13_lv_nmos | 1.0 / 2.0, cascode 2.0 / 0.5 | 1 | R 1, out 4 | ptap, vss |
| mirror_load_p | sg13_lv_pmos | 2.0 / 0.7 | 2 | R 2, out 2 | ntap, vdd |
| inv | sg13_lv_nmos, sg13_lv_pmos | 0.5 / 0.13, 1.0 / 0.13 | 1 | one device each | ptap, vss and ntap, vdd |
| nand2 | sg13_lv_nmos, sg13_lv_pmos | 1.0 / 0.13, 1.0 / 0.13 | 1 | two devices each | ptap, vss and ntap, vdd |

The passive test cells are listed below, each beside its schematic.

| Cell | Device | Size | Ring |
|---|---|---|---|
| cmim_array_cc | cap_cmim | 4 x 4 active units of 5.5 x 5.5 um, about 0.74 pF | dummy units on vss |
| cmim_array_small | cap_cmim | 2 x 2 active units of 5 x 5 um, about 155 fF | dummy units on vss |
| cmim_pair | cap_cmim | 8 + 8 units of 6.2 x 6.2 um in ABAB over BABA, about 0.47 pF each | dummy units on vss |
| rppd_segment_rz | rppd | 4 strips of 1 x 4.9 um in series, about 5.4 kohm | dummy strips and ptap on vss |
| rppd_segment_small | rppd | 3 strips of 0.5 x 2 um in series, about 3.5 kohm | dummy strips and ptap on vss |

dp_centroid_n is sized like the OTA input pair (22/3.0 um per device), mirror_trim like the OTA's trimmed second-stage sink, mirror_trim6 like the oscillator's 6-bit charging mirror, and mirror_load_p has the length of its first-stage load (0.7 um). cmim_array_cc and rppd_segment_rz are drawn as the OTA's Cc (0.740 pF) and Rz (5.376 kohm by hand), and own rows of signoff/camp.toml hold each within 15 % of that value at every corner. tests/test_sizing.py fails when these cells or rows no longer follow the sizing.

Seven testbenches in cells/xschem are netlisted by xschem into build/netlist. The cap and res benches measure the passive cells, and doc/camp.md compares them with hand values. The pair bench measures each capacitor of cmim_pair with the other's top plate at ground, and `python3 -m camp.pairbench` gives their ratio error. The trim bench steps the code of mirror_trim from 7 down to 0 and back with out held at vdd/2, and `python3 -m camp.mirrorbench dnl` turns the printed currents into dnl_abs_lsb and inl_abs_lsb. The trim6 bench does the same for mirror_trim6 over all 64 codes (`dnl --bits 6`), solving every code from a reset circuit so that no code inherits the state of the off legs' floating source nodes from the one before. The logic bench gives the switching threshold of inv and nand2 and their delays into 20 fF. The mirror bench measures the 1:4 ratio of mirror_cascode, and `python3 -m camp.mirrorbench ratio` gives ratio_error_pct. The three scripts run as signoff's post commands.

## 3. OTA

The OTA's own design code is the package ota/ beside its schematic (ota.spec, ota.sizing, ota.calibrate, ota.cmrange, ota/supplydrop.py), so camp/ holds the library, its checks and the gm/Id tables alone. The specification enters once: the limits come from the locked signoff/ota.limits.toml and the design inputs that it does not hold (load, bias current, supply range, design and calibration margins) from ota/spec.toml, which also gives the benches their load through the generated ota/xschem/spec.inc. A second OTA should be a new ota/spec.toml and limits table, not a code edit. doc/ota_second.md records a second specification (1 pF, 13 MHz, 60 uA) taken through the flow, which still needed four edits outside those two files (the Rz route in ota/layout.py, the limits that the own rows of signoff/ota.toml repeat, and the trim test frequency in ota/calibrate.py and ota/trim/procedure.ctl) and misses phase margin after extraction. The two-stage Miller OTA is sized by ota.sizing from the gm/Id tables in camp/gmid (made by `python3 -m camp.gmid.sweep`) and those two files, and its schematic ota/xschem/ota.sch is typed out from the sizing by ota/xschem/make_ota.py (`make schematic`). Both the schematic and the sizing report doc/ota_sizing.md are generated and committed, and a test checks that they match their generators. `make sizing-check` netlists the schematic and checks the sizing rules on it, with the operating point from one ngspice run at tt and the offset estimate at all seven corners. ota/layout.py draws the whole OTA in one top cell ota on the primitives (`make build/gds/ota.gds`). It reads every device size and count from the schematic's netlist, so a new sizing gives a new layout with no edit. Six testbenches in ota/xschem (ac, step, psrr, noise, offset, cmrange) measure it, and signoff/ota.toml signs off the layout in DRC and LVS and simulates the netlist that signoff extracts from it with parasitics "rc". doc/ota_datasheet.md gives the figures after trim on the schematic and after extraction, the offset at every corner, the input range per corner and the layout's area and node capacitances (`make layout-figures` renders doc/ota_layout.png and writes doc/ota_layout_figures.txt). `make calibrate` builds the trim table ota/trim/trim_table.csv (and an ngspice include) over 45 dies on the extracted netlist outside CI, with a per-die report beside it and a sign-off corner in signoff/ota.dies.toml for every die that misses a limit. `make test` fails when a source of the table (schematic netlist, layout script and library, extraction settings, signoff, Magic or kit) differs from the one it was built from, or when one of its three reference figures has moved on the extracted netlist. ota/cace/ota.yaml is the OTA's CACE datasheet, generated from the sign-off tables by ota/cace/make_datasheet.py and run on the same benches. Every bench runs the trim procedure ota/trim/procedure.ctl first, which xschem inlines at netlist time, so each die is trimmed once at 1.2 V and 27 C with inp at vdd/2 and keeps its pair at the corner.

## 4. Use

Two commands serve a fresh machine, run from the top of a clone.

| Command | What it does |
|---|---|
| `make` | installs the Python packages into .venv, builds every layout from source and runs `signoff run` on every configuration |
| `make test` | builds from source, runs the pytest suite, the own checks, the sizing check and the short CACE run, and runs `signoff run` whole on every configuration (camp, ota and relosc); it fails on SIGNOFF FAIL or SIGNOFF ERROR, and when CACE and signoff disagree at tt |
| `make cace` | runs the whole CACE datasheet of the OTA on the schematic and on the extracted netlist (outside CI), with CACE's summary and plots in build/cace |
| `make calibrate` | builds the trim table on the extracted netlist over 45 dies (outside CI, 64 min with 6 runs at once on a shared machine, `CALIBRATE_CORES=N` ngspice runs at once, default 8) and writes ota/trim/trim_table.csv, trim_table.inc, trim_report.md and signoff/ota.dies.toml; the runs are kept in build/calibrate, so a stopped build goes on where it stopped |
| `make crossings` | runs the ac bench with its trim on the extracted netlist at all 270 crossings of MOS, rppd and cmim corner, supply and temperature (outside CI, `CROSSING_CORES=N` ngspice runs at once, default 2) and writes doc/crossings.csv and doc/crossings.md, and `make crossings-offset` then runs the offset over mismatch at its two crossings of least margin |

CI runs `.ci/run`, which calls `make test` and then prints signoff/pending.

One CACE parameter is rerun by name after `make cace-inputs`, which netlists the benches and places the schematic and extracted netlists where CACE reads them. For example, the ac bench at ss_hot on the extracted netlist is rerun with `.venv/bin/cace ota/cace/ota.yaml -s rcx -j 2 -p ac_ss_hot`, and `-s schematic` runs it on the schematic. The parameter names are listed in section 9 of doc/ota_datasheet.md, and `-p` also takes a pattern such as `'*_ss_hot'`.

## 5. Tools

The project needs the tools below on the machine. `make` installs only the Python packages.

| Tool | Used for |
|---|---|
| Python 3.11 or newer with venv | the library, its tests and the own checks |
| xschem | netlisting the testbenches, with the kit's xschemrc |
| klayout (from PyPI) | drawing and reading GDS |
| IHP SG13G2 kit under $PDK_ROOT | PCells, DRC and LVS decks, ngspice models |
| signoff | DRC, LVS, extraction and the specification table |
| CACE 2.13.0 (from PyPI) | the OTA's characterisation datasheet, run by `make cace` and `make cace-short` |
| Magic, Netgen, KLayout, ngspice | run by signoff; ngspice also by the tests of the bench scripts |

The own checks are `python3 -m camp.centroid GDS`, which reads a built pair and reports the channel centroid of each device and the interdigitation pattern of each row, and `python3 -m camp.rules GDS ...`, which fails any transistor or rppd body that lies in no closed tap ring of its type, a tap ring or supply strap that reaches its pin only through the substrate, a well or a via step of one cut, a cmim array with a site or a dummy plate off vss, N+ outside a well farther than 20 um from a substrate tie (LU.b), and a space beside a wide line under its limit (M1.e, M1.f, M2.e to M5.f, TM2.bR). For the last two it prints, for every GDS, the largest distance from N+ to a tie and the least space beside each class of wide line with the line's width and run, each against its limit, so doc/camp.md and the datasheet can give the margins; the kit's deck, which signoff runs, stays the sign-off of both. `make test` runs the centroid check on every pair cell that declares its pattern (a `# check centroid: PATTERN` line in its script) and camp.rules on every built cell and the OTA. Every script in cells/ is a test cell to the Makefile, and `make cells` lists each with its checks.

## 6. Sign-off

signoff/camp.toml signs off the primitive test cells and signoff/ota.toml the OTA. camp.toml includes the locked table signoff/camp.limits.toml and adds own rows on the Cc and Rz test cells, the ratio error of cmim_pair, the DNL of mirror_trim6 and the delay of the logic cells. Open items stand in signoff/pending, one row each, and `signoff run` prints the verdict on its last line. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item is listed as pending, and no release is cut while the list holds a row.

## 7. Relaxation oscillator

The trimmed relaxation oscillator relosc is designed on the schematic, and its layout is not drawn yet. relosc.sizing sizes it from relosc/spec.toml, the locked table and the comparator's simulated delay table relosc/comparator.toml (`python3 -m relosc.sizing`). `make schematic-relosc` types the schematic, its symbol and the trim procedure's constants out again from the sizing and writes nothing when a rule fails. `python3 -m relosc.comparator VARIANT` measures a comparator variant on its own at every die and supply and temperature extreme, and `--write` rewrites the table for the drawn variant. `python3 -m relosc.sizing check build/netlist/relosc.spice`, run by `make sizing-check`, fails when a device of the netlist differs from the one the sizing draws. Three testbenches in relosc/xschem are netlisted into build/netlist. Each trims its die with relosc/trim/trim.ctl first, and the start bench then writes its waveforms from en and from the supply for relosc/start.py, which prints enable_ns and supply_ns. doc/relosc_datasheet.md gives the design, the comparator's attempts and the figures.

The CPU time of the sign-off runs is given below. Each figure is the user and system time that `/usr/bin/time -v` (or the shell's `time`) reports for the whole `signoff run`, which holds every ngspice run and script that signoff waits for. The OTA's run on 2 cores was pinned with `taskset -c 6,7` while the trim table's build ran on the other six cores.

| Run | Netlist | Commit | Cores | CPU-minutes | Wall time |
|---|---|---|---|---|---|
| `signoff run signoff/ota.toml` | extracted | 63fb7f6 without its point-symmetric sink | 8, shared with other runs | 54.7 | 17 min 15 s |
| `signoff run signoff/ota.toml` | extracted | fd7171b | 2 | 45.8 | 24 min 17 s |
| `signoff run signoff/relosc.toml`, before | schematic | 40ccc42 | 8, shared with other runs | 56.6 | 19 min |
| `signoff run signoff/relosc.toml -j 2`, before, on a copy of the commit | schematic | d56b48e | 2 | 51.9 | 26 min 41 s |
| `signoff run signoff/relosc.toml -j 2` | schematic | 8fb7b1d | 2 | 14.0 | 7 min 41 s |

The OTA's run holds every bench at 7 corners, the offset bench with 100 samples at each, the own rows at 28 supply and temperature points and four faults, on the netlist extracted with parasitics "rc". On 2 cores it takes 24 minutes, well under 60, so its benches were not made cheaper. Every relosc run holds the freq bench at 7 corners and 90 samples and the range and start benches at 7 corners. The run of 8fb7b1d also holds the two faults (60 s of its wall time), which the earlier runs did not have. It is under the 17 CPU-minutes allowed on the schematic and about a quarter of the same run at d56b48e. The benches were made cheaper in the ways listed below, and no sample, corner or row was left out.

- Every transient runs at reltol 3e-5 with steps of at most 1 ns in place of the default reltol at 100 ps. On the freq deck of commit d56b48e at tt, code 30, a 1.5 us transient took 3.8 s of CPU against 8.2 s and held every period within 0.04 % of a run at 25 ps, where the 100 ps run moved single periods by up to 0.1 %.
- The measurements start at the first rising edge, because each transient starts from a held latch and its first period already has its full length (99.846 ns against 99.843 to 99.846 ns for the later periods at 25 ps).
- Each trim run ends shortly after its fourth rising edge, sized from the law through the measured mid code, where each run was sized from a fixed share of the target before.
- At the trim point (tt, sf, fs and the 30 samples at tt) the corner is the kept code's own measurement, not a second run of the same circuit.
- The end codes are measured by the freq bench at the corners only. No row judges them on a sample or in the range and start benches. A pair of equal NMOS diodes in the freq bench differs only when signoff has switched the kit's mismatch on, which tells the deck that it runs a sample.
- The start bench runs one oscillator twice, from en and then from the supply, in place of two oscillators over 3.1 us.
