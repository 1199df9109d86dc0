* zoom adc: bipolar core, switched-capacitor integrator, comparator and sequencer
.subckt zoom_adc vdd vss ibias_ota ibias_vcm ibias_clk src0 src1 src2 src3 src4 src5 vpark clk rst_n start
+ track n_start0 n_start1 n_start2 n_start3 n_start4 chop n0 n1 n2 n3 n4 count0 count1 count2 count3 count4
+ count5 count6 done edge

* phases
xclock vdd vss ibias_clk clk strobe az int mv clk_s rst_win clock_phases

* sequencer with its kit output buffers
xsequencer vdd vss clk_s rst_n start track n_start0 n_start1 n_start2 n_start3 n_start4 bs chop dem0
+ dem1 dem2 dem3 dem4 dem5 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14
+ sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ inv swap_ci rst_int n0 n1 n2 n3 n4 count0 count1 count2 count3 count4 count5 count6 done edge
+ sequencer_io

* sampled front end
xcore vdd vss src0 src1 src2 src3 src4 src5 dem0 dem1 dem2 dem3 dem4 dem5 inv mv vq vpark
+ bipolar_core
xlv vdd vss vq mv inv lv lv_switch
xarray vdd vss sum vq vpark lv sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13
+ sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29
+ sel30 sel31 cap_array

* integrator and comparator
xvcm vdd vss ibias_vcm vcm vcm_ref
xota vdd vss vcm sum out ibias_ota int_ota
xswitch vdd vss sum out az int rst_int rst_win swap_ci hold int_switch
xcomparator vdd vss out hold strobe az bs comparator
.ends
