v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* tb_trim.sch    Trim code sweep of mirror_trim
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Output held at vdd/2, 10 uA into iref, vcas at 0.8 V.
Each bit is v(vdd) times its 0/1 selector.} -600 -860 0 0 0.3 0.3 {}
N -140 -60 -100 -60 {lab=iref}
N 100 -60 140 -60 {lab=out}
N -140 -20 -100 -20 {lab=vcas}
N -140 20 -100 20 {lab=b0}
N -140 40 -100 40 {lab=b1}
N -140 60 -100 60 {lab=b2}
N 0 -160 0 -120 {lab=vdd}
N 0 120 0 160 {lab=0}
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
N -600 -700 -600 -680 {lab=sel0}
N -600 -620 -600 -600 {lab=0}
N -480 -700 -480 -680 {lab=sel1}
N -480 -620 -480 -600 {lab=0}
N -360 -700 -360 -680 {lab=sel2}
N -360 -620 -360 -600 {lab=0}
N -240 -700 -240 -680 {lab=b0}
N -240 -620 -240 -600 {lab=0}
N -120 -700 -120 -680 {lab=b1}
N -120 -620 -120 -600 {lab=0}
N 0 -700 0 -680 {lab=b2}
N 0 -620 0 -600 {lab=0}
C {mirror_trim.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -140 -60 0 0 {name=p1 sig_type=std_logic lab=iref}
C {lab_pin.sym} 140 -60 0 1 {name=p2 sig_type=std_logic lab=out}
C {lab_pin.sym} -140 -20 0 0 {name=p3 sig_type=std_logic lab=vcas}
C {lab_pin.sym} -140 20 0 0 {name=p4 sig_type=std_logic lab=b0}
C {lab_pin.sym} -140 40 0 0 {name=p5 sig_type=std_logic lab=b1}
C {lab_pin.sym} -140 60 0 0 {name=p6 sig_type=std_logic lab=b2}
C {lab_pin.sym} 0 -160 3 1 {name=p7 sig_type=std_logic lab=vdd}
C {gnd.sym} 0 160 0 0 {name=l1 lab=0}
C {vsource.sym} -600 -400 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -600 -450 3 1 {name=p8 sig_type=std_logic lab=vdd}
C {gnd.sym} -600 -350 0 0 {name=l2 lab=0}
C {vsource.sym} -480 -400 0 0 {name=Vhold value=\{vdd/2\} savecurrent=false}
C {lab_pin.sym} -480 -450 3 1 {name=p9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -480 -350 1 0 {name=p10 sig_type=std_logic lab=out}
C {isource.sym} -360 -400 0 0 {name=Iref value=10u}
C {lab_pin.sym} -360 -450 3 1 {name=p11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -360 -350 1 0 {name=p12 sig_type=std_logic lab=nref}
C {ammeter.sym} -240 -400 0 0 {name=Vref savecurrent=false}
C {lab_pin.sym} -240 -450 3 1 {name=p13 sig_type=std_logic lab=nref}
C {lab_pin.sym} -240 -350 1 0 {name=p14 sig_type=std_logic lab=iref}
C {vsource.sym} -120 -400 0 0 {name=Vcas value=0.8 savecurrent=false}
C {lab_pin.sym} -120 -450 3 1 {name=p15 sig_type=std_logic lab=vcas}
C {gnd.sym} -120 -350 0 0 {name=l3 lab=0}
C {vsource.sym} -600 -650 0 0 {name=Vsel0 value=1 savecurrent=false}
C {lab_pin.sym} -600 -700 3 1 {name=p16 sig_type=std_logic lab=sel0}
C {gnd.sym} -600 -600 0 0 {name=l4 lab=0}
C {vsource.sym} -480 -650 0 0 {name=Vsel1 value=1 savecurrent=false}
C {lab_pin.sym} -480 -700 3 1 {name=p17 sig_type=std_logic lab=sel1}
C {gnd.sym} -480 -600 0 0 {name=l5 lab=0}
C {vsource.sym} -360 -650 0 0 {name=Vsel2 value=1 savecurrent=false}
C {lab_pin.sym} -360 -700 3 1 {name=p18 sig_type=std_logic lab=sel2}
C {gnd.sym} -360 -600 0 0 {name=l6 lab=0}
C {bsource.sym} -240 -650 0 0 {name=Bb0 VAR=V FUNC="v(vdd)*v(sel0)" format="@name @pinlist @VAR = @FUNC"}
C {lab_pin.sym} -240 -700 3 1 {name=p19 sig_type=std_logic lab=b0}
C {gnd.sym} -240 -600 0 0 {name=l7 lab=0}
C {bsource.sym} -120 -650 0 0 {name=Bb1 VAR=V FUNC="v(vdd)*v(sel1)" format="@name @pinlist @VAR = @FUNC"}
C {lab_pin.sym} -120 -700 3 1 {name=p20 sig_type=std_logic lab=b1}
C {gnd.sym} -120 -600 0 0 {name=l8 lab=0}
C {bsource.sym} 0 -650 0 0 {name=Bb2 VAR=V FUNC="v(vdd)*v(sel2)" format="@name @pinlist @VAR = @FUNC"}
C {lab_pin.sym} 0 -700 3 1 {name=p21 sig_type=std_logic lab=b2}
C {gnd.sym} 0 -600 0 0 {name=l9 lab=0}
C {code_shown.sym} 300 -700 0 0 {name=CONTROL only_toplevel=true value="
.control
set num_threads=1
set numdgt=10

* A clear bit leaves its leg's inner nodes floating, and a code step that
* changes two bits can then stall the operating point. 1 Tohm to ground at
* every node (1 pA at 1 V, 1e-7 of an LSB) holds them.
option rshunt=1e12

* code 7 down to 0 and back up to 7, code 0 printed in both sweeps
set figure = iout_down_
foreach code 7 6 5 4 3 2 1 0 1 2 3 4 5 6 7
  let bit0 = $code - 2 * floor($code / 2)
  let bit1 = floor($code / 2) - 2 * floor($code / 4)
  let bit2 = floor($code / 4)
  alter vsel0 dc = $&bit0
  alter vsel1 dc = $&bit1
  alter vsel2 dc = $&bit2
  op
  let $figure$code = i(vhold)
  print $figure$code
  if $code = 0
    let iref = i(vref)
    print iref
    set figure = iout_up_
    let iout_up_0 = i(vhold)
    print iout_up_0
  end
end
.endc
"}
