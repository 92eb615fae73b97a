* ============================================================================
* procedure.ctl    Trim procedure run first by every OTA bench
* ============================================================================
* Inlined into each bench's control block by xschem at netlist time. The
* bench provides Vdd, Vtest (0 V in series with inp, + on inp), Btemp (V = temper on
* node temp_probe) and the code sources Vcode_tail and Vcode_sink.

* KLU and a longer first Newton run: on the extracted netlist (about 1900
* equations) each op took 13 s with Sparse 1.3 and gmin stepping, 0.4 s so.
option klu itl1=300

* corner as signoff set it; ngspice has no $temp, so temper is read back
op
let corner_temp = v(temp_probe)
let corner_vdd = v(vdd)
set corner_temp = $&corner_temp
set corner_vdd = $&corner_vdd

* test condition: 27 C, 1.2 V, code 4/4
option temp=27
alter vdd dc=1.2
alter vcode_tail dc=4
alter vcode_sink dc=4
alter vtest acmag=1
ac lin 1 10meg 10meg
let trim_lag = -180 / pi * ph(v(out) / v(inp))
let gbw_test_mhz = 10 / tan(trim_lag * pi / 180)
alter vtest acmag=0

* band lookup in the trim table
let band = 0
let edge = 0
while edge < length(trim_edges_mhz)
  if gbw_test_mhz ge trim_edges_mhz[edge]
    let band = edge + 1
  end
  let edge = edge + 1
end
let code_tail = trim_tail[band]
let code_sink = trim_sink[band]
let test_in_range = (gbw_test_mhz ge trim_low_mhz) & (gbw_test_mhz le trim_high_mhz)
set trim_code_tail = $&code_tail
set trim_code_sink = $&code_sink
echo "gbw_test_mhz = $&gbw_test_mhz"
echo "code_tail = $&code_tail"
echo "code_sink = $&code_sink"
echo "test_in_range = $&test_in_range"

* trimmed code, back to the corner
alter vcode_tail dc=$trim_code_tail
alter vcode_sink dc=$trim_code_sink
option temp=$corner_temp
alter vdd dc=$corner_vdd
op
let temp_c = v(temp_probe)
let vdd_v = v(vdd)
let temp_restore_c = abs(temp_c - $corner_temp)
let vdd_restore_mv = 1000 * abs(vdd_v - $corner_vdd)
echo "temp_c = $&temp_c"
echo "vdd_v = $&vdd_v"
echo "temp_restore_c = $&temp_restore_c"
echo "vdd_restore_mv = $&vdd_restore_mv"
