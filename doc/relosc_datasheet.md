# Trimmed relaxation oscillator datasheet

## 1. Design

relosc is a 10 MHz relaxation oscillator on sg13_lv_nmos, sg13_lv_pmos, rppd and cmim at 1.2 V. Two timing capacitors C1 and C2 are charged in turn by one trimmed PMOS mirror Mc, while the other is held at vss. Comparators A1 and A2 compare each capacitor with the threshold vth, and an SR latch of two NAND2 gates swaps the capacitors at each crossing and drives clk. The threshold is the reference current in an rppd segment (V_th = I_ref R_th), and the charging current is k I_ref, where k is set by the trim code, so the frequency follows k / (R_th C) and not the bias current or the supply. While en is low, both capacitors are held at vss and the latch is held in one state, so the first half period after en rises has its full length.

The sizes come from relosc.sizing (section 3) and are typed into relosc/xschem/relosc.sch by relosc/xschem/make_relosc.py, which writes nothing while a sizing rule fails. The main devices are listed below.

| Device | W / L (um) | Fingers | Role |
|---|---|---|---|
| Mb, Mn | 4 / 2 | 4 | NMOS diode on ibias and its mirror |
| Mp, Mr | 270 / 6 | 360 | PMOS diode giving vbp, reference leg into R_th |
| Mc base leg | 133.5 / 6 | 178 | charging mirror, 89 units |
| Mc trim legs | 1.5, 3, 6, 12, 24, 48 / 6 | 2 per unit | binary-weighted, trim0 to trim5 |
| Sp, Sr | 270 / 1 | 360 | series switches of Mp and Mr |
| Sc | 1 per unit / 1 | 2 per unit | series switches of the Mc legs |
| S1, S2 | 4 / 0.13 | 2 | charge switches |
| D1, D2, E1, E2 | 1 / 0.13 | 1 | discharge and enable hold switches |
| C1, C2, Cf | cmim 17.51 x 17.51 | | 0.460 pF each, Cf filters vth |
| R_th | rppd 0.5 x 122.4 | | 63.8 kohm |
| A1, A2 | section 2 | | comparators |

The mirror legs' switches are 1 um long. With 0.13 um switches the off legs leaked into the charging node, and a freq bench run at ff_hot on the netlist made between commits 22af0b1 and df24016 gave 10.783 MHz against 10.045 MHz at the trim point (7.3 %). With 1 um switches, a transient of the oscillator alone at code 8 on the ff die moved by 0.12 % from 27 C and 1.2 V to 125 C and 1.32 V.

The pins are listed below in the order of the subcircuit.

| Pin | Function |
|---|---|
| vdd, vss | supply, 1.08 V to 1.32 V |
| ibias | bias input, 5 uA sunk |
| en | enable, active high, logic level at vdd and vss |
| clk | clock output, 50 fF load |
| trim0 to trim5 | trim code, bit 0 first, active low (a bit at vss adds its leg) |

## 2. Comparator

Each comparator is a PMOS input pair Mi, Mv on a tail Mt from vbp, with an NMOS mirror load Ml, Mm, followed by an NMOS trip stage Ms loaded by a PMOS source Mk from vbp. Ms is twice Mm, so the second stage trips near the first stage's own mirror level and follows it over process and temperature. In the drawn variant a3 the tail is twice Mk's current, so the trip lies a little below the balance point.

The comparator was worked on small decks of the comparator alone (relosc/comparator.py). Each deck holds the bias chain Mb, Mn, Mp with its switch, an input ramp that reaches the die's V_th in 45 ns at 27 C (the slope of I_c / C after trim), a threshold that follows the rppd's first-order TC over temperature and two NAND2 inputs as load. The delay is taken from the ramp crossing V_th to the output falling through vdd/2. Each die is measured at its trim point (1.2 V, 27 C) and at the four supply and temperature extremes, and the change is taken from the die's own trim point, because the trim removes the rest. Every attempt is listed below with its delay table, from relosc/comparator.py at commit df24016. The current is the first stage's mean current while the input is below V_th.

The first attempt, a0, is the circuit as first drawn: tail 24/1 um (12 fingers), pair 4/0.3 um, mirror 0.5/0.5 um, trip stage 1/0.5 um, source 24/1 um.

| Die | 1.2 V, 27 C (ns) | 1.08 V, -40 C | 1.08 V, 125 C | 1.32 V, -40 C | 1.32 V, 125 C | Change (ns) | Current (uA) |
|---|---|---|---|---|---|---|---|
| tt | 5.18 | 5.04 (-0.14) | 5.49 (+0.31) | 4.91 (-0.27) | 5.47 (+0.29) | 0.31 | 2.43 |
| ss | 4.98 | 4.79 (-0.19) | 5.39 (+0.41) | 4.64 (-0.34) | 5.34 (+0.36) | 0.41 | 2.54 |
| ff | 5.56 | 5.52 (-0.03) | 5.71 (+0.16) | 5.39 (-0.17) | 5.71 (+0.16) | 0.17 | 2.23 |

Attempt a0 already holds the 0.5 ns limit in simulation (0.41 ns on the ss die), where the earlier analytic model of the sizing had estimated 0.65 to 0.71 ns. Its margin is small, so a1 doubles the tail (48/1 um, 24 fingers) for more gm in the first stage.

| Die | 1.2 V, 27 C (ns) | 1.08 V, -40 C | 1.08 V, 125 C | 1.32 V, -40 C | 1.32 V, 125 C | Change (ns) | Current (uA) |
|---|---|---|---|---|---|---|---|
| tt | 3.76 | 3.67 (-0.09) | 3.90 (+0.14) | 3.60 (-0.16) | 3.90 (+0.14) | 0.16 | 4.85 |
| ss | 3.62 | 3.50 (-0.12) | 3.85 (+0.23) | 3.40 (-0.22) | 3.84 (+0.22) | 0.23 | 5.09 |
| ff | 4.03 | 4.02 (-0.01) | 4.02 (-0.01) | 3.95 (-0.08) | 4.05 (+0.02) | 0.08 | 4.42 |

Attempt a2 keeps the tail of a0 and puts the pair deeper in weak inversion (8/0.3 um, 4 fingers) with a smaller trip node (mirror 0.3/0.3 um, trip stage 0.6/0.3 um).

| Die | 1.2 V, 27 C (ns) | 1.08 V, -40 C | 1.08 V, 125 C | 1.32 V, -40 C | 1.32 V, 125 C | Change (ns) | Current (uA) |
|---|---|---|---|---|---|---|---|
| tt | 5.25 | 5.23 (-0.02) | 5.48 (+0.23) | 5.02 (-0.23) | 5.39 (+0.14) | 0.23 | 2.41 |
| ss | 5.08 | 4.99 (-0.08) | 5.41 (+0.33) | 4.76 (-0.31) | 5.30 (+0.22) | 0.33 | 2.52 |
| ff | 5.61 | 5.71 (+0.10) | 5.69 (+0.08) | 5.51 (-0.10) | 5.62 (+0.01) | 0.10 | 2.19 |

Attempt a3 combines the tail of a1 with the pair and trip node of a2, and it is the comparator drawn in the schematic.

| Die | 1.2 V, 27 C (ns) | 1.08 V, -40 C | 1.08 V, 125 C | 1.32 V, -40 C | 1.32 V, 125 C | Change (ns) | Current (uA) |
|---|---|---|---|---|---|---|---|
| tt | 3.68 | 3.68 (-0.01) | 3.78 (+0.09) | 3.55 (-0.13) | 3.73 (+0.05) | 0.13 | 4.84 |
| ss | 3.56 | 3.51 (-0.05) | 3.74 (+0.18) | 3.37 (-0.20) | 3.68 (+0.12) | 0.20 | 5.10 |
| ff | 3.94 | 4.03 (+0.08) | 3.90 (-0.04) | 3.90 (-0.04) | 3.88 (-0.06) | 0.08 | 4.39 |

The worst change of a3 is 0.20 ns against 0.5 ns (DR-24). Over all fifteen points, dies included, the delay spans 3.37 to 4.03 ns. While tripped, the comparator draws at most 7.99 uA (tt, 1.32 V, 125 C), within the 8 uA per comparator of DR-27. `python3 -m relosc.comparator a3 --write` rewrites relosc/comparator.toml, the delay and current table that the sizing reads.

## 3. Sizing

relosc.sizing reads relosc/spec.toml, the locked limits and relosc/comparator.toml, and prints its figures and rules (`python3 -m relosc.sizing`). The comparator delay is the simulated table, scaled with one over the square root of the ramp's slope, because the first stage integrates the input overdrive on its trip node. The reference current is 1.16 times ibias, as the Mn and Mr mirrors run at other drain voltages than their diodes, and R_th is sized for 0.37 V at that current. The timing node carries the cmim perimeter capacitance and 6 fF of device junctions and gates, and 0.3 ns of latch and switch delay is added to each half period. These three inputs were read off a transient of the oscillator at tt on the netlist of commit 22af0b1, which showed V_th at 0.43 V and a ramp 2 % slower than the sizing then estimated.

The dies spread by a ratio of 1.46 in frequency at the mid code, and the code's law is linear, so the typical die is placed below the mid code. With the delay's compression of the span, a base of 98 units could not give both the end codes with 1 % to spare and a step of at most 1.0 %. The base is therefore searched in half units together with the typical die's code. The base leg is drawn in fingers of half a unit, as are every other Mc leg and Mp and Mr.

The charging unit is sized for the DNL of the MSB step (code 31 to 32), where the 32-unit leg replaces the 31 units of the others (DR-28). One unit's current spreads by the kit's threshold mismatch of the lv PMOS (2.2 mV um) times its gm/Id, and by its mobility mismatch (0.33 % um), each over the square root of its area. The gm/Id of 22.5 is read from the PMOS table at tt at the unit's current per square (129 nA). The DNL sigma of the MSB step is the unit's sigma times the square root of 63, and its 3 sigma must stay at 0.5 LSB or less. The first unit of 1 x 4 um gave 0.591 LSB, so the unit is 1.5 x 6 um, the same W/L with 2.25 times the area, which gives 0.394 LSB. The longer unit ran the ss die 0.4 % slower on the schematic. In a trial before commit 1300911, not committed, the freq bench at ss_hot (`signoff sim signoff/relosc.toml freq --corner ss_hot --schematic --samples 0`) gave 10.523 MHz at code 63 with the 1.5 x 6 um unit on the base of 89.5 units, against 10.566 MHz with the 1 x 4 um unit. The search was therefore run again, and a base of 89 units with the typical die at code 28 was kept for its margin on trim_high.

The figures of the sizing at commit 8fb7b1d are given below per die.

| Die | f at code 32 (MHz) | Code | f trimmed (MHz) | Step (%) | t_d (ns) | Change (ns) | f at code 0 (MHz) | f at code 63 (MHz) |
|---|---|---|---|---|---|---|---|---|
| tt | 10.327 | 28 | 10.000 | 0.818 | 3.72 | 0.13 | 7.691 | 12.835 |
| ss/wcs | 8.632 | 52 | 9.997 | 0.679 | 3.61 | 0.20 | 6.420 | 10.742 |
| ff/bcs | 12.535 | 7 | 10.058 | 0.994 | 3.96 | 0.08 | 9.356 | 15.550 |

Every rule passes, as listed below. The trim end codes are held with 1 % to spare beyond trim_low and trim_high.

| Rule | Value | Limit |
|---|---|---|
| step, worst die (ff) | 0.994 % | 1.0 % |
| delay change, worst die (ss) | 0.199 ns | 0.5 ns |
| frequency after trim, worst die (ff) | 10.058 MHz | 9.9 to 10.1 MHz |
| trim_low on the ff die | 9.356 MHz | 9.405 MHz |
| trim_high on the ss die | 10.742 MHz | 10.605 MHz |
| threshold | 0.37 V | 0.4 V |
| 3-sigma DNL of the MSB step | 0.394 LSB | 0.5 LSB |
| frequency budget | 2.86 % | 4 % |
| frequency_3sigma budget | 3.23 % | 4 % |
| supply current at ff, 125 C, 1.32 V | 30.53 uA | 40 uA |

The budgets are kept per row (DR-24). The frequency row takes half a step (0.50 %), the rppd (1.67 %), the delay change at 2 % per ns (0.40 %) and 0.3 % for extraction. The 3-sigma row takes 0.87 of a step (0.86 %) in place of the half step. The current is summed branch by branch at the ff die, 125 C and 1.32 V: bias input 5.00 uA, bias diode 6.09 uA, reference 6.09 uA, charging 3.25 uA, each comparator 4.53 uA, logic and clk 1.05 uA.

The step on the ff die (0.994 %) and trim_low on the ff die (9.356 against 9.405 MHz) are passed with little margin.

`python3 -m relosc.sizing check build/netlist/relosc.spice`, which `make sizing-check` runs, compares the netlist with the sizing. Every device that the sizing draws must be in the subcircuit with its model, nodes, W, L and fingers, with no multiplier and no device besides, and every sizing rule must pass. A netlist that cannot be read fails with exit 2.

## 4. Trim at test

Every bench trims its die once at 1.2 V and 27 C as a tester would. It measures clk at code 32, computes the code from f proportional to 89 + code, measures that code and its neighbour on the target's side, and keeps whichever measured code is closer (DR-28). Each trim measurement spans three periods from the first rising edge. Every trim and corner transient starts with en rising 1 ns in, so its operating point is found with the latch held and its first period has its full length. The bench then returns to its corner and reads the temperature and supply back. Only the freq bench measures the end codes, and only at the corners. Both points depart from the architecture. Section 10.4 has every bench print the end codes, and section 10.7 measures after the third period. No row judges the end codes on a sample or on the other benches, and the first period already has its full length (99.846 ns against 99.843 to 99.846 ns later at tt), so the two changes cut the run's cost without leaving out any figure that a row reads.

Each transient ends shortly after the edge that it needs. The mid code's run is sized for 0.6 of the target, so it still ends after its fourth edge with the MSB leg open on the ss die. Every later run is sized for 0.9 of the frequency that the law gives from the measured mid code. The delay's compression of the span keeps the law within a few percent of the measured frequency (1.5 % high at code 63 on the ff die), and with the MSB leg open the law gives less than the measured frequency at every code. The transients run at reltol 3e-5 with steps of at most 1 ns. On the freq deck of commit d56b48e at tt, code 30, a 1.5 us transient held every period within 0.04 % of a run at 25 ps, where the former 100 ps step with the default reltol moved single periods by up to 0.1 %.

## 5. Figures on the schematic

Every figure in this section comes from one `signoff run signoff/relosc.toml -j 2` (signoff 1.6c) on the xschem netlist of the schematic at commit 8fb7b1d, with 5 uA into ibias, 50 fF on clk and en high. Every binding row and every own row is met on the schematic at every corner. The rows stand open in signoff/pending only because relosc has no layout yet. The trim and the corner are given below per corner.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | sf | fs |
|---|---|---|---|---|---|---|---|---|
| code | | 29 | 54 | 54 | 8 | 8 | 30 | 29 |
| freq_trim_mhz (MHz) | 9.9 to 10.1 | 9.977 | 10.015 | 10.015 | 10.064 | 10.064 | 9.998 | 10.011 |
| freq_code_low_mhz (MHz) | <= 9.5 | 7.632 | 6.378 | 6.378 | 9.278 | 9.278 | 7.591 | 7.656 |
| freq_code_high_mhz (MHz) | >= 10.5 | 12.663 | 10.610 | 10.610 | 15.333 | 15.333 | 12.582 | 12.712 |
| freq_mhz (MHz) | 9.6 to 10.4 | 9.977 | 10.059 | 9.794 | 10.164 | 10.095 | 9.998 | 10.011 |
| duty_pct (%) | 45 to 55 | 49.94 | 50.08 | 49.99 | 49.91 | 49.84 | 49.95 | 49.94 |
| idd_ua (uA) | <= 40 | 31.85 | 30.20 | 32.25 | 32.09 | 35.10 | 31.46 | 32.16 |
| enable_ns (ns) | <= 500 | 150.7 | 149.4 | 153.6 | 147.9 | 149.6 | 150.4 | 150.2 |
| supply_ns (ns) | <= 5000 | 304.8 | 696.6 | 285.6 | 315.2 | 103.3 | 297.5 | 370.2 |

The ss and ff corners share their die, so their trim figures are equal. At tt, sf and fs the corner is the trim point, so freq_mhz, duty_pct and idd_ua are those of the kept code's three-period measurement. Elsewhere the corner is measured over eight periods, and the comparator delay from the ramp crossing vth to q rising is 3.98 ns at ss_cold, 4.13 ns at ss_hot, 3.76 ns at ff_cold and 3.83 ns at ff_hot. The range bench trims once and visits the four supply and temperature extremes of each corner's die in the same run. Over its 28 points the frequency lies between 9.794 MHz (ss die, 125 C, 1.08 V) and 10.164 MHz (ff die, -40 C, 1.32 V), the duty cycle between 49.84 and 50.07 % and the current between 29.20 and 35.12 uA (ff die, 125 C, 1.32 V). The trim hands every corner back its own temperature and supply (temp_restore_c and vdd_restore_mv are 0).

On the ff die the law through code 32 computes code 9, whose neighbour on the target's side, code 8, is still above the target (10.064 MHz), so code 8 is kept. Code 7 would give about 9.97 MHz at a step of 1 %. The law f proportional to base + code leaves out the delay's compression of the span, which puts the computed code on the fast die more than one code from the closest.

The 30 fixed-seed samples at tt, ss_hot and ff_hot, each trimmed, are given below. The samples' codes are those that each sample kept from the two it measured.

| Corner | Mean (MHz) | Sigma (MHz) | Mean - 3 sigma (MHz) | Mean + 3 sigma (MHz) | Codes |
|---|---|---|---|---|---|
| tt | 9.993 | 0.022 | 9.928 | 10.058 | 25 to 34 |
| ss_hot | 9.757 | 0.023 | 9.687 | 9.827 | 48 to 58 |
| ff_hot | 10.072 | 0.034 | 9.969 | 10.174 | 4 to 11 |

The start bench trims first, like the other two, and then starts the trimmed oscillator twice at the corner. In the first run vdd is settled and en rises at 100 ns. In the second vdd and the bias current ramp in 1 us from 100 ns with en on vdd. relosc/start.py takes the settled period as the mean of the last four periods and gives the end of the first period from which every later period stays within 3 % of it. A waveform whose last four periods do not agree within 3 % fails. From the supply the period creeps up by about 4 % over the first microsecond after the ramp at ss_cold, because vbp settles on the larger mirror's gate capacitance, so supply_ns there is 696.6 ns against 281.6 ns with the 1 x 4 um unit in the run of commit 40ccc42.

The trim MSB leg left open (tests/faults/relosc_trim_msb.patch) is caught in the same run by trim_high, 8.482 MHz at code 63 on the ss die (5 of the 7 corners under 10.5 MHz), and by the netlist check, which prints FAIL XMc5: nodes.

The sizing's estimate was compared with one transient of the oscillator at tt, code 28 (tests/test_relosc.py), and holds f within 1 % and the delay from the crossing of V_th to the latch within 0.4 ns.

## 6. Misses and open items

The misses and open items are listed below.

| Item | State |
|---|---|
| layout | not drawn, so every row stands open on the schematic |
| frequency_tight (stretch) | missed, 9.794 MHz at ss_hot against 9.8 MHz |
| supply_current_low (stretch) | missed, 30.20 to 35.10 uA against 25 uA |
| trim residual on the ff die | code 8 kept at 10.064 MHz, 0.36 % inside frequency_trim, where code 7 would be closer |
| trim_high margin | 10.610 MHz on the ss die, 1.0 % above the row |
| step on the ff die | 0.994 % in the sizing against 1.0 % |
| sizing inputs | the reference gain (1.16), node capacitance (6 fF) and latch delay (0.3 ns) were read off a transient at tt on the 1 x 4 um unit, not derived |
| comparator ring fault | not planted, because it needs the layout |
| limits written twice | the own rows of signoff/relosc.toml and the range deck repeat the locked limits and the supply and temperature extremes |
