* supply and stimulus
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 0.1
* supply decoupling; with 1 ohm and none the comparator edges stopped the transient
cdecouple vdd 0 10p
vclock clock_source 0 pulse(0 {vdd} 5u 5n 5n 10u 20u)
rclock clock_source clk 1k
vreset reset_source 0 pwl(0 0 40u 0 40.01u {vdd})
rreset reset_source rst_n 10k
vstart start_source 0 pwl(0 0 60u 0 60.01u {vdd} 100u {vdd} 100.01u 0)
rstart start_source start 10k
* normal conversion: track low, n_start zero (a tracking bench alters these sources)
vtrack track_source 0 0
rtrack track_source track 10k
vn_start0 n_start0_source 0 0
rn_start0 n_start0_source n_start0 10k
vn_start1 n_start1_source 0 0
rn_start1 n_start1_source n_start1 10k
vn_start2 n_start2_source 0 0
rn_start2 n_start2_source n_start2 10k
vn_start3 n_start3_source 0 0
rn_start3 n_start3_source n_start3 10k
vn_start4 n_start4_source 0 0
rn_start4 n_start4_source n_start4 10k

xdut vdd 0 clk rst_n start track n_start0 n_start1 n_start2 n_start3 n_start4 n0 n1 n2 n3 n4 count0 count1
+ count2 count3 count4 count5 count6 done edge bitzoom
