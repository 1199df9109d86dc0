integrator_step: charge of each integration cycle after a Ci reset and in the cycles that follow
.param vdd=1.2
.include ../spice/solver.sp
* trtol=1: without it the first trial of this bench stopped at a strobe edge
.option trtol=1

* supply through a small real resistance; with 10 pF of decoupling the transient stopped at strobe edges
vsupply supply 0 {vdd}
rsupply supply vdd 1
cdecouple vdd 0 100p

* stand-in for the units of current_sources: (kT/q) ln5 across a kit rhigh of 470 kohm, a half unit
* into the amplifier's branch and a whole one into vcm_ref; it follows temperature and the resistor corner
bptat pt 0 v=8.617333e-5*(temper+273.15)*1.6094379
vunit pt pr 0
xrunit pr 0 0 rhigh w=0.5u l=143u m=1 b=0
fota 0 ibias_ota vunit 0.5
fvcm 0 ibias_vcm vunit 1

* the integrator as in the whole channel
xvcm vdd 0 ibias_vcm vcm vcm_ref
xota vdd 0 vcm sum out ibias_ota int_ota
xswitch vdd 0 sum out az int rst_int rst_win swap_ci hold int_switch
xcomparator vdd 0 out hold strobe az bs comparator
xbs bs_load bs vdd 0 sg13g2_buf_1
cbs bs_load 0 5f

* 32 units on sum: 4 on plate_a, 4 on plate_b, 24 parked
xunits_a sum plate_a cap_cmim w=6u l=6u m=4
xunits_b sum plate_b cap_cmim w=6u l=6u m=4
xunits_park sum vpark cap_cmim w=6u l=6u m=24
vpark vpark 0 0.7

* left plates: 20 mV steps 3.5 us after the clock falls, inside int at every corner, and back 2 us
* after it rises, inside az; group a moves in every cycle, group b as well where k = 8; out stays
* within 80 mV of the summing node, where int_ota keeps its gain
vstep_a step_a 0 pwl(0 0.7 13.5u 0.7 13.505u 0.72 22u 0.72 22.005u 0.7 33.5u 0.7 33.505u 0.68
+ 42u 0.68 42.005u 0.7 53.5u 0.7 53.505u 0.68 62u 0.68 62.005u 0.7 73.5u 0.7 73.505u 0.72
+ 82u 0.72 82.005u 0.7 93.5u 0.7 93.505u 0.72 102u 0.72 102.005u 0.7 113.5u 0.7 113.505u 0.68
+ 122u 0.68 122.005u 0.7 133.5u 0.7 133.505u 0.68 142u 0.68 142.005u 0.7 153.5u 0.7 153.505u 0.68
+ 162u 0.68 162.005u 0.7 173.5u 0.7 173.505u 0.68)
vstep_b step_b 0 pwl(0 0.7 33.5u 0.7 33.505u 0.68 42u 0.68 42.005u 0.7 73.5u 0.7 73.505u 0.72
+ 82u 0.72 82.005u 0.7 93.5u 0.7 93.505u 0.72 102u 0.72 102.005u 0.7 133.5u 0.7 133.505u 0.68
+ 142u 0.68 142.005u 0.7 173.5u 0.7 173.505u 0.68)
rstep_a step_a plate_a 2k
rstep_b step_b plate_b 2k

* phases from clock_phases on a half unit, as in the whole channel: the charge left on Ci depends on
* how long out settles between strobe and the plate's opening, 0.26 us at ff_hot and 0.95 us at ss_cold
fclock 0 ibias_clock vunit 0.5
vclock clock_source 0 pulse({vdd} 0 10u 5n 5n 10u 20u)
rclock clock_source clk 1k
xclock vdd 0 ibias_clock clk strobe az int mv clk_s rst_win clock_phases
* loads of the absent stages
cmv mv 0 40f
cclk_s clk_s 0 5f

* sequencer lines through kit buffers, period 20 us from a clock rise at 0: rst_int changes 5 us after
* the clock falls, where rst_win is low at every corner, and swap_ci 2.5 us after it rises, inside az.
* Ci resets in periods 0 and 4, swap_ci is 1 from period 4 and returns to 0 without a reset in period 8.
vreset reset_source 0 pwl(0 {vdd} 15u {vdd} 15.005u 0 75u 0 75.005u {vdd} 95u {vdd} 95.005u 0)
vswap swap_source 0 pwl(0 0 82.5u 0 82.505u {vdd} 162.5u {vdd} 162.505u 0)
xbuffer_reset rst_int reset_source vdd 0 sg13g2_buf_1
xbuffer_swap swap_ci swap_source vdd 0 sg13g2_buf_1

.control
set num_threads=1
save out hold step_a step_b
tran 10n 180u 0 30n
let finished = time[length(time)-1] ge 179.9u
set saved_finished = "$&finished"
linearize
let finished = $saved_finished

* charge of each cycle: Ci holds the sum of the cycles since its reset, and out in az sits at the
* summing node, so the cycle from the az end of period p to the int end stores out(int) - out(az).
* The swap in period 8 inverts what Ci holds, so its step adds the stored value instead.
let first_worst = 0
let later_worst = 0
let swap_error = 0
let fit_n = 0
let fit_x = 0
let fit_y = 0
let fit_xy = 0
let fit_xx = 0
let stored_before = 0
let period = 0
while period <= 8
  let index_az = floor((period*20u + 9.95u)/10n + 0.5)
  let index_int = floor((period*20u + 19.95u)/10n + 0.5)
  let index_rest = floor((period*20u + 10.3u)/10n + 0.5)
  let reset_before = (period eq 0) | (period eq 4)
  let swap_before = period eq 8
  let stored = v(out)[index_int] - v(out)[index_az]
  let step = stored - stored_before*(1 - reset_before - 2*swap_before)
  let dv_a = v(step_a)[index_int] - v(step_a)[index_rest]
  let dv_b = v(step_b)[index_int] - v(step_b)[index_rest]
  let charge_in = 4*dv_a + 4*dv_b
  let expected = -charge_in/2
  let error = step - expected
  if swap_before
    let swap_error = error
  else
    if reset_before
      let first_worst = (abs(error) gt abs(first_worst))*error + (abs(error) le abs(first_worst))*first_worst
    else
      let later_worst = (abs(error) gt abs(later_worst))*error + (abs(error) le abs(later_worst))*later_worst
      let fit_n = fit_n + 1
      let fit_x = fit_x + charge_in
      let fit_y = fit_y + step
      let fit_xy = fit_xy + charge_in*step
      let fit_xx = fit_xx + charge_in*charge_in
    end
  end
  echo "cycle $&period: k dv = $&charge_in V, reset before = $&reset_before, step = $&step V, error = $&error V"
  let stored_before = stored
  let period = period + 1
end
* gain: slope of the step against k dv over the later cycles, apart from their common offset
let slope = (fit_n*fit_xy - fit_x*fit_y)/(fit_n*fit_xx - fit_x*fit_x)

* comparator reference: hold at the last strobe against out at the end of that az
let hold_error = v(hold)[floor(179.95u/10n + 0.5)] - v(out)[floor(169.95u/10n + 0.5)]

let first_cycle_error_mv = 1000*abs(first_worst)
let later_cycle_error_mv = 1000*abs(later_worst)
let first_cycle_charge_ac = 110e-15*abs(first_worst)/1e-18
let later_cycle_charge_ac = 110e-15*abs(later_worst)/1e-18
let gain_error_pct = 100*(slope/(-0.5) - 1)
let swap_error_mv = 1000*abs(swap_error)
let hold_error_mv = 1000*hold_error
if finished
  echo "first_cycle_error_mv = $&first_cycle_error_mv"
  echo "later_cycle_error_mv = $&later_cycle_error_mv"
  echo "first_cycle_charge_ac = $&first_cycle_charge_ac"
  echo "later_cycle_charge_ac = $&later_cycle_charge_ac"
  echo "gain_error_pct = $&gain_error_pct"
  echo "swap_error_mv = $&swap_error_mv"
  echo "hold_error_mv = $&hold_error_mv"
else
  echo "the transient stopped before 180 us"
end
.endc
.end
