* mirror_cascode    cascoded NMOS mirror 1:4, hand-written schematic
* Reference 1 unit, output 4 units. Unit 1/2 um, cascode 2/0.5 um.
* Shorted dummies are left out, as LVS drops them.

.subckt mirror_cascode iref out vcas vss

* reference leg, diode at iref
XCR iref vcas mr  vss sg13_lv_nmos w=2u l=0.5u ng=1
XMR mr   iref vss vss sg13_lv_nmos w=1u l=2u   ng=1

* output leg
XCA out  vcas ma  vss sg13_lv_nmos w=8u l=0.5u ng=4
XMA ma   iref vss vss sg13_lv_nmos w=4u l=2u   ng=4

.ends
