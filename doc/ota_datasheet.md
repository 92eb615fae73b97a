# Two-stage Miller OTA datasheet

## 1. Design

The OTA is a two-stage Miller amplifier on sg13_lv_nmos and sg13_lv_pmos at 1.2 V. An NMOS input pair M1, M2 with cascodes M1c, M2c drives a PMOS mirror load M3, M4, and a PMOS common-source stage M6 drives a cascoded NMOS sink M7. Cc and Rz compensate it. The reference M8 is fed by ibias and mirrors into the tail M5 and the sink M7. Both are split into a base leg of 3 units and trim legs of 1, 2 and 4 units, each with a series switch to vss, so a trim code c sets (3 + c) / 7 of the nominal current. The gate of the input cascodes is a diode above the tail node, so it follows the input common mode. The sizes come from ota.sizing (doc/ota_sizing.md) and live in ota/xschem/ota.sch.

The main sizes are listed below, per device.

| Device | W / L (um) | Fingers | Note |
|---|---|---|---|
| M1, M2 | 22 / 3 | 4 | 66 um2, sized for the offset row |
| M1c, M2c | 8 / 0.5 | 2 | |
| M3, M4 | 7 / 0.7 | 4 | lengthened for the offset row, four units of 1.75 um each, ABBA over BAAB |
| M6 | 50 / 0.5 | 10 | shorter than M4, so node y stays light |
| M7 unit, M5 unit | 5 / 2, 1 / 2 | 5, 1 | base leg 3 units, trim legs 1, 2, 4 |
| Cc | 16 cmim units of 5.5 x 5.5 um | | 0.740 pF |
| Rz | 4 rppd strips of 1 x 4.9 um | | 5.38 kohm |

Rule 6 of the sizing, (W/L)6/(W/L)4 = 2 (W/L)7/(W/L)5, is a ratio of W/L and holds exactly (10 against 10) although L6 = 0.5 um and L4 = 0.7 um. The load's length sets most of the random offset, while the gate of M6 loads node y with a capacitance that grows with the square of its length, so only the load was lengthened. The sizing holds the offset row's estimate within the design margin of ota/spec.toml, 0.9 of the 5 mV limit (4.48 mV estimated at ss_hot). The margin of 0.85 (4.25 mV) that the next sizing must reach is not met yet, and section 3 gives the attempts. The offset_systematic row measures what the unequal lengths leave (section 3).

The pins are listed below in the order of the subcircuit.

| Pin | Function |
|---|---|
| vdd, vss | supply, 1.08 V to 1.32 V |
| inp, inn | non-inverting and inverting input, inp driven from a low-impedance source (section 5) |
| out | output, 2 pF load |
| ibias | bias input, 10 uA sunk |
| trim_tail0 to trim_tail2 | tail trim code, bit 0 first, logic levels at vdd and vss |
| trim_sink0 to trim_sink2 | second-stage trim code, bit 0 first |

## 2. Figures on the schematic after trim

Every figure in sections 2 to 4 comes from one `signoff run signoff/ota.toml` (signoff 1.6c, in `make test`) on the xschem netlist of the schematic, with the trim table that was then built on the schematic netlist (fingerprint 6199769932747c34, commit 27f72ef). The committed table of section 6 is built on the extracted netlist, so these schematic figures are a record of the design before extraction and are not made again with it. The load is 2 pF, inp sits at vdd/2, driven from an ideal voltage source, and 10 uA flow into ibias. Section 8 gives the same figures on the netlist extracted from the layout. Every bench first trims its die as a tester would (section 6): it measures gbw_test at 1.2 V and 27 C at code 4/4 with inp at vdd/2, sets the pair of the trim table and returns to the corner's supply and temperature, which it reads back exactly (temp_restore_c and vdd_restore_mv are 0 at every corner). Every binding row is met at every corner. The stretch row on noise is missed at both hot corners, and the other stretch rows are met.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | sf | fs |
|---|---|---|---|---|---|---|---|---|
| gbw_test_mhz (MHz) | | 27.29 | 24.69 | 24.69 | 30.71 | 30.71 | 26.88 | 27.71 |
| code tail / sink | | 5/5 | 6/5 | 6/5 | 4/4 | 4/4 | 5/5 | 5/5 |
| gain_db (dB) | >= 60 | 78.5 | 77.3 | 73.3 | 80.8 | 77.3 | 78.4 | 78.6 |
| gbw_mhz (MHz) | >= 20 | 34.0 | 47.0 | 23.4 | 42.3 | 24.1 | 33.5 | 34.5 |
| pm_deg (deg) | >= 60 | 71.4 | 72.3 | 76.2 | 63.2 | 64.5 | 71.9 | 71.0 |
| idd_ua (uA) | <= 150 | 131.2 | 126.7 | 135.2 | 116.1 | 122.9 | 130.3 | 131.9 |
| offset_abs_mv (mV) | <= 1 | 0.116 | 0.057 | 0.069 | 0.071 | 0.131 | 0.124 | 0.115 |
| slew_vus (V/us), stretch | >= 10 | 18.4 | 20.8 | 13.9 | 19.1 | 14.1 | 18.2 | 18.6 |
| vn_1mhz_nv (nV/rtHz), stretch | <= 30 | 22.5 | 18.4 | 30.5 | 17.7 | 30.4 | 22.6 | 22.4 |
| psrr_1khz_db (dB), stretch | >= 60 | 76.8 | 74.9 | 67.1 | 81.6 | 78.1 | 77.2 | 76.3 |

The ss die keeps its pair 6/5 at ss_cold and ss_hot, and the ff die its pair 4/4 at ff_cold and ff_hot. The own rows of signoff/ota.toml run the ac bench again at 1.08 and 1.32 V crossed with -40 and 125 C at every corner, with the pair that the die took at test. The worst of those 28 points are 71.8 dB (fs, 1.08 V, 125 C), 23.2 MHz (ff, 1.08 V, 125 C), 63.2 deg (ff, 1.32 V, -40 C) and 137.1 uA (fs, 1.32 V, 125 C). Most of the input noise at 1 MHz comes from the PMOS load (flicker and channel noise).

## 3. Input offset

The offset row holds both ends of mean plus and minus 3 sigma over 100 mismatch samples with signoff's fixed seeds, at every corner. Each sample trims itself from its own gbw_test. The table below gives both ends, the mean and sigma they imply, the systematic offset of the die without mismatch (offset_mv of the corner's nominal run) and, beside them, the estimates of sizing step 7 at the die's pair. The last column is the row's own estimate that the sizing holds under 4.5 mV and the sizing check under 5 mV: the largest systematic offset of the 33 pickable pairs plus 3.1 sigma at the pair with the largest sigma.

| Corner | Pair | mean - 3 sigma (mV) | mean + 3 sigma (mV) | Mean (mV) | Sigma (mV) | Systematic (mV) | Sigma, estimate (mV) | Systematic, estimate (mV) | Row, estimate (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 5/5 | -3.80 | 3.37 | -0.21 | 1.19 | -0.116 | 1.18 | -0.085 | 4.14 |
| ss_cold | 6/5 | -3.71 | 3.51 | -0.10 | 1.20 | -0.057 | 1.12 | -0.022 | 3.93 |
| ss_hot | 6/5 | -4.10 | 3.95 | -0.07 | 1.34 | -0.069 | 1.27 | -0.004 | 4.48 |
| ff_cold | 4/4 | -3.53 | 3.19 | -0.17 | 1.12 | -0.071 | 1.13 | -0.078 | 3.90 |
| ff_hot | 4/4 | -4.08 | 3.57 | -0.26 | 1.28 | -0.131 | 1.29 | -0.094 | 4.46 |
| sf | 5/5 | -3.83 | 3.42 | -0.21 | 1.21 | -0.124 | 1.19 | -0.087 | 4.16 |
| fs | 5/5 | -3.76 | 3.34 | -0.21 | 1.18 | -0.115 | 1.17 | -0.085 | 4.11 |

The worst end is -4.10 mV at ss_hot against the limit of 5 mV. The estimated sigma lies within 6 % of the run at every corner, and the row's estimate lies 9 % above the run's worst end at ss_hot, the corner that the sizing names as worst (tests/test_sizing.py runs that comparison). The estimated systematic offset has the sign of the run at every corner, but reads 0.05 to 0.07 mV low at ss_cold and ss_hot, so a small term that the Vsg model leaves out is missing (a listed miss in tests/test_sizing.py). It plays little part in the row, where sigma dominates. The previous sizing (load 5.1/0.5 um, pair 26.5/3 um, L6 = L4) read 5.20 mV at ss_hot and -5.11 mV at ff_hot on the same bench.

### 3.1 Design margin of 4.25 mV

The next sizing must hold the row's estimate within 4.25 mV at every corner, 15 % inside the limit, to leave room for gradients, package stress and fill, which the Monte Carlo does not hold. Three sizings were tried, each on the schematic with `make calibrate` over the 45 dies (the same 33 candidate pairs at the five supply and temperature points, calibration margins 3 dB, 10 % of GBW, 3 deg and 5 % of current). The table below gives each against the committed design. The margin column is the builder's worst margin against a row's limit plus its calibration margin, in percent of the limit, for the band that misses most.

| Sizing | Pair (um) | Load (um) | Row estimate at ss_hot (mV) | Bands | Worst band |
|---|---|---|---|---|---|
| committed | 22 / 3 | 7 / 0.7 | 4.48 | 9, two miss a margin | PM -1.45 %, GBW -1.37 % |
| 1, load lengthened before the pair grows | 13 / 3 | 10.2 / 1 | 4.22 | 3, all miss | GBW -18.7 % at 7/7, the slowest dies |
| 2, pair widened at L4 = 0.7 um | 26.5 / 3 | 7 / 0.7 | 4.24 | 5, four miss | PM -5.8 % at 4/5 (28.35 to 32.27 MHz) |
| 3, pair kept, load lengthened | 22 / 3 | 10 / 1 | 3.51 | 4, all miss | PM -5.6 % at 5/5 (25.93 to 28.01 MHz) |

A shorter pair loses gm at the slow and hot dies, which the sizing's gm/Id estimate at tt does not see, a wider pair adds its gate capacitance to node x and to the first stage's output, and a longer load moves the mirror pole down, so every attempt that reaches 4.25 mV gives up phase margin or GBW that the trim cannot restore. The committed design therefore keeps the margin of 0.9 (4.5 mV) in ota/spec.toml for the sizing's estimate, which still reads 4.48 mV at ss_hot. The simulated offset is another matter. After extraction, with the folded floorplan and the table built on the extracted netlist, both ends of mean plus and minus 3 sigma lie within -4.15 and 3.97 mV at every corner over 100 samples (section 8), inside 4.25 mV, because that table trims the ss die to 6/5 instead of 7/4.

## 4. Input common-mode range

The input range is the span of inp over which the loop gain of the unity-gain buffer stays at 63 dB or more. The cmrange bench closes its loop break for the trim procedure, then steps inp on a 5 mV grid and takes the loop gain from a 10 Hz AC run with the loop broken at inn, and `python3 -m ota.cmrange` finds both ends. The grid is run every 40 mV first and in full only inside the intervals where the loop gain crosses 63 dB, because each AC point solves its own operating point (1.5 to 3 s on the extracted netlist). The post script fails a step over 40 mV and an end whose neighbouring points stand more than 5 mV apart. On the schematic at all seven corners and on the extracted netlist at ss_hot, tt and ff_cold, both ends agreed exactly with a full 5 mV sweep. A dip under 63 dB narrower than 40 mV inside the range would go unseen, and none was seen in the full sweeps. The figures below are from the run of section 2, with each die at its trimmed pair.

| Corner | vdd (V) | Low end (V) | High end (V) | Low, high (fraction of vdd) |
|---|---|---|---|---|
| tt | 1.20 | 0.140 | 0.845 | 0.116, 0.704 |
| ss_cold | 1.08 | 0.124 | 0.749 | 0.114, 0.693 |
| ss_hot | 1.08 | 0.240 | 0.641 | 0.222, 0.593 |
| ff_cold | 1.32 | 0.099 | 1.042 | 0.075, 0.789 |
| ff_hot | 1.32 | 0.245 | 0.943 | 0.185, 0.715 |
| sf | 1.20 | 0.131 | 0.883 | 0.109, 0.736 |
| fs | 1.20 | 0.150 | 0.807 | 0.125, 0.673 |

Note that the loop gain holds 63 dB below the point where the tail source leaves saturation, while the unity-gain frequency falls there, so the low end overstates the range in which the OTA meets its GBW. The own rows cm_range_low and cm_range_high hold the range beyond 0.45 vdd and 0.55 vdd, the swing of the step bench. At the step's plateaus the tail node sits at 0.125 V and 0.218 V at ss_cold, and Vds of M1 stays at 0.097 V or more at every corner.

## 5. Benches

The benches are xschem testbenches in ota/xschem, netlisted into build/netlist. Every bench drives the OTA from {vdd}, loads it with 2 pF, feeds 10 uA into ibias and sets the trim bits from two code sources (Vcode_tail, Vcode_sink) through B sources that follow the vdd node, so a control script can change the code with alter. The loop figures hold for inp driven from a source of negligible impedance. A source impedance at inp lowers the phase margin, because the gate capacitance of the input pair couples the tail node into it, and through 1 kohm the margin falls below 60 deg at ff_cold. Every bench sets `option rshunt=1e12`, because the nodes between the Rz strips (nr1 to nr3) started some operating points with a singular matrix (4 of 101 offset runs at tt before the option, none after). The benches and their methods are listed below.

| Bench | Circuit and method | Figures |
|---|---|---|
| ac | unity-gain buffer, loop gain by Tian's two injections at out, then the closed buffer's lag at 10 MHz | gain_db, gbw_mhz, pm_deg, idd_ua, gbw_test_mhz |
| step | unity-gain buffer, step from 0.45 vdd to 0.55 vdd and back, inp at vdd/2 for the trim test | slew_vus (lesser edge), tail and Vds of M1 at both plateaus |
| psrr | unity-gain buffer, 1 V AC on vdd, inp held by an RC from vdd/2 | psrr_1khz_db |
| noise | unity-gain buffer, input-referred noise | vn_1mhz_nv |
| offset | unity-gain buffer, inp at vdd/2, op | offset_mv, offset_abs_mv |
| cmrange | buffer with the loop broken at inn for AC, closed for the trim test, inp stepped with alter | cm_low_v, cm_high_v, cm_low_frac, cm_high_frac |

Every bench reads the same gbw_test as the ac bench at tt (tests/test_ota_benches.py), so each takes the pair that a tester would set. The ac bench's arithmetic was run on an ideal two-pole amplifier, where its gain, crossing, PM and gbw_test agree with the analytic values within 0.02 dB, 1 %, 0.3 deg and 0.5 % (tests/test_ota_ac.py). On the OTA at tt and code 4/4, Tian's PM of 71.2 deg lies 2.5 deg under the 73.7 deg of a run with the loop broken at inn and the load of inn left off out.

The sizing check's phase margin model solves the two stages on nodes y, nc and out with the mirror doublet, the cascode pole and the input pair's right-half-plane zero gm1/Cdg1 (near 200 MHz for the 3 um pair). At tt and code 4/4 it gives 73.6 deg at the drawn Rz against the 73.7 deg of the broken-loop run, and with Rz cut to 0.8 kohm its -135 deg point lies at 30.2 MHz against 29.4 MHz in the AC run (tests/test_sizing.py holds them within 15 %). The factored form of the chapter (p2, the Rz zero and the pole 1/(Rz C1)) left that point near 60 MHz, because it missed the pair's zero, and with the zero added it still put the phase 9 deg low at 30 MHz at the drawn Rz, so the three nodes are now solved as they stand.

## 6. Trim table

A die is trimmed once, at test, from gbw_test, the closed buffer's phase lag read at ft = 10 MHz as gbw_test = ft / tan(lag). The test condition is code 4/4, 1.2 V, 27 C, 10 uA into ibias, inp at vdd/2 and the 2 pF load. Well below the crossing the closed buffer behaves as one pole at gm1/Cc, so the lag follows the quantity that the tail trim corrects. ft = 10 MHz puts the lag between 17.7 and 22.6 deg on all 45 dies of the table (the builder fails outside 10 to 30 deg), where one tenth of a degree of phase reading is 0.6 % of gbw_test.

`make calibrate` (`python3 -m ota.calibrate build`, outside CI) built the committed table on the netlist that `signoff extract signoff/ota.toml ota` writes from the folded floorplan of section 7 (commit fd7171b, the pick rule of commit 075eddd, 1547 pair runs kept in build/calibrate). The dies are the 45 combinations of the MOS corners tt, ss, ff, sf and fs with the rppd and cmim corners typ, wcs and bcs. Each die's gbw_test was also taken with Rz moved 3 %, CL 0.2 pF, the temperature 3 C and ibias 1 % each way, and every move stayed under half the guard. Every one of the 33 allowed pairs (sink code from three below to one above the tail code) was run on every die at 1.08 and 1.32 V crossed with -40 and 125 C and at 1.2 V, 27 C. A pair clears a die when gain, GBW, PM and supply current clear their limits by the calibration margins of ota/spec.toml (3 dB, 10 %, 3 deg and 5 %) at all five points.

The test-error budget (27 +/- 1 C, ibias +/- 0.5 %, 0.1 deg of phase, 0.1 pF of load) adds to less than 5 % of gbw_test, so the guard stays at its least value of 5 %. Each band takes the least-current pair that clears every die within the band or within 5 % of it, and a higher gbw_test never takes a higher tail code. Where no pair clears them, the band is marked failing and takes the pair under which its own die misses the bare limits least, then its neighbours within the guard, then the pair of the largest worst margin. The bands are given below from the committed ota/trim/trim_table.csv.

| gbw_test (MHz) | Tail code | Sink code | All covered dies clear the margins | Worst margin |
|---|---|---|---|---|
| under 23.52 | 7 | 4 | no | PM -3.5 % |
| 23.52 to 24.53 | 6 | 5 | no | GBW -3.5 % |
| 24.53 to 25.13 | 6 | 4 | no | PM -3.2 % |
| 25.13 to 25.58 | 6 | 5 | no | PM -4.8 % |
| 25.58 to 27.44 | 5 | 5 | no | GBW -5.6 % |
| 27.44 and over | 4 | 5 | no | GBW -8.3 % |

The margins are fractions of the limit beyond the calibration margin, over every die that the band covers with its guard. Every one of the 45 dies meets every limit at its own band's pair (ota/trim/trim_report.md, section 1), so signoff/ota.dies.toml holds no corner. The least figures over the 45 dies at their pairs are 71.7 dB (the fs dies at 1.08 V, 125 C), 21.29 MHz (ss/bcs/bcs at 1.08 V, 125 C), 60.61 deg (ff/wcs/bcs at 1.32 V, -40 C) and at most 140.0 uA (ff/typ/wcs at 1.32 V, 125 C). No band clears the calibration margins. The fast dies at -40 C hold 60.6 to 62.4 deg where the margin asks for 63, and the slow dies at 1.08 V and 125 C hold 21.3 to 22.9 MHz where it asks for 22. On the schematic the table had cleared seven of its nine bands (commit 27f72ef). The scan of all 64 pairs (report, sections 2 and 3) shows that no pair clears the margins on the ff/bcs/bcs die, and that the 33-pair rule leaves out 3/5, 3/6 and 4/6 there, which meet every limit. Pair 4/6 would hold 63.1 deg but draws 147.7 uA against the current margin of 142.5 uA, so the rule of the architecture is kept. The gbw_test of the 45 dies spans 23.4 to 30.5 MHz. The trim procedure in ota/trim/procedure.ctl reads this table in every bench.

### 6.1 Sources of the table and the stale-table check

`make calibrate` builds the table on the netlist that `signoff extract signoff/ota.toml ota` writes (build/extracted/ota.spice), because extraction moves gbw_test and the figures of every pair. That netlist is not hashed, because Magic has been seen to write it differently from one run to the next. The header of trim_table.csv and trim_table.inc records instead the sources of the extracted netlist, listed below.

| Source | Recorded as |
|---|---|
| schematic | sha256 of build/netlist/ota.spice without its comment lines |
| layout | sha256 of ota/layout.py and of every camp module that it imports, directly or through another module |
| extraction | sha256 of the ota cell's table in signoff/ota.toml (layout, schematic, parasitics) |
| signoff | the output of `signoff --version` |
| magic | the output of `magic --version` |
| kit | sha256 of the kit's .spiceinit, ngspice and OSDI models and Magic technology files under $PDK_ROOT/ihp-sg13g2, since the kit carries no version number |

The header also records three reference figures measured on the extracted netlist, each in a short run of its own with the builder's decks. They are given below with the move that fails the check.

| Figure | Die | Pair | Point | Fails when it moves more than |
|---|---|---|---|---|
| gbw_test | tt/typ/typ | 4/4 | 1.2 V, 27 C | 0.5 % |
| phase margin | tt/typ/typ | 4/4 | 1.2 V, 27 C | 0.3 deg |
| phase margin | ff/bcs/bcs | the pair of its band | 1.32 V, -40 C | 0.3 deg |

The phase margins are held as well as gbw_test because wiring capacitance on node y costs phase margin long before it moves gbw_test (about 2 deg against 0.1 % for 30 fF). `make trim-check`, part of `make test`, compares the sources first and fails on any that differs, without simulating. It then runs the three figures on the extracted netlist and fails on a move past its limit. A missing or unreadable table, header line, netlist, layout module, tool or kit file stops it with an error. The three runs took 6.0, 9.9 and 10.2 s of CPU on the extracted netlist of commit 9fb2c89, and gave 26.535 MHz, 67.32 deg and 60.81 deg (ff/bcs/bcs at 4/5, the pair that the committed table gives its gbw_test of 29.86 MHz). Two extractions of that layout in a row gave byte-identical netlists and the same three figures. On that netlist a whole check (sources and three runs on two workers) took 22 s of CPU and 15 s of wall time, before the decks took the nodesets of section 6.2.

The builder prints every die whose worst figure at its band's pair misses a limit, not only a calibration margin, and writes it as a corner of signoff/ota.dies.toml, which signoff/ota.toml includes. Such a die is trimmed at 1.2 V and 27 C like every corner, and the over_range rows take it to 1.08 and 1.32 V at -40 and 125 C. Its miss then stands in signoff/pending under the row that it misses. The same run writes ota/trim/trim_report.md, which gives each of the 45 dies with its gbw_test, its pair and the worst figure of each row over the five points, and all 64 pairs of the ss/wcs/wcs and ff/bcs/bcs dies, so it shows whether the 33-pair rule leaves out a pair that passes.

The three reference figures of the committed table are 26.613 MHz, 67.97 deg and 61.57 deg (ff/bcs/bcs at 4/5, its band's pair).

### 6.2 Cost of the build

The builder's decks start from the benches' nodesets (ota/xschem/nodeset.inc) with KLU and sweep the loop gain up to 1 GHz. On the extracted netlist one pair at the five points then took 8.2 s of CPU (ff/bcs/bcs at 4/5, run alone), against 37.6 s with KLU but without the nodesets and 169 s with neither, with the same figures within 0.01 dB, 0.02 % and 0.005 deg. The committed build ran 45 x 3 test runs and 1547 pair runs (the 33 pairs on every die and the other 31 pairs on the two scanned dies) in 64 min of wall time with 6 runs at once, on a machine shared with other runs. On the schematic the same build costs about 33 CPU-minutes. The runs are kept in build/calibrate under a key of the table's sources and the decks, so a stopped build goes on where it stopped and a change of the pick rule costs seconds. The builder exits 1 when a band misses a calibration margin or a die misses a limit, after it has written every file.

## 7. Layout

ota/layout.py draws the whole OTA in one top cell, ota, from the primitives of the library. It reads every size and count from the schematic's netlist (build/netlist/ota.spice), so a new sizing gives a new layout with no edit, and it fails with the device's name when a size cannot be drawn as units of one size (tests/test_ota_layout.py). Dummies and rings come from the primitives, and every transistor is a kit PCell. `make build/gds/ota.gds` builds it. The blocks are listed below, from the bottom up.

| Block | Devices | Primitive | Units |
|---|---|---|---|
| sink | M7A, M7T0 to M7T2, M7c, S7 | mirror without a reference leg, cascoded, 3-bit trim, folded into two rows | 10 units of 5 fingers (1 / 2 um), point-symmetric in two rows of five (24AA4 over 4A142), cascode and switch rows of the same count |
| tail | M8, M5A, M5T0 to M5T2, Mnb, switches | mirror with reference M8 (4 units), base leg 3 units, trim 1, 2, 4 units, untrimmed leg Mnb | 1 finger of 1 / 2 um per unit |
| bias_n, bias_p | Mb7, Mb1 and Mp1 to Mp3 | stacked rows | one finger per unit |
| input pair | M1, M2 | common centroid, ABBA over BAAB | 4 units of 5.5 / 3 um per device |
| pair cascode | M1c, M2c | stacked row ABBA | 4 / 0.5 um per unit |
| load | M3, M4 | mirror, RAAR | 3.5 / 0.7 um per unit |
| second stage | M6 | stacked row, own ntap ring | 5 units of 2 fingers (5 / 0.5 um) |
| Rz | Rz1 to Rz4 | rppd segment, ptap ring | 4 strips of 1 x 4.9 um |
| Cc | Cc1 to Cc16 | cmim array with a dummy ring, over the sink | 4 x 4 units of 5.5 um |

The floorplan departs from section 6.4 of the architecture in two points. The sink holds 50 fingers of L = 2 um with their cascodes and switches, so it is folded into two rows of five units and takes the bottom band alone, and Cc stands over the sink's right half instead of beside M6. The array is drawn on Metal5, MIM and the two top metals, while the sink is wired on Metal1 to Metal4 and has nothing but vss straps on Metal4 under the array. The array is mirrored, so both of its exits leave at its top edge, into the gap below the second band. Its bottom plate is out, the sink's own drain, and the Metal5 plates lie between nc and the sink's wiring. M8 is the tail mirror's reference leg, and the sink is drawn as a mirror without a reference leg whose gates join M8's at ibias.

The sink's units are placed in pairs of sites that are point-symmetric about the centre of the 5 x 2 grid (camp.mirror's pattern "symmetric"), so the legs of 4 and 2 units have no centroid offset. The two odd legs share the central pair. The 3-unit base leg then lies 3.65 um (a sixth of the row pitch) and the 1-unit leg 10.95 um (half the row pitch) from the centre in y, both on the centre line in x. The default fold had put the base leg 4.21 um and the 2-unit leg 6.31 um off the centre in x as well.

The second band holds the first stage in a column at the left edge, with the input pair at the bottom, its cascodes above it and the load on top. The nets n1 and n2, and x and y, rise on Metal3 trunks placed at equal distances left and right of the column's centre line, so the first stage is wired mirror-symmetric. Right of the column's trunks stand the tail mirror, M6 above it level with the load, Rz under M6, and the two bias rows one above the other right of M6 and Rz. The out trunk rises between the first stage and the tail mirror from the sink past Cc's exit and M6 to its pin, nc leaves Cc on TopMetal2 straight up to the far end of Rz, and vbp, vcas7, vcn and the tail node from the bias rows run in a corridor between M6 and the bias rows. Metal2 runs horizontally and Metal3 vertically. The vss rail is a 2 um Metal4 strap along the bottom and the vdd rail a 2 um Metal5 strap along the top, and both reach the left and right edges. Every tap ring is tied along both of its vertical sides (the sink's along its bottom side too) by via stacks of two cuts at every step, one every 1.2 um wherever the side is free of crossing tracks, under a 1 um strap that runs on to its rail, Metal4 for the ptap rings and Metal5 for the ntap rings, so the two supplies cross without touching. The rail track of every mirror and stack (the sources of M6, of the load and of the sink's switches) is taken up to a strap of its own over its whole length the same way, and that strap joins the ring's side straps. camp.rules checks that every ring and supply strap reaches its pin by metal and cuts alone, with two cuts or more at every step (tie and tie_cuts). No nofill markers are drawn. With the kit's metal nofill layers (datatype 23) over the first-stage column, Cc and Rz, signoff's Magic extraction gave node x 2.0 fF of wiring instead of 15.9 fF, y 8.9 instead of 20.0 and nc 9.1 instead of 30.8 (signoff extract on this layout with and without the markers), which would sign off a phase margin that the silicon does not have. With Activ and GatPoly nofill as well, LVS lost the rppd and split the transistors. The item stays open in signoff/pending, and the markers must be added at chip level over the same regions.

The cell measures 108.7 x 110.1 um, 11,970 um2, 39 % below the 19,641 um2 of the single-row sink layout (commit d56b48e) and 6.5 % under the 12,800 um2 that the floorplan had to reach. The aim of 10,000 um2 is missed by 20 %. The table below gives the parts that set the area, measured on the GDS.

| Part | Size (um) | Area (um2) | Share of the cell |
|---|---|---|---|
| cell | 108.7 x 110.1 | 11,970 | 100 % |
| sink, two rows of five units with their cascode and switch rows | 100.6 x 42.8 | 4,311 | 36.0 % |
| Cc array, 16 active units of 5.5 um in a 6 x 6 grid, over the sink | 46.6 x 46.2 | (2,153) | (18.0 %, not added) |
| tail mirror | 60.8 x 19.4 | 1,182 | 9.9 % |
| input pair | 29.6 x 20.3 | 602 | 5.0 % |
| M6, Rz, both bias rows, pair cascodes and load | | 1,243 | 10.4 % |
| trunk corridors, gaps, rails and pin stubs | | 4,632 | 38.7 % |

The sink sets the width. Folded into two rows it is 100.6 um wide and 4,311 um2, 15 % more than in one row (3,738 um2), because each row has its own track blocks and the Metal3 risers stand at the right end of both. Its fingers are 1 um wide because the sizing keeps the width of M8's finger, so a row of L = 2 um fingers is long and low. The height is the sink with Cc's exits (46.4 um), one gap and the first-stage column (51.3 um with its gaps), plus the rails and pin stubs. Reaching 10,000 um2 needs either the first-stage column laid out as one row (which gives up the mirror-symmetric trunks of x and y) or wider sink fingers with M8's alike, which is a change of the sizing. Larger Cc units would not shrink the array, because every site of the grid and of its ring must hold a unit of the active size (DR-21). For 484 um2 of active MIM the sites cover 1,918 um2 with 4 x 4 units of 5.5 um, 2,087 um2 with 3 x 3 units of 7.33 um and 2,621 um2 with 2 x 2 units of 11 um, counting the 1.8 um gap, so the array keeps its 5.5 um units and is placed over the sink instead.

The picture below is rendered from build/gds/ota.gds by `make layout-figures` (camp.layoutfigures render, with the kit's layer colours), and each block's name is written on it. Cc's label stands on the right half of the sink, over which the array lies.

![OTA layout](ota_layout.png)

The layout figures below come from doc/ota_layout_figures.txt, which `make layout-figures` writes from the GDS and from the netlist of `signoff extract signoff/ota.toml ota`. The node capacitances are the wiring capacitance of the extracted netlist (every capacitor on a piece of the net, to ground and to other nets), without the devices' own capacitance.

| Figure | Value |
|---|---|
| Figure | Now | Single-row sink (commit d56b48e) |
|---|---|---|
| cell size | 108.7 x 110.1 um, 11,970 um2 | 181.0 x 108.5 um, 19,641 um2 |
| Cc array (with its dummy ring) | 2,153 um2, 18.0 % of the cell, over the sink | 2,153 um2, 11.0 % of the cell |
| gate area, all transistors with dummies | 527 um2 (301 gates), 4.4 % of the cell | 499 um2 (271 gates), 2.5 % of the cell |
| gate area of the input pair with its 4 dummies | 198 um2, 37.6 % of all gate area | 198 um2, 39.7 % of all gate area |
| gate area of the load M3, M4 with its dummies | 14.7 um2, 2.8 % of all gate area | 14.7 um2, 2.9 % of all gate area |
| node x | 22.4 fF | 22.4 fF |
| node y | 25.0 fF | 24.3 fF |
| node nc | 26.6 fF | 30.8 fF |
| node out | 132.1 fF | 101.9 fF |
| x less y | -2.6 fF (-11 % of their mean) | -1.9 fF (-8 %) |

Between the cascodes and the load, x and y see equal wiring. Node y also reaches the gate of M6 and the near end of Rz, which adds the 2.6 fF. The load is drawn as a two-row common centroid (ABBA over BAAB, four units of 1.75 / 0.7 um per device, with dummies). The sizing's model puts about 0.65 deg of PM at ff_cold on each 10 fF of y. Node out gains 30 fF over the sink, mostly from Cc's Metal5 plates over the sink's Metal4 vss straps, against the 2 pF load. Node nc loses 4 fF, because its TopMetal2 exit runs straight up to Rz.

The pins are listed below, in the cell's own coordinates (the cell spans -4.00 to 104.70 um in x and -4.15 to 105.97 um in y). Every label sits within 1 um of its edge, which tests/test_ota_layout.py checks on the built GDS. inp, inn and out end side by side on the top edge at a 1.2 um pitch, with inn next to out, so a buffer's feedback from out to inn is 1.2 um long outside the cell. They are Metal3 stubs that pass under the vdd rail (Metal5) and stand 2 um beyond it.

| Pin | Edge | Layer | x (um) | y (um) |
|---|---|---|---|---|
| vdd | left, strap across the top to the right edge | Metal5 | -3.50 | 102.82 |
| vss | left, strap across the bottom to the right edge | Metal4 | -3.50 | 0.42 |
| inp | top | Metal3 | 39.00 | 105.32 |
| inn | top | Metal3 | 40.20 | 105.32 |
| out | top | Metal3 | 41.40 | 105.32 |
| ibias | bottom | Metal3 | 57.05 | -3.50 |
| trim_tail0 to trim_tail2 | bottom | Metal3 | 46.55, 47.75, 48.95 | -3.50 |
| trim_sink0 to trim_sink2 | bottom | Metal3 | 6.71, 7.91, 9.11 | -3.50 |

The supply wiring was measured by `python3 ota/supplydrop.py build/extracted/ota.spice FOLDER`, an operating point of the extracted netlist at tt, 27 C, 1.2 V and code 5/5 with the inputs at vdd/2, which prints the drop from its pin to the source of every device of a group. The table below compares the layout before this wiring (commit 5d7a874, one single-cut stacked via and a 0.6 um Metal4 strap at one corner of each ring), the single-row sink layout with the whole-side ties (commit d56b48e) and the folded floorplan now. The figures before agree with an earlier run on the same layout (4.25 to 4.41 mV at M6, 1.22 mV at the load, 1.6 to 2.05 mV at the sink's switches and 0.91 to 0.99 mV at its reference).

| Source drop (mV) | Corner ties | Single-row sink | Now |
|---|---|---|---|
| M6, from vdd | 4.31 to 4.41 | 0.79 to 0.80 | 0.51 to 0.53 |
| load M3, M4, from vdd | 1.21 to 1.22 | 0.52 | 0.16 |
| sink switches of the base and trim legs, from vss | 1.60 to 2.05 | 0.11 to 0.20 | 0.09 to 0.19 |
| switch of the reference M8, from vss | 0.91 to 0.99 | 0.15 | 0.15 |

The ac bench gives the effect on the loop. Before the change (the .ci/run of commit 5d7a874) and after it (the .ci/run of commit 47557dd), at the same code pairs, GBW rose from 32.28 to 32.74 MHz (+1.4 %) and PM from 67.81 to 68.22 deg at tt (5/5), and GBW from 41.15 to 41.87 MHz (+1.7 %) and PM from 61.32 to 61.65 deg at ff_cold (4/5).

The guard_ring fault (tests/faults/guard_ring.patch) removes the ptap ring of the input pair from the layout script. `python3 -m camp.rules build/gds/ota.gds` then reports the 12 gates of the pair, its dummies included, in no closed ptap ring, and signoff's fault check takes that as the catch. The kit's DRC deck passes the faulty layout, because the rings of the cascode row and the tail mirror hold every N+ of the pair within 20 um of a tie (LU.b), and LVS matches it, because the substrate stays on vss through those rings. The fault is therefore caught by the own check alone.

By `make rules` (camp.rules, beside the kit's deck that signs them off), every N+ outside a well in the OTA lies within 8.660 um of a substrate tie, at most at (89.730, 33.370) um in the sink, which leaves 11.340 um to LU.b's 20 um. The least space beside a wide line is 4.660 um on Metal2, beside Cc's 0.5 um out track over a 37.29 um run, against the 0.24 um of M2.e, while Metal1's least is 1.210 um against 0.22 um and no wide line on Metal3 to Metal5 has a neighbour within 4.8 um.

## 8. Figures after extraction

Signoff simulates the netlist that it extracts from build/gds/ota.gds with parasitics "rc" (each transistor finger a device of its own). The figures below come from `signoff run signoff/ota.toml` at commit 075eddd, the folded floorplan of section 7 with the trim table of section 6 built on the extracted netlist (signoff 1.6c, 8 cores shared with other runs, 9 min 3 s of wall time and 49.1 CPU-minutes, SIGNOFF PASS). Every binding and own row is met at every corner, and every one of the 700 mismatch samples set the codes that the committed table gives its own gbw_test (row trim_lookup). Beside each offset end stands the figure of the same layout with the table built on the schematic (the .ci/run of commit 63fb7f6) and of the single-row sink layout (the .ci/run of commit eea4d96).

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | sf | fs |
|---|---|---|---|---|---|---|---|---|
| gbw_test_mhz (MHz) | | 26.61 | 24.06 | 24.06 | 29.96 | 29.96 | 26.23 | 27.00 |
| code tail / sink | | 5/5 | 6/5 | 6/5 | 4/5 | 4/5 | 5/5 | 5/5 |
| gain_db (dB) | >= 60 | 78.5 | 76.8 | 73.1 | 80.7 | 77.4 | 78.4 | 78.5 |
| gbw_mhz (MHz) | >= 20 | 32.8 | 44.0 | 22.6 | 42.0 | 23.8 | 32.3 | 33.2 |
| pm_deg (deg) | >= 60 | 68.2 | 69.0 | 73.4 | 61.6 | 63.5 | 68.6 | 67.8 |
| idd_ua (uA) | <= 150 | 130.5 | 126.0 | 134.7 | 127.2 | 135.0 | 129.7 | 131.3 |
| offset, mean - 3 sigma (mV) | >= -5 | -3.67 | -3.61 | -3.99 | -3.48 | -4.15 | -3.71 | -3.68 |
| the same, schematic table (mV) | | -3.68 | -3.57 | -3.81 | -3.44 | -4.06 | -3.66 | -3.66 |
| the same, single-row sink (mV) | | -3.82 | -3.66 | -3.92 | -3.62 | -4.24 | -3.79 | -3.79 |
| offset, mean + 3 sigma (mV) | <= 5 | 3.50 | 3.64 | 3.97 | 3.25 | 3.53 | 3.53 | 3.51 |
| the same, schematic table (mV) | | 3.66 | 3.91 | 4.36 | 3.24 | 3.52 | 3.75 | 3.55 |
| the same, single-row sink (mV) | | 3.67 | 3.94 | 4.38 | 3.29 | 3.58 | 3.73 | 3.57 |
| offset_abs_mv (mV) | <= 1 | 0.175 | 0.106 | 0.157 | 0.209 | 0.403 | 0.191 | 0.164 |
| cm range (fraction of vdd) | <= 0.45, >= 0.55 | 0.119, 0.704 | 0.114, 0.692 | 0.226, 0.593 | 0.075, 0.781 | 0.189, 0.704 | 0.110, 0.735 | 0.128, 0.672 |
| slew_vus (V/us), stretch | >= 10 | 17.1 | 19.3 | 13.0 | 19.0 | 14.2 | 16.9 | 17.3 |
| vn_1mhz_nv (nV/rtHz), stretch | <= 30 | 22.9 | 19.0 | 31.1 | 18.0 | 30.8 | 23.0 | 22.8 |
| psrr_1khz_db (dB), stretch | >= 60 | 73.7 | 70.7 | 62.0 | 76.8 | 73.4 | 74.1 | 73.1 |

The offset ends were also read back from signoff's 100 sample logs per corner by `make plots` (ota.plots), which gives the same -4.15 mV at ff_hot and 3.97 mV at ss_hot. The pictures below come from that run. The loop gain is drawn at tt and at the corners of least GBW (ss_hot) and least PM (ff_cold). Each curve is signoff's own ac deck of that corner run again with its loop gain written out, and its crossing agrees with the bench's measures to 0.02 % in GBW and 0.01 deg in PM. The histograms show the offset at tt and at ff_hot, the corner whose 3-sigma end lies furthest from zero, with the 3-sigma ends dashed and the limits in red.

![Loop gain](ota_bode.png)

![Offset](ota_offset.png)

The 28 points of the own rows over supply and temperature give at worst 71.9 dB (fs, 1.08 V, 125 C), 22.5 MHz (sf, 1.08 V, 125 C), 61.6 deg (ff_cold) and 136.5 uA (fs, 1.32 V, 125 C). The table built on the extracted netlist gives the ss die 6/5 where the schematic's gave 7/4, which narrows the offset to -4.15 to 3.97 mV, within the 4.25 mV design margin of section 3.1 at every corner, and lowers the least GBW from 23.3 to 22.6 MHz. The ff die keeps 4/5, so the phase margin at ff_cold stays 61.6 deg (60.9 deg with the single-row sink), 0.4 deg short of the 62 deg that the floorplan had to reach, a row of signoff/pending. Within the 33-pair rule 4/5 is that die's best pair (section 6). The stretch row on noise (31.1 and 30.8 nV/rtHz at the hot corners) is missed. The crossing study (doc/crossings.md, commit 075eddd) passes all 270 cases, with at worst 21.26 MHz (ss/bcs/bcs, 1.08 V, 125 C) and 60.68 deg (ff/wcs/bcs, 1.32 V, -40 C).

In the .ci/run of commit 47557dd the low end of the input range at ss_cold read 0.431 vdd, because one of the sweep's 52 points (0.4616 V) gave a loop gain of -37.5 dB between neighbours of 79.3 and 78.8 dB, an operating point that the bench found in another state, and ota.cmrange kept the part of the range that holds vdd/2. In the run above the same corner reads 0.113 vdd. The bench has no guard against such a point, so its robustness stays an open miss.

Every bench sets the KLU solver and a first Newton run of 300 steps in the trim procedure, and starts from the schematic's tt operating point (ota/xschem/nodeset.inc). On the extracted netlist an operating point took 13 s with Sparse 1.3 and gmin stepping and takes about 0.4 s so, with the same offset within 1 uV at tt. The noise bench returns to Sparse 1.3 for its noise analysis, which ngspice does not run with KLU.


## 9. Characterisation with CACE

The OTA is also characterised with CACE 2.13.0 from PyPI, the tool that the open-source analog flow uses to characterise a block. Its datasheet ota/cace/ota.yaml is generated by ota/cace/make_datasheet.py from the locked table and signoff/ota.toml, so every limit, corner, supply and temperature is read from the sign-off tables and none is typed again. The datasheet holds the parameters below, each over the seven locked corners, on the schematic netlist and on the netlist that signoff extracts.

| Parameter | Bench | Rows | Runs per corner |
|---|---|---|---|
| ac_<corner> | ac | dc_gain, gbw, phase_margin, supply_current, temp_restore, vdd_restore | 1 |
| ac_range_<corner> | ac | the four rows over range, at 1.08 and 1.32 V, -40 and 125 C | 4 |
| step_<corner> | step | slew_rate (stretch) | 1 |
| psrr_<corner> | psrr | psrr (stretch) | 1 |
| noise_<corner> | noise | input_noise (stretch) | 1 |
| offset_<corner> | offset | offset_systematic | 1 |
| offset_mc_<corner> | offset | offset_3sigma, mean minus and plus three sigma | 100 |

CACE substitutes its conditions (MOS, rppd, cmim and diode corner, temperature, supply and Monte Carlo seed) into a template schematic in ota/cace/templates, which xschem netlists in CACE's run folder. The template writes the model libraries, the seed, .temp and .param vdd exactly as signoff writes them and includes the bench's own deck, which `make cace-inputs` netlists from ota/xschem and cuts after its OTA subcircuit (python3 -m ota.cace.deck). No bench is copied. A stretch row is shown with its limit but fails no CACE run, as in signoff.

Every bench therefore runs in plain ngspice under CACE's ngspice tool, because CACE cannot netlist the benches themselves. CACE copies a template into its run folder before xschem reads it, so the tcleval lines that read the trim table, the trim procedure and spec.inc beside the bench would find nothing. It also makes the OTA symbol primitive and expects the testbench to include the netlist, and it reads figures from a data file of fixed columns, while the benches print "name = number" from control scripts. The trim procedure's control script, Tian's two injections and the Monte Carlo runs are all in those control scripts. The Monte Carlo parameter runs the kit's mismatch libraries with the seeds 1 to 100, as signoff does, and CACE collates the samples. ota/cace/figures.py, which CACE calls after each run, reads the figures from ngspice's output and fails the parameter when a figure is missing. The mismatch spread uses the sample standard deviation, which reproduces the -4.06 and 3.79 mV of section 8 from signoff's 100 runs at tt. The input-range bench (cmrange) is not part of the CACE datasheet.

`make cace-short` runs every parameter at tt on the extracted netlist except the Monte Carlo, on 2 cores, and CI runs it within `make test`. It fails when CACE reports an error or a failed row, or when a result, summary or plot is missing. `make cace-compare` then holds one figure of each bench against signoff's run at tt within 1 %, or 0.3 dB and 0.3 deg. The table below gives the figures of one `make cace-short` run on commit 85b735a (111 s of CPU, of which the step bench took about 78 s), next to the signoff figures of section 8.

| Row | CACE, ac_tt to offset_tt | signoff, section 8 run | Agreement |
|---|---|---|---|
| dc_gain (dB) | 78.379 | 78.379 | 0.00004 dB |
| gbw (MHz) | 32.738 | 32.738 | below 0.001 % |
| phase_margin (deg) | 68.224 | 68.224 | 0.0001 deg |
| supply_current (uA) | 128.448 | 128.448 | below 0.001 % |
| offset_systematic (mV) | 0.120 | 0.1195 | 0.4 % |
| slew_rate (V/us) | 16.921 | 16.921 | 0.003 % |
| input_noise (nV/rtHz) | 22.734 | 22.734 | below 0.001 % |
| psrr (dB) | 75.519 | 75.519 | 0.0001 dB |

The CACE figures are read from CACE's own simulation summaries, which round to three decimals, so the offset differs by its rounding only. The same run gave 73.7 dB, 22.8 MHz, 65.2 deg and 134.0 uA as the worst gain, GBW, phase margin and current of ac_range_tt, against 22.793 MHz at 125 C and 1.08 V in section 8. One run of offset_mc_tt on the schematic netlist (`cace ota/cace/ota.yaml -s schematic -p offset_mc_tt`, 26 s of CPU) gave -3.80 and 3.37 mV, the figures of section 3. `make cace` runs every parameter on both netlists outside CI and writes CACE's summary and plots into build/cace. It has not been run in full yet.
