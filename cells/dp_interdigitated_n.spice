* dp_interdigitated_n    interdigitated NMOS pair, hand-written schematic
* Shorted dummies are left out, as LVS drops them.

.subckt dp_interdigitated_n da db ga gb s vss
XMA da ga s vss sg13_lv_nmos w=8u l=0.5u ng=8
XMB db gb s vss sg13_lv_nmos w=8u l=0.5u ng=8
.ends
