* inv    CMOS inverter, hand-written schematic
* NMOS 0.5/0.13 um in a ptap ring, PMOS 1.0/0.13 um in an ntap ring.
* Shorted dummies are left out, as LVS drops them.

.subckt inv a y vdd vss
XN y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XP y a vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
.ends
