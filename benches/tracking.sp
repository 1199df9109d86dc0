bitzoom whole channel: tracking conversion, 64 fine cycles from the coarse code of the corner
.include ../spice/bitzoom.sp

.include ../spice/channel_stimulus.sp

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
  echo "tracking: no coarse code recorded for $temp C"
  quit 1
end

alter vtrack dc = supply_level
alter vn_start0 dc = supply_level*(n_start - 2*floor(n_start/2))
alter vn_start1 dc = supply_level*(floor(n_start/2) - 2*floor(n_start/4))
alter vn_start2 dc = supply_level*(floor(n_start/4) - 2*floor(n_start/8))
alter vn_start3 dc = supply_level*(floor(n_start/8) - 2*floor(n_start/16))
alter vn_start4 dc = supply_level*floor(n_start/16)
echo "n_start = $&n_start"

save v(done) v(done_late) v(edge) v(n0) v(n1) v(n2) v(n3) v(n4) v(count0) v(count1) v(count2) v(count3)
+ v(count4) v(count5) v(count6) v(xdut.xadc.vq) i(vsupply)
stop when v(done_late) gt 0.6
tran 0.1u 1.5m 0 30n
.endc

.include ../spice/conversion_readout.sp
.end
