.. ====================================================================
.. design_review.rst
.. Design review findings and their state in CAMP
.. ====================================================================

==============================
CAMP Design Review Findings
==============================

1. Scope
========

The design review of the architecture found twelve faults, DR-1 to DR-12.
DR-1 to DR-10 were found by reading and hand calculation. DR-11 and DR-12
were found after the first stage was cascoded, with about 110 small ngspice
decks at schematic level, ideal biases and no extraction. Every finding was
answered by a change of the architecture, and no limit of the locked tables
was eased. Issue 8 adds one case from a second review of the architecture, which is
entered here as DR-13.

This document is the project's own record of those findings and of the state
of each in this repository. The figures in the failing cases are estimates
until the test or run in the last column confirms them. So far the
differential pair and mirror cells are built, so most findings name the issue
that will bring their test.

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
     - camp.sizing sizes M6 at L = 0.5 um, gm6 near 1 mS, I2 87.5 uA and
       C1 near 0.19 pF (0.26 Cc on the schematic). ``make sizing-check``
       fails the phase_margin rule under 63 deg over Rz +/- 10 %. In
       tests/test_sizing.py, test_phase_margin_estimate_against_ac compares
       the check's PM (77.7 deg) with one ngspice AC run of the schematic at
       tt, code 4/4 (73.3 deg), and passes within 8 deg.
       test_second_pole_estimate_against_ac compares p2 with the -135 deg
       point of an AC run with Rz near zero and is a listed miss: the run
       reaches -135 deg at 30 MHz against an estimated p2 of 60 MHz. The ac
       bench of the benches issue is not written yet.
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
     - camp.sizing widens the input pair to 26.5/3 um (79.5 um2) for an
       estimated 3 sigma of 4.27 mV with the load of 5.1/0.5 um, and
       ``make sizing-check`` fails the offset rule over 4.3 mV, taking the
       smaller device of each pair (test_offset_takes_the_smaller_pair_device
       in both orders). The comparison with a 100-sample Monte Carlo waits
       for the offset bench, which is not written yet.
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
       After trim the systematic offset is 0.49 mV at ss_hot (pair 6/3) on
       the schematic. The offset bench at 7/4 and 7/7 is not run.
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
       to 6 Cc units, 0.28 pF) is caught by phase_margin on the schematic at
       every corner. The cut raises gbw_test to 65 to 83 MHz, out of the
       trim table (test_in_range = 0), so every die takes the end band 4/5,
       and PM falls to 23.8 deg (tt), 27.3 (ss_cold), 32.1 (ss_hot), 15.7
       (ff_cold), 19.6 (ff_hot), 24.3 (sf) and 23.3 (fs): 28 to 44 deg under
       the limit. The 64-pair tables are not made.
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
       (section 4).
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
       mirror_cascode and mirror_load_p. The runs named in section 4 record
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
       every code. signoff lvs and pex pass on the mirror cells (section 4).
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
       ss_cold the tail sits at 0.146 V and 0.241 V and Vds of M1 at 0.112 V
       and 0.105 V (doc/ota_datasheet.md, section 3).
   * - DR-9
     - medium
     - With the loop broken at the output, the gate capacitance of the input
       pair is missing from out, and PM reads about 1.8 deg high at tt.
     - The loop is broken at inn with its DC path kept and the load of inn
       left on out, or the loop gain is taken with Tian's two-injection
       method in the closed loop.
     - The ac bench takes the loop gain by Tian's two injections in the
       closed loop. At tt its PM of 70.7 deg lies 2.6 deg under a run with
       the loop broken at inn and the load of inn left off out. A 5 mV step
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
     - The offset stays out of the pick in camp.calibrate. The offset bench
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
       every corner, and own rows hold it beyond 0.45 vdd and 0.55 vdd. On
       the schematic the tightest corner is ss_hot, 0.230 vdd to 0.597 vdd
       (doc/ota_datasheet.md, section 3).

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
ota/trim/trim_table.csv (``make calibrate``), and every bench but cmrange
runs the trim procedure first. On the schematic the ss die keeps 6/3 at
ss_cold and ss_hot and the ff die 4/5 at ff_cold and ff_hot, and own rows
hold gain, GBW, PM and current at 1.08 and 1.32 V crossed with -40 and
125 C at every corner (doc/ota_datasheet.md, section 2). The restore_temp
fault (a procedure that leaves the analysis at 27 C) fails the temp_restore
row, and tests/test_calibrate.py holds the cases of DR-13, DR-16 and DR-17. The fix
suggested in issue 8 is one way to close the case, and another rule that
shows one fixed pair passing over that range would serve as well.

4. Runs Behind This Table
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

   * - ``signoff run signoff/ota.toml`` in ``make test`` (signoff 1.6c)
     - ota, on the schematic netlist
     - spec, faults
     - every binding and own row met on the schematic after trim; faults
       m6_m4_ratio, cc_cut and restore_temp caught; SIGNOFF OPEN because
       the layout does not exist
   * - ``make calibrate`` (outside CI)
     - ota, 45 dies
     - trim table
     - 8 bands, 5 of them missing a calibration margin while the limits
       hold (doc/ota_datasheet.md, section 5)

These runs cover DR-6 through the lvs check, DR-7 through the trim bench,
and DR-1, DR-2, DR-4, DR-8, DR-9, DR-12 and DR-13 on the schematic as the
rows above say. No figure is extracted for the OTA yet, and the .ci/run of
the last commit took 2.5 min on this machine.
