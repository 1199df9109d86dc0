bitzoom whole channel: five-step coarse search and the charge of each cycle
.include ../spice/bitzoom.sp

.include ../spice/channel_stimulus.sp

.include ../spice/solver.sp
.control
set num_threads=1
save v(n0) v(n1) v(n2) v(n3) v(n4) v(xdut.xadc.vq) v(xdut.xadc.lv) v(xdut.xadc.out) v(xdut.xadc.rst_int)
+ v(xdut.xadc.sel1) v(xdut.xadc.sel2) v(xdut.xadc.sel3) v(xdut.xadc.sel4) v(xdut.xadc.sel5)
+ v(xdut.xadc.sel6) v(xdut.xadc.sel7) v(xdut.xadc.sel8) v(xdut.xadc.sel9) v(xdut.xadc.sel10)
+ v(xdut.xadc.sel11) v(xdut.xadc.sel12) v(xdut.xadc.sel13) v(xdut.xadc.sel14) v(xdut.xadc.sel15)
+ v(xdut.xadc.sel16) v(xdut.xadc.sel17) v(xdut.xadc.sel18) v(xdut.xadc.sel19) v(xdut.xadc.sel20)
+ v(xdut.xadc.sel21) v(xdut.xadc.sel22) v(xdut.xadc.sel23) v(xdut.xadc.sel24) v(xdut.xadc.sel25)
+ v(xdut.xadc.sel26) v(xdut.xadc.sel27) v(xdut.xadc.sel28) v(xdut.xadc.sel29) v(xdut.xadc.sel30)
+ v(xdut.xadc.sel31) v(xdut.xadc.hold) v(xdut.xadc.bs) v(xdut.xadc.sum) v(xdut.xadc.vcm)
+ v(xdut.xadc.dem0) v(xdut.xadc.dem1) v(xdut.xadc.dem2) v(xdut.xadc.dem3) v(xdut.xadc.dem4) v(xdut.xadc.dem5)
tran 0.1u 290u 0 30n
let t_end = time[length(time) - 1]
if t_end lt 289.99u
  echo "coarse: transient stopped at $&t_end s"
  quit 1
end

* simulation cost: timepoints of the solver per clock period, from the coarse search to the end
let counted = (time ge 65u) & (time le 285u)
let timepoints_per_period = mean(counted) * length(time) / 11

* coarse code, read after the fifth decision
meas tran b_n0 find v(n0) at=285u
meas tran b_n1 find v(n1) at=285u
meas tran b_n2 find v(n2) at=285u
meas tran b_n3 find v(n3) at=285u
meas tran b_n4 find v(n4) at=285u
let n = (b_n0 gt 0.6) + 2*(b_n1 gt 0.6) + 4*(b_n2 gt 0.6) + 8*(b_n3 gt 0.6) + 16*(b_n4 gt 0.6)

* linearize makes a new plot, so carry the results across in shell variables
set saved_n = "$&n"
set saved_cost = "$&timepoints_per_period"
linearize
let n = $saved_n
let timepoints_per_period = $saved_cost

* X of the core operating point over the ten coarse cycles
let period = 3
let low_sum = 0
let high_sum = 0
while period <= 12
  let index_az = floor((5u + period*20u + 8.5u)/0.1u + 0.5)
  let index_mv = floor((5u + period*20u + 18.5u)/0.1u + 0.5)
  let az_state = mean(v(xdut.xadc.vq)[index_az,index_az+13])
  let mv_state = mean(v(xdut.xadc.vq)[index_mv,index_mv+13])
  let low_state = (az_state + mv_state)/2 - abs(az_state - mv_state)/2
  let high_state = (az_state + mv_state)/2 + abs(az_state - mv_state)/2
  let low_sum = low_sum + low_state
  let high_sum = high_sum + high_state

  * X of this period's dem state, the single source being the one whose dem line is high
  let single = 0
  let source = 0
  while source <= 5
    set line = "$&source"
    let single = single + source*(v(xdut.xadc.dem$line)[index_az] gt 0.6)
    let source = source + 1
  end
  let x_state = low_state/(high_state - low_state)
  echo "period $&period: single source $&single, x_state = $&x_state"
  let period = period + 1
end
let x_core = low_sum/(high_sum - low_sum)

* the floor of X, or one below the nearest integer within 0.02 of it
let nearest = floor(x_core + 0.5)
let near_integer = abs(x_core - nearest) lt 0.02
let code_ok = (n eq floor(x_core)) | (near_integer & ((n eq nearest) | (n eq nearest - 1)))

* charge of each cycle: the stored step of Ci against -(C/Ci)(k dvq + dlv), C/Ci = 1/2.
* The gain is fitted on cycles within four units of X, since the first steps of the search
* drive the output out of the amplifier's range at the hot corners.
* Ci holds the sum of the cycles since its reset, and out in az sits at the summing node, so
* the cycle from the clock fall of period p to the rise of p+1 stores out(rise) - out(az).
let first_worst = 0
let later_worst = 0
let first_judged = 0
let later_judged = 0
let fit_cross = 0
let fit_square = 0
let stored_before = 0
let margin = 1
let wrong = 0
let offset_sum = 0
let period = 3
while period <= 13
  let index_az = floor((5u + period*20u + 9.7u)/0.1u + 0.5)
  let index_int = floor((5u + (period + 1)*20u - 0.3u)/0.1u + 0.5)
  let units = 0
  let unit = 1
  while unit <= 31
    set line = "$&unit"
    let units = units + (v(xdut.xadc.sel$line)[index_az] gt 0.6)
    let unit = unit + 1
  end
  let reset_before = v(xdut.xadc.rst_int)[index_az] gt 0.6
  let stored = v(xdut.xadc.out)[index_int] - v(xdut.xadc.out)[index_az]
  let step = stored - stored_before * (1 - reset_before)
  let dvq = v(xdut.xadc.vq)[index_int] - v(xdut.xadc.vq)[index_az]
  let dlv = v(xdut.xadc.lv)[index_int] - v(xdut.xadc.lv)[index_az]
  let expected = -(units*dvq + dlv)/2
  let error_x = (step - expected)/(abs(dvq)/2)
  if units gt 0
    if abs(units - x_core) le 4
      let fit_cross = fit_cross + step*expected
      let fit_square = fit_square + expected*expected
    end
    if abs(units - x_core) le 2
      if reset_before
        let first_judged = first_judged + 1
        let first_worst = (abs(error_x) gt abs(first_worst))*error_x + (abs(error_x) le abs(first_worst))*first_worst
      else
        let later_judged = later_judged + 1
        let later_worst = (abs(error_x) gt abs(later_worst))*error_x + (abs(error_x) le abs(later_worst))*later_worst
      end
    end
  end
  echo "cycle $&period: k = $&units, reset before = $&reset_before, step = $&step V, expected = $&expected V, error = $&error_x of X"

  * comparator input at each coarse decision (out against the reference held at the end of az),
  * the decisions against its sign where it exceeds 0.3 mV, and the integrator offset at the end of az
  if period le 12
    let offset_sum = offset_sum + v(xdut.xadc.sum)[index_az] - v(xdut.xadc.vcm)[index_az]
    let index_next_az = floor((5u + (period + 1)*20u + 9.7u)/0.1u + 0.5)
    let step_ends = (v(xdut.xadc.rst_int)[index_next_az] gt 0.6) + (period eq 12)
    if step_ends gt 0
      let index_decided = floor((5u + (period + 1)*20u + 0.4u)/0.1u + 0.5)
      let input = v(xdut.xadc.out)[index_int] - v(xdut.xadc.hold)[index_int]
      let decision = v(xdut.xadc.bs)[index_decided] gt 0.6
      let margin = (abs(input) lt margin)*abs(input) + (abs(input) ge margin)*margin
      let wrong = wrong + ((abs(input) gt 0.3m) & (decision ne (input gt 0)))
      echo "decision after cycle $&period: comparator input = $&input V, bs = $&decision"
    end
  end
  let stored_before = stored
  let period = period + 1
end
let gain_error_pct = 100*(fit_cross/fit_square - 1)

let decision_margin_mv = margin*1e3
let integrator_offset_mv = offset_sum/10*1e3
let first_cycle_error_x = abs(first_worst)
let later_cycle_error_x = abs(later_worst)

echo "n = $&n"
echo "x_core = $&x_core"
echo "code_ok = $&code_ok"
echo "first_cycles_judged = $&first_judged"
echo "later_cycles_judged = $&later_judged"
if first_judged gt 0
  echo "first_cycle_error_x = $&first_cycle_error_x"
end
if later_judged gt 0
  echo "later_cycle_error_x = $&later_cycle_error_x"
end
echo "gain_error_pct = $&gain_error_pct"
echo "timepoints_per_period = $&timepoints_per_period"
echo "decision_margin_mv = $&decision_margin_mv"
echo "decision_errors = $&wrong"
echo "integrator_offset_mv = $&integrator_offset_mv"
.endc
.end
