* node_caps.spice    hand-written extracted netlist for the wiring capacitance tests
*
* Hand sums in fF, each capacitor counted once for every net it couples:
*   outa = Cw0 1.5 + Cw1 2.5 + Cw3 0.3 + Cw4 0.4 + Cw7 0.05           = 4.75 (5 capacitors)
*   outb = Cw2 2.0 + Cw3 0.3 + Cw4 0.4 + Cw6 1.0 + Cw8 1.25           = 4.95 (5 capacitors)
*   ina  = Cw7 0.05 + Cw10 0.6                                        = 0.65 (2 capacitors)
*   outa - outb = -0.2 fF, which is -4.1237 % of their mean 4.85 fF
* Cw5 and Cw11 join two pieces of one net and count for neither.
* Cw9 sits on outa_x, another net whose name only starts like outa.
* The transistor's node tail has no capacitor.
.subckt node_caps outa outb ina inb vss
X0 outa__label1xt0 ina tail vss sg13_lv_nmos ad=1.87p pd=11.68u as=0 ps=0 w=5.5u l=3u pre_layout=0
X1 outb__label2xt0 inb tail vss sg13_lv_nmos ad=1.87p pd=11.68u as=0 ps=0 w=5.5u l=3u pre_layout=0
Rw0 outa outa__label1xt0 12.5
Rw1 outa outa__1 0.25k
Rw2 outb outb__2 1.5e1
Rw3 outb outb__1 3
Rw4 outb outb__label2xt0 7.5
Rw5 tail vss 1meg
Cw0 outa vss 1.5f
Cw1 outa__1 vss 0.0025p
Cw2 outb vss 2e-15
Cw3 outa__label1xt0 outb__2 300a
Cw4 outb__2 outa 4.0E-16
Cw5 outa outa__1 7f
Cw6 vss outb 0.000001n
Cw7 ina outa__1 50E-3F
Cw8 outb__1 vss
+ 1.25f
Cw9 outa_x vss 9f
Cw10 ina inb 0.6f
Cw11 outb__1 outb 3f
.ends node_caps
