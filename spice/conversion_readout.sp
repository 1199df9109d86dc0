* delayed copy of done that ends the run, about 1.2 us to 1.6 us after done over the supply range
rdone done done_late 1meg
cdone done_late 0 2p

.control
* result, only if done rose before the end of the run
if vecmax(v(done)) lt 0.6
  echo "conversion: done never rose, so the run has no result"
  quit 1
end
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

* mean supply current from start to done
meas tran idd_mean avg i(vsupply) from=60u to=$&t_done
let idd_ua = -idd_mean*1e6

* simulation cost: solver timepoints a clock period over the last 64 fine cycles
let last_period = floor((t_done - 5u)/20u) - 1
let t_first = 5u + (last_period - 63)*20u
let counted = (time ge t_first) & (time le t_done)
let timepoints_per_period = mean(counted) * length(time) / 64

* linearize makes a new plot, so carry the results across in shell variables
set saved_last = "$&last_period"
set saved_n = "$&n"
set saved_count = "$&count"
set saved_edge = "$&edge"
set saved_idd = "$&idd_ua"
set saved_cost = "$&timepoints_per_period"
linearize v(xdut.xadc.vq)
let last_period = $saved_last
let n = $saved_n
let count = $saved_count
let edge = $saved_edge
let idd_ua = $saved_idd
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
let vbe = low_sum/64
let dvbe = (high_sum - low_sum)/64
let x_core = vbe/dvbe
let x_error = abs(x_converted - x_core)
let vbe_mv = vbe*1e3
let dvbe_mv = dvbe*1e3

echo "n = $&n"
echo "count = $&count"
echo "edge = $&edge"
echo "x_converted = $&x_converted"
echo "x_core = $&x_core"
echo "vbe_mv = $&vbe_mv"
echo "dvbe_mv = $&dvbe_mv"
echo "x_error = $&x_error"
echo "idd_ua = $&idd_ua"
echo "timepoints_per_period = $&timepoints_per_period"
.endc
