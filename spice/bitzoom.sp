* whole channel: chopped bias loop and zoom adc
.include frontend.sp
.include zoom_adc.sp
.include sequencer_io.sp

.subckt bitzoom vdd vss clk rst_n start track n_start0 n_start1 n_start2 n_start3 n_start4 n0 n1 n2 n3 n4
+ count0 count1 count2 count3 count4 count5 count6 done edge
xfront vdd vss chop vp src0 src1 src2 src3 src4 src5 vpark ibias_ota ibias_vcm ibias_clk frontend
xadc vdd vss ibias_ota ibias_vcm ibias_clk src0 src1 src2 src3 src4 src5 vpark clk rst_n start track n_start0
+ n_start1 n_start2 n_start3 n_start4 chop n0 n1 n2 n3 n4 count0 count1 count2 count3 count4 count5 count6 done
+ edge zoom_adc
.ends
