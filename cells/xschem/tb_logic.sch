v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* tb_logic.sch    Switching threshold and delay of inv and nand2
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Each input is v(vdd) times the 0/1 selector sel, swept in dc and pulsed in tran.
nand2's b is held at vdd. Each output drives 20 fF.} -600 -560 0 0 0.3 0.3 {}
N -140 -120 -80 -120 {lab=ai}
N 80 -100 140 -100 {lab=yi}
N -140 180 -80 180 {lab=an}
N -140 220 -80 220 {lab=vdd}
N 80 200 140 200 {lab=yn}
N 140 -100 140 -70 {lab=yi}
N 140 -10 140 10 {lab=0}
N 140 200 140 230 {lab=yn}
N 140 290 140 310 {lab=0}
N -600 -300 -600 -280 {lab=vdd}
N -600 -220 -600 -200 {lab=0}
N -480 -300 -480 -280 {lab=sel}
N -480 -220 -480 -200 {lab=0}
N -360 -300 -360 -280 {lab=ai}
N -360 -220 -360 -200 {lab=0}
N -240 -300 -240 -280 {lab=an}
N -240 -220 -240 -200 {lab=0}
N -360 -100 -360 -80 {lab=di}
N -360 -20 -360 0 {lab=0}
N -240 -100 -240 -80 {lab=dn}
N -240 -20 -240 0 {lab=0}
C {inv.sym} 0 -100 0 0 {name=x1}
C {nand2.sym} 0 200 0 0 {name=x2}
C {lab_pin.sym} -140 -120 0 0 {name=p1 sig_type=std_logic lab=ai}
C {lab_pin.sym} 140 -100 0 1 {name=p2 sig_type=std_logic lab=yi}
C {lab_pin.sym} 0 -180 3 1 {name=p3 sig_type=std_logic lab=vdd}
C {gnd.sym} 0 -20 0 0 {name=l1 lab=0}
C {lab_pin.sym} -140 180 0 0 {name=p4 sig_type=std_logic lab=an}
C {lab_pin.sym} -140 220 0 0 {name=p5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 200 0 1 {name=p6 sig_type=std_logic lab=yn}
C {lab_pin.sym} 0 120 3 1 {name=p7 sig_type=std_logic lab=vdd}
C {gnd.sym} 0 280 0 0 {name=l2 lab=0}
C {capa.sym} 140 -40 0 0 {name=Cyi value=20f}
C {gnd.sym} 140 10 0 0 {name=l3 lab=0}
C {capa.sym} 140 260 0 0 {name=Cyn value=20f}
C {gnd.sym} 140 310 0 0 {name=l4 lab=0}
C {vsource.sym} -600 -250 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -600 -300 3 1 {name=p8 sig_type=std_logic lab=vdd}
C {gnd.sym} -600 -200 0 0 {name=l5 lab=0}
C {vsource.sym} -480 -250 0 0 {name=Vsel value="dc 0 pulse(0 1 200p 10p 10p 1n 2n)" savecurrent=false}
C {lab_pin.sym} -480 -300 3 1 {name=p9 sig_type=std_logic lab=sel}
C {gnd.sym} -480 -200 0 0 {name=l6 lab=0}
C {bsource.sym} -360 -250 0 0 {name=Bai VAR=V FUNC="v(vdd)*v(sel)" format="@name @pinlist @VAR = @FUNC"}
C {lab_pin.sym} -360 -300 3 1 {name=p10 sig_type=std_logic lab=ai}
C {gnd.sym} -360 -200 0 0 {name=l7 lab=0}
C {bsource.sym} -240 -250 0 0 {name=Ban VAR=V FUNC="v(vdd)*v(sel)" format="@name @pinlist @VAR = @FUNC"}
C {lab_pin.sym} -240 -300 3 1 {name=p11 sig_type=std_logic lab=an}
C {gnd.sym} -240 -200 0 0 {name=l8 lab=0}
C {bsource.sym} -360 -50 0 0 {name=Bdi VAR=V FUNC="v(yi)-v(ai)" format="@name @pinlist @VAR = @FUNC"}
C {lab_pin.sym} -360 -100 3 1 {name=p12 sig_type=std_logic lab=di}
C {gnd.sym} -360 0 0 0 {name=l9 lab=0}
C {bsource.sym} -240 -50 0 0 {name=Bdn VAR=V FUNC="v(yn)-v(an)" format="@name @pinlist @VAR = @FUNC"}
C {lab_pin.sym} -240 -100 3 1 {name=p13 sig_type=std_logic lab=dn}
C {gnd.sym} -240 0 0 0 {name=l10 lab=0}
C {code_shown.sym} 300 -500 0 0 {name=CONTROL only_toplevel=true value="
.control
set num_threads=1
set numdgt=10

* switching threshold, where the output meets the input
dc vsel 0 1 0.0005
meas dc vm_inv find v(ai) when v(di)=0
meas dc vm_nand2 find v(an) when v(dn)=0
print vm_inv
print vm_nand2

* delay at half supply, input rising at 200 ps and falling at 1.2 ns
tran 1p 2.4n
let half = v(vdd)[0] / 2
meas tran tphl_inv trig v(ai) val=$&half rise=1 targ v(yi) val=$&half fall=1
meas tran tplh_inv trig v(ai) val=$&half fall=1 targ v(yi) val=$&half rise=1
meas tran tphl_nand2 trig v(an) val=$&half rise=1 targ v(yn) val=$&half fall=1
meas tran tplh_nand2 trig v(an) val=$&half fall=1 targ v(yn) val=$&half rise=1
let tphl_inv_ps = tphl_inv * 1e12
let tplh_inv_ps = tplh_inv * 1e12
let tphl_nand2_ps = tphl_nand2 * 1e12
let tplh_nand2_ps = tplh_nand2 * 1e12
print tphl_inv_ps
print tplh_inv_ps
print tphl_nand2_ps
print tplh_nand2_ps

* slowest of the four edges
let delay_max_ps = tphl_inv_ps
if tplh_inv_ps > delay_max_ps
  let delay_max_ps = tplh_inv_ps
end
if tphl_nand2_ps > delay_max_ps
  let delay_max_ps = tphl_nand2_ps
end
if tplh_nand2_ps > delay_max_ps
  let delay_max_ps = tplh_nand2_ps
end
print delay_max_ps
.endc
"}
