* ============================================================================
* measure.ctl    Frequency of clk over three periods at code trim_code
* ============================================================================
* Reads trim_code and trim_expect (a frequency that sets the run's length),
* writes freq_meas. Edges from the third rising edge on.
alter vcode dc=$&trim_code
let trim_stop = 6.6 / trim_expect
let trim_step = 1e-3 / trim_target
set trim_stop = $&trim_stop
set trim_step = $&trim_step
tran $trim_step $trim_stop
meas tran trim_r3 when v(clk)=trim_half rise=3
meas tran trim_r6 when v(clk)=trim_half rise=6
set trim_t3 = $&trim_r3
set trim_t6 = $&trim_r6
set trim_plot = $curplot
setplot const
destroy $trim_plot
let freq_meas = 3 / ($trim_t6 - $trim_t3)
