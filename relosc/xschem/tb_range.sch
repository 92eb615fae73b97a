v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* tb_range.sch    Frequency over supply and temperature after one trim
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
C {lab_pin.sym} -600 -630 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {gnd.sym} -600 -570 0 0 {name=l15 lab=0}
C {isource.sym} -480 -600 0 0 {name=Ib value=\{ibias\}}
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
* en follows vdd and rises 1 ns into every transient, so each operating point
* is found with the latch held; with en high it failed at ss, -40 C, 1.08 V.
let trim_ends = 0
"}
C {code_shown.sym} 700 -750 0 0 {name=TRIM only_toplevel=true value="tcleval([read_data_nonewline [file join [file dirname [xschem get schname]] .. trim trim.ctl]])"}
C {bsource.sym} -360 -600 0 0 {name=Ben VAR=V FUNC="v(vdd) * u(time - 1n)"}
C {lab_pin.sym} -360 -630 0 0 {name=l50 sig_type=std_logic lab=en}
C {gnd.sym} -360 -570 0 0 {name=l51 lab=0}
C {code_shown.sym} 700 -700 0 0 {name=CONTROL only_toplevel=true value="
* the four supply and temperature extremes after one trim, eight periods each
set step = $&trim_step
let stop = 8.8 / (0.9 * freq_trim_mhz * 1e6)
set stop = $&stop

* -40 C, 1.08 V
option temp=-40
alter vdd dc=1.08
let half = 1.08 / 2
set half = $&half
tran $step $stop
meas tran r1 when v(clk)=$half rise=1
meas tran r9 when v(clk)=$half rise=9
set r1 = $&r1
set r9 = $&r9
meas tran f1 when v(clk)=$half fall=1 td=$r1
meas tran supply avg i(vdd) from=$r1 to=$r9
meas tran cross when v(x1.c1)=v(x1.vth) rise=2
set cross = $&cross
meas tran flip when v(x1.q)=$half rise=1 td=$cross
let freq_range_mhz = 8 / (r9 - r1) / 1e6
let duty_range_pct = 100 * (f1 - r1) * 8 / (r9 - r1)
let idd_range_ua = -supply * 1e6
let delay_range_ns = (flip - cross) * 1e9
print freq_range_mhz duty_range_pct idd_range_ua delay_range_ns

* -40 C, 1.32 V
option temp=-40
alter vdd dc=1.32
let half = 1.32 / 2
set half = $&half
tran $step $stop
meas tran r1 when v(clk)=$half rise=1
meas tran r9 when v(clk)=$half rise=9
set r1 = $&r1
set r9 = $&r9
meas tran f1 when v(clk)=$half fall=1 td=$r1
meas tran supply avg i(vdd) from=$r1 to=$r9
meas tran cross when v(x1.c1)=v(x1.vth) rise=2
set cross = $&cross
meas tran flip when v(x1.q)=$half rise=1 td=$cross
let freq_range_mhz = 8 / (r9 - r1) / 1e6
let duty_range_pct = 100 * (f1 - r1) * 8 / (r9 - r1)
let idd_range_ua = -supply * 1e6
let delay_range_ns = (flip - cross) * 1e9
print freq_range_mhz duty_range_pct idd_range_ua delay_range_ns

* 125 C, 1.08 V
option temp=125
alter vdd dc=1.08
let half = 1.08 / 2
set half = $&half
tran $step $stop
meas tran r1 when v(clk)=$half rise=1
meas tran r9 when v(clk)=$half rise=9
set r1 = $&r1
set r9 = $&r9
meas tran f1 when v(clk)=$half fall=1 td=$r1
meas tran supply avg i(vdd) from=$r1 to=$r9
meas tran cross when v(x1.c1)=v(x1.vth) rise=2
set cross = $&cross
meas tran flip when v(x1.q)=$half rise=1 td=$cross
let freq_range_mhz = 8 / (r9 - r1) / 1e6
let duty_range_pct = 100 * (f1 - r1) * 8 / (r9 - r1)
let idd_range_ua = -supply * 1e6
let delay_range_ns = (flip - cross) * 1e9
print freq_range_mhz duty_range_pct idd_range_ua delay_range_ns

* 125 C, 1.32 V
option temp=125
alter vdd dc=1.32
let half = 1.32 / 2
set half = $&half
tran $step $stop
meas tran r1 when v(clk)=$half rise=1
meas tran r9 when v(clk)=$half rise=9
set r1 = $&r1
set r9 = $&r9
meas tran f1 when v(clk)=$half fall=1 td=$r1
meas tran supply avg i(vdd) from=$r1 to=$r9
meas tran cross when v(x1.c1)=v(x1.vth) rise=2
set cross = $&cross
meas tran flip when v(x1.q)=$half rise=1 td=$cross
let freq_range_mhz = 8 / (r9 - r1) / 1e6
let duty_range_pct = 100 * (f1 - r1) * 8 / (r9 - r1)
let idd_range_ua = -supply * 1e6
let delay_range_ns = (flip - cross) * 1e9
print freq_range_mhz duty_range_pct idd_range_ua delay_range_ns

option temp=$corner_temp
alter vdd dc=$corner_vdd
.endc
"}
