* ============================================================================
* measure.ctl    Frequency of clk over three periods at code trim_code
* ============================================================================
* Reads trim_code and trim_expect (a frequency at or below the code's, which
* sets the run's length), writes freq_meas, duty_meas and idd_meas. Every run
* starts with en rising from a held latch, so its first period already has
* its full length and the edges are taken from the first rising edge on.
alter vcode dc=$&trim_code
let trim_stop = 3.8 / trim_expect
set trim_stop = $&trim_stop
set trim_step = $&trim_step
tran $trim_step $trim_stop
meas tran trim_r1 when v(clk)=trim_half rise=1
meas tran trim_r4 when v(clk)=trim_half rise=4
set trim_t1 = $&trim_r1
set trim_t4 = $&trim_r4
meas tran trim_f1 when v(clk)=trim_half fall=1 td=$trim_t1
meas tran trim_supply avg i(vdd) from=$trim_t1 to=$trim_t4
set trim_fall = $&trim_f1
set trim_idd = $&trim_supply
set trim_plot = $curplot
setplot const
destroy $trim_plot
let freq_meas = 3 / ($trim_t4 - $trim_t1)
let duty_meas = 100 * ($trim_fall - $trim_t1) * freq_meas
let idd_meas = -1e6 * $trim_idd
