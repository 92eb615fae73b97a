.. ====================================================================
.. design_review.rst
.. Design review findings and their state in CAMP
.. ====================================================================

==============================
CAMP Design Review Findings
==============================

1. Scope
========

The design review of the architecture found the faults DR-1 to DR-23.
DR-1 to DR-10 were found by reading and hand calculation. DR-11 and DR-12
were found after the first stage was cascoded, with about 110 small ngspice
decks at schematic level, ideal biases and no extraction. Issue 8 adds one
case from a second review of the architecture, which is entered here as
DR-13. DR-14 to DR-18 were found in the review of the trim at test from
gbw_test, and DR-19 to DR-23 in the review of the sizing, the OTA floorplan
and the trim table on the extracted netlist. DR-19 is covered in its own row
of section 4. Every finding was answered by a change of the architecture,
and no limit of the locked tables was eased.

This document is the project's own record of those findings and of the state
of each in this repository. The figures in the failing cases are estimates
until the test or run in the last column confirms them. The primitive test
cells and the OTA's schematic, benches and trim table are built, and the OTA
is laid out whole, clean in DRC and LVS, with its pins on the cell's edge and
every ring tied to its rail by metal. The trim table is built on the
extracted netlist (``make calibrate``, commit 075eddd). A figure of the OTA
below comes from the schematic unless its row names a run on the extracted
netlist. The findings DR-24 to DR-28 on the relaxation oscillator are not
entered yet, because it is not built.

2. Findings DR-1 to DR-12
=========================

The table below gives each finding with its failing case, the fix now in the
design and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - Id
     - Severity
     - Failing case
     - Fix now in the design
     - Test or run
   * - DR-1
     - critical
     - The phase margin budget put p2 at gm6/CL = 57 MHz and left out C1,
       the gate of M6 at node y. M6 at 70/1 um puts about 0.5 pF there, so
       p2 drops to about 27 MHz and PM to about 46 deg at tt, code 4/4. At
       L6 = 0.5 um PM is still about 56 deg after the mirror doublet. Rule 4
       of Chapter 9, Operational Amplifier Design, section Hand Design: From
       Specification to Sizes, passes this design.
     - Sizing step 4 uses the full second pole
       p2 = gm6 Cc / (C1 C2 + Cc (C1 + C2)) with C1 from the gm/Id tables.
       C1 is kept at 0.5 Cc or less (L4 = L6 near 0.7 um), gm6 is near 1 mS
       and I2 near 85 uA. Rz is placed over the rppd corners with the mirror
       pole and 1/(Rz C1) counted. The sizing check fails an estimated PM
       under 63 deg (the architecture, section 6.2).
     - ota.sizing sizes M6 at 50/0.5 um, gm6 near 1 mS, I2 87.5 uA and
       C1 near 0.23 pF with the gate overlaps (0.32 Cc). The PM model now
       solves the two stages on nodes y, nc and out and adds the input
       pair's right-half-plane zero gm1/Cdg1 (near 200 MHz), which the
       factored p2 form missed. ``make sizing-check`` fails the phase_margin
       rule under 63 deg over Rz +/- 10 %. In tests/test_sizing.py,
       test_phase_margin_estimate_against_ac compares the check's PM at the
       drawn Rz (73.6 deg) with one ngspice AC run of the schematic at tt,
       code 4/4 (73.7 deg) within 4 deg, and
       test_second_pole_estimate_against_ac compares the model's -135 deg
       point with Rz cut to 0.8 kohm (30.2 MHz) with the AC run's
       (29.4 MHz) within 15 %. Both pass in ``make test``.
   * - DR-2
     - serious
     - The offset row had no budget. At gm/Id 18 and L = 1 um the input
       pair is about 5 um2 per device, which gives a sigma of about 2.4 mV
       from the pair and 0.8 mV from the load. The 3-sigma offset is then
       7.7 to 8.8 mV against the 5 mV limit.
     - Sizing step 7 sets the area of M1, M2 and M3, M4 from the kit's
       mismatch coefficients (3.9 mV um for lv NMOS, 2.2 mV um for lv
       PMOS). The input pair is near 46 um2 per device (about 15.5/3.0 um),
       and the estimated 3-sigma offset of 4.3 mV or less is printed and
       checked.
     - Superseded by DR-19, whose row gives the sizing and the runs. The
       sizing check takes the smaller device of each pair
       (test_offset_takes_the_smaller_pair_device in both orders).
   * - DR-3
     - serious
     - The calibration picked the tail and sink codes apart, GBW driving one
       and PM the other. A pick of 7/4 at ss_hot moved I7/I5 by a factor of
       1.31 to 1.48, node y by 29 to 42 mV and the input by 1.1 to 2.3 mV.
       This breaks the 1 mV systematic offset row although a passing pair
       existed.
     - Only pairs whose sink code lies from three below to one above the
       tail code are tried (33 of 64, the rule of DR-11). With the cascoded
       first stage a lag of three codes moves the input by about 0.4 mV at
       most. A pair is kept only when gain, GBW, PM and current clear the
       calibration margins of 3 dB, 10 %, 3 deg and 5 %.
     - tests/test_calibrate.py holds the pick tests: the worst row and
       point with unequal margins in both orders, the least-current pair
       taken while every cheaper one fails, and a band with no passing pair.
       After trim the systematic offset is 0.131 mV or less at every corner
       on the schematic (0.069 mV at ss_hot, pair 6/5). The offset bench at
       7/4 and 7/7 is not run.
   * - DR-4
     - serious
     - With the sink free to move four codes against the tail, the
       calibration restored PM after Cc was cut to 0.3 pF at every corner
       but ff_hot, where the cut failed by only 0.4 deg. Whether the planted
       fault is caught would then depend on model error alone.
     - The sink may lead the tail by one code at most, so the sink trim
       cannot make up for a cut Cc. With DR-1 fixed the cut is estimated to
       fail PM by 5 to 15 deg at most corners. The trim range is not
       narrowed only to catch the fault.
     - The cc_cut fault of signoff/ota.toml (tests/faults/cc_cut.patch, 16
       units of 5.5 um cut to 6 units of 5.72 um, 0.300 pF by hand, held
       within 1 % by test_cc_cut_gives_the_named_0p3_pf) is caught by
       phase_margin on the schematic at every corner in the ``make test``
       run of section 5. The cut raises gbw_test to 57 to 73 MHz, out of
       the trim table (test_in_range = 0), so every die takes the end band
       4/4, and PM falls to 26.7 deg (tt), 30.8 (ss_cold), 35.1 (ss_hot),
       18.5 (ff_cold), 22.5 (ff_hot), 27.2 (sf) and 26.3 (fs): 25 to 41 deg
       under the limit. The 64-pair tables are not made.
   * - DR-5
     - serious
     - A sweep of all 64 pairs with alterparam and reset inside every bench
       run came to 142 runs of 64 circuit rebuilds each. That is 45 to
       76 min of ngspice, over the 60 min CI limit on 2 cores.
     - The trim bits are pins and are stepped with alter on the bench's bit
       sources, with no reset. The allowed pairs are tried in order of
       supply current with a short AC sweep, and the first that passes is
       kept. The CI budget counts ngspice runs for 2 cores and comes to
       about 26 min (the architecture, section 8).
     - Not timed on an extracted OTA, which does not exist yet. On the
       schematic a whole ``signoff run signoff/ota.toml`` with the trim
       procedure in every bench, the 28 own-row points, 100 samples and
       three faults took 56 s on 8 cores, ``make calibrate`` ran 1485 pair
       runs in 2.6 min on 8 cores, and the whole .ci/run took 2.5 min
       (section 5).
   * - DR-6
     - serious
     - Dummies had their gate tied to the source and their drain floating.
       Magic extracts each one as a device, and signoff drops only dummies
       whose terminals are all shorted, so every primitive with transistors
       would fail LVS on device count.
     - Every dummy has drain, gate, source and body on the rail of its type,
       vss for NMOS and vdd for PMOS in its NWell (the architecture,
       section 5.2).
     - ``signoff run signoff/camp.toml``, check lvs, on dp_interdigitated_n,
       dp_interdigitated_p, dp_centroid_n, dp_centroid_p, mirror_trim,
       mirror_cascode and mirror_load_p. The runs named in section 5 record
       the result.
   * - DR-7
     - serious
     - The cascode of each trim leg was also its switch, with the gate at the
       cascode bias when set and at the rail when clear. Only the true bit
       reaches a pin, so a clear bit left that gate floating. This voids the
       ngspice run and leaves the leg on in silicon.
     - Each trim leg has a series switch between its source and the rail,
       gated directly by its bit (active high on NMOS, active low on PMOS).
       The reference and base legs carry an always-on switch of the same
       size, and all cascodes share one bias.
     - The trim bench of mirror_trim steps the code from 7 down to 0 and
       back with alter on the bit sources at tt, ss_cold and ff_hot, on the
       extracted netlist. Every clear bit drives its switch gate to vss, the
       run has no ngspice error, and both sweeps give the same current at
       every code. signoff lvs and pex pass on the mirror cells (section 5).
   * - DR-8
     - medium
     - A 0.4 V step centred on vdd/2 has its low plateau at 0.34 V at
       ss_cold and 1.08 V, under the input range (about 0.47 V). The tail
       collapses and the measured slew reads low.
     - The step stays inside the input range at every corner (now 0.45 vdd
       to 0.55 vdd, see DR-12). slew_vus is the lesser of the maximum rising
       and falling slopes, and the datasheet gives the input range per
       corner.
     - The step bench of ota/xschem runs from 0.45 vdd to 0.55 vdd and prints
       the tail node and Vds of M1 at both plateaus. On the schematic at
       ss_cold the tail sits at 0.125 V and 0.218 V and Vds of M1 at 0.104 V
       and 0.097 V (the OTA datasheet, section 4).
   * - DR-9
     - medium
     - With the loop broken at the output, the gate capacitance of the input
       pair is missing from out, and PM reads about 1.8 deg high at tt.
     - The loop is broken at inn with its DC path kept and the load of inn
       left on out, or the loop gain is taken with Tian's two-injection
       method in the closed loop.
     - The ac bench takes the loop gain by Tian's two injections in the
       closed loop. At tt and code 4/4 its PM of 71.2 deg lies 2.5 deg under
       a run with the loop broken at inn and the load of inn left off out. A 5 mV step
       shows no overshoot, because the loop with its Rz zero is not second
       order, so the ring-down gives no PM to compare.
   * - DR-10
     - serious
     - The first fix for DR-3 added a 0.8 mV offset margin to the acceptance
       of a pair. In a Monte Carlo sample the offset also holds the random
       part (sigma near 1.4 mV), so most samples would find no passing pair.
       They would fall back to the largest worst margin, which picks codes
       for the wrong reason and can fail gain or PM.
     - The offset plays no part in the pick. The pair rule bounds the
       systematic part, and the offset_systematic row checks it at every
       corner without mismatch.
     - The offset stays out of the pick in ota.calibrate. The offset bench
       with 100 samples prints gbw_test_mhz, code_tail and code_sink per
       sample. Because each sample trims itself (DR-18), the check is that
       its codes equal the table's lookup of its own gbw_test, which held
       for all 100 samples of one run (read from the run logs by a script,
       not by a test).
   * - DR-11
     - critical
     - With both arrays on the same leg fractions and codes at most one
       apart, no allowed pair passed at ss_hot. GBW needs tail code 7, the
       rule drags the sink to 6 or 7, and 7/6 draws 145 uA before its bias
       branches (about 150 uA with them) while PM sits at 86 deg.
     - The sink code may lie from three below to one above the tail code.
       The schematic scan found 7/4 at ss_hot with 114 uA, 22.4 MHz,
       81.9 deg, 70.6 dB and +0.37 mV, and a passing pair at every other
       corner. With Cc at 0.3 pF no allowed pair passed at any corner.
     - ``make calibrate`` runs all 33 allowed pairs on all 45 dies at five
       supply and temperature points and keeps every result. The 64-pair
       tables and the runs with Cc at 0.3 pF are not made. The extracted ac
       run at ss_hot waits for the layout.
   * - DR-12
     - serious
     - With the input cascodes on a fixed gate near vdd/2 + 0.2 V, the input
       range ends 25 to 60 mV above vdd/2. A step plateau at 0.7 vdd drove M1
       into triode at all five corners checked, with a loop gain of 41 to
       51 dB and a UGF near 7 MHz.
     - The cascode gate follows the tail node through an ibias-fed diode of
       about Vgs1c + 0.15 V stacked on the tail. The input range per corner
       is the range of a DC sweep of inp in the closed buffer where the loop
       gain stays at 63 dB or more, and the datasheet gives it. The step runs
       from 0.45 vdd to 0.55 vdd.
     - The cascode gate is a diode above the tail node in ota/xschem/ota.sch.
       The cmrange bench finds the range with a loop gain of 63 dB or more at
       every corner after trim, and own rows hold it beyond 0.45 vdd and
       0.55 vdd. On the schematic the tightest corner is ss_hot, 0.222 vdd to
       0.593 vdd (the OTA datasheet, section 4).

DR-11 replaces the first pair rule of DR-3, which allowed codes at most one
apart. The design review of the architecture notes that its remark under DR-4,
that the pair rule bounds gm6/gm1 to about 16 %, no longer holds as written.
The sink can still lead the tail by one code only, and the scan of DR-11
found that a cut Cc is not restored.

The catch margin of the cc_cut fault per corner is given under DR-4. The CI
time budget on an extracted OTA (DR-5) waits for the layout.

3. Finding DR-13, Trim Held Over Temperature and Supply
========================================================

Issue 8 names a case in which no fixed trim code is ever shown to work. It
holds for the calibration of the architecture, section 6.3, and is entered below as
DR-13.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - Id
     - Severity
     - Failing case
     - Fix now in the design
     - Test or run
   * - DR-13
     - serious
     - The calibration as planned picks a new pair at every corner from a
       simulated loop gain, while a real die keeps its trim pins over
       temperature and supply. At ss and 1.08 V the code 4/4 gives 37.6 MHz
       at -40 C but 16.8 MHz at 125 C (the architecture, section 6.1). A slow
       die trimmed cold to a cheaper pair that just clears 22 MHz falls under
       the 20 MHz limit when it is hot. Signoff still passes, because every
       bench picks again at every corner.
     - A die is trimmed once from gbw_test, a quantity read at its pins,
       and keeps its pair over supply and temperature.
     - Built as described at the end of this section.

The first rules set for the calibration were the ones below. They were replaced by the trim from gbw_test of the design review's DR-13 to DR-18, because a die's process corner cannot be read at its pins.

* One code pair is picked per process and passive corner: ss, ff, sf, fs and
  tt, each with its own res and cap corner.
* That pair is held over every supply and temperature of its process corner,
  in every bench.
* The pick is made at the corner of that process that costs most for each
  row. The pair must clear the calibration margins at its cold and hot
  crossings and at its low and high supply crossings.
* The datasheet gives a trim procedure based on a quantity that can be
  measured at the pins rather than on a simulated loop gain. The supply
  current at a fixed ibias, or the slew or settling time of a step in the
  unity-gain buffer, are two such quantities.

Note that the process corner of a die cannot be read at its pins, so a trim
table given only by corner does not tell a user which code to set. The CI
budget of DR-5 must also count the crossings that each pick now runs.

DR-13 is now built as the design review's later findings DR-13 to DR-18
describe: a die is trimmed once from gbw_test through the committed table
ota/trim/trim_table.csv (``make calibrate``), and every bench runs the trim
procedure first. On the schematic the ss die keeps 6/5 at ss_cold and
ss_hot and the ff die 4/4 at ff_cold and ff_hot, and own rows hold gain,
GBW, PM and current at 1.08 and 1.32 V crossed with -40 and 125 C at every
corner (the OTA datasheet, section 2). The restore_temp
fault (a procedure that leaves the analysis at 27 C) fails the temp_restore
row, and tests/test_calibrate.py holds the cases of DR-13, DR-16 and DR-17. The fix
suggested in issue 8 is one way to close the case, and another rule that
shows one fixed pair passing over that range would serve as well.

4. Findings DR-14 to DR-23
==========================

DR-14 to DR-18 were found in the design review of the trim at test from
gbw_test, by hand and with small decks (a two-stage small-signal model built
from the budget of the architecture, section 6.2, and temperature probes with
the kit's models). DR-19 to DR-23 were found in its review of the sizing from
one specification with the offset at every corner, the OTA floorplan and the
trim table on the extracted netlist. The figures in the failing cases are
estimates of the design review unless a document is named, and the fix column
gives the design as the architecture now states it, whether or not it is
built.

The table below gives each finding with its failing case, the fix now in the
design and what in this repository covers it today.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - Id
     - Severity
     - Failing case
     - Fix now in the design
     - Test or run
   * - DR-14
     - critical
     - The first test quantity was f3, the -3 dB bandwidth of the closed
       buffer. The Rz zero sits near the crossing, so the closed response has
       a shelf just under -3 dB and f3 follows Rz and the load far more than
       gm1/Cc, while the step rise time moves the other way. In the
       review's model a tt die with rppd 10 % high read faster than the ff
       die, took a low tail code and fell to about 17 MHz at 125 C, under the
       20 MHz limit.
     - The test quantity is the closed buffer's phase lag at a fixed
       frequency ft, taken as gbw_test = ft / tan(lag), by one method only.
       The table covers 45 dies with the rppd and cmim corners moved apart,
       and the builder fails when a die's gbw_test moves more than half the
       guard under small moves of Rz, CL, temperature and ibias.
     - ota.calibrate takes gbw_test at 10 MHz (TEST_FREQUENCY) on the 45
       dies of DIES, and ota/trim/procedure.ctl takes it the same way in
       every bench but cmrange. The build fails a die whose gbw_test moves
       more than half the guard under Rz +/- 3 %, CL +/- 0.2 pF, +/- 3 C or
       ibias +/- 1 %, or whose lag leaves 10 to 30 deg. These moves are
       smaller than the review's Rz +/- 10 % and CL + 0.4 pF. The OTA
       datasheet, section 5, gives moves of at most 0.5 %, 0.7 %, 1.0 % and
       0.8 % in the last ``make calibrate``. In tests/test_ota_ac.py,
       test_figures_of_an_ideal_amplifier holds the ac bench's gbw_test
       within 0.5 % of the analytic value of an ideal two-pole amplifier
       (passing in the ``make test`` run of section 5). No unit test drives the move check. The ac run that
       prints f3 and gbw_test with Rz at 0.9 and 1.1 and CL at 2.4 pF, and
       the comparison with gm1/(2 pi Cc) from the operating point, are not
       built yet, and no open item in signoff/pending stands for them.
   * - DR-15
     - serious
     - The procedure read the corner's temperature from $temp in the control
       script. ngspice has no such variable, and ``option temp=$temp`` left
       the run at 27 C without an error, so the final analysis of every bench
       would have run at 27 C. Setting only the supply source to the test
       supply also left the input common mode and the bit levels at the
       corner's supply.
     - A first operating point reads the temperature through a B source on
       temper and the supply from its node. Both are kept with set and
       restored after the test measurement. The common mode and the bit
       levels follow the vdd node. Each bench prints the temperature and
       supply of its final analysis, and own rows hold the restore errors.
     - ota/trim/procedure.ctl does this with Btemp on node temp_probe, and
       the common-mode and bit sources of every bench that runs it are B
       sources on v(vdd). The own rows temp_restore (0.01 C at most) and
       vdd_restore (0.1 mV at most) of signoff/ota.toml hold the printed
       temp_restore_c and vdd_restore_mv. The restore_temp fault
       (tests/faults/restore_temp.patch, the restore line set to 27 C) must
       fail spec:temp_restore on the schematic, and the OTA signoff run of
       section 5 records it caught. test_figures_are_printed in
       tests/test_ota_benches.py and test_figures_of_an_ideal_amplifier in
       tests/test_ota_ac.py require both restore figures to be 0, but only at
       tt, 27 C and 1.2 V (passing in the ``make test`` run of section 5). No fault breaks the supply
       restore. Both rows stay open in signoff/pending as
       ``ota:spec:temp_restore`` and ``ota:spec:vdd_restore`` until the OTA
       is extracted.
   * - DR-16
     - serious
     - The first band guard of 3 % lay below the test error. A handler at
       25 C against a 27 C table, ibias 1 % off and the amplitude reading
       each add about 1 % or less, so a die close under a band edge and read
       high lands in a band whose pair was never run on it. One tail code
       lower is estimated to cost about 8 % of GBW at ss_hot.
     - The guard is set from a written test-error budget (27 +/- 1 C, ibias
       +/- 0.5 %, phase resolution and load) and is never under 5 %. A wider
       guard only makes each band's pair pass more dies.
     - ota.calibrate holds the budget in BUDGET (1 C, 0.5 % of ibias,
       0.1 deg of lag and 0.1 pF of load), guard_from never returns less than
       5 %, and each band's pair must pass every die within the guard of the
       band. In tests/test_calibrate.py,
       test_die_read_high_is_covered_by_the_band_it_lands_in is the review's
       case of a die 3.5 % under an edge read 3.7 % high, on fake dies, and
       test_guard_never_under_five_percent holds the floor (passing in the ``make test`` run of section 5).
       The OTA datasheet, section 5, gives the budget as 1.7 % of gbw_test,
       so the committed table uses the 5 % guard.
   * - DR-17
     - serious
     - CI ran 7 of the 225 die points that the table promises. Fast dies hot
       at low supply, slow dies at 1.32 V and every tt, sf and fs die away
       from 27 C were never run. After a layout edit nothing compared the
       netlist with the one the table was built from, so a small change such
       as one more Cc unit would leave a stale table passing.
     - Own rows hold gain, GBW, PM and current with the locked limits at
       every corner crossed with -40 and 125 C and 1.08 and 1.32 V. The
       table records a fingerprint of its netlist, and ``make test`` fails
       when the benches' netlist differs.
     - The own rows dc_gain_over_range, gbw_over_range,
       phase_margin_over_range and supply_current_over_range of
       signoff/ota.toml run the ac bench at the four extremes of each of the
       seven corners (28 points) with the pair the die took at test. The OTA
       datasheet, section 2, gives their worst points on the schematic. The
       header of ota/trim/trim_table.csv holds the sha256 of the netlist, and
       ``make trim-check`` in ``make test`` compares it. The Cc case is a
       unit test, not a signoff fault. In tests/test_calibrate.py,
       test_one_more_cc_unit_makes_the_table_stale adds one Cc unit to a copy
       of the netlist and requires the check to fail, while
       test_comment_lines_do_not_change_the_fingerprint and
       test_committed_table_matches_the_netlist cover the clean cases (passing in the
       ``make test`` run of section 5). The four rows stay open in signoff/pending, from
       ``ota:spec:dc_gain_over_range`` to
       ``ota:spec:supply_current_over_range``, until the OTA is extracted.
   * - DR-18
     - medium
     - Each Monte Carlo sample now picks its pair from its own gbw_test, and
       mismatch moves that enough for many samples to take a neighbouring
       band. The check of DR-10 that samples keep the nominal pair would fail
       by design, and offset_3sigma mixes pairs whose systematic offsets are
       estimated to differ by up to 0.37 mV.
     - Each sample's codes must equal the table's lookup of its own
       gbw_test. The systematic offset of each pair that a sample used is
       printed at tt, and the offset row stays as locked.
     - The offset bench runs the trim procedure in every sample and prints
       gbw_test_mhz, code_tail and code_sink. test_figures_are_printed in
       tests/test_ota_benches.py requires the codes to equal the lookup of
       the bench's own gbw_test at tt without mismatch (passing in the ``make test`` run of section 5). For
       the 100 samples at tt, the OTA datasheet, section 2, records that
       every sample took its own lookup (52 at 5/4, 29 at 4/5 and 19 at 5/5).
       That was read from the run logs by a script, not by a test (DR-10).
       The systematic offset of each pair used is not printed yet, because
       offset_systematic gives it only for the pair of the nominal die at
       each corner. The row stays open in signoff/pending as
       ``ota:spec:offset_3sigma``.
   * - DR-19
     - critical
     - The offset row holds mean plus and minus 3 sigma at every corner. On
       the schematic after trim the sizing then in place (pair 26.5/3 um,
       load 5.1/0.5 um, L6 = L4) read 5.20 mV at ss_hot and -5.11 mV at
       ff_hot over 100 samples. Sizing step 7 aimed 3 sigma alone at
       4.3 mV at tt and left out the systematic offset in the row's mean
       and the rise of gm3/gm1 when hot. The load's term dominated (about
       3.9 of 4.3 mV at tt), so widening the pair bought little, and with
       L6 tied to L4 a longer load would have cost PM through C1.
     - Step 7 sizes on the row's own figure at every corner: the largest
       systematic offset of the 33 pickable pairs plus 3.1 sigma, with
       gm3/gm1 and the first stage's gain from the gm/Id tables of that
       corner at each pair's currents. L6 is released from L4, the load is
       lengthened first and the pair is widened after. The sizing aims at
       0.9 of the limit, and the sizing check holds the same figure
       against the limit itself.
     - ota.sizing keeps M6 at 50/0.5 um, lengthens the load to 7/0.7 um
       and narrows the pair to 22/3 um (66 um2), for an estimate of 4.48 mV
       at ss_hot, the worst corner. ``make sizing-check`` holds it at all
       seven corners (test_offset_rule_just_past_and_inside_its_limit, and
       the worst-term tests of offset_row in both orders). The ``make
       test`` run of section 5 meets the row at every corner on the
       schematic after trim, worst -4.10 mV (mean - 3 sigma) at ss_hot,
       with PM at ff_cold at 63.2 deg (64.1 deg before the resizing). The
       OTA datasheet, section 3, gives every corner.
       test_offset_estimate_against_100_samples_at_the_worst_corner
       runs 100 samples at ss_hot and holds the estimate within 1.0 to 1.4
       times the run and the estimated sigma within 25 %. The systematic
       estimate at the picked pair reads 0.05 to 0.07 mV low at ss_cold and
       ss_hot (a listed miss, test_systematic_estimate_against_the_run_at_every_corner).
       Nothing is extracted yet.
   * - DR-20
     - serious
     - A first rewrite of the sizing held the supply current at the highest
       pair that the trim rule allows, 7/7. That pair is estimated to draw
       more than 150 uA with the bias branches and ibias, although the table
       never picks it, and PM taken the same way at 7/4 and fast-cold is
       estimated near 50 deg. The sizing would then exit non-zero on a good
       design and the build from source would fail.
     - The sizing runs the calibration's own pick on its estimates for the
       slow-hot and fast-cold dies and holds gain, GBW, PM and current at the
       pairs picked there. A pair whose nominal current already exceeds the
       limit is never a candidate.
     - Not built yet. ota.sizing estimates the supply current (supply_ua)
       at the nominal code 4/4, and test_design_holds_its_own_rules in
       tests/test_sizing.py keeps it under 150 uA (passing in the ``make test`` run of section 5).
       ``make sizing-check`` has no current rule and runs no pick. The
       current at the pairs actually picked is held only by ngspice, in the
       locked supply_current row and the own row supply_current_over_range,
       with a worst of 135.7 uA at ff_hot on the schematic (the OTA
       datasheet, section 2). The two sizing tests of the design review are
       not written, and no open item in signoff/pending stands for them.
   * - DR-21
     - serious
     - A first rewrite of the guard-ring check let a gap of any width open a
       ring and applied that to the dummy ring of the cmim array, whose units
       stand apart by design. Every clean cmim array would fail, so
       ``make test`` would fail, and signoff would report the guard_ring
       fault as an error because its command already fails on the clean
       copy.
     - The gap and sliver rule applies to tap rings only, that is every
       transistor ring and the ptap ring of the rppd segment. The cmim dummy
       ring is checked by site, so every grid and perimeter site must hold a
       unit of the active size with both plates of each dummy on vss.
     - camp.rules (``make rules``) holds every transistor gate and every
       rppd body in a closed tap ring, reads a gate's type from NWell and
       pSD, opens the taps by half of Act.a so that a sliver under 0.15 um
       closes no ring, and checks the cmim array by site with both plates of
       each dummy on vss. tests/test_rules.py fails a tap ring with one side
       removed, a ring closed by a 5 nm sliver, an rppd segment with one ring
       side removed, a cmim array with one dummy missing and one whose dummy
       top plate is cut off vss, and passes every clean cell and the OTA.
       The guard_ring fault of signoff/ota.toml removes the input pair's
       ring and is caught by this check alone (the OTA datasheet, section 7).
   * - DR-22
     - serious
     - On the schematic the worst die of a failing band holds PM at 61.8 deg
       at 1.32 V, -40 C (the OTA datasheet, section 5), a die that no CI
       corner names. The design review estimates that 20 to 30 fF of
       layout on node y and 10 to 15 fF on x put that die at 59 to 60 deg,
       while the seven CI dies stay near 62 deg. CI stays green, and the
       pending item speaks of margins, not of the limit.
     - Every die whose worst figure at its band's pair misses a limit is
       printed by the builder and becomes a corner of signoff/ota.toml with
       the four supply and temperature extremes. CI then runs it, and the
       miss stands in signoff/pending under the row it misses.
     - Built. ``make calibrate`` (commit 075eddd, on the extracted netlist)
       prints every die that misses a limit at its band's pair, writes it
       as a corner of signoff/ota.dies.toml, which signoff/ota.toml
       includes, and names it in ota/trim/trim_report.md. A builder test
       with one die under a limit must name it (tests/test_calibrate.py).
       The first build on the extracted netlist named three ff dies at
       150.2 uA under pair 5/6. A failing band now takes the pair under
       which its own die misses the bare limits least, and with that rule
       every one of the 45 dies meets every limit (worst 60.61 deg,
       ff/wcs/bcs at 1.32 V, -40 C), so the file holds no corner. All six
       bands miss a calibration margin, which stands in signoff/pending as
       ``unbuilt:method:calibration:margins`` with its figures.
   * - DR-23
     - medium
     - The stale-table check held gbw_test of one die within 0.5 %. In the
       review's model layout capacitance on y or x and extra load move
       gbw_test by well under that, while 30 fF on y costs about 2 deg of PM
       at ff_cold. A change of the extraction settings or of the Magic,
       signoff or kit version would also leave a stale table passing.
     - The fingerprint holds the extraction settings and the tool and kit
       versions, and the check also holds the PM of the tt die at 4/4 and of
       the ff/bcs/bcs die at its pair within 0.3 deg.
     - Built. The table's header records the schematic netlist, the
       layout script and the camp modules it imports, the extraction
       settings, the signoff, Magic and kit versions, the gbw_test of the
       tt/typ/typ die and the PM of that die at 4/4 and of the ff/bcs/bcs
       die at its pair. ``make trim-check`` in ``make test`` fails on any
       changed source, on gbw_test moved more than 0.5 % or on either PM
       moved more than 0.3 deg, and tests/test_calibrate.py holds a table
       one source change old, a changed extraction setting, gbw_test 0.6 %
       off, a PM 0.4 deg off and a missing or garbled table, each with a
       case just inside. The extracted netlist itself is not hashed.
   * - Issue 35
     - low
     - The datasheet did not name the ideal source at inp behind the loop
       figures.
     - The OTA datasheet, sections 1, 2 and 5, names it and warns of source
       impedance.
     - Documents only, no bench.

5. Runs Behind This Table
=========================

The runs recorded for this table so far are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 40 12 18

   * - Run
     - Cells
     - Checks
     - Result
   * - ``signoff run signoff/camp.toml`` in ``make test`` (signoff 1.6c)
     - dp_interdigitated_n, dp_interdigitated_p, dp_centroid_n,
       dp_centroid_p
     - drc, lvs, pex
     - 4 of 4 cells pass each check, every dummy dropped as shorted
   * - ``signoff run signoff/camp.toml`` in ``make test`` (signoff 1.6c),
       with the trim and mirror benches
     - the four pairs, mirror_trim, mirror_cascode, mirror_load_p
     - drc, lvs, pex, spec
     - 7 of 7 cells pass drc, lvs and pex; trim_dnl worst 0.021 LSB at
       ss_cold, mirror_ratio worst 0.26 % at ff_hot; SIGNOFF PASS

   * - ``signoff run signoff/ota.toml`` (signoff 1.6c, commit 4addc9b),
       with the OTA laid out
     - ota, on the netlist extracted with parasitics "rc"
     - drc, lvs, pex, spec, faults
     - drc clean, LVS 56 devices and 12 ports; every binding and own row
       met, worst PM 61.3 deg at ff_cold, offset -4.29 to 4.44 mV, 4 of 4
       faults caught, guard_ring by camp.rules alone (the OTA datasheet,
       sections 7 and 8)
   * - ``signoff run signoff/ota.toml`` in ``make test`` (signoff 1.6c),
       after the resizing of DR-19
     - ota, on the schematic netlist
     - spec, faults
     - every binding and own row met on the schematic after trim, the
       offset row at all seven corners over 100 samples each; faults
       m6_m4_ratio, cc_cut and restore_temp caught; SIGNOFF OPEN because
       the layout does not exist
   * - ``make calibrate`` (outside CI), after the resizing of DR-19
     - ota, 45 dies
     - trim table
     - 9 bands, 2 of them missing a calibration margin on a neighbouring
       die while the limits hold (the OTA datasheet, section 6)

These runs cover DR-6 through the lvs check, DR-7 through the trim bench,
and DR-1, DR-4, DR-8, DR-9, DR-12, DR-13 and DR-19 on the schematic as the
rows above say. The extracted run of the OTA above covers DR-19 on the
extracted netlist and the PM cost of node y that DR-22 estimates, with the
trim table still built on the schematic.

The OTA signoff run also covers DR-15, through the restore rows and the
restore_temp fault, and DR-17, through the rows held over supply and
temperature. ``make calibrate`` covers the move check of DR-14 and the guard
of DR-16, as section 4 says.
