* ============================================================================
* procedure.ctl    Trim at test run first by every oscillator bench
* ============================================================================
* Inlined into each bench's control block by xschem at netlist time after
* make_relosc.py has typed pick.ctl, closer.ctl and measure.ctl in at
* each codeblock line, giving trim.ctl. The bench provides Vdd, Vcode (the
* code as a voltage, decoded by B sources into the active-low bits), Btemp
* (V = temper on node temp_probe) and trim_ends, which is 1 where the bench
* prints the end codes.

* Every transient of the bench runs at reltol 3e-5 with steps of at most 1 ns.
* At tt this held each period within 0.04 % of a run at 25 ps, where the default
* reltol with a 100 ps step moved single periods by up to 0.1 % at twice the cost.
option reltol=3e-5
let trim_step = 1e-2 / trim_target

* corner as signoff set it; ngspice has no $temp, so temper is read back
op
let corner_temp = v(temp_probe)
let corner_vdd = v(vdd)
set corner_temp = $&corner_temp
set corner_vdd = $&corner_vdd
set trim_plot = $curplot
setplot const
destroy $trim_plot

* trim point
option temp=$&trim_temp
alter vdd dc=$&trim_vdd
let trim_half = trim_vdd / 2

* mid code, then the computed code and its neighbour towards the target. A run
* lasts until the fourth rising edge at 0.9 of the frequency that the law gives
* through the mid code; the delay's compression keeps the law within a few
* percent of the measured frequency. The mid code's run is sized for 0.6 of the
* target, so the ss die with its MSB leg open still gives a frequency.
let trim_code = trim_mid
let trim_expect = 0.6 * trim_target
codeblock_measure
let freq_mid = freq_meas
codeblock_pick
let trim_code = code_pick
let trim_expect = 0.9 * freq_mid * (trim_base + trim_code) / (trim_base + trim_mid)
codeblock_measure
let code_a = code_pick
let freq_a = freq_meas
let code_b = code_pick + 1
if freq_a > trim_target
  let code_b = code_pick - 1
end
let code_keep = code_a
let freq_keep = freq_a
let duty_keep = duty_meas
let idd_keep = idd_meas
let code_in = (code_b ge 0) * (code_b le trim_top)
if code_in > 0.5
  let trim_code = code_b
  let trim_expect = 0.9 * freq_mid * (trim_base + trim_code) / (trim_base + trim_mid)
  codeblock_measure
  let freq_b = freq_meas
  codeblock_closer
  if code_keep eq code_b
    let duty_keep = duty_meas
    let idd_keep = idd_meas
  end
end
let code = code_keep
let freq_trim_mhz = freq_keep / 1e6
let freq_mid_mhz = freq_mid / 1e6
echo "freq_mid_mhz = $&freq_mid_mhz"
echo "freq_trim_mhz = $&freq_trim_mhz"
echo "code = $&code"

* both end codes at the trim point
if trim_ends > 0.5
  let trim_code = 0
  let trim_expect = 0.9 * freq_mid * trim_base / (trim_base + trim_mid)
  codeblock_measure
  let freq_code_low_mhz = freq_meas / 1e6
  let trim_code = trim_top
  let trim_expect = 0.9 * freq_mid * (trim_base + trim_top) / (trim_base + trim_mid)
  codeblock_measure
  let freq_code_high_mhz = freq_meas / 1e6
  echo "freq_code_low_mhz = $&freq_code_low_mhz"
  echo "freq_code_high_mhz = $&freq_code_high_mhz"
end

* trimmed code, back to the corner
alter vcode dc=$&code
option temp=$corner_temp
alter vdd dc=$corner_vdd
op
let temp_c = v(temp_probe)
let vdd_v = v(vdd)
let temp_restore_c = abs(temp_c - $corner_temp)
let vdd_restore_mv = 1000 * abs(vdd_v - $corner_vdd)
let trim_point = (abs($corner_temp - trim_temp) lt 0.01) * (abs($corner_vdd - trim_vdd) lt 1e-4)
echo "temp_c = $&temp_c"
echo "vdd_v = $&vdd_v"
echo "temp_restore_c = $&temp_restore_c"
echo "vdd_restore_mv = $&vdd_restore_mv"
