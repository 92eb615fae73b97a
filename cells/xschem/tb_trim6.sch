v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* tb_trim6.sch    Trim code sweep of mirror_trim6
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Output held at vdd/2, 55 nA out of iref, about the unit current of the oscillator's charging mirror.
Each bit is active low: v(vdd) times one minus its 0/1 selector.} -600 -860 0 0 0.3 0.3 {}
N -140 -60 -100 -60 {lab=iref}
N 100 -60 140 -60 {lab=out}
N -140 -20 -100 -20 {lab=b0}
N -140 0 -100 0 {lab=b1}
N -140 20 -100 20 {lab=b2}
N -140 40 -100 40 {lab=b3}
N -140 60 -100 60 {lab=b4}
N -140 80 -100 80 {lab=b5}
N 0 -160 0 -120 {lab=vdd}
N 0 120 0 160 {lab=0}
N -600 -450 -600 -430 {lab=vdd}
N -600 -370 -600 -350 {lab=0}
N -480 -450 -480 -430 {lab=out}
N -480 -370 -480 -350 {lab=0}
N -360 -450 -360 -430 {lab=nref}
N -360 -370 -360 -350 {lab=0}
N -240 -450 -240 -430 {lab=iref}
N -240 -370 -240 -350 {lab=nref}
N -600 -700 -600 -680 {lab=sel0}
N -600 -620 -600 -600 {lab=0}
N -600 -1000 -600 -980 {lab=b0}
N -600 -920 -600 -900 {lab=0}
N -480 -700 -480 -680 {lab=sel1}
N -480 -620 -480 -600 {lab=0}
N -480 -1000 -480 -980 {lab=b1}
N -480 -920 -480 -900 {lab=0}
N -360 -700 -360 -680 {lab=sel2}
N -360 -620 -360 -600 {lab=0}
N -360 -1000 -360 -980 {lab=b2}
N -360 -920 -360 -900 {lab=0}
N -240 -700 -240 -680 {lab=sel3}
N -240 -620 -240 -600 {lab=0}
N -240 -1000 -240 -980 {lab=b3}
N -240 -920 -240 -900 {lab=0}
N -120 -700 -120 -680 {lab=sel4}
N -120 -620 -120 -600 {lab=0}
N -120 -1000 -120 -980 {lab=b4}
N -120 -920 -120 -900 {lab=0}
N 0 -700 0 -680 {lab=sel5}
N 0 -620 0 -600 {lab=0}
N 0 -1000 0 -980 {lab=b5}
N 0 -920 0 -900 {lab=0}
C {mirror_trim6.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -140 -60 0 0 {name=p1 sig_type=std_logic lab=iref}
C {lab_pin.sym} 140 -60 0 1 {name=p2 sig_type=std_logic lab=out}
C {lab_pin.sym} -140 -20 0 0 {name=p3 sig_type=std_logic lab=b0}
C {lab_pin.sym} -140 0 0 0 {name=p4 sig_type=std_logic lab=b1}
C {lab_pin.sym} -140 20 0 0 {name=p5 sig_type=std_logic lab=b2}
C {lab_pin.sym} -140 40 0 0 {name=p6 sig_type=std_logic lab=b3}
C {lab_pin.sym} -140 60 0 0 {name=p7 sig_type=std_logic lab=b4}
C {lab_pin.sym} -140 80 0 0 {name=p8 sig_type=std_logic lab=b5}
C {lab_pin.sym} 0 -160 3 1 {name=p9 sig_type=std_logic lab=vdd}
C {gnd.sym} 0 160 0 0 {name=l1 lab=0}
C {vsource.sym} -600 -400 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -600 -450 3 1 {name=p10 sig_type=std_logic lab=vdd}
C {gnd.sym} -600 -350 0 0 {name=l2 lab=0}
C {vsource.sym} -480 -400 0 0 {name=Vhold value=\{vdd/2\} savecurrent=false}
C {lab_pin.sym} -480 -450 3 1 {name=p11 sig_type=std_logic lab=out}
C {gnd.sym} -480 -350 0 0 {name=l3 lab=0}
C {isource.sym} -360 -400 0 0 {name=Iref value=55n}
C {lab_pin.sym} -360 -450 3 1 {name=p12 sig_type=std_logic lab=nref}
C {gnd.sym} -360 -350 0 0 {name=l4 lab=0}
C {ammeter.sym} -240 -400 0 0 {name=Vref savecurrent=false}
C {lab_pin.sym} -240 -450 3 1 {name=p13 sig_type=std_logic lab=iref}
C {lab_pin.sym} -240 -350 1 0 {name=p14 sig_type=std_logic lab=nref}
C {vsource.sym} -600 -650 0 0 {name=Vsel0 value=1 savecurrent=false}
C {lab_pin.sym} -600 -700 3 1 {name=p15 sig_type=std_logic lab=sel0}
C {gnd.sym} -600 -600 0 0 {name=l5 lab=0}
C {bsource.sym} -600 -950 0 0 {name=Bb0 VAR=V FUNC="v(vdd)*(1-v(sel0))" format="@name @pinlist @VAR = @FUNC"}
C {lab_pin.sym} -600 -1000 3 1 {name=p16 sig_type=std_logic lab=b0}
C {gnd.sym} -600 -900 0 0 {name=l6 lab=0}
C {vsource.sym} -480 -650 0 0 {name=Vsel1 value=1 savecurrent=false}
C {lab_pin.sym} -480 -700 3 1 {name=p17 sig_type=std_logic lab=sel1}
C {gnd.sym} -480 -600 0 0 {name=l7 lab=0}
C {bsource.sym} -480 -950 0 0 {name=Bb1 VAR=V FUNC="v(vdd)*(1-v(sel1))" format="@name @pinlist @VAR = @FUNC"}
C {lab_pin.sym} -480 -1000 3 1 {name=p18 sig_type=std_logic lab=b1}
C {gnd.sym} -480 -900 0 0 {name=l8 lab=0}
C {vsource.sym} -360 -650 0 0 {name=Vsel2 value=1 savecurrent=false}
C {lab_pin.sym} -360 -700 3 1 {name=p19 sig_type=std_logic lab=sel2}
C {gnd.sym} -360 -600 0 0 {name=l9 lab=0}
C {bsource.sym} -360 -950 0 0 {name=Bb2 VAR=V FUNC="v(vdd)*(1-v(sel2))" format="@name @pinlist @VAR = @FUNC"}
C {lab_pin.sym} -360 -1000 3 1 {name=p20 sig_type=std_logic lab=b2}
C {gnd.sym} -360 -900 0 0 {name=l10 lab=0}
C {vsource.sym} -240 -650 0 0 {name=Vsel3 value=1 savecurrent=false}
C {lab_pin.sym} -240 -700 3 1 {name=p21 sig_type=std_logic lab=sel3}
C {gnd.sym} -240 -600 0 0 {name=l11 lab=0}
C {bsource.sym} -240 -950 0 0 {name=Bb3 VAR=V FUNC="v(vdd)*(1-v(sel3))" format="@name @pinlist @VAR = @FUNC"}
C {lab_pin.sym} -240 -1000 3 1 {name=p22 sig_type=std_logic lab=b3}
C {gnd.sym} -240 -900 0 0 {name=l12 lab=0}
C {vsource.sym} -120 -650 0 0 {name=Vsel4 value=1 savecurrent=false}
C {lab_pin.sym} -120 -700 3 1 {name=p23 sig_type=std_logic lab=sel4}
C {gnd.sym} -120 -600 0 0 {name=l13 lab=0}
C {bsource.sym} -120 -950 0 0 {name=Bb4 VAR=V FUNC="v(vdd)*(1-v(sel4))" format="@name @pinlist @VAR = @FUNC"}
C {lab_pin.sym} -120 -1000 3 1 {name=p24 sig_type=std_logic lab=b4}
C {gnd.sym} -120 -900 0 0 {name=l14 lab=0}
C {vsource.sym} 0 -650 0 0 {name=Vsel5 value=1 savecurrent=false}
C {lab_pin.sym} 0 -700 3 1 {name=p25 sig_type=std_logic lab=sel5}
C {gnd.sym} 0 -600 0 0 {name=l15 lab=0}
C {bsource.sym} 0 -950 0 0 {name=Bb5 VAR=V FUNC="v(vdd)*(1-v(sel5))" format="@name @pinlist @VAR = @FUNC"}
C {lab_pin.sym} 0 -1000 3 1 {name=p26 sig_type=std_logic lab=b5}
C {gnd.sym} 0 -900 0 0 {name=l16 lab=0}
C {code_shown.sym} 300 -700 0 0 {name=CONTROL only_toplevel=true value="
.control
set num_threads=1
set numdgt=10

* code 63 down to 0 and back up to 63, code 0 printed in both sweeps
set figure = iout_down_
foreach code 63 62 61 60 59 58 57 56 55 54 53 52 51 50 49 48 47 46 45 44 43 42 41 40 39 38 37 36 35 34 33 32 31 30 29 28 27 26 25 24 23 22 21 20 19 18 17 16 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let bit0 = floor($code / 1) - 2 * floor($code / 2)
  let bit1 = floor($code / 2) - 2 * floor($code / 4)
  let bit2 = floor($code / 4) - 2 * floor($code / 8)
  let bit3 = floor($code / 8) - 2 * floor($code / 16)
  let bit4 = floor($code / 16) - 2 * floor($code / 32)
  let bit5 = floor($code / 32) - 2 * floor($code / 64)

* An off leg's source node is held only by leakage, so an operating point
* started from the previous code's solution can keep that node where the
* leg was on. Every code is solved from a reset circuit instead, so its
* current never depends on the order of the sweep. reset also drops the
* options, so rshunt is set again: 1 Tohm to ground at every node (1 pA at
* 1 V, under 1e-4 of an LSB) lets the solver start from the floating nodes.
  reset
  option rshunt=1e12
  alter vsel0 dc = $&bit0
  alter vsel1 dc = $&bit1
  alter vsel2 dc = $&bit2
  alter vsel3 dc = $&bit3
  alter vsel4 dc = $&bit4
  alter vsel5 dc = $&bit5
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
