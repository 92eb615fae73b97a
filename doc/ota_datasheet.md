# Two-stage Miller OTA datasheet

## 1. Design

The OTA is a two-stage Miller amplifier on sg13_lv_nmos and sg13_lv_pmos at 1.2 V. An NMOS input pair M1, M2 with cascodes M1c, M2c drives a PMOS mirror load M3, M4, and a PMOS common-source stage M6 drives a cascoded NMOS sink M7. Cc (16 cmim units of 5.5 x 5.5 um, 0.74 pF) and Rz (4 rppd strips of 1 x 4.85 um, 5.3 kohm) compensate it. The reference M8 is fed by ibias and mirrors into the tail M5 and the sink M7. Both are split into a base leg of 3 units and trim legs of 1, 2 and 4 units, each with a series switch to vss, so a trim code c sets (3 + c) / 7 of the nominal current. The gate of the input cascodes is a diode above the tail node, so it follows the input common mode. The sizes come from camp.sizing (doc/ota_sizing.md) and live in ota/xschem/ota.sch.

The pins are listed below in the order of the subcircuit.

| Pin | Function |
|---|---|
| vdd, vss | supply, 1.08 V to 1.32 V |
| inp, inn | non-inverting and inverting input |
| out | output, 2 pF load |
| ibias | bias input, 10 uA sunk |
| trim_tail0 to trim_tail2 | tail trim code, bit 0 first, logic levels at vdd and vss |
| trim_sink0 to trim_sink2 | second-stage trim code, bit 0 first |

## 2. Figures on the schematic after trim

Every figure below comes from `signoff run signoff/ota.toml` (signoff 1.6c) on the xschem netlist of the schematic, with a 2 pF load, the input at vdd/2 and 10 uA into ibias. No layout exists yet, so no figure is extracted. Every bench first trims its die as a tester would (section 5): it measures gbw_test at 1.2 V and 27 C at code 4/4, sets the pair of the trim table and returns to the corner's supply and temperature, which it reads back exactly (temp_restore_c and vdd_restore_mv are 0 at every corner). Every binding row is met at every corner, and the stretch rows on noise and PSRR are missed at the hot corners.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | sf | fs |
|---|---|---|---|---|---|---|---|---|
| gbw_test_mhz (MHz) | | 28.95 | 26.21 | 26.21 | 32.55 | 32.55 | 28.51 | 29.41 |
| code tail / sink | | 5/4 | 6/3 | 6/3 | 4/5 | 4/5 | 5/4 | 4/5 |
| gain_db (dB) | >= 60 | 77.7 | 77.3 | 73.6 | 79.3 | 75.9 | 77.5 | 78.1 |
| gbw_mhz (MHz) | >= 20 | 35.6 | 46.7 | 23.9 | 47.0 | 26.1 | 35.1 | 33.4 |
| pm_deg (deg) | >= 60 | 68.6 | 67.4 | 70.8 | 64.1 | 66.0 | 69.1 | 72.3 |
| idd_ua (uA) | <= 150 | 119.2 | 103.9 | 110.7 | 128.1 | 135.7 | 118.4 | 129.6 |
| offset_abs_mv (mV) | <= 1 | 0.070 | 0.238 | 0.492 | 0.101 | 0.258 | 0.067 | 0.168 |
| slew_vus (V/us), stretch | >= 10 | 17.3 | 17.1 | 11.9 | 20.8 | 15.6 | 17.1 | 17.5 |
| vn_1mhz_nv (nV/rtHz), stretch | <= 30 | 23.5 | 19.3 | 31.9 | 18.4 | 31.5 | 23.6 | 24.1 |
| psrr_1khz_db (dB), stretch | >= 60 | 85.0 | 73.0 | 54.2 | 80.4 | 75.7 | 84.0 | 76.7 |

The ss die keeps its pair 6/3 at ss_cold and ss_hot, and the ff die its pair 4/5 at ff_cold and ff_hot. The own rows of signoff/ota.toml run the ac bench again at 1.08 and 1.32 V crossed with -40 and 125 C at every corner, with the pair that the die took at test. The worst of those 28 points are 69.9 dB (fs, 1.08 V, 125 C), 23.1 MHz (fs, 1.08 V, 125 C), 64.1 deg (ff, 1.32 V, -40 C) and 135.7 uA (ff, 1.32 V, 125 C).

The 3-sigma offset over 100 mismatch samples at tt is 4.28 mV against the limit of 5 mV, beside the sizing estimate of 4.27 mV. Each sample trims itself from its own gbw_test, and all 100 took the table's lookup of their own gbw_test (52 took 5/4, 29 took 4/5 and 19 took 5/5). Before trim, at code 4/4, GBW at ss_hot was 20.6 MHz and PM at ff_cold 62.4 deg. The trim lowers PSRR at ss_hot from 60.6 dB to 54.2 dB, because the pair 6/3 runs the sink three codes under the tail. Most of the input noise at 1 MHz comes from the PMOS load (flicker and channel noise).

## 3. Input common-mode range

The input range is the span of inp over which the loop gain of the unity-gain buffer stays at 63 dB or more. The cmrange bench steps inp in 5 mV steps and takes the loop gain from a 10 Hz AC run with the loop broken at inn, and `python3 -m camp.cmrange` finds both ends. The figures below are from the same run, at code 4/4 because the cmrange bench does not run the trim procedure.

| Corner | vdd (V) | Low end (V) | High end (V) | Low, high (fraction of vdd) |
|---|---|---|---|---|
| tt | 1.20 | 0.158 | 0.849 | 0.132, 0.708 |
| ss_cold | 1.08 | 0.120 | 0.754 | 0.111, 0.698 |
| ss_hot | 1.08 | 0.249 | 0.645 | 0.230, 0.597 |
| ff_cold | 1.32 | 0.105 | 1.035 | 0.080, 0.784 |
| ff_hot | 1.32 | 0.258 | 0.933 | 0.196, 0.707 |
| sf | 1.20 | 0.149 | 0.887 | 0.125, 0.739 |
| fs | 1.20 | 0.164 | 0.812 | 0.137, 0.677 |

Note that the loop gain holds 63 dB below the point where the tail source leaves saturation, while the unity-gain frequency falls (3 MHz at the low end at tt against 33 MHz at vdd/2), so the low end overstates the range in which the OTA meets its GBW. The own rows cm_range_low and cm_range_high hold the range beyond 0.45 vdd and 0.55 vdd, the swing of the step bench. At the step's plateaus the tail node sits at 0.146 V and 0.241 V at ss_cold, and Vds of M1 stays at 0.105 V or more at every corner.

## 4. Benches

The benches are xschem testbenches in ota/xschem, netlisted into build/netlist. Every bench drives the OTA from {vdd}, loads it with 2 pF, feeds 10 uA into ibias and sets the trim bits from two code sources (Vcode_tail, Vcode_sink) through B sources that follow the vdd node, so a control script can change the code with alter. The benches and their methods are listed below.

| Bench | Circuit and method | Figures |
|---|---|---|
| ac | unity-gain buffer, loop gain by Tian's two injections at out, then the closed buffer's lag at 10 MHz | gain_db, gbw_mhz, pm_deg, idd_ua, gbw_test_mhz |
| step | unity-gain buffer, step from 0.45 vdd to 0.55 vdd and back | slew_vus (lesser edge), tail and Vds of M1 at both plateaus |
| psrr | unity-gain buffer, 1 V AC on vdd, inp held by an RC from vdd/2 | psrr_1khz_db |
| noise | unity-gain buffer, input-referred noise | vn_1mhz_nv |
| offset | unity-gain buffer, inp at vdd/2, op | offset_mv, offset_abs_mv |
| cmrange | buffer with the loop broken at inn for AC, inp stepped with alter | cm_low_v, cm_high_v, cm_low_frac, cm_high_frac |

The ac bench's arithmetic was run on an ideal two-pole amplifier, where its gain, crossing, PM and gbw_test agree with the analytic values within 0.02 dB, 1 %, 0.3 deg and 0.5 % (tests/test_ota_ac.py). On the OTA at tt, Tian's PM of 70.7 deg lies 2.6 deg under the 73.3 deg of a run with the loop broken at inn and the load of inn left off out. A 5 mV step of the closed buffer at tt shows no overshoot, because the loop with its Rz zero is not second order, so a ring-down gives no PM figure to compare.

## 5. Trim table

A die is trimmed once, at test, from gbw_test, the closed buffer's phase lag read at ft = 10 MHz as gbw_test = ft / tan(lag). The test condition is code 4/4, 1.2 V, 27 C, 10 uA into ibias and the 2 pF load. Well below the crossing the closed buffer behaves as one pole at gm1/Cc, so the lag follows the quantity that the tail trim corrects. ft = 10 MHz puts the lag between 16.8 and 21.4 deg on all 45 dies of the table (the builder fails outside 10 to 30 deg), where one tenth of a degree of phase reading is 0.6 % of gbw_test.

`make calibrate` (`python3 -m camp.calibrate build`, outside CI) built the table below on the schematic netlist whose fingerprint its header holds. The dies are the 45 combinations of the MOS corners tt, ss, ff, sf and fs with the rppd and cmim corners typ, wcs and bcs. Each die's gbw_test was also taken with Rz moved 3 %, CL 0.2 pF, the temperature 3 C and ibias 1 % each way, and moved at most 0.5 %, 0.7 %, 1.0 % and 0.8 %, under half the guard. Every one of the 33 allowed pairs (sink code from three below to one above the tail code) was run on every die at 1.08 and 1.32 V crossed with -40 and 125 C and at 1.2 V, 27 C, 1485 runs in 2.6 min on 8 cores. A pair passes a die when gain, GBW, PM and supply current clear their limits by 3 dB, 10 %, 3 deg and 5 % at all five points.

The test-error budget (27 +/- 1 C, ibias +/- 0.5 %, 0.1 deg of phase, 0.1 pF of load) adds to 1.7 % of gbw_test, so the guard stays at its least value of 5 %. Each band takes the least-current pair that passes every die within the band or within 5 % of it, and a higher gbw_test never takes a higher tail code. The bands are given below from the committed ota/trim/trim_table.csv.

| gbw_test (MHz) | Tail code | Sink code | All covered dies clear the margins | Worst margin |
|---|---|---|---|---|
| under 26.28 | 6 | 3 | yes | PM +0.2 % |
| 26.28 to 26.47 | 6 | 4 | no | PM -0.2 % |
| 26.47 to 26.88 | 5 | 5 | no | GBW -0.4 % |
| 26.88 to 28.75 | 5 | 4 | yes | GBW +0.1 % |
| 28.75 to 29.03 | 5 | 4 | no | PM -1.7 % |
| 29.03 to 29.19 | 5 | 5 | no | PM -2.0 % |
| 29.19 to 31.42 | 4 | 5 | yes | GBW +0.1 % |
| 31.42 and over | 4 | 5 | no | PM -1.0 % |

The margins are fractions of the limit beyond the calibration margin. A failing band misses a calibration margin, not a limit: its worst die still holds PM at 61.8 deg or more at 1.32 V, -40 C, and GBW at 21.9 MHz or more at 1.08 V, 125 C. The squeeze is one fixed pair for a die that is fast at -40 C and slow at 125 C, so the fast-capacitor dies (cmim bcs) lose PM cold while a lower tail code would cost them GBW hot. The gbw_test of the 45 dies spans only 25.5 to 33.1 MHz, because gm1 of the weak-inversion input pair depends little on the MOS corner, so the cmim corner sets most of the spread. The trim procedure in ota/trim/procedure.ctl reads this table in every bench but cmrange, which runs at code 4/4.
