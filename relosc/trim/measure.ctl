* ============================================================================
* measure.ctl    Frequency of clk over three periods at code trim_code
* ============================================================================
* Reads trim_code and trim_expect (a frequency that sets the run's length),
* writes freq_meas. Edges from the second rising edge on, because every run
* starts with en rising and its first period already has its full length.
alter vcode dc=$&trim_code
let trim_stop = 5.6 / trim_expect
let trim_step = 1e-3 / trim_target
set trim_stop = $&trim_stop
set trim_step = $&trim_step
tran $trim_step $trim_stop
meas tran trim_r2 when v(clk)=trim_half rise=2
meas tran trim_r5 when v(clk)=trim_half rise=5
set trim_t2 = $&trim_r2
set trim_t5 = $&trim_r5
set trim_plot = $curplot
setplot const
destroy $trim_plot
let freq_meas = 3 / ($trim_t5 - $trim_t2)
