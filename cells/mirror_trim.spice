* mirror_trim    cascoded NMOS mirror with 3-bit trim, hand-written schematic
* Reference 1 unit, base leg 3 units, trim legs 1, 2 and 4 units.
* Unit 1/2 um, cascode 2/0.5 um, switch 1/0.13 um per unit, one finger each.
* Shorted dummies are left out, as LVS drops them.

.subckt mirror_trim iref out vcas b0 b1 b2 vdd vss

* reference leg, diode at iref
XCR iref vcas mr   vss sg13_lv_nmos w=2u l=0.5u  ng=1
XMR mr   iref sr   vss sg13_lv_nmos w=1u l=2u    ng=1
XSR sr   vdd  vss  vss sg13_lv_nmos w=1u l=0.13u ng=1

* base leg, always on
XCA out  vcas ma   vss sg13_lv_nmos w=6u l=0.5u  ng=3
XMA ma   iref sa   vss sg13_lv_nmos w=3u l=2u    ng=3
XSA sa   vdd  vss  vss sg13_lv_nmos w=3u l=0.13u ng=3

* trim leg of 1 unit, bit b0
XC1 out  vcas m1   vss sg13_lv_nmos w=2u l=0.5u  ng=1
XM1 m1   iref s1   vss sg13_lv_nmos w=1u l=2u    ng=1
XS1 s1   b0   vss  vss sg13_lv_nmos w=1u l=0.13u ng=1

* trim leg of 2 units, bit b1
XC2 out  vcas m2   vss sg13_lv_nmos w=4u l=0.5u  ng=2
XM2 m2   iref s2   vss sg13_lv_nmos w=2u l=2u    ng=2
XS2 s2   b1   vss  vss sg13_lv_nmos w=2u l=0.13u ng=2

* trim leg of 4 units, bit b2
XC4 out  vcas m4   vss sg13_lv_nmos w=8u l=0.5u  ng=4
XM4 m4   iref s4   vss sg13_lv_nmos w=4u l=2u    ng=4
XS4 s4   b2   vss  vss sg13_lv_nmos w=4u l=0.13u ng=4

.ends
