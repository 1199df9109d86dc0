clock_phases event order and delays over two clock periods

.param vdd=1.2
.option method=gear reltol=1e-4

vsupply supply 0 {vdd}
vsense supply supply_clock 0
rsupply supply_clock vdd 10

* the clock branch as the loop gives it: half a unit fed through rhigh into the block's diode, so
* that the current follows the resistor corner and temperature (about 25 nA at ss_cold, 90 nA at ff_hot)
vbias_sense supply bias_top 0
xrbias bias_top ibias 0 rhigh w=0.5e-6 l=6.6e-3 m=1 b=0

* bench clock through a source impedance
vclock clock_source 0 pulse(0 {vdd} 10u 5n 5n 10u 20u)
rclock clock_source clk 1k

xdut vdd 0 ibias clk strobe az int mv clk_s rst_win clock_phases

* next stages: comparator clock, switch drivers, sequencer input
cstrobe strobe 0 20f
caz az 0 40f
cint int 0 40f
cmv mv 0 40f
cclk_s clk_s 0 5f
crst_win rst_win 0 20f

.control
set num_threads=1
save v(clk) v(strobe) v(az) v(int) v(mv) v(clk_s) v(rst_win) v(vdd) v(ibias) i(vsense) i(vbias_sense)
tran 5n 71u 0 10n

let half = v(vdd)[length(v(vdd)) - 1] / 2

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
meas tran strobe_r2 when v(strobe)=$&half rise=1 td=49u
meas tran int_f2 when v(int)=$&half fall=1 td=49u
meas tran az_r2 when v(az)=$&half rise=1 td=49u
meas tran mv_f2 when v(mv)=$&half fall=1 td=49u
meas tran clk_s_r2 when v(clk_s)=$&half rise=1 td=49u
meas tran rst_win_r2 when v(rst_win)=$&half rise=1 td=49u

* events after the fall
meas tran rst_win_f1 when v(rst_win)=$&half fall=1 td=39u
meas tran az_f1 when v(az)=$&half fall=1 td=39u
meas tran int_r1 when v(int)=$&half rise=1 td=39u
meas tran mv_r1 when v(mv)=$&half rise=1 td=39u
meas tran clk_s_f1 when v(clk_s)=$&half fall=1 td=39u
meas tran rst_win_f2 when v(rst_win)=$&half fall=1 td=59u
meas tran az_f2 when v(az)=$&half fall=1 td=59u
meas tran int_r2 when v(int)=$&half rise=1 td=59u
meas tran mv_r2 when v(mv)=$&half rise=1 td=59u
meas tran clk_s_f2 when v(clk_s)=$&half fall=1 td=59u

* each event must follow the one before it by 100 ns; strobe and rst_win only have to follow clk
let gaps = vector(18)
let gaps[0] = int_f1 - strobe_r1
let gaps[1] = az_r1 - int_f1
let gaps[2] = mv_f1 - az_r1
let gaps[3] = clk_s_r1 - mv_f1
let gaps[4] = rst_win_r1 - clk_s_r1
let gaps[5] = int_f2 - strobe_r2
let gaps[6] = az_r2 - int_f2
let gaps[7] = mv_f2 - az_r2
let gaps[8] = clk_s_r2 - mv_f2
let gaps[9] = rst_win_r2 - clk_s_r2
let gaps[10] = az_f1 - rst_win_f1
let gaps[11] = int_r1 - az_f1
let gaps[12] = mv_r1 - int_r1
let gaps[13] = clk_r2 - clk_s_f1
let gaps[14] = az_f2 - rst_win_f2
let gaps[15] = int_r2 - az_f2
let gaps[16] = mv_r2 - int_r2
let gaps[17] = clk_r2 + 40u - clk_s_f2
let first = vector(4)
let first[0] = strobe_r1 - clk_r1
let first[1] = strobe_r2 - clk_r2
let first[2] = rst_win_f1 - clk_f1
let first[3] = rst_win_f2 - clk_f2
let least_gap = vecmin(gaps)
let order_ok = (least_gap ge 100n) and (vecmin(first) gt 0)
let az_delay_us = 1e6 * (az_r2 - clk_r2)
let clk_s_delay_us = 1e6 * (clk_s_r2 - clk_r2)
let rst_win_delay_us = 1e6 * (rst_win_r2 - clk_r2)
let int_delay_us = 1e6 * (int_r2 - clk_f2)
let mv_delay_us = 1e6 * (mv_r2 - clk_f2)
let az_int_gaps = vector(4)
let az_int_gaps[0] = az_r1 - int_f1
let az_int_gaps[1] = az_r2 - int_f2
let az_int_gaps[2] = int_r1 - az_f1
let az_int_gaps[3] = int_r2 - az_f2
let gap_az_int_us = 1e6 * vecmin(az_int_gaps)
let least_gap_us = 1e6 * least_gap

meas tran supply_current avg i(vsense) from=30u to=70u
meas tran bias_current avg i(vbias_sense) from=30u to=70u
let idd_ua = 1e6 * supply_current
let ibias_na = 1e9 * bias_current

echo "order_ok = $&order_ok"
echo "least_gap_us = $&least_gap_us"
echo "az_delay_us = $&az_delay_us"
echo "clk_s_delay_us = $&clk_s_delay_us"
echo "rst_win_delay_us = $&rst_win_delay_us"
echo "int_delay_us = $&int_delay_us"
echo "mv_delay_us = $&mv_delay_us"
echo "gap_az_int_us = $&gap_az_int_us"
echo "idd_ua = $&idd_ua"
echo "ibias_na = $&ibias_na"
.endc

.end
