# ============================================================================
# spec.toml    Design inputs of the second OTA specification
# ============================================================================
# Input of the second specification, written by the project. It is
# ota/spec.toml with the load at 1 pF, and it goes with ota.limits.toml of this
# folder. Quantities are strings with their unit; ratios are plain numbers.

[load]
capacitance = "1 pF"

[bias]
current = "10 uA"

[supply]
nominal = "1.2 V"
low     = "1.08 V"
high    = "1.32 V"

# ----------------------------------------------------------------------------
# Design margins
# ----------------------------------------------------------------------------

[design]
gbw_margin    = 1.3         # design GBW over the limit
offset_margin = 0.9         # offset sized to this fraction of the limit
pm_target     = "63 deg"

# ----------------------------------------------------------------------------
# Calibration margins
# ----------------------------------------------------------------------------
# A trim pair passes a die when every row clears its limit by these.

[calibration]
gain    = "3 dB"
gbw     = "10 %"
pm      = "3 deg"
current = "5 %"
