* sequencer co-simulated in icarus, with kit buffers on the lines into the analog blocks

.subckt sequencer_io vdd vss clk_s rst_n start track n_start0 n_start1 n_start2 n_start3 n_start4 bs
+ chop dem0 dem1 dem2 dem3 dem4 dem5
+ sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16
+ sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ inv swap_ci rst_int n0 n1 n2 n3 n4 count0 count1 count2 count3 count4 count5 count6 done edge

* inputs: one threshold at mid supply, so that no edge passes through an unknown state
* (icarus would take 0-x-1 as two rising edges)
ainputs [clk_s rst_n start track n_start0 n_start1 n_start2 n_start3 n_start4 bs]
+ [d_clk_s d_rst_n d_start d_track d_n_start0 d_n_start1 d_n_start2 d_n_start3 d_n_start4 d_bs] sequencer_in
.model sequencer_in adc_bridge in_low={vdd/2} in_high={vdd/2}

* icarus packs each vector port most significant bit first
asequencer [d_clk_s d_rst_n d_start d_track d_n_start4 d_n_start3 d_n_start2 d_n_start1 d_n_start0 d_bs]
+ [d_chop d_dem5 d_dem4 d_dem3 d_dem2 d_dem1 d_dem0
+  d_sel31 d_sel30 d_sel29 d_sel28 d_sel27 d_sel26 d_sel25 d_sel24 d_sel23 d_sel22 d_sel21
+  d_sel20 d_sel19 d_sel18 d_sel17 d_sel16 d_sel15 d_sel14 d_sel13 d_sel12 d_sel11 d_sel10
+  d_sel9 d_sel8 d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1
+  d_inv d_swap_ci d_rst_int d_n4 d_n3 d_n2 d_n1 d_n0
+  d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0 d_done d_edge] sequencer_rtl
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]

* lines into the analog blocks: bridge, then a kit buffer
adrive [d_chop d_dem0 d_dem1 d_dem2 d_dem3 d_dem4 d_dem5
+  d_sel1 d_sel2 d_sel3 d_sel4 d_sel5 d_sel6 d_sel7 d_sel8 d_sel9 d_sel10 d_sel11
+  d_sel12 d_sel13 d_sel14 d_sel15 d_sel16 d_sel17 d_sel18 d_sel19 d_sel20 d_sel21
+  d_sel22 d_sel23 d_sel24 d_sel25 d_sel26 d_sel27 d_sel28 d_sel29 d_sel30 d_sel31
+  d_inv d_swap_ci d_rst_int]
+ [a_chop a_dem0 a_dem1 a_dem2 a_dem3 a_dem4 a_dem5
+  a_sel1 a_sel2 a_sel3 a_sel4 a_sel5 a_sel6 a_sel7 a_sel8 a_sel9 a_sel10 a_sel11
+  a_sel12 a_sel13 a_sel14 a_sel15 a_sel16 a_sel17 a_sel18 a_sel19 a_sel20 a_sel21
+  a_sel22 a_sel23 a_sel24 a_sel25 a_sel26 a_sel27 a_sel28 a_sel29 a_sel30 a_sel31
+  a_inv a_swap_ci a_rst_int] sequencer_out
.model sequencer_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2n t_fall=2n

xchop chop a_chop vdd vss sg13g2_buf_1
xdem0 dem0 a_dem0 vdd vss sg13g2_buf_1
xdem1 dem1 a_dem1 vdd vss sg13g2_buf_1
xdem2 dem2 a_dem2 vdd vss sg13g2_buf_1
xdem3 dem3 a_dem3 vdd vss sg13g2_buf_1
xdem4 dem4 a_dem4 vdd vss sg13g2_buf_1
xdem5 dem5 a_dem5 vdd vss sg13g2_buf_1
xsel1 sel1 a_sel1 vdd vss sg13g2_buf_1
xsel2 sel2 a_sel2 vdd vss sg13g2_buf_1
xsel3 sel3 a_sel3 vdd vss sg13g2_buf_1
xsel4 sel4 a_sel4 vdd vss sg13g2_buf_1
xsel5 sel5 a_sel5 vdd vss sg13g2_buf_1
xsel6 sel6 a_sel6 vdd vss sg13g2_buf_1
xsel7 sel7 a_sel7 vdd vss sg13g2_buf_1
xsel8 sel8 a_sel8 vdd vss sg13g2_buf_1
xsel9 sel9 a_sel9 vdd vss sg13g2_buf_1
xsel10 sel10 a_sel10 vdd vss sg13g2_buf_1
xsel11 sel11 a_sel11 vdd vss sg13g2_buf_1
xsel12 sel12 a_sel12 vdd vss sg13g2_buf_1
xsel13 sel13 a_sel13 vdd vss sg13g2_buf_1
xsel14 sel14 a_sel14 vdd vss sg13g2_buf_1
xsel15 sel15 a_sel15 vdd vss sg13g2_buf_1
xsel16 sel16 a_sel16 vdd vss sg13g2_buf_1
xsel17 sel17 a_sel17 vdd vss sg13g2_buf_1
xsel18 sel18 a_sel18 vdd vss sg13g2_buf_1
xsel19 sel19 a_sel19 vdd vss sg13g2_buf_1
xsel20 sel20 a_sel20 vdd vss sg13g2_buf_1
xsel21 sel21 a_sel21 vdd vss sg13g2_buf_1
xsel22 sel22 a_sel22 vdd vss sg13g2_buf_1
xsel23 sel23 a_sel23 vdd vss sg13g2_buf_1
xsel24 sel24 a_sel24 vdd vss sg13g2_buf_1
xsel25 sel25 a_sel25 vdd vss sg13g2_buf_1
xsel26 sel26 a_sel26 vdd vss sg13g2_buf_1
xsel27 sel27 a_sel27 vdd vss sg13g2_buf_1
xsel28 sel28 a_sel28 vdd vss sg13g2_buf_1
xsel29 sel29 a_sel29 vdd vss sg13g2_buf_1
xsel30 sel30 a_sel30 vdd vss sg13g2_buf_1
xsel31 sel31 a_sel31 vdd vss sg13g2_buf_1
xinv inv a_inv vdd vss sg13g2_buf_1
xswap swap_ci a_swap_ci vdd vss sg13g2_buf_1
xrst rst_int a_rst_int vdd vss sg13g2_buf_1

* result lines are observed by the bench only
aresult [d_n0 d_n1 d_n2 d_n3 d_n4 d_count0 d_count1 d_count2 d_count3 d_count4 d_count5 d_count6 d_done d_edge]
+ [n0 n1 n2 n3 n4 count0 count1 count2 count3 count4 count5 count6 done edge] sequencer_out

.ends
