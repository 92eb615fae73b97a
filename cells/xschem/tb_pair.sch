v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* tb_pair.sch    Capacitance and ratio of the interleaved cmim pair
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {1 V AC on one top plate at a time, the other top plate, vss and both bottom plates at ground,
each bottom plate through its own sense source.} -600 -560 0 0 0.3 0.3 {}
N -140 -120 -100 -120 {lab=ta}
N 100 -120 140 -120 {lab=ba}
N -140 -80 -100 -80 {lab=tb}
N 100 -80 140 -80 {lab=bb}
N 0 -20 0 0 {lab=0}
N -600 -450 -600 -430 {lab=ta}
N -600 -370 -600 -350 {lab=0}
N -480 -450 -480 -430 {lab=tb}
N -480 -370 -480 -350 {lab=0}
N -360 -450 -360 -430 {lab=ba}
N -360 -370 -360 -350 {lab=0}
N -240 -450 -240 -430 {lab=bb}
N -240 -370 -240 -350 {lab=0}
C {cmim_pair.sym} 0 -100 0 0 {name=x1}
C {lab_pin.sym} -140 -120 0 0 {name=p1 sig_type=std_logic lab=ta}
C {lab_pin.sym} 140 -120 0 1 {name=p2 sig_type=std_logic lab=ba}
C {lab_pin.sym} -140 -80 0 0 {name=p3 sig_type=std_logic lab=tb}
C {lab_pin.sym} 140 -80 0 1 {name=p4 sig_type=std_logic lab=bb}
C {gnd.sym} 0 0 0 0 {name=l1 lab=0}
C {vsource.sym} -600 -400 0 0 {name=Va value="dc 0 ac 1" savecurrent=false}
C {lab_pin.sym} -600 -450 3 1 {name=p5 sig_type=std_logic lab=ta}
C {gnd.sym} -600 -350 0 0 {name=l2 lab=0}
C {vsource.sym} -480 -400 0 0 {name=Vb value="dc 0 ac 0" savecurrent=false}
C {lab_pin.sym} -480 -450 3 1 {name=p6 sig_type=std_logic lab=tb}
C {gnd.sym} -480 -350 0 0 {name=l3 lab=0}
C {ammeter.sym} -360 -400 0 0 {name=Vsa savecurrent=false}
C {lab_pin.sym} -360 -450 3 1 {name=p7 sig_type=std_logic lab=ba}
C {gnd.sym} -360 -350 0 0 {name=l4 lab=0}
C {ammeter.sym} -240 -400 0 0 {name=Vsb savecurrent=false}
C {lab_pin.sym} -240 -450 3 1 {name=p8 sig_type=std_logic lab=bb}
C {gnd.sym} -240 -350 0 0 {name=l5 lab=0}
C {code_shown.sym} 300 -450 0 0 {name=CONTROL only_toplevel=true value="
.control
set num_threads=1
set numdgt=10

* A, with B's top plate at ground
ac lin 1 1meg 1meg
let cap_a_pf = imag(i(vsa)) / (2 * pi * real(frequency)) * 1e12
print cap_a_pf

* B, with A's top plate at ground
alter va acmag = 0
alter vb acmag = 1
ac lin 1 1meg 1meg
let cap_b_pf = imag(i(vsb)) / (2 * pi * real(frequency)) * 1e12
print cap_b_pf
.endc
"}
