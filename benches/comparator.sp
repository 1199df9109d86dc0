comparator: input offset after the cancellation in az, rising and falling thresholds, memory, kickback and current
.include ../spice/solver.sp
* trtol=1 as in integrator_step: without it the run stopped at a strobe edge at tt ("trouble with node vdd")
.option trtol=1

* supply through a small resistance, the comparator on a branch of its own for its current
vsupply supply 0 {vdd}
rsupply supply vdd 0.1
cdecouple vdd 0 10p
vsense vdd vdd_comparator 0

* clock_phases as in clock_order: half a unit through rhigh, a 50 kHz clock through 1 kohm
xrbias supply ibias 0 rhigh w=0.5e-6 l=6.6e-3 m=1 b=0
vclock clock_source 0 pulse({vdd} 0 20u 5n 5n 10u 20u)
rclock clock_source clk 1k
xclock vdd 0 ibias clk strobe az int mv clk_s rst_win clock_phases
cint int 0 40f
cmv mv 0 40f
cclk_s clk_s 0 5f
crst_win rst_win 0 20f
caz az 0 30f

* out: int_ota closed through Ci in int, about 1 mohm (gm near 15 us, feedback factor near 1/17),
* with Ci, the wire and the hold switch on it
rout drive out 1meg
cout out 0 150f

* hold as int_switch makes it: 97 ff sampled from out through an nmos switch two inverters after az,
* with its half-size dummy one inverter later
xsample_b sample_b_in az vdd 0 sg13g2_inv_1
xsample sample sample_b_in vdd 0 sg13g2_inv_1
xdummy sample_b sample vdd 0 sg13g2_inv_1
xhold_switch out sample hold 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhold_dummy hold sample_b hold 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xhold hold 0 cap_cmim w=8e-6 l=8e-6 m=1
chold_wire hold 0 2f

xdut vdd_comparator 0 out hold strobe az bs comparator
cbs bs 0 5f

* input: out rests at 0.48 v through az and steps by d 2 us after the clock falls (az end, hold
* frozen), back 0.5 us after the next rise, so strobe m at 30 us + 20 us m sees the step of period m.
* Even periods prime with 20 mv of the sign opposite to the threshold sought, odd periods test d = v(acc).
* A successive approximation moves acc after each test by the step of that test against bs: first
* 6 tests after negative primes from 0 in halving steps from 1.6 mv (rising threshold, after a 0),
* then 3 tests after positive primes in halving steps from 0.1 mv (falling threshold, after a 1).
.param first_step=1.6m second_step=0.1m first_tests=6 second_tests=3 prime=20m
.func clamp(x) min(max(x, 0), 1)
.func above(x) 0.5 + 0.5*sgn(x)
.func period(t) floor((t - 20u)/20u)
.func phase(t) t - 20u - 20u*period(t)
.func pair(t) floor(period(t)/2)
.func testing(t) period(t) - 2*pair(t)
.func second(t) above(pair(t) - first_tests + 0.5)
.func size(t) (1 - second(t))*first_step*pow(2, -pair(t)) + second(t)*second_step*pow(2, first_tests - pair(t))
.func level(t) testing(t)*v(acc) + (1 - testing(t))*prime*(2*second(t) - 1)
bdrive drive 0 v = 0.48 + level(time)*clamp((phase(time) - 2u)/0.2u)*clamp((10.5u - phase(time))/0.2u)
* acc moves 2 us after each test strobe, over 1 us: down after a 1, up after a 0
cacc acc 0 1p
racc acc 0 1e12
bacc 0 acc i = 1p*above(period(time) + 0.5)*testing(time)*size(time)*(1 - 2*clamp((v(bs) - 0.3*v(vdd))/(0.4*v(vdd))))*clamp((phase(time) - 12u)/50n)*clamp((13u - phase(time))/50n)/0.95u

.control
set num_threads=1
save out hold bs vdd acc i(vsense)
let first_tests = 6
let second_tests = 3
let count = 2*(first_tests + second_tests)
let stop = 30u + 20u*count
tran 10n $&stop 0 30n
let finished = time[length(time) - 1] ge stop - 1n
let idd_mean = -1
meas tran idd_mean avg i(vsense) from=30u to=$&stop
set saved_finished = "$&finished"
set saved_idd = "$&idd_mean"
linearize
let finished = $saved_finished
let idd_mean = $saved_idd
let half = v(vdd)[length(v(vdd)) - 1]/2

* strobe m reads out - hold 20 ns before it and bs 1.5 us after it
let input = vector(count)
let decision = vector(count)
let m = 0
while m < count
  let index_input = floor((30u + 20u*m - 20n)/10n + 0.5)
  let index_bs = floor((31.5u + 20u*m)/10n + 0.5)
  let input[m] = v(out)[index_input] - v(hold)[index_input]
  let decision[m] = v(bs)[index_bs] gt half
  let m = m + 1
end
echo "decisions: $&decision"
echo "inputs: $&input"

* each search brackets its threshold: the least input read as 1 lies above the greatest read as 0;
* every prime reads its own sign
let primes_ok = 1
let low_one = vector(2)
let high_zero = vector(2)
let ones = 0*vector(2)
let zeros = 0*vector(2)
let low_one[0] = 1
let low_one[1] = 1
let high_zero[0] = -1
let high_zero[1] = -1
let j = 0
while j < first_tests + second_tests
  let k = j ge first_tests
  let primes_ok = primes_ok and (decision[2*j] eq k)
  let x = input[2*j + 1]
  if decision[2*j + 1]
    let ones[k] = ones[k] + 1
    let low_one[k] = (x lt low_one[k])*x + (x ge low_one[k])*low_one[k]
  else
    let zeros[k] = zeros[k] + 1
    let high_zero[k] = (x gt high_zero[k])*x + (x le high_zero[k])*high_zero[k]
  end
  let j = j + 1
end
let bracketed = (vecmin(ones) gt 0) and (vecmin(zeros) gt 0) and (low_one[0] gt high_zero[0]) and (low_one[1] gt high_zero[1])

* kickback over 250 ns after each strobe, before the input returns: hold floats, out has its source impedance
let kick_hold = 0
let kick_out = 0
let m = 0
while m < count
  let before = floor((30u + 20u*m - 20n)/10n + 0.5)
  let after = floor((30u + 20u*m + 250n)/10n + 0.5)
  let hold_step = abs(v(hold)[after] - v(hold)[before])
  let out_step = vecmax(abs(v(out)[before,after] - v(out)[before]))
  let kick_hold = (hold_step gt kick_hold)*hold_step + (hold_step le kick_hold)*kick_hold
  let kick_out = (out_step gt kick_out)*out_step + (out_step le kick_out)*kick_out
  let m = m + 1
end

let threshold_rising_mv = 500*(low_one[0] + high_zero[0])
let threshold_falling_mv = 500*(low_one[1] + high_zero[1])
let resolution_uv = 1e6*vecmax(low_one - high_zero)
let hysteresis_mv = threshold_rising_mv - threshold_falling_mv
let offset_mv = (abs(threshold_rising_mv) gt abs(threshold_falling_mv))*abs(threshold_rising_mv) + (abs(threshold_rising_mv) le abs(threshold_falling_mv))*abs(threshold_falling_mv)
let idd_ua = 1e6*idd_mean
let kick_hold_uv = 1e6*kick_hold
let kick_out_uv = 1e6*kick_out
if finished and primes_ok and bracketed and (idd_mean gt 0)
  echo "offset_mv = $&offset_mv"
  echo "threshold_rising_mv = $&threshold_rising_mv"
  echo "threshold_falling_mv = $&threshold_falling_mv"
  echo "hysteresis_mv = $&hysteresis_mv"
  echo "resolution_uv = $&resolution_uv"
  echo "kick_hold_uv = $&kick_hold_uv"
  echo "kick_out_uv = $&kick_out_uv"
  echo "idd_ua = $&idd_ua"
else
  echo "no valid threshold: finished $&finished, primes $&primes_ok, bracketed $&bracketed"
end
.endc
.end
