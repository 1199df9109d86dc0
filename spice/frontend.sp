* bias loop
.subckt frontend vdd vss chop vp src0 src1 src2 src3 src4 src5 ipark ibias_ota ibias_vcm ibias_clk
xstartup vdd vss vp startup
xamp vdd vss a b vp chop bias_amp
xcore a b vss bias_core
xsources vdd vss vp a b src0 src1 src2 src3 src4 src5 ipark ibias_ota ibias_vcm ibias_clk
+ current_sources
.ends
