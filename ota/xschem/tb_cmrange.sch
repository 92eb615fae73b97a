v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* tb_cmrange.sch    Input common-mode range of the OTA buffer
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Unity-gain buffer with the loop broken at inn for AC only.
Lbreak keeps the DC path from out to inn, Cinj injects the AC test signal.
Loop gain is |v(out)/v(inn)| at 10 Hz, 10 uA into ibias, CL (cload of spec.inc) on out.
inp is v(vdd) times v(frac), so it stays at vdd/2 while the trim test moves vdd.
Each trim bit is v(vdd) times one bit of its code source.} -600 -960 0 0 0.3 0.3 {}
N -180 -140 -140 -140 {lab=inp}
N -180 -110 -140 -110 {lab=inn}
N -180 -80 -140 -80 {lab=ibias}
N -180 -50 -140 -50 {lab=trim_tail0}
N -180 -20 -140 -20 {lab=trim_tail1}
N -180 10 -140 10 {lab=trim_tail2}
N -180 40 -140 40 {lab=trim_sink0}
N -180 70 -140 70 {lab=trim_sink1}
N -180 100 -140 100 {lab=trim_sink2}
N 140 0 180 0 {lab=out}
N 0 -220 0 -180 {lab=vdd}
N 0 180 0 220 {lab=0}
N -600 -450 -600 -430 {lab=vdd}
N -600 -370 -600 -350 {lab=0}
N -480 -450 -480 -430 {lab=vdd}
N -480 -370 -480 -350 {lab=ibias}
N -360 -450 -360 -430 {lab=inp_drive}
N -360 -370 -360 -350 {lab=0}
N -240 -450 -240 -430 {lab=out}
N -240 -370 -240 -350 {lab=0}
N -120 -450 -120 -430 {lab=out}
N -120 -370 -120 -350 {lab=inn}
N 0 -450 0 -430 {lab=inn}
N 0 -370 0 -350 {lab=inj}
N 120 -450 120 -430 {lab=inj}
N 120 -370 120 -350 {lab=0}
N 240 -450 240 -430 {lab=inp}
N 240 -370 240 -350 {lab=inp_drive}
N 360 -450 360 -430 {lab=frac}
N 360 -370 360 -350 {lab=0}
N 480 -450 480 -430 {lab=temp_probe}
N 480 -370 480 -350 {lab=0}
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
C {ota.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -180 -140 0 0 {name=p1 sig_type=std_logic lab=inp}
C {lab_pin.sym} -180 -110 0 0 {name=p2 sig_type=std_logic lab=inn}
C {lab_pin.sym} -180 -80 0 0 {name=p3 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -180 -50 0 0 {name=p4 sig_type=std_logic lab=trim_tail0}
C {lab_pin.sym} -180 -20 0 0 {name=p5 sig_type=std_logic lab=trim_tail1}
C {lab_pin.sym} -180 10 0 0 {name=p6 sig_type=std_logic lab=trim_tail2}
C {lab_pin.sym} -180 40 0 0 {name=p7 sig_type=std_logic lab=trim_sink0}
C {lab_pin.sym} -180 70 0 0 {name=p8 sig_type=std_logic lab=trim_sink1}
C {lab_pin.sym} -180 100 0 0 {name=p9 sig_type=std_logic lab=trim_sink2}
C {lab_pin.sym} 180 0 0 1 {name=p10 sig_type=std_logic lab=out}
C {lab_pin.sym} 0 -220 3 1 {name=p11 sig_type=std_logic lab=vdd}
C {gnd.sym} 0 220 0 0 {name=l1 lab=0}
C {vsource.sym} -600 -400 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -600 -450 3 1 {name=p12 sig_type=std_logic lab=vdd}
C {gnd.sym} -600 -350 0 0 {name=l2 lab=0}
C {isource.sym} -480 -400 0 0 {name=Ib value=10u}
C {lab_pin.sym} -480 -450 3 1 {name=p13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -480 -350 1 0 {name=p14 sig_type=std_logic lab=ibias}
C {bsource.sym} -360 -400 0 0 {name=Bin VAR=V FUNC="v(vdd) * v(frac)" format="@name @pinlist @VAR = @FUNC"}
C {lab_pin.sym} -360 -450 3 1 {name=p15 sig_type=std_logic lab=inp_drive}
C {gnd.sym} -360 -350 0 0 {name=l3 lab=0}
C {capa.sym} -240 -400 0 0 {name=CL value=\{cload\} m=1 device="ceramic capacitor"}
C {lab_pin.sym} -240 -450 3 1 {name=p16 sig_type=std_logic lab=out}
C {gnd.sym} -240 -350 0 0 {name=l4 lab=0}
C {ind.sym} -120 -400 0 0 {name=Lbreak value=1G m=1}
C {lab_pin.sym} -120 -450 3 1 {name=p17 sig_type=std_logic lab=out}
C {lab_pin.sym} -120 -350 1 0 {name=p18 sig_type=std_logic lab=inn}
C {capa.sym} 0 -400 0 0 {name=Cinj value=1 m=1 device="ceramic capacitor"}
C {lab_pin.sym} 0 -450 3 1 {name=p19 sig_type=std_logic lab=inn}
C {lab_pin.sym} 0 -350 1 0 {name=p20 sig_type=std_logic lab=inj}
C {vsource.sym} 120 -400 0 0 {name=Vinj value="dc 0 ac 1" savecurrent=false}
C {lab_pin.sym} 120 -450 3 1 {name=p21 sig_type=std_logic lab=inj}
C {gnd.sym} 120 -350 0 0 {name=l5 lab=0}
C {vsource.sym} 240 -400 0 0 {name=Vtest value="dc 0 ac 0" savecurrent=false}
C {lab_pin.sym} 240 -450 3 1 {name=p30 sig_type=std_logic lab=inp}
C {lab_pin.sym} 240 -350 1 0 {name=p31 sig_type=std_logic lab=inp_drive}
C {vsource.sym} 360 -400 0 0 {name=Vfrac value=0.5 savecurrent=false}
C {lab_pin.sym} 360 -450 3 1 {name=p32 sig_type=std_logic lab=frac}
C {gnd.sym} 360 -350 0 0 {name=l14 lab=0}
C {bsource.sym} 480 -400 0 0 {name=Btemp VAR=V FUNC="temper" format="@name @pinlist @VAR = @FUNC"}
C {lab_pin.sym} 480 -450 3 1 {name=p33 sig_type=std_logic lab=temp_probe}
C {gnd.sym} 480 -350 0 0 {name=l15 lab=0}
C {vsource.sym} -600 -650 0 0 {name=Vcode_tail value=\{code_tail\} savecurrent=false}
C {lab_pin.sym} -600 -700 3 1 {name=p22 sig_type=std_logic lab=code_tail}
C {gnd.sym} -600 -600 0 0 {name=l6 lab=0}
C {vsource.sym} -480 -650 0 0 {name=Vcode_sink value=\{code_sink\} savecurrent=false}
C {lab_pin.sym} -480 -700 3 1 {name=p23 sig_type=std_logic lab=code_sink}
C {gnd.sym} -480 -600 0 0 {name=l7 lab=0}
C {bsource.sym} -360 -650 0 0 {name=Btrim_tail0 VAR=V FUNC="v(vdd)*(floor(v(code_tail)+0.5)-2*floor(floor(v(code_tail)+0.5)/2))" format="@name @pinlist @VAR = @FUNC"}
C {lab_pin.sym} -360 -700 3 1 {name=p24 sig_type=std_logic lab=trim_tail0}
C {gnd.sym} -360 -600 0 0 {name=l8 lab=0}
C {bsource.sym} -240 -650 0 0 {name=Btrim_tail1 VAR=V FUNC="v(vdd)*(floor((v(code_tail)+0.5)/2)-2*floor(floor((v(code_tail)+0.5)/2)/2))" format="@name @pinlist @VAR = @FUNC"}
C {lab_pin.sym} -240 -700 3 1 {name=p25 sig_type=std_logic lab=trim_tail1}
C {gnd.sym} -240 -600 0 0 {name=l9 lab=0}
C {bsource.sym} -120 -650 0 0 {name=Btrim_tail2 VAR=V FUNC="v(vdd)*floor((v(code_tail)+0.5)/4)" format="@name @pinlist @VAR = @FUNC"}
C {lab_pin.sym} -120 -700 3 1 {name=p26 sig_type=std_logic lab=trim_tail2}
C {gnd.sym} -120 -600 0 0 {name=l10 lab=0}
C {bsource.sym} 0 -650 0 0 {name=Btrim_sink0 VAR=V FUNC="v(vdd)*(floor(v(code_sink)+0.5)-2*floor(floor(v(code_sink)+0.5)/2))" format="@name @pinlist @VAR = @FUNC"}
C {lab_pin.sym} 0 -700 3 1 {name=p27 sig_type=std_logic lab=trim_sink0}
C {gnd.sym} 0 -600 0 0 {name=l11 lab=0}
C {bsource.sym} 120 -650 0 0 {name=Btrim_sink1 VAR=V FUNC="v(vdd)*(floor((v(code_sink)+0.5)/2)-2*floor(floor((v(code_sink)+0.5)/2)/2))" format="@name @pinlist @VAR = @FUNC"}
C {lab_pin.sym} 120 -700 3 1 {name=p28 sig_type=std_logic lab=trim_sink1}
C {gnd.sym} 120 -600 0 0 {name=l12 lab=0}
C {bsource.sym} 240 -650 0 0 {name=Btrim_sink2 VAR=V FUNC="v(vdd)*floor((v(code_sink)+0.5)/4)" format="@name @pinlist @VAR = @FUNC"}
C {lab_pin.sym} 240 -700 3 1 {name=p29 sig_type=std_logic lab=trim_sink2}
C {gnd.sym} 240 -600 0 0 {name=l13 lab=0}
C {code_shown.sym} 600 -960 0 0 {name=CODE only_toplevel=true value="
.param code_tail=4 code_sink=4
"}
C {code_shown.sym} 600 -900 0 0 {name=CONTROLHEAD only_toplevel=true value="
.control
set num_threads=1

* The rppd nodes between the Rz strips (x1.nr1 to x1.nr3) can start an op
* with a singular matrix. 1 Tohm to ground at every node (1 pA at 1 V)
* keeps it regular.
option rshunt=1e12

* The trim procedure reads the lag of the closed buffer at 10 MHz, so the
* loop is closed for it: Lbreak shorted, Cinj opened and Vinj off.
alter lbreak = 1p
alter cinj = 1a
alter vinj acmag = 0
"}
C {code_shown.sym} 600 -740 0 0 {name=TABLE only_toplevel=true value="tcleval([read_data_nonewline [file join [file dirname [xschem get schname]] .. trim trim_table.inc]])"}
C {code_shown.sym} 600 -700 0 0 {name=TRIM only_toplevel=true value="tcleval([read_data_nonewline [file join [file dirname [xschem get schname]] .. trim procedure.ctl]])"}
C {code_shown.sym} 600 -660 0 0 {name=CONTROL only_toplevel=true value="
* loop broken again for the sweep
alter lbreak = 1G
alter cinj = 1
alter vinj acmag = 1

* grid of inp from 0.02 vdd to 0.85 vdd in 5 mV steps
* The sweep starts near 0 V because the loop gain stays above 63 dB down to
* about 0.08 vdd at ff_cold, where the tail source is already in triode.
* The ac analysis solves its own operating point, so no separate op is run.
* The supply is read from the last op of the trim procedure, at the corner.
let vdd_node = v(vdd)
let start = 0.02 * vdd_node
let last = floor((0.85 * vdd_node - start) / 0.005 + 1e-6)
set vdd_at_corner = $&vdd_node
set start_v = $&start
set last_index = $&last

* Each ac takes 1.5 to 3 s on the extracted netlist, so every eighth grid
* point (40 mV) is run first, and the 5 mV points only inside the coarse
* intervals where the loop gain crosses 63 dB (the limit of ota.cmrange).
* Results are kept in the const plot, because every ac opens a plot of its
* own and a vector made there with let is out of reach after the next ac.
* Each ac plot is destroyed once read: on the extracted netlist the kept
* plots grew one ngspice to over 5 GB.
setplot const
let grid_db = vector($last_index + 1) * 0
let grid_run = vector($last_index + 1) * 0

* coarse pass, every eighth grid point and the last
set index = 0
while $index le $last_index
  let vin = $start_v + 0.005 * $index
  set vin_v = $&vin
  alter vfrac dc = $vin_v / $vdd_at_corner
  ac lin 1 10 10
  let grid_db[$index] = db(v(out) / v(inn))
  let grid_run[$index] = 1
  destroy all
  let next = $index + 8
  if (next gt $last_index) & ($index lt $last_index)
    let next = $last_index
  end
  set index = $&next
end

* fine pass inside each coarse interval that crosses 63 dB
set left = 0
while $left lt $last_index
  let right = $left + 8
  if right gt $last_index
    let right = $last_index
  end
  set right_index = $&right
  let crossed = (grid_db[$left] lt 63) ne (grid_db[$right_index] lt 63)
  if crossed
    let inner = $left + 1
    set index = $&inner
    while $index lt $right_index
      let vin = $start_v + 0.005 * $index
      set vin_v = $&vin
      alter vfrac dc = $vin_v / $vdd_at_corner
      ac lin 1 10 10
      let grid_db[$index] = db(v(out) / v(inn))
      let grid_run[$index] = 1
  destroy all
      let next = $index + 1
      set index = $&next
    end
  end
  set left = $right_index
end

* every point run, in rising order of inp
set index = 0
set points = 0
while $index le $last_index
  if grid_run[$index]
    let vin = $start_v + 0.005 * $index
    let loop_db = grid_db[$index]
    echo cm_point = $&vin $&loop_db
    let counted = $points + 1
    set points = $&counted
  end
  let next = $index + 1
  set index = $&next
end
echo cm_points = $points
.endc
"}
C {code_shown.sym} 500 -820 0 0 {name=NODESET only_toplevel=true value="tcleval([read_data_nonewline [file join [file dirname [xschem get schname]] nodeset.inc]])"}
C {code_shown.sym} 500 -860 0 0 {name=SPEC only_toplevel=true value="tcleval([read_data_nonewline [file join [file dirname [xschem get schname]] spec.inc]])"}
