v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* tb_ac.sch    Loop gain of the OTA as a unity-gain buffer
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Unity-gain buffer into CL (cload of spec.inc), loop gain by Tian's two injections at out.
Vtian and Itian carry AC only in the two loop-gain runs, Vinp only in the closed-buffer run.} -700 -900 0 0 0.3 0.3 {}
C {ota.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -140 -140 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} -140 -110 0 0 {name=l2 sig_type=std_logic lab=inn}
C {lab_pin.sym} -140 -80 0 0 {name=l3 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -140 -50 0 0 {name=l4 sig_type=std_logic lab=trim_tail0}
C {lab_pin.sym} -140 -20 0 0 {name=l5 sig_type=std_logic lab=trim_tail1}
C {lab_pin.sym} -140 10 0 0 {name=l6 sig_type=std_logic lab=trim_tail2}
C {lab_pin.sym} -140 40 0 0 {name=l7 sig_type=std_logic lab=trim_sink0}
C {lab_pin.sym} -140 70 0 0 {name=l8 sig_type=std_logic lab=trim_sink1}
C {lab_pin.sym} -140 100 0 0 {name=l9 sig_type=std_logic lab=trim_sink2}
C {lab_pin.sym} 0 -180 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {gnd.sym} 0 180 0 0 {name=l11 lab=0}
C {lab_pin.sym} 140 0 0 1 {name=l12 sig_type=std_logic lab=out}
C {vsource.sym} -600 -600 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -600 -630 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {gnd.sym} -600 -570 0 0 {name=l14 lab=0}
C {isource.sym} -480 -600 0 0 {name=Ib value=10u}
C {lab_pin.sym} -480 -630 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -480 -570 0 0 {name=l16 sig_type=std_logic lab=ibias}
C {bsource.sym} -360 -600 0 0 {name=Bcm VAR=V FUNC="v(vdd) / 2"}
C {lab_pin.sym} -360 -630 0 0 {name=l17 sig_type=std_logic lab=cm}
C {gnd.sym} -360 -570 0 0 {name=l18 lab=0}
C {vsource.sym} -240 -600 0 0 {name=Vtest value="dc 0 ac 0" savecurrent=false}
C {lab_pin.sym} -240 -630 0 0 {name=l19 sig_type=std_logic lab=inp}
C {lab_pin.sym} -240 -570 0 0 {name=l20 sig_type=std_logic lab=cm}
C {bsource.sym} 180 -600 0 0 {name=Btemp VAR=V FUNC="temper"}
C {lab_pin.sym} 180 -630 0 0 {name=l43 sig_type=std_logic lab=temp_probe}
C {gnd.sym} 180 -570 0 0 {name=l44 lab=0}
C {capa.sym} 300 -600 0 0 {name=CL value=\{cload\}}
C {lab_pin.sym} 300 -630 0 0 {name=l21 sig_type=std_logic lab=out}
C {gnd.sym} 300 -570 0 0 {name=l22 lab=0}
C {vsource.sym} 420 -600 0 0 {name=Vtian value="dc 0 ac 0" savecurrent=false}
C {lab_pin.sym} 420 -630 0 0 {name=l23 sig_type=std_logic lab=out}
C {lab_pin.sym} 420 -570 0 0 {name=l24 sig_type=std_logic lab=inn}
C {isource.sym} 540 -600 0 0 {name=Itian value="dc 0 ac 0"}
C {gnd.sym} 540 -630 2 0 {name=l25 lab=0}
C {lab_pin.sym} 540 -570 0 0 {name=l26 sig_type=std_logic lab=out}
C {vsource.sym} -600 -400 0 0 {name=Vcode_tail value=\{code_tail\} savecurrent=false}
C {lab_pin.sym} -600 -430 0 0 {name=l27 sig_type=std_logic lab=code_tail}
C {gnd.sym} -600 -370 0 0 {name=l28 lab=0}
C {vsource.sym} -480 -400 0 0 {name=Vcode_sink value=\{code_sink\} savecurrent=false}
C {lab_pin.sym} -480 -430 0 0 {name=l29 sig_type=std_logic lab=code_sink}
C {gnd.sym} -480 -370 0 0 {name=l30 lab=0}
C {bsource.sym} -360 -400 0 0 {name=Btail0 VAR=V FUNC="v(vdd) * (floor(v(code_tail) + 0.5) - 2 * floor((v(code_tail) + 0.5) / 2))"}
C {lab_pin.sym} -360 -430 0 0 {name=l31 sig_type=std_logic lab=trim_tail0}
C {gnd.sym} -360 -370 0 0 {name=l32 lab=0}
C {bsource.sym} -240 -400 0 0 {name=Btail1 VAR=V FUNC="v(vdd) * (floor((v(code_tail) + 0.5) / 2) - 2 * floor((v(code_tail) + 0.5) / 4))"}
C {lab_pin.sym} -240 -430 0 0 {name=l33 sig_type=std_logic lab=trim_tail1}
C {gnd.sym} -240 -370 0 0 {name=l34 lab=0}
C {bsource.sym} -120 -400 0 0 {name=Btail2 VAR=V FUNC="v(vdd) * floor((v(code_tail) + 0.5) / 4)"}
C {lab_pin.sym} -120 -430 0 0 {name=l35 sig_type=std_logic lab=trim_tail2}
C {gnd.sym} -120 -370 0 0 {name=l36 lab=0}
C {bsource.sym} 0 -400 0 0 {name=Bsink0 VAR=V FUNC="v(vdd) * (floor(v(code_sink) + 0.5) - 2 * floor((v(code_sink) + 0.5) / 2))"}
C {lab_pin.sym} 0 -430 0 0 {name=l37 sig_type=std_logic lab=trim_sink0}
C {gnd.sym} 0 -370 0 0 {name=l38 lab=0}
C {bsource.sym} 120 -400 0 0 {name=Bsink1 VAR=V FUNC="v(vdd) * (floor((v(code_sink) + 0.5) / 2) - 2 * floor((v(code_sink) + 0.5) / 4))"}
C {lab_pin.sym} 120 -430 0 0 {name=l39 sig_type=std_logic lab=trim_sink1}
C {gnd.sym} 120 -370 0 0 {name=l40 lab=0}
C {bsource.sym} 240 -400 0 0 {name=Bsink2 VAR=V FUNC="v(vdd) * floor((v(code_sink) + 0.5) / 4)"}
C {lab_pin.sym} 240 -430 0 0 {name=l41 sig_type=std_logic lab=trim_sink2}
C {gnd.sym} 240 -370 0 0 {name=l42 lab=0}
C {code_shown.sym} 700 -900 0 0 {name=CODE only_toplevel=true value="
.param code_tail=4 code_sink=4
.control
set num_threads=1
set numdgt=8

* The rppd nodes between the Rz strips (x1.nr1 to x1.nr3) can start an op
* with a singular matrix. 1 Tohm to ground at every node (1 pA at 1 V)
* keeps it regular.
option rshunt=1e12
"}
C {code_shown.sym} 700 -800 0 0 {name=TABLE only_toplevel=true value="tcleval([read_data_nonewline [file join [file dirname [xschem get schname]] .. trim trim_table.inc]])"}
C {code_shown.sym} 700 -750 0 0 {name=TRIM only_toplevel=true value="tcleval([read_data_nonewline [file join [file dirname [xschem get schname]] .. trim procedure.ctl]])"}
C {code_shown.sym} 700 -700 0 0 {name=CONTROL only_toplevel=true value="
let idd_ua = -i(vdd) * 1e6
print idd_ua

* loop gain by Tian: a voltage run and a current run
alter vtian acmag = 1
alter itian acmag = 0
ac dec 50 1 10G
set tian = $curplot
let vx1 = v(out)
let ix1 = i(vtian)
alter vtian acmag = 0
alter itian acmag = 1
ac dec 50 1 10G
let vx2 = v(out)
let ix2 = i(vtian)
let loop = -1 / (1 - 1 / (2 * (\{$tian\}.ix1 * vx2 - \{$tian\}.vx1 * ix2) + \{$tian\}.vx1 + ix2))
let gain = db(loop)
let phase = 180 / pi * cph(loop)
meas ac gain_db find gain at=10
meas ac unity when gain=0 fall=1
meas ac lag_unity find phase when gain=0 fall=1
let gbw_mhz = unity / 1e6
let pm_deg = 180 + lag_unity
print gbw_mhz pm_deg
.endc
"}
C {code_shown.sym} 500 -820 0 0 {name=NODESET only_toplevel=true value="tcleval([read_data_nonewline [file join [file dirname [xschem get schname]] nodeset.inc]])"}
C {code_shown.sym} 500 -860 0 0 {name=SPEC only_toplevel=true value="tcleval([read_data_nonewline [file join [file dirname [xschem get schname]] spec.inc]])"}
