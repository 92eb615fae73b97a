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

## 2. Figures on the schematic at code 4/4

Every figure below comes from `signoff run signoff/ota.toml` (signoff 1.6c) on the xschem netlist of the schematic, at the fixed code 4/4, with a 2 pF load, the input at vdd/2 and 10 uA into ibias. No layout exists yet, so no figure is extracted, and the trim procedure that sets each die's code is not built yet. Every binding row is met at every corner before trim, and the stretch row on noise is missed at the two hot corners.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | sf | fs |
|---|---|---|---|---|---|---|---|---|
| gain_db (dB) | >= 60 | 78.1 | 78.4 | 73.1 | 79.5 | 76.1 | 77.9 | 78.3 |
| gbw_mhz (MHz) | >= 20 | 32.0 | 40.1 | 20.6 | 45.3 | 25.5 | 31.5 | 32.5 |
| pm_deg (deg) | >= 60 | 70.7 | 75.7 | 75.8 | 62.4 | 64.0 | 71.1 | 70.3 |
| idd_ua (uA) | <= 150 | 116.8 | 111.0 | 118.4 | 116.2 | 122.9 | 116.1 | 117.5 |
| offset_abs_mv (mV) | <= 1 | 0.058 | 0.068 | 0.163 | 0.006 | 0.061 | 0.062 | 0.052 |
| slew_vus (V/us), stretch | >= 10 | 16.0 | 17.2 | 11.6 | 19.2 | 14.5 | 15.8 | 16.2 |
| vn_1mhz_nv (nV/rtHz), stretch | <= 30 | 24.2 | 19.9 | 33.4 | 18.4 | 31.5 | 24.3 | 24.1 |
| psrr_1khz_db (dB), stretch | >= 60 | 80.3 | 78.6 | 60.6 | 83.0 | 78.9 | 80.2 | 80.3 |
| gbw_test_mhz (MHz) | | 29.0 | 31.6 | 18.8 | 41.3 | 24.4 | 28.5 | 29.4 |

The 3-sigma offset over 100 mismatch samples at tt is 4.14 mV against the limit of 5 mV, beside the sizing estimate of 4.27 mV. GBW at ss_hot clears its limit by 0.6 MHz and PM at ff_cold by 2.4 deg before trim, so those two corners set the trim. Most of the input noise at 1 MHz comes from the PMOS load (flicker and channel noise), which the design has not yet been sized for.

## 3. Input common-mode range

The input range is the span of inp over which the loop gain of the unity-gain buffer stays at 63 dB or more. The cmrange bench steps inp in 5 mV steps and takes the loop gain from a 10 Hz AC run with the loop broken at inn, and `python3 -m camp.cmrange` finds both ends. The figures below are from the same run at code 4/4.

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
