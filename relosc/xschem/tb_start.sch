v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* tb_start.sch    Start-up of relosc from en and from vdd
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {x1: vdd settled, en rises at 100 ns. x2: vdd and the bias ramp in 1 us from 100 ns, en on vdd. Both at the mid code.} -600 -980 0 0 0.3 0.3 {}
C {relosc.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} 0 -220 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {gnd.sym} 0 220 0 0 {name=l2 lab=0}
C {lab_pin.sym} -140 -150 0 0 {name=l3 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -140 -120 0 0 {name=l4 sig_type=std_logic lab=en}
C {lab_pin.sym} -140 -90 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -140 -60 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -140 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -140 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -140 30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -140 60 0 0 {name=l10 sig_type=std_logic lab=0}
C {lab_pin.sym} 140 0 0 1 {name=l11 sig_type=std_logic lab=clk}
C {relosc.sym} 600 0 0 0 {name=x2}
C {lab_pin.sym} 600 -220 0 0 {name=l21 sig_type=std_logic lab=vdd2}
C {gnd.sym} 600 220 0 0 {name=l22 lab=0}
C {lab_pin.sym} 460 -150 0 0 {name=l23 sig_type=std_logic lab=ibias2}
C {lab_pin.sym} 460 -120 0 0 {name=l24 sig_type=std_logic lab=vdd2}
C {lab_pin.sym} 460 -90 0 0 {name=l25 sig_type=std_logic lab=vdd2}
C {lab_pin.sym} 460 -60 0 0 {name=l26 sig_type=std_logic lab=vdd2}
C {lab_pin.sym} 460 -30 0 0 {name=l27 sig_type=std_logic lab=vdd2}
C {lab_pin.sym} 460 0 0 0 {name=l28 sig_type=std_logic lab=vdd2}
C {lab_pin.sym} 460 30 0 0 {name=l29 sig_type=std_logic lab=vdd2}
C {lab_pin.sym} 460 60 0 0 {name=l30 sig_type=std_logic lab=0}
C {lab_pin.sym} 740 0 0 1 {name=l31 sig_type=std_logic lab=clk2}
C {capa.sym} 300 -600 0 0 {name=Cclk value=\{cclk\}}
C {lab_pin.sym} 300 -630 0 0 {name=l12 sig_type=std_logic lab=clk}
C {gnd.sym} 300 -570 0 0 {name=l13 lab=0}
C {capa.sym} 420 -600 0 0 {name=Cclk2 value=\{cclk\}}
C {lab_pin.sym} 420 -630 0 0 {name=l32 sig_type=std_logic lab=clk2}
C {gnd.sym} 420 -570 0 0 {name=l33 lab=0}
C {vsource.sym} -600 -600 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -600 -630 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {gnd.sym} -600 -570 0 0 {name=l15 lab=0}
C {isource.sym} -480 -600 0 0 {name=Ib value=\{ibias\}}
C {lab_pin.sym} -480 -630 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -480 -570 0 0 {name=l17 sig_type=std_logic lab=ibias}
C {vsource.sym} -360 -600 0 0 {name=Ven value="pwl(0 0 100n 0 101n \{vdd\})" savecurrent=false}
C {lab_pin.sym} -360 -630 0 0 {name=l18 sig_type=std_logic lab=en}
C {gnd.sym} -360 -570 0 0 {name=l19 lab=0}
C {vsource.sym} -600 -400 0 0 {name=Vdd2 value="pwl(0 0 100n 0 1100n \{vdd\})" savecurrent=false}
C {lab_pin.sym} -600 -430 0 0 {name=l34 sig_type=std_logic lab=vdd2}
C {gnd.sym} -600 -370 0 0 {name=l35 lab=0}
C {isource.sym} -480 -400 0 0 {name=Ib2 value="pwl(0 0 100n 0 1100n \{ibias\})"}
C {lab_pin.sym} -480 -430 0 0 {name=l36 sig_type=std_logic lab=vdd2}
C {lab_pin.sym} -480 -370 0 0 {name=l37 sig_type=std_logic lab=ibias2}
C {code_shown.sym} 500 -860 0 0 {name=SPEC only_toplevel=true value="tcleval([read_data_nonewline [file join [file dirname [xschem get schname]] spec.inc]])"}
C {code_shown.sym} 700 -900 0 0 {name=CONTROL only_toplevel=true value="
.control
set num_threads=1
option rshunt=1e12
* The bias ramps with vdd, so x2 draws no current before its supply does.
* relosc/start.py reads start.txt and prints enable_ns and supply_ns.
tran 0.1n 3.1u
wrdata start.txt v(en) v(clk) v(vdd2) v(clk2)
.endc
"}
