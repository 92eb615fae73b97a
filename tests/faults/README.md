# Planted faults

Each patch below is a deliberate test bug. signoff applies it to a copy of the project for its [[fault]] entry in signoff/ota.toml or signoff/relosc.toml, rebuilds what the entry names and runs the check that must fail.

| Patch | Change | Must fail |
|---|---|---|
| cc_cut.patch | Cc cut from 16 cmim units of 5.5 um (0.74 pF) to 6 units of 5.72 um (0.300 pF) | spec:phase_margin |
| m6_m4_ratio.patch | M6 widened from 50 um to 56 um | the sizing check, rule ratio |
| restore_temp.patch | the trim procedure leaves the analysis at its test temperature of 27 C | spec:temp_restore on the schematic |
| relosc_trim_msb.patch | the drain of the oscillator's trim MSB leg Mc5 taken off the charging node | spec:trim_high, and the oscillator's netlist check |

The patches are made against the committed schematic and procedure, so a resized schematic needs them made again. tests/test_sizing.py applies cc_cut.patch to a copy and holds its Cc at 0.30 pF within 1 %.
