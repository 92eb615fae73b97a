# ============================================================================
# ota.limits.toml    Second OTA specification table
# ============================================================================
# Input of the second specification, written by the project. It is
# signoff/ota.limits.toml with GBW at 13 MHz, the supply current at 60 uA and
# the load of the rows at 1 pF.

kind = "analog"
kit  = "ihp-sg13g2"

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# Supply 1.08 V to 1.32 V, junction temperature -40 C to 125 C.
# Passives are moved with the transistors in the direction that costs most:
# slow transistors with high R and C (GBW), fast ones with low R and C (PM).

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 27

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 1.08
temp    = -40
res     = "wcs"
cap     = "wcs"

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 1.08
temp    = 125
res     = "wcs"
cap     = "wcs"

[[corner]]
name    = "ff_cold"
process = "ff"
vdd     = 1.32
temp    = -40
res     = "bcs"
cap     = "bcs"

[[corner]]
name    = "ff_hot"
process = "ff"
vdd     = 1.32
temp    = 125
res     = "bcs"
cap     = "bcs"

[[corner]]
name    = "sf"
process = "sf"
vdd     = 1.2
temp    = 27

[[corner]]
name    = "fs"
process = "fs"
vdd     = 1.2
temp    = 27

# ----------------------------------------------------------------------------
# Binding rows
# ----------------------------------------------------------------------------
# Every row holds after trim, at every corner, on the extracted netlist.
# Load 1 pF, input common mode vdd/2, bias current 10 uA into ibias.

[[spec]]
name   = "dc_gain"
figure = "ac.gain_db"
min    = 60
unit   = "dB"
about  = "open-loop DC gain"
cell   = "ota"

[[spec]]
name   = "gbw"
figure = "ac.gbw_mhz"
min    = 13
unit   = "MHz"
about  = "unity-gain frequency of the loop gain into 1 pF"
cell   = "ota"

[[spec]]
name   = "phase_margin"
figure = "ac.pm_deg"
min    = 60
unit   = "deg"
about  = "phase margin of the unity-gain buffer loop into 1 pF"
cell   = "ota"

[[spec]]
name   = "supply_current"
figure = "ac.idd_ua"
max    = 60
unit   = "uA"
about  = "current from vdd plus the bias current, at the trimmed code"
cell   = "ota"

# The offset is signed, so both ends of mean +/- 3 sigma are held, and the
# mismatch run is made at every corner.

[[spec]]
name      = "offset_3sigma"
figure    = "offset.offset_mv"
min       = -5
max       = 5
unit      = "mV"
about     = "input offset of the unity-gain buffer, mean plus and minus three sigma over mismatch"
samples   = 100
statistic = "3sigma"
corners   = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf", "fs"]
cell      = "ota"

[[spec]]
name   = "offset_systematic"
figure = "offset.offset_abs_mv"
max    = 1
unit   = "mV"
about  = "magnitude of the input offset without mismatch, at the trimmed code"
cell   = "ota"

# ----------------------------------------------------------------------------
# Stretch rows
# ----------------------------------------------------------------------------

[[spec]]
name    = "slew_rate"
figure  = "step.slew_vus"
min     = 10
unit    = "V/us"
about   = "lesser of the rising and falling maximum slopes, unity-gain buffer, step 0.45 vdd to 0.55 vdd"
stretch = true
cell    = "ota"

[[spec]]
name    = "input_noise"
figure  = "noise.vn_1mhz_nv"
max     = 30
unit    = "nV/rtHz"
about   = "input-referred noise density at 1 MHz"
stretch = true
cell    = "ota"

[[spec]]
name    = "psrr"
figure  = "psrr.psrr_1khz_db"
min     = 60
unit    = "dB"
about   = "rejection of a vdd ripple at 1 kHz, unity-gain buffer"
stretch = true
cell    = "ota"
