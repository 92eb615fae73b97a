# ============================================================================
# xschemrc    xschem setup for the CAMP testbenches
# ============================================================================

# The kit's rc file builds its paths from PDK, which names another kit on
# some machines.
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# own symbols beside this file
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# OTA symbols and testbenches
append XSCHEM_LIBRARY_PATH :[file normalize [file join [file dirname [file normalize [info script]]] .. .. ota xschem]]

# oscillator symbols and testbenches
append XSCHEM_LIBRARY_PATH :[file normalize [file join [file dirname [file normalize [info script]]] .. .. relosc xschem]]
