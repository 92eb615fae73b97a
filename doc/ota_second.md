# OTA, second specification

The two-stage Miller OTA of doc/ota_datasheet.md was sized, drawn, trimmed and simulated after extraction a second time, from a second specification, to show that a new OTA is a new specification and not a code edit. The inputs are tests/cases/ota_second/spec.toml and tests/cases/ota_second/ota.limits.toml. They differ from ota/spec.toml and signoff/ota.limits.toml in the load, the GBW limit and the supply-current limit only, and tests/test_second_ota.py sizes them and checks that. The flow was run in a scratch copy of branch second-ota at 468cf28, a git repository of its own whose commits are named below.

## 1. Specification

The three rows that were moved are compared with the first specification below. Every other row of the locked table, the corners and the design and calibration margins are those of the first.

| Row | First | Second | Change |
|---|---|---|---|
| load (spec.toml) | 2 pF | 1 pF | -50 % |
| gbw, min | 20 MHz | 13 MHz | -35 % |
| supply_current, max | 150 uA | 60 uA | -60 % |

The second-stage current follows CL x GBW, because gm6 must be at least 2.2 (CL/Cc) gm1 and gm1 is 2 pi GBW Cc. For the first specification the sizing's second-pole rule (1030 uS) already asks more than that ratio rule (719 uS), because C1 at the gate of M6 limits p2 at 1.2 V. A higher GBW was therefore not a specification this topology could be expected to meet. The sizing API run on candidates before the choice confirms this: a 1 pF load at 26, 28 and 30 MHz fails step 8 (PM 54 to 56 deg at tt against the 63 deg target), and 3 to 5 pF at 26 to 30 MHz leaves the gm/Id tables. The GBW was lowered instead, and the load with it, so CL x GBW falls from 40 to 13 pF MHz. The sizing then estimates 29.2 uA in the second stage and 46.7 uA in all at code 4/4, so the current limit was set to 60 uA.

## 2. Sizes

`make schematic` sized the second specification with no rule failed. The figures that moved are listed below against the first design.

| Figure | First | Second |
|---|---|---|
| Cc | 16 units, 0.740 pF | 9 units, 0.416 pF |
| Rz | 4 strips of 1 x 4.9 um, 5.38 kohm | 4 strips of 1 x 13.75 um, 14.58 kohm |
| unit of ibias (M8 units) | 2.5 uA (4) | 0.833 uA (12) |
| tail at code 4 | 17.5 uA | 5.83 uA |
| second stage at code 4 (sink scale) | 87.5 uA (5) | 29.2 uA (5) |
| M1, M2 | 22 / 3 um | 19.5 / 3 um |
| M3, M4 | 7 / 0.7 um | 3.4 / 1.0 um |
| M6 | 50 / 0.5 um | 17 / 0.5 um |
| Mb1, Mb7 | 0.55 / 4, 0.3 / 4 um | 0.3 / 4, 0.2 / 4 um |
| gm1, gm6 at tt | 144, 1043 uS | 62.5, 350 uS |
| C1, p2 | 235 fF, 57.9 MHz | 79.6 fF, 43.9 MHz |
| PM estimate over Rz +/- 10 % | 72.0 deg | 70.7 deg |
| offset figure, worst corner | 4.48 mV (ss_hot) | 4.48 mV (ff_hot) |

The estimates at the picked pairs are given below.

| Die | Pair | Gain (dB) | GBW (MHz) | PM (deg) | Current (uA) |
|---|---|---|---|---|---|
| slow_hot (ss_hot, wcs, 1.08 V, 125 C) | 4/1 | 87.4 | 16.0 | 67.7 | 34.2 |
| fast_cold (ff_cold, bcs, 1.32 V, -40 C) | 0/0 | 91.7 | 14.8 | 63.4 | 26.7 |

`make sizing-check` passed on the netlist, with gm6 at 344 uS against the rule's 329 uS, the ratio error at 0 %, the offset estimate at 4.48 mV (ff_hot) and the PM estimate at 72.8 deg.

## 3. Runs

The runs are listed below in their order, each with the scratch commit it was made on. Every command was run with PDK=ihp-sg13g2. `make calibrate` takes no worker count, so it was run under `taskset -c 0-3`.

| Run | Scratch commit | Command | Result |
|---|---|---|---|
| 1 | e04188d | `make schematic` | sized, views written |
| 2 | 83bb004 | `make netlists`, `make build/gds/ota.gds`, `make sizing-check` | all three pass |
| 3 | 83bb004 | `signoff run signoff/ota.toml --only drc,lvs -j 4` | DRC pass, LVS fail (y shorted to inn) |
| 4 | 0da3288 | the same, after edit 1 | DRC pass, LVS pass |
| 5 | 6d3ad0e | `taskset -c 0-3 make calibrate` | trim table ERROR (load move over half the guard on 13 dies) |
| 6 | 38c8fa9 | the same, after edit 3 | table written, 5 bands, 1 band fails its calibration margin (exit 1) |
| 7 | 3e9bc64 | `make netlists`, then `signoff run signoff/ota.toml --only spec -j 4` | SIGNOFF FAIL, 11 of 15 items pass (26 min) |

## 4. Edits

Four files outside the two specification files had to be edited. Each edit is given below exactly.

| Edit | File | Change | Why |
|---|---|---|---|
| 1 | ota/layout.py | When the Rz port a lies within 1 um of the pair's gate tracks, the end is taken up on Metal3 to 1 um above them before its Metal2 track runs to the y trunk. | The 13.75 um strips make Rz reach down beside the pair, and its Metal2 track at port a overlapped the gate track of ga on its way to the inn pin. LVS found y and inn as one net. The first design's layout is unchanged by this edit (the GDS of the first netlist compares equal). |
| 2 | signoff/ota.toml | gbw_over_range min 20 to 13, supply_current_over_range max 150 to 60. | The own rows over supply and temperature hold their own copies of the two limits, so without the edit the 28 points would be judged against the first specification. |
| 3 | camp/calibrate.py (ota/calibrate.py since the move) | TEST_FREQUENCY 10e6 to 6e6. | The load move of the calibration (0.2 pF, from a test budget of 0.1 pF) is 20 % of a 1 pF load and moved gbw_test by up to 2.76 % at 10 MHz, over half the 5 % guard, on 13 of the 45 dies. The error of gbw_test from p2 grows with the test frequency, so the frequency was lowered and the budget and its check left as they were. |
| 4 | ota/trim/procedure.ctl | `ac lin 1 10meg 10meg` to `ac lin 1 6meg 6meg`, and `10 / tan` to `6 / tan`. | The benches read gbw_test at the same frequency as the table. |

Note that the cache of the calibration (build/calibrate/results.json) is keyed by the netlist alone, so it was removed before run 6. Otherwise the test results taken at 10 MHz would have been read again.

## 5. Layout, DRC and LVS

ota/layout.py drew the second design from its netlist. DRC and LVS pass in run 4, and `python3 -m camp.rules build/gds/ota.gds` passes with 281 gates, 6 rppd bodies, 25 cmim sites and 9 rings. The cell is 19031 um2, set as before by the width of the sink row.

## 6. Trim table

The table was built on the schematic netlist over the 45 dies. At 6 MHz the lag lies between 13.3 and 17.3 deg, the gbw_test of the dies spans 19.32 to 25.47 MHz, and the load, temperature, ibias and Rz moves shift it by at most 1.05 %, 0.91 %, 0.87 % and 0.41 %, so the guard stays at 5 %. Its five bands are given below.

| gbw_test (MHz) | Tail code | Sink code | All covered dies clear the margins | Worst margin |
|---|---|---|---|---|
| under 21.20 | 4 | 3 | yes | PM +0.7 % |
| 21.20 to 22.01 | 4 | 4 | yes | PM +2.4 % |
| 22.01 to 22.21 | 4 | 5 | yes | PM +0.4 % |
| 22.21 to 23.39 | 3 | 4 | yes | PM +0.6 % |
| 23.39 and over | 3 | 4 | no | PM -0.7 % |

The last band misses the PM calibration margin (63 deg) at 1.32 V and -40 C on dies ff_bcs_bcs (-0.7 %) and fs_bcs_bcs (-0.2 %). The pick may not raise the tail code above that of the band below, and no pair with a tail code of 3 or less clears it.

## 7. Figures after extraction

Run 7 simulated the netlist that signoff extracted from the layout of run 4 with parasitics "rc", with the trim table of section 6. The figures at the seven corners are read from build/signoff/ota/spec/values.csv, except gbw_test and the codes, which the ac bench prints, and the input range, which camp.cmrange prints in each corner's post.log.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | sf | fs |
|---|---|---|---|---|---|---|---|---|
| gbw_test_mhz (MHz) | | 21.79 | 19.48 | 19.48 | 24.77 | 24.77 | 21.39 | 22.19 |
| code tail / sink | | 4/4 | 4/3 | 4/3 | 3/4 | 3/4 | 4/4 | 4/5 |
| gain_db (dB) | >= 60 | 82.7 | 84.1 | 77.5 | 85.0 | 80.4 | 82.5 | 82.4 |
| gbw_mhz (MHz) | >= 13 | 22.9 | 26.8 | 14.9 | 28.0 | 16.6 | 22.4 | 24.1 |
| pm_deg (deg) | >= 60 | 61.8 | 64.1 | 65.8 | **55.6** | **57.5** | 62.2 | 63.2 |
| idd_ua (uA) | <= 60 | 45.7 | 39.4 | 42.8 | 44.4 | 48.0 | 45.4 | 50.0 |
| offset, mean - 3 sigma (mV) | >= -5 | -3.85 | -3.59 | -4.00 | -3.66 | -4.23 | -3.84 | -3.86 |
| offset, mean + 3 sigma (mV) | <= 5 | 3.29 | 3.18 | 3.60 | 3.08 | 3.42 | 3.34 | 3.25 |
| offset_abs_mv (mV) | <= 1 | 0.094 | 0.042 | 0.047 | 0.122 | 0.244 | 0.102 | 0.156 |
| cm range (fraction of vdd) | <= 0.45, >= 0.55 | 0.076, 0.703 | **no value** | 0.152, 0.616 | 0.054, 0.623 | 0.131, 0.611 | 0.074, 0.658 | 0.084, 0.654 |
| slew_vus (V/us), stretch | >= 10 | 9.11 | 8.33 | 6.42 | 9.43 | 8.05 | 8.95 | 10.01 |
| vn_1mhz_nv (nV/rtHz), stretch | <= 30 | 30.1 | 24.7 | 41.4 | 24.3 | 41.5 | 30.4 | 29.8 |
| psrr_1khz_db (dB), stretch | >= 60 | 80.5 | 83.3 | 68.5 | 81.4 | 75.8 | 80.6 | 76.8 |

The offset is taken over 100 mismatch samples at every corner. temp_restore and vdd_restore read 0 at every corner. The PM of the ff dies at their pair 3/4 was 62.6 deg on the schematic in the calibration (die ff_bcs_bcs at 1.32 V and -40 C) and is 55.6 deg after extraction, about 7 deg less, where the first design lost 1.6 deg.

## 8. Supply and temperature

The own rows over range hold the die's trimmed pair at 1.08 and 1.32 V, each at -40 and 125 C, for each of the seven corners. The worst of the 28 points of each row is given below.

| Row | Limit | Worst | Where | Points outside |
|---|---|---|---|---|
| dc_gain_over_range | >= 60 dB | 72.5 dB | fs, 1.08 V, 125 C | 0 |
| gbw_over_range | >= 13 MHz | 14.9 MHz | ss_cold process, 1.08 V, 125 C | 0 |
| phase_margin_over_range | >= 60 deg | 55.6 deg | ff_cold, 1.32 V, -40 C | 11 |
| supply_current_over_range | <= 60 uA | 52.8 uA | fs, 1.32 V, 125 C | 0 |

Fourteen of the 28 GBW points lie under 20 MHz, so without edit 2 the GBW row over range would have failed on the first specification's limit.

## 9. Misses

Every miss of the runs above is listed below with its figure. The lock check, pex as an item of its own, lef, rebuilt, goals and faults were not run, because runs 3, 4 and 7 were limited by `--only`.

| Miss | Figure |
|---|---|
| phase_margin (binding) | 55.6 deg at ff_cold and 57.5 deg at ff_hot, against 60 deg |
| phase_margin_over_range | 11 of 28 points under 60 deg, worst 55.6 deg (ff_cold, 1.32 V, -40 C) |
| cm_range_low, cm_range_high | no value at ss_cold, where camp.cmrange found five separate ranges (0.1049 to 0.7795 V in all) and none that holds vdd/2 (0.54 V), so both rows are errors |
| trim table | the band of 23.39 MHz and over misses the PM calibration margin by 0.7 % of the limit (62.6 deg against 63 deg) |
| slew_rate (stretch) | 6 of 7 corners under 10 V/us, worst 6.42 V/us at ss_hot |
| input_noise (stretch) | 4 of 7 corners over 30 nV/rtHz, worst 41.5 nV/rtHz at ff_hot |
| LVS before edit 1 | y and inn joined in the layout (34 nets against 35) |
| calibration before edit 3 | the 0.2 pF load move shifted gbw_test by 2.52 to 2.76 % on 13 dies, over the 2.5 % that half the guard allows |

The PSRR stretch row is met (68.5 dB at worst, ss_hot). The cmrange bench also reported that one operating point converged only by ngspice's transient fallback.
