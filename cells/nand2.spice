* nand2    CMOS NAND2, hand-written schematic
* NMOS 1.0/0.13 um in series (a next to y) in a ptap ring,
* PMOS 1.0/0.13 um in parallel in an ntap ring.
* Shorted dummies are left out, as LVS drops them.

.subckt nand2 a b y vdd vss
XNA y a x   vss sg13_lv_nmos w=1u l=0.13u ng=1
XNB x b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XPA y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XPB y b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends
