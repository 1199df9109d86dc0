bitzoom whole channel: tracking conversion, 64 fine cycles from the coarse code of the corner
.include ../spice/bitzoom.sp

.include ../spice/channel_stimulus.sp

* stop condition: done delayed by about 2 us (tau 3 us, crossing 0.54 V at 1.08 V to 1.32 V)
rdone_delay done done_delayed 100k
cdone_delay done_delayed 0 30p

.csparam supply_level = {vdd}

.include ../spice/solver.sp
.control
set num_threads=1

* coarse code of the core at each locked corner, known by its temperature
let corner_temp = $temp
let n_start = -1
if corner_temp eq 27
  let n_start = 14
end
if corner_temp eq -40
  let n_start = 21
end
if corner_temp eq 125
  let n_start = 7
end

if n_start lt 0
  echo "no coarse code recorded for $temp C, so no tracking conversion"
else
  alter vtrack dc = supply_level
  alter vn_start0 dc = supply_level*(n_start - 2*floor(n_start/2))
  alter vn_start1 dc = supply_level*(floor(n_start/2) - 2*floor(n_start/4))
  alter vn_start2 dc = supply_level*(floor(n_start/4) - 2*floor(n_start/8))
  alter vn_start3 dc = supply_level*(floor(n_start/8) - 2*floor(n_start/16))
  alter vn_start4 dc = supply_level*floor(n_start/16)

  save v(done) v(done_delayed) v(edge) v(n0) v(n1) v(n2) v(n3) v(n4) v(count0) v(count1) v(count2) v(count3)
  + v(count4) v(count5) v(count6) v(xdut.xadc.vq)
  stop when v(done_delayed) > 0.54
  tran 0.1u 1.5m 0 30n

  * result, only if done rose
  let done_seen = vecmax(v(done)) gt 0.6
  if done_seen
    meas tran t_done when v(done)=0.6 rise=1
    let t_read = t_done + 1u
    meas tran b_n0 find v(n0) at=$&t_read
    meas tran b_n1 find v(n1) at=$&t_read
    meas tran b_n2 find v(n2) at=$&t_read
    meas tran b_n3 find v(n3) at=$&t_read
    meas tran b_n4 find v(n4) at=$&t_read
    meas tran b_c0 find v(count0) at=$&t_read
    meas tran b_c1 find v(count1) at=$&t_read
    meas tran b_c2 find v(count2) at=$&t_read
    meas tran b_c3 find v(count3) at=$&t_read
    meas tran b_c4 find v(count4) at=$&t_read
    meas tran b_c5 find v(count5) at=$&t_read
    meas tran b_c6 find v(count6) at=$&t_read
    meas tran b_edge find v(edge) at=$&t_read
    let n = (b_n0 gt 0.6) + 2*(b_n1 gt 0.6) + 4*(b_n2 gt 0.6) + 8*(b_n3 gt 0.6) + 16*(b_n4 gt 0.6)
    let count = (b_c0 gt 0.6) + 2*(b_c1 gt 0.6) + 4*(b_c2 gt 0.6) + 8*(b_c3 gt 0.6) + 16*(b_c4 gt 0.6) + 32*(b_c5 gt 0.6) + 64*(b_c6 gt 0.6)
    let edge = b_edge gt 0.6

    * simulation cost: timepoints of the solver per clock period over the 64 fine cycles
    let last_period = floor((t_done - 5u)/20u) - 1
    let t_first = 5u + (last_period - 63)*20u
    let counted = (time ge t_first) & (time le t_done)
    let timepoints_per_period = mean(counted) * length(time) / 64

    * linearize makes a new plot, so carry the results across in shell variables
    set saved_last = "$&last_period"
    set saved_n = "$&n"
    set saved_count = "$&count"
    set saved_edge = "$&edge"
    set saved_cost = "$&timepoints_per_period"
    linearize v(xdut.xadc.vq)
    let last_period = $saved_last
    let n = $saved_n
    let count = $saved_count
    let edge = $saved_edge
    let timepoints_per_period = $saved_cost
    let x_converted = n + count/64

    * X of the core operating point: vq at the end of each held source state over the 64 fine cycles
    let period = last_period - 63
    let low_sum = 0
    let high_sum = 0
    while period <= last_period
      let index_az = floor((5u + period*20u + 8.5u)/0.1u + 0.5)
      let index_mv = floor((5u + period*20u + 18.5u)/0.1u + 0.5)
      let az_state = mean(v(xdut.xadc.vq)[index_az,index_az+13])
      let mv_state = mean(v(xdut.xadc.vq)[index_mv,index_mv+13])
      let low_sum = low_sum + (az_state + mv_state)/2 - abs(az_state - mv_state)/2
      let high_sum = high_sum + (az_state + mv_state)/2 + abs(az_state - mv_state)/2
      let period = period + 1
    end
    let x_core = low_sum/(high_sum - low_sum)
    let x_error = abs(x_converted - x_core)

    echo "n_start = $&n_start"
    echo "n = $&n"
    echo "count = $&count"
    echo "edge = $&edge"
    echo "x_converted = $&x_converted"
    echo "x_core = $&x_core"
    echo "x_error = $&x_error"
    echo "timepoints_per_period = $&timepoints_per_period"
  else
    echo "done never rose, so no tracking result"
  end
end
.endc
.end
