v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* bench_mc.sch    CACE conditions around one OTA mismatch sample
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {The conditions are written as signoff writes them, ahead of the bench's own deck,
which make cace netlists from ota/xschem and which runs its trim procedure first.} -600 -500 0 0 0.3 0.3 {}
C {code_shown.sym} -600 -400 0 0 {name=CONDITIONS only_toplevel=true value="
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/ngspice/models/cornerMOSlv.lib mos_CACE\{mos\}_mismatch
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/ngspice/models/cornerMOShv.lib mos_CACE\{mos\}_mismatch
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/ngspice/models/cornerRES.lib res_CACE\{res\}_mismatch
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/ngspice/models/cornerCAP.lib cap_CACE\{cap\}_mismatch
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/ngspice/models/cornerHBT.lib hbt_typ_mismatch
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/ngspice/models/cornerDIO.lib dio_CACE\{dio\}
.include CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=CACE\{sample\}
.temp CACE\{temperature\}
.param vdd=CACE\{vdd\}
"}
C {code_shown.sym} -600 -150 0 0 {name=DUT only_toplevel=true value="
.include CACE\{DUT_path\}
"}
C {code_shown.sym} -600 -80 0 0 {name=BENCH only_toplevel=true value="
.include CACE\{root\}/build/cace/decks/CACE\{bench\}.spice
.param vdd=CACE\{vdd\}
"}
C {code_shown.sym} -600 0 0 0 {name=DONE only_toplevel=true value="
* The figures are read from ngspice's output; the data file only marks the end of the run.
.control
echo CACE\{N\} > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
