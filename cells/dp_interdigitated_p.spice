* dp_interdigitated_p    interdigitated PMOS pair, hand-written schematic
* Narrow fingers (0.25 um) test the PCell's dogbone Activ. Shorted dummies are left out.

.subckt dp_interdigitated_p da db ga gb s vdd
XMA da ga s vdd sg13_lv_pmos w=1u l=0.13u ng=4
XMB db gb s vdd sg13_lv_pmos w=1u l=0.13u ng=4
.ends
