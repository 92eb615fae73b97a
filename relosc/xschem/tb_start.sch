v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* tb_start.sch    Start-up of the trimmed relosc from en and from vdd
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {relosc.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} 0 -220 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {gnd.sym} 0 220 0 0 {name=l2 lab=0}
C {lab_pin.sym} -140 -150 0 0 {name=l3 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -140 -120 0 0 {name=l4 sig_type=std_logic lab=en}
C {lab_pin.sym} -140 -90 0 0 {name=l5 sig_type=std_logic lab=trim0}
C {lab_pin.sym} -140 -60 0 0 {name=l6 sig_type=std_logic lab=trim1}
C {lab_pin.sym} -140 -30 0 0 {name=l7 sig_type=std_logic lab=trim2}
C {lab_pin.sym} -140 0 0 0 {name=l8 sig_type=std_logic lab=trim3}
C {lab_pin.sym} -140 30 0 0 {name=l9 sig_type=std_logic lab=trim4}
C {lab_pin.sym} -140 60 0 0 {name=l10 sig_type=std_logic lab=trim5}
C {lab_pin.sym} 140 0 0 1 {name=l11 sig_type=std_logic lab=clk}
C {capa.sym} 300 -600 0 0 {name=Cclk value=\{cclk\}}
C {lab_pin.sym} 300 -630 0 0 {name=l12 sig_type=std_logic lab=clk}
C {gnd.sym} 300 -570 0 0 {name=l13 lab=0}
C {vsource.sym} -600 -600 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -600 -630 0 0 {name=l14 sig_type=std_logic lab=vsup}
C {gnd.sym} -600 -570 0 0 {name=l15 lab=0}
C {bsource.sym} -480 -600 0 0 {name=Bib VAR=I FUNC="\{ibias\} * (1 - v(ramp) + v(ramp) * pwl(time, 0, 0, 100e-9, 0, 1100e-9, 1, 1, 1))"}
C {lab_pin.sym} -480 -630 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -480 -570 0 0 {name=l17 sig_type=std_logic lab=ibias}
C {bsource.sym} 180 -600 0 0 {name=Btemp VAR=V FUNC="temper"}
C {lab_pin.sym} 180 -630 0 0 {name=l18 sig_type=std_logic lab=temp_probe}
C {gnd.sym} 180 -570 0 0 {name=l19 lab=0}
C {vsource.sym} -600 -400 0 0 {name=Vcode value=32 savecurrent=false}
C {lab_pin.sym} -600 -430 0 0 {name=l20 sig_type=std_logic lab=code}
C {gnd.sym} -600 -370 0 0 {name=l21 lab=0}
C {bsource.sym} -480 -400 0 0 {name=Bbit0 VAR=V FUNC="v(vdd) * (1 - (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2)))"}
C {lab_pin.sym} -480 -430 0 0 {name=l30 sig_type=std_logic lab=trim0}
C {gnd.sym} -480 -370 0 0 {name=l40 lab=0}
C {bsource.sym} -360 -400 0 0 {name=Bbit1 VAR=V FUNC="v(vdd) * (1 - (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4)))"}
C {lab_pin.sym} -360 -430 0 0 {name=l31 sig_type=std_logic lab=trim1}
C {gnd.sym} -360 -370 0 0 {name=l41 lab=0}
C {bsource.sym} -240 -400 0 0 {name=Bbit2 VAR=V FUNC="v(vdd) * (1 - (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8)))"}
C {lab_pin.sym} -240 -430 0 0 {name=l32 sig_type=std_logic lab=trim2}
C {gnd.sym} -240 -370 0 0 {name=l42 lab=0}
C {bsource.sym} -120 -400 0 0 {name=Bbit3 VAR=V FUNC="v(vdd) * (1 - (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16)))"}
C {lab_pin.sym} -120 -430 0 0 {name=l33 sig_type=std_logic lab=trim3}
C {gnd.sym} -120 -370 0 0 {name=l43 lab=0}
C {bsource.sym} 0 -400 0 0 {name=Bbit4 VAR=V FUNC="v(vdd) * (1 - (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32)))"}
C {lab_pin.sym} 0 -430 0 0 {name=l34 sig_type=std_logic lab=trim4}
C {gnd.sym} 0 -370 0 0 {name=l44 lab=0}
C {bsource.sym} 120 -400 0 0 {name=Bbit5 VAR=V FUNC="v(vdd) * (1 - (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64)))"}
C {lab_pin.sym} 120 -430 0 0 {name=l35 sig_type=std_logic lab=trim5}
C {gnd.sym} 120 -370 0 0 {name=l45 lab=0}
C {code_shown.sym} 500 -860 0 0 {name=SPEC only_toplevel=true value="tcleval([read_data_nonewline [file join [file dirname [xschem get schname]] spec.inc]])"}
C {code_shown.sym} 700 -900 0 0 {name=HEAD only_toplevel=true value="
.control
set num_threads=1
set numdgt=8
option rshunt=1e12
* en follows vdd and rises 1 ns into every trim run, so each operating point
* is found with the latch held; with en high it failed at ss, -40 C, 1.08 V.
let trim_ends = 0
"}
C {code_shown.sym} 700 -750 0 0 {name=TRIM only_toplevel=true value="tcleval([read_data_nonewline [file join [file dirname [xschem get schname]] .. trim trim.ctl]])"}
C {bsource.sym} -360 -600 0 0 {name=Ben VAR=V FUNC="v(vdd) * u(time - 1e-9 * v(enat))"}
C {lab_pin.sym} -360 -630 0 0 {name=l50 sig_type=std_logic lab=en}
C {gnd.sym} -360 -570 0 0 {name=l51 lab=0}
C {bsource.sym} -600 -800 0 0 {name=Bramp VAR=V FUNC="v(ramp) * v(vsup) * pwl(time, 0, -1, 100e-9, -1, 1100e-9, 0, 1, 0)"}
C {lab_pin.sym} -600 -830 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -600 -770 0 0 {name=l61 sig_type=std_logic lab=vsup}
C {vsource.sym} -480 -800 0 0 {name=Vramp value=0 savecurrent=false}
C {lab_pin.sym} -480 -830 0 0 {name=l62 sig_type=std_logic lab=ramp}
C {gnd.sym} -480 -770 0 0 {name=l63 lab=0}
C {vsource.sym} -360 -800 0 0 {name=Venat value=1 savecurrent=false}
C {lab_pin.sym} -360 -830 0 0 {name=l64 sig_type=std_logic lab=enat}
C {gnd.sym} -360 -770 0 0 {name=l65 lab=0}
T {The supply is vsup through Bramp, which adds nothing until ramp is set. enat is the time of en rising in ns. The pwl of a B source is extrapolated past its last point, so each ends on a point at 1 s.} -600 -980 0 0 0.3 0.3 {}
C {code_shown.sym} 700 -700 0 0 {name=CONTROL only_toplevel=true value="
* relosc/start.py reads both files and prints enable_ns and supply_ns.
set step = $&trim_step

* from en, vdd settled and en rising at 100 ns
alter venat dc=100
tran $step 1.2u
wrdata start_enable.txt v(en) v(clk)

* from the supply, vdd and the bias ramped in 1 us from 100 ns with en on vdd
alter venat dc=0
alter vramp dc=1
tran $step 2.3u
wrdata start_supply.txt v(vdd) v(clk)
.endc
"}
