bitzoom whole channel: coarse search and 64-cycle fine conversion
.include ../spice/bitzoom.sp

.include ../spice/channel_stimulus.sp

.include ../spice/solver.sp
.control
set num_threads=1
save v(done) v(done_late) v(edge) v(n0) v(n1) v(n2) v(n3) v(n4) v(count0) v(count1) v(count2) v(count3)
+ v(count4) v(count5) v(count6) v(xdut.xadc.vq) i(vsupply)
* the fixed end leaves room for a repeated fine run
stop when v(done_late) gt 0.6
tran 0.1u 3.2m 0 30n
.endc

.include ../spice/conversion_readout.sp
.end
