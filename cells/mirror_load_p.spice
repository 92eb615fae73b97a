* mirror_load_p    PMOS 1:1 mirror like the OTA load, hand-written schematic
* Two units per leg, unit 4/0.7 um (2 fingers of 2 um).
* Shorted dummies are left out, as LVS drops them.

.subckt mirror_load_p iref out vdd
XMR iref iref vdd vdd sg13_lv_pmos w=8u l=0.7u ng=4
XMA out  iref vdd vdd sg13_lv_pmos w=8u l=0.7u ng=4
.ends
