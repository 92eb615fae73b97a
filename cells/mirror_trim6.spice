* mirror_trim6    PMOS mirror with 6-bit trim, hand-written schematic
* Reference 2 units, base leg 98 units, trim legs 1 to 32 units.
* Unit 2/5 um, switch 2/0.13 um per unit, one finger each. Bits are active low.
* Shorted dummies are left out, as LVS drops them.

.subckt mirror_trim6 iref out b0 b1 b2 b3 b4 b5 vss vdd

* reference leg, diode at iref
XMR   iref iref sR   vdd sg13_lv_pmos w=4u l=5u    ng=2
XSR   sR   vss  vdd  vdd sg13_lv_pmos w=4u l=0.13u ng=2

* base leg, always on
XMA   out  iref sA   vdd sg13_lv_pmos w=196u l=5u    ng=98
XSA   sA   vss  vdd  vdd sg13_lv_pmos w=196u l=0.13u ng=98

* trim leg of 1 unit, bit b0
XM1   out  iref s1   vdd sg13_lv_pmos w=2u l=5u    ng=1
XS1   s1   b0   vdd  vdd sg13_lv_pmos w=2u l=0.13u ng=1

* trim leg of 2 units, bit b1
XM2   out  iref s2   vdd sg13_lv_pmos w=4u l=5u    ng=2
XS2   s2   b1   vdd  vdd sg13_lv_pmos w=4u l=0.13u ng=2

* trim leg of 4 units, bit b2
XM4   out  iref s4   vdd sg13_lv_pmos w=8u l=5u    ng=4
XS4   s4   b2   vdd  vdd sg13_lv_pmos w=8u l=0.13u ng=4

* trim leg of 8 units, bit b3
XM8   out  iref s8   vdd sg13_lv_pmos w=16u l=5u    ng=8
XS8   s8   b3   vdd  vdd sg13_lv_pmos w=16u l=0.13u ng=8

* trim leg of 16 units, bit b4
XM16  out  iref s16  vdd sg13_lv_pmos w=32u l=5u    ng=16
XS16  s16  b4   vdd  vdd sg13_lv_pmos w=32u l=0.13u ng=16

* trim leg of 32 units, bit b5
XM32  out  iref s32  vdd sg13_lv_pmos w=64u l=5u    ng=32
XS32  s32  b5   vdd  vdd sg13_lv_pmos w=64u l=0.13u ng=32

.ends
