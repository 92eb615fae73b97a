v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* tb_step.sch    Step response of the OTA in unity gain
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Unity-gain buffer into CL (cload of spec.inc), inp steps from 0.45 vdd to 0.55 vdd at 0.5 us and back at 1.5 us.
Vstep is a 0/1 pulse, and Binp scales it with v(vdd), so the levels follow the supply.
Its DC value of 0.5 holds inp at vdd/2 for the trim procedure's op and ac, as a tester would;
the transient starts from the pulse's first level.} -600 -900 0 0 0.3 0.3 {}
N -600 -450 -600 -430 {lab=vdd}
N -600 -370 -600 -350 {lab=0}
N -480 -450 -480 -430 {lab=vdd}
N -480 -370 -480 -350 {lab=ibias}
N -600 -700 -600 -680 {lab=code_tail}
N -600 -620 -600 -600 {lab=0}
N -480 -700 -480 -680 {lab=code_sink}
N -480 -620 -480 -600 {lab=0}
N -360 -700 -360 -680 {lab=trim_tail0}
N -360 -620 -360 -600 {lab=0}
N -240 -700 -240 -680 {lab=trim_tail1}
N -240 -620 -240 -600 {lab=0}
N -120 -700 -120 -680 {lab=trim_tail2}
N -120 -620 -120 -600 {lab=0}
N 0 -700 0 -680 {lab=trim_sink0}
N 0 -620 0 -600 {lab=0}
N 120 -700 120 -680 {lab=trim_sink1}
N 120 -620 120 -600 {lab=0}
N 240 -700 240 -680 {lab=trim_sink2}
N 240 -620 240 -600 {lab=0}
N -360 -450 -360 -430 {lab=step}
N -360 -370 -360 -350 {lab=0}
N -240 -450 -240 -430 {lab=inp_drive}
N -240 -370 -240 -350 {lab=0}
N -180 -140 -140 -140 {lab=inp}
N -180 -110 -140 -110 {lab=out}
N -180 -80 -140 -80 {lab=ibias}
N -180 -50 -140 -50 {lab=trim_tail0}
N -180 -20 -140 -20 {lab=trim_tail1}
N -180 10 -140 10 {lab=trim_tail2}
N -180 40 -140 40 {lab=trim_sink0}
N -180 70 -140 70 {lab=trim_sink1}
N -180 100 -140 100 {lab=trim_sink2}
N 0 -220 0 -180 {lab=vdd}
N 0 180 0 220 {lab=0}
N 140 0 180 0 {lab=out}
N 300 10 300 30 {lab=out}
N 300 90 300 110 {lab=0}
C {vsource.sym} -600 -400 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -600 -450 3 1 {name=p1 sig_type=std_logic lab=vdd}
C {gnd.sym} -600 -350 0 0 {name=l1 lab=0}
C {isource.sym} -480 -400 0 0 {name=Ib value=10u}
C {lab_pin.sym} -480 -450 3 1 {name=p2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -480 -350 1 0 {name=p3 sig_type=std_logic lab=ibias}
C {vsource.sym} -600 -650 0 0 {name=Vcode_tail value=\{code_tail\} savecurrent=false}
C {lab_pin.sym} -600 -700 3 1 {name=p4 sig_type=std_logic lab=code_tail}
C {gnd.sym} -600 -600 0 0 {name=l2 lab=0}
C {vsource.sym} -480 -650 0 0 {name=Vcode_sink value=\{code_sink\} savecurrent=false}
C {lab_pin.sym} -480 -700 3 1 {name=p5 sig_type=std_logic lab=code_sink}
C {gnd.sym} -480 -600 0 0 {name=l3 lab=0}
C {bsource.sym} -360 -650 0 0 {name=Btail0 VAR=V FUNC="v(vdd) * (floor(v(code_tail) + 0.5) - 2 * floor((v(code_tail) + 0.5) / 2))" format="@name @pinlist @VAR = @FUNC"}
C {lab_pin.sym} -360 -700 3 1 {name=p6 sig_type=std_logic lab=trim_tail0}
C {gnd.sym} -360 -600 0 0 {name=l4 lab=0}
C {bsource.sym} -240 -650 0 0 {name=Btail1 VAR=V FUNC="v(vdd) * (floor((v(code_tail) + 0.5) / 2) - 2 * floor((v(code_tail) + 0.5) / 4))" format="@name @pinlist @VAR = @FUNC"}
C {lab_pin.sym} -240 -700 3 1 {name=p7 sig_type=std_logic lab=trim_tail1}
C {gnd.sym} -240 -600 0 0 {name=l5 lab=0}
C {bsource.sym} -120 -650 0 0 {name=Btail2 VAR=V FUNC="v(vdd) * floor((v(code_tail) + 0.5) / 4)" format="@name @pinlist @VAR = @FUNC"}
C {lab_pin.sym} -120 -700 3 1 {name=p8 sig_type=std_logic lab=trim_tail2}
C {gnd.sym} -120 -600 0 0 {name=l6 lab=0}
C {bsource.sym} 0 -650 0 0 {name=Bsink0 VAR=V FUNC="v(vdd) * (floor(v(code_sink) + 0.5) - 2 * floor((v(code_sink) + 0.5) / 2))" format="@name @pinlist @VAR = @FUNC"}
C {lab_pin.sym} 0 -700 3 1 {name=p9 sig_type=std_logic lab=trim_sink0}
C {gnd.sym} 0 -600 0 0 {name=l7 lab=0}
C {bsource.sym} 120 -650 0 0 {name=Bsink1 VAR=V FUNC="v(vdd) * (floor((v(code_sink) + 0.5) / 2) - 2 * floor((v(code_sink) + 0.5) / 4))" format="@name @pinlist @VAR = @FUNC"}
C {lab_pin.sym} 120 -700 3 1 {name=p10 sig_type=std_logic lab=trim_sink1}
C {gnd.sym} 120 -600 0 0 {name=l8 lab=0}
C {bsource.sym} 240 -650 0 0 {name=Bsink2 VAR=V FUNC="v(vdd) * floor((v(code_sink) + 0.5) / 4)" format="@name @pinlist @VAR = @FUNC"}
C {lab_pin.sym} 240 -700 3 1 {name=p11 sig_type=std_logic lab=trim_sink2}
C {gnd.sym} 240 -600 0 0 {name=l9 lab=0}
C {vsource.sym} -360 -400 0 0 {name=Vstep value="dc 0.5 PULSE(0 1 0.5u 1n 1n 1u 10u)" savecurrent=false}
C {lab_pin.sym} -360 -450 3 1 {name=p12 sig_type=std_logic lab=step}
C {gnd.sym} -360 -350 0 0 {name=l10 lab=0}
C {bsource.sym} -240 -400 0 0 {name=Binp VAR=V FUNC="v(vdd) * (0.45 + 0.1 * v(step))" format="@name @pinlist @VAR = @FUNC"}
C {lab_pin.sym} -240 -450 3 1 {name=p13 sig_type=std_logic lab=inp_drive}
C {gnd.sym} -240 -350 0 0 {name=l11 lab=0}
C {ota.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -180 -140 0 0 {name=p14 sig_type=std_logic lab=inp}
C {lab_pin.sym} -180 -110 0 0 {name=p15 sig_type=std_logic lab=out}
C {lab_pin.sym} -180 -80 0 0 {name=p16 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -180 -50 0 0 {name=p17 sig_type=std_logic lab=trim_tail0}
C {lab_pin.sym} -180 -20 0 0 {name=p18 sig_type=std_logic lab=trim_tail1}
C {lab_pin.sym} -180 10 0 0 {name=p19 sig_type=std_logic lab=trim_tail2}
C {lab_pin.sym} -180 40 0 0 {name=p20 sig_type=std_logic lab=trim_sink0}
C {lab_pin.sym} -180 70 0 0 {name=p21 sig_type=std_logic lab=trim_sink1}
C {lab_pin.sym} -180 100 0 0 {name=p22 sig_type=std_logic lab=trim_sink2}
C {lab_pin.sym} 0 -220 3 1 {name=p23 sig_type=std_logic lab=vdd}
C {gnd.sym} 0 220 0 0 {name=l12 lab=0}
C {lab_pin.sym} 180 0 0 1 {name=p24 sig_type=std_logic lab=out}
C {capa.sym} 300 60 0 0 {name=CL m=1 value=\{cload\}}
C {lab_pin.sym} 300 10 3 1 {name=p25 sig_type=std_logic lab=out}
C {gnd.sym} 300 110 0 0 {name=l13 lab=0}
C {code_shown.sym} 500 -760 0 0 {name=CODE only_toplevel=true value="
.param code_tail=4 code_sink=4
"}
C {code_shown.sym} 500 -700 0 0 {name=CONTROLHEAD only_toplevel=true value="
.control
set num_threads=1
set numdgt=10

* The rppd nodes between the Rz strips (x1.nr1 to x1.nr3) can start an op
* with a singular matrix. 1 Tohm to ground at every node (1 pA at 1 V)
* keeps it regular.
option rshunt=1e12
"}
C {code_shown.sym} 500 -660 0 0 {name=TABLE only_toplevel=true value="tcleval([read_data_nonewline [file join [file dirname [xschem get schname]] .. trim trim_table.inc]])"}
C {code_shown.sym} 500 -620 0 0 {name=TRIM only_toplevel=true value="tcleval([read_data_nonewline [file join [file dirname [xschem get schname]] .. trim procedure.ctl]])"}
C {bsource.sym} 700 -400 0 0 {name=Btemp VAR=V FUNC="temper" format="@name @pinlist @VAR = @FUNC"}
C {lab_pin.sym} 700 -430 0 0 {name=ltemp1 sig_type=std_logic lab=temp_probe}
C {gnd.sym} 700 -370 0 0 {name=ltemp2 lab=0}
C {vsource.sym} 820 -250 0 0 {name=Vtest value="dc 0 ac 0" savecurrent=false}
C {lab_pin.sym} 820 -280 0 0 {name=ltest1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 820 -220 0 0 {name=ltest2 sig_type=std_logic lab=inp_drive}
C {code_shown.sym} 500 -560 0 0 {name=CONTROL only_toplevel=true value="
tran 0.1n 2.5u 0 0.2n

* largest slope of each edge, one edge per window
let slope_vus = deriv(v(out)) / 1e6
meas tran slew_rise_vus max slope_vus from=0.25u to=1.25u
meas tran slope_fall_vus min slope_vus from=1.25u to=2.25u
let slew_fall_vus = -slope_fall_vus
let slew_vus = slew_rise_vus
if slew_fall_vus < slew_rise_vus
  let slew_vus = slew_fall_vus
end
print slew_fall_vus
print slew_vus

* tail and Vds of M1 at the end of each plateau
let vds1 = v(x1.n1) - v(x1.tail)
meas tran tail_low_v find v(x1.tail) at=0.45u
meas tran tail_high_v find v(x1.tail) at=1.45u
meas tran vds1_low_v find vds1 at=0.45u
meas tran vds1_high_v find vds1 at=1.45u

.endc
"}
C {code_shown.sym} 500 -820 0 0 {name=NODESET only_toplevel=true value="tcleval([read_data_nonewline [file join [file dirname [xschem get schname]] nodeset.inc]])"}
C {code_shown.sym} 500 -860 0 0 {name=SPEC only_toplevel=true value="tcleval([read_data_nonewline [file join [file dirname [xschem get schname]] spec.inc]])"}
