clock_phases event order, delays and simulation cost over two clock periods

.param vdd=1.2
.include ../spice/solver.sp
* the trtol of 1 that the co-simulated sequencer forces in the whole channel, so that the cost
* figure stands for this block's share of a run
.option trtol=1

* the supply of the whole-channel benches; through 10 ohm and no decoupling the transient stopped at ss_cold
vsupply supply 0 {vdd}
vsense supply supply_clock 0
rsupply supply_clock vdd 0.1
cdecouple vdd 0 10p

* the clock branch as the loop gives it: half a unit fed through rhigh into the block's diode, so
* that the current follows the resistor corner and temperature (about 25 nA at ss_cold, 90 nA at ff_hot)
vbias_sense supply bias_top 0
xrbias bias_top ibias 0 rhigh w=0.5e-6 l=6.6e-3 m=1 b=0

* bench clock through a source impedance
vclock clock_source 0 pulse(0 {vdd} 10u 5n 5n 10u 20u)
rclock clock_source clk 1k

xdut vdd 0 ibias clk strobe az int mv clk_s rst_win clock_phases

* next stages with their wires: comparator clock, int_switch logic inputs, the mv inputs of
* lv_switch and bipolar_core, the sequencer's input bridge
cstrobe strobe 0 20f
caz az 0 40f
cint int 0 40f
cmv mv 0 40f
cclk_s clk_s 0 5f
crst_win rst_win 0 20f

.control
set num_threads=1
save v(clk) v(strobe) v(az) v(int) v(mv) v(clk_s) v(rst_win) v(vdd) i(vsense) i(vbias_sense)
* the step limits of the whole-channel benches
tran 0.1u 71u 0 30n

let half = v(vdd)[length(v(vdd)) - 1] / 2

* a failed meas keeps its old value, so every time starts at -1 and must come out positive
set times = ( clk_r1 clk_r2 clk_f1 clk_f2 )
set times = ( $times strobe_r1 int_f1 az_r1 mv_f1 clk_s_r1 rst_win_r1 strobe_f1 )
set times = ( $times strobe_r2 int_f2 az_r2 mv_f2 clk_s_r2 rst_win_r2 strobe_f2 )
set times = ( $times az_f1 int_r1 rst_win_f1 mv_r1 clk_s_f1 )
set times = ( $times az_f2 int_r2 rst_win_f2 mv_r2 clk_s_f2 )
foreach name $times
  let $name = -1
end

* clock edges: rises at 30 us and 50 us, falls at 40 us and 60 us
meas tran clk_r1 when v(clk)=$&half rise=1 td=29u
meas tran clk_r2 when v(clk)=$&half rise=1 td=49u
meas tran clk_f1 when v(clk)=$&half fall=1 td=39u
meas tran clk_f2 when v(clk)=$&half fall=1 td=59u

* events after the rise
meas tran strobe_r1 when v(strobe)=$&half rise=1 td=29u
meas tran int_f1 when v(int)=$&half fall=1 td=29u
meas tran az_r1 when v(az)=$&half rise=1 td=29u
meas tran mv_f1 when v(mv)=$&half fall=1 td=29u
meas tran clk_s_r1 when v(clk_s)=$&half rise=1 td=29u
meas tran rst_win_r1 when v(rst_win)=$&half rise=1 td=29u
meas tran strobe_f1 when v(strobe)=$&half fall=1 td=29u
meas tran strobe_r2 when v(strobe)=$&half rise=1 td=49u
meas tran int_f2 when v(int)=$&half fall=1 td=49u
meas tran az_r2 when v(az)=$&half rise=1 td=49u
meas tran mv_f2 when v(mv)=$&half fall=1 td=49u
meas tran clk_s_r2 when v(clk_s)=$&half rise=1 td=49u
meas tran rst_win_r2 when v(rst_win)=$&half rise=1 td=49u
meas tran strobe_f2 when v(strobe)=$&half fall=1 td=49u

* events after the fall
meas tran az_f1 when v(az)=$&half fall=1 td=39u
meas tran int_r1 when v(int)=$&half rise=1 td=39u
meas tran rst_win_f1 when v(rst_win)=$&half fall=1 td=39u
meas tran mv_r1 when v(mv)=$&half rise=1 td=39u
meas tran clk_s_f1 when v(clk_s)=$&half fall=1 td=39u
meas tran az_f2 when v(az)=$&half fall=1 td=59u
meas tran int_r2 when v(int)=$&half rise=1 td=59u
meas tran rst_win_f2 when v(rst_win)=$&half fall=1 td=59u
meas tran mv_r2 when v(mv)=$&half rise=1 td=59u
meas tran clk_s_f2 when v(clk_s)=$&half fall=1 td=59u

let measured = 1
foreach name $times
  let measured = measured and ($name gt 0)
end

* each event follows the one before it by 100 ns; strobe falls inside az, with rst_win or later
let gaps = vector(16)
let gaps[0] = int_f1 - strobe_r1
let gaps[1] = az_r1 - int_f1
let gaps[2] = mv_f1 - az_r1
let gaps[3] = clk_s_r1 - mv_f1
let gaps[4] = rst_win_r1 - clk_s_r1
let gaps[5] = strobe_f1 - clk_s_r1
let gaps[6] = int_f2 - strobe_r2
let gaps[7] = az_r2 - int_f2
let gaps[8] = mv_f2 - az_r2
let gaps[9] = clk_s_r2 - mv_f2
let gaps[10] = rst_win_r2 - clk_s_r2
let gaps[11] = strobe_f2 - clk_s_r2
let gaps[12] = int_r1 - az_f1
let gaps[13] = rst_win_f1 - int_r1
let gaps[14] = mv_r1 - rst_win_f1
let gaps[15] = clk_s_f1 - az_f1
let gaps2 = vector(4)
let gaps2[0] = int_r2 - az_f2
let gaps2[1] = rst_win_f2 - int_r2
let gaps2[2] = mv_r2 - rst_win_f2
let gaps2[3] = clk_s_f2 - az_f2
let least_gap = min(vecmin(gaps), vecmin(gaps2))

* strobe and az end come first at their clock edges, and nothing switches in the 300 ns before either
let first = vector(4)
let first[0] = strobe_r1 - clk_r1
let first[1] = strobe_r2 - clk_r2
let first[2] = az_f1 - clk_f1
let first[3] = az_f2 - clk_f2
let quiet = vector(4)
let quiet[0] = clk_f1 - max(max(rst_win_r1, strobe_f1), max(clk_s_r1, mv_f1))
let quiet[1] = clk_f2 - max(max(rst_win_r2, strobe_f2), max(clk_s_r2, mv_f2))
let quiet[2] = clk_r2 - max(max(rst_win_f1, mv_r1), clk_s_f1)
let quiet[3] = clk_r2 + 20u - max(max(rst_win_f2, mv_r2), clk_s_f2)
let first_ok = (vecmin(first) gt 0) and (vecmax(first) lt 50n)
let quiet_us = 1e6 * vecmin(quiet)

* each output switches exactly twice a period
let counted = (time ge 29u) and (time lt 69u)
let last = length(counted) - 1
let inside = counted[1,last] * counted[0,last - 1]
let transitions = vector(6)
let k = 0
foreach output strobe az int mv clk_s rst_win
  let high = v($output) gt half
  let steps = abs(high[1,last] - high[0,last - 1]) * inside
  let transitions[k] = mean(steps) * length(steps)
  let k = k + 1
end
let clean = (vecmin(transitions) gt 3.5) and (vecmax(transitions) lt 4.5)

let order_ok = measured and clean and first_ok and (least_gap ge 100n) and (vecmin(quiet) ge 300n)
let least_gap_us = 1e6 * least_gap

* event times after the second rise and fall
let strobe_delay_us = 1e6 * (strobe_r2 - clk_r2)
let int_fall_delay_us = 1e6 * (int_f2 - clk_r2)
let az_delay_us = 1e6 * (az_r2 - clk_r2)
let mv_fall_delay_us = 1e6 * (mv_f2 - clk_r2)
let clk_s_delay_us = 1e6 * (clk_s_r2 - clk_r2)
let rst_win_delay_us = 1e6 * (rst_win_r2 - clk_r2)
let strobe_end_us = 1e6 * (strobe_f2 - clk_r2)
let az_end_us = 1e6 * (az_f2 - clk_f2)
let int_delay_us = 1e6 * (int_r2 - clk_f2)
let rst_win_end_us = 1e6 * (rst_win_f2 - clk_f2)
let mv_delay_us = 1e6 * (mv_r2 - clk_f2)
let clk_s_fall_delay_us = 1e6 * (clk_s_f2 - clk_f2)
let az_int_gaps = vector(4)
let az_int_gaps[0] = az_r1 - int_f1
let az_int_gaps[1] = az_r2 - int_f2
let az_int_gaps[2] = int_r1 - az_f1
let az_int_gaps[3] = int_r2 - az_f2
let gap_az_int_us = 1e6 * vecmin(az_int_gaps)

* cost: timepoints of this run over two whole periods
let periods = (time ge 30u) and (time lt 70u)
let timepoints_per_period = mean(periods) * length(periods) / 2

meas tran supply_current avg i(vsense) from=30u to=70u
meas tran bias_current avg i(vbias_sense) from=30u to=70u
let idd_ua = 1e6 * supply_current
let ibias_na = 1e9 * bias_current

echo "order_ok = $&order_ok"
echo "least_gap_us = $&least_gap_us"
echo "quiet_us = $&quiet_us"
echo "strobe_delay_us = $&strobe_delay_us"
echo "int_fall_delay_us = $&int_fall_delay_us"
echo "az_delay_us = $&az_delay_us"
echo "mv_fall_delay_us = $&mv_fall_delay_us"
echo "clk_s_delay_us = $&clk_s_delay_us"
echo "rst_win_delay_us = $&rst_win_delay_us"
echo "strobe_end_us = $&strobe_end_us"
echo "az_end_us = $&az_end_us"
echo "int_delay_us = $&int_delay_us"
echo "rst_win_end_us = $&rst_win_end_us"
echo "mv_delay_us = $&mv_delay_us"
echo "clk_s_fall_delay_us = $&clk_s_fall_delay_us"
echo "gap_az_int_us = $&gap_az_int_us"
echo "timepoints_per_period = $&timepoints_per_period"
echo "idd_ua = $&idd_ua"
echo "ibias_na = $&ibias_na"
.endc

.end
