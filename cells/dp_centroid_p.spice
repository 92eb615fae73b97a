* dp_centroid_p    common-centroid PMOS pair, hand-written schematic
* Shorted dummies are left out, as LVS drops them.

.subckt dp_centroid_p da db ga gb s vdd
XMA da ga s vdd sg13_lv_pmos w=12u l=1u ng=8
XMB db gb s vdd sg13_lv_pmos w=12u l=1u ng=8
.ends
