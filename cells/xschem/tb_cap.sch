v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* tb_cap.sch    Capacitance of the cap_cmim test arrays
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {1 V AC on both top plates, bottom plates to ground through sense sources.} -600 -560 0 0 0.3 0.3 {}
N -140 -100 -100 -100 {lab=top}
N 100 -100 140 -100 {lab=bcc}
N 0 -40 0 0 {lab=0}
N -140 100 -100 100 {lab=top}
N 100 100 140 100 {lab=bsmall}
N 0 160 0 200 {lab=0}
N -600 -450 -600 -430 {lab=top}
N -600 -370 -600 -350 {lab=0}
N -480 -450 -480 -430 {lab=bcc}
N -480 -370 -480 -350 {lab=0}
N -360 -450 -360 -430 {lab=bsmall}
N -360 -370 -360 -350 {lab=0}
C {cmim_array_cc.sym} 0 -100 0 0 {name=x1}
C {cmim_array_small.sym} 0 100 0 0 {name=x2}
C {lab_pin.sym} -140 -100 0 0 {name=p1 sig_type=std_logic lab=top}
C {lab_pin.sym} 140 -100 0 1 {name=p2 sig_type=std_logic lab=bcc}
C {gnd.sym} 0 0 0 0 {name=l1 lab=0}
C {lab_pin.sym} -140 100 0 0 {name=p3 sig_type=std_logic lab=top}
C {lab_pin.sym} 140 100 0 1 {name=p4 sig_type=std_logic lab=bsmall}
C {gnd.sym} 0 200 0 0 {name=l2 lab=0}
C {vsource.sym} -600 -400 0 0 {name=Vtop value="dc 0 ac 1" savecurrent=false}
C {lab_pin.sym} -600 -450 3 1 {name=p5 sig_type=std_logic lab=top}
C {gnd.sym} -600 -350 0 0 {name=l3 lab=0}
C {ammeter.sym} -480 -400 0 0 {name=Vcc savecurrent=false}
C {lab_pin.sym} -480 -450 3 1 {name=p6 sig_type=std_logic lab=bcc}
C {gnd.sym} -480 -350 0 0 {name=l4 lab=0}
C {ammeter.sym} -360 -400 0 0 {name=Vsmall savecurrent=false}
C {lab_pin.sym} -360 -450 3 1 {name=p7 sig_type=std_logic lab=bsmall}
C {gnd.sym} -360 -350 0 0 {name=l5 lab=0}
C {code_shown.sym} 300 -450 0 0 {name=CONTROL only_toplevel=true value="
.control
set num_threads=1
set numdgt=10
ac lin 1 1meg 1meg
let cap_cc_pf = imag(i(vcc)) / (2 * pi * real(frequency)) * 1e12
let cap_small_ff = imag(i(vsmall)) / (2 * pi * real(frequency)) * 1e15
print cap_cc_pf
print cap_small_ff
.endc
"}
