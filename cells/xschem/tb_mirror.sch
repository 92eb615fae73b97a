v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* tb_mirror.sch    Output-to-reference ratio of mirror_cascode
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Output held at vdd/2, 10 uA into iref, vcas at 0.8 V.} -600 -560 0 0 0.3 0.3 {}
N -140 -40 -100 -40 {lab=iref}
N 100 -40 140 -40 {lab=out}
N -140 20 -100 20 {lab=vcas}
N 0 100 0 140 {lab=0}
N -600 -450 -600 -430 {lab=vdd}
N -600 -370 -600 -350 {lab=0}
N -480 -450 -480 -430 {lab=vdd}
N -480 -370 -480 -350 {lab=out}
N -360 -450 -360 -430 {lab=vdd}
N -360 -370 -360 -350 {lab=nref}
N -240 -450 -240 -430 {lab=nref}
N -240 -370 -240 -350 {lab=iref}
N -120 -450 -120 -430 {lab=vcas}
N -120 -370 -120 -350 {lab=0}
C {mirror_cascode.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -140 -40 0 0 {name=p1 sig_type=std_logic lab=iref}
C {lab_pin.sym} 140 -40 0 1 {name=p2 sig_type=std_logic lab=out}
C {lab_pin.sym} -140 20 0 0 {name=p3 sig_type=std_logic lab=vcas}
C {gnd.sym} 0 140 0 0 {name=l1 lab=0}
C {vsource.sym} -600 -400 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -600 -450 3 1 {name=p4 sig_type=std_logic lab=vdd}
C {gnd.sym} -600 -350 0 0 {name=l2 lab=0}
C {vsource.sym} -480 -400 0 0 {name=Vhold value=\{vdd/2\} savecurrent=false}
C {lab_pin.sym} -480 -450 3 1 {name=p5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -480 -350 1 0 {name=p6 sig_type=std_logic lab=out}
C {isource.sym} -360 -400 0 0 {name=Iref value=10u}
C {lab_pin.sym} -360 -450 3 1 {name=p7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -360 -350 1 0 {name=p8 sig_type=std_logic lab=nref}
C {ammeter.sym} -240 -400 0 0 {name=Vref savecurrent=false}
C {lab_pin.sym} -240 -450 3 1 {name=p9 sig_type=std_logic lab=nref}
C {lab_pin.sym} -240 -350 1 0 {name=p10 sig_type=std_logic lab=iref}
C {vsource.sym} -120 -400 0 0 {name=Vcas value=0.8 savecurrent=false}
C {lab_pin.sym} -120 -450 3 1 {name=p11 sig_type=std_logic lab=vcas}
C {gnd.sym} -120 -350 0 0 {name=l3 lab=0}
C {code_shown.sym} 300 -450 0 0 {name=CONTROL only_toplevel=true value="
.control
set num_threads=1
set numdgt=10
op
let iout = i(vhold)
let iref = i(vref)
print iout
print iref
.endc
"}
