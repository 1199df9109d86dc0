int_ac: loop gain of the integrator amplifier in az, its largest feedback factor
* int_ota in unity gain through the closed az switch of int_switch, with its real loads: the 32 unit
* capacitors on sum, hold and the comparator on out. Tian's double injection (zero-dc sources) at the
* inn pin keeps the operating point. Ci is held across the closed az switch by the reset, as in a reset
* az, so that no plate floats at the operating point.
.param vdd=1.2
.include ../spice/solver.sp
vsup vsup 0 {vdd}
rsup vsup vdd 0.1
cdec vdd 0 10p
* stand-in for the units of current_sources: (kT/q) ln5 across a kit rhigh of 470 kohm, a half unit
* into the amplifier's branch and a whole one into vcm_ref; it follows temperature and the resistor corner
bpt pt 0 v=8.617333e-5*(temper+273.15)*1.6094379
vmr pt pr 0
xrr pr 0 0 rhigh w=0.5u l=143u m=1 b=0
fota 0 ibias_ota vmr 0.5
fvcm 0 ibias_vcm vmr 1
xvr vdd 0 ibias_vcm vcm vcm_ref
* the loop is broken at the inn pin: y is the amplifier side, sum the network side
xota vdd 0 vcm y out ibias_ota int_ota
vinj y sum dc 0 ac 0
iinj 0 sum dc 0 ac 0
xsw vdd 0 sum out az int rst_int rst_win swap_ci hold int_switch
xcmp vdd 0 out hold strobe az bs comparator
xbs bsl bs vdd 0 sg13g2_buf_1
cbs bsl 0 5f
* the 32 unit capacitors of cap_array, left plates on a low-impedance level
xcu sum vpk cap_cmim w=6u l=6u m=32
vpk vpk 0 0.7
* logic levels through kit buffers: az, rst_int and rst_win high; int, strobe and swap_ci low
vhi hi 0 {vdd}
vlo lo 0 0
xb1 az hi vdd 0 sg13g2_buf_1
xb2 int lo vdd 0 sg13g2_buf_1
xb3 strobe lo vdd 0 sg13g2_buf_1
xb4 rst_win hi vdd 0 sg13g2_buf_1
xb5 rst_int hi vdd 0 sg13g2_buf_1
xb6 swap_ci lo vdd 0 sg13g2_buf_1
.control
set num_threads=1
op
alter vinj ac=1
alter iinj ac=0
ac dec 20 0.01 1g
let tv=-v(sum)/v(y)
alter vinj ac=0
alter iinj ac=1
ac dec 20 0.01 1g
let ia=-vinj#branch
let inet=1+vinj#branch
let ti=inet/ia
let t=(ac1.tv*ti-1)/(ac1.tv+ti+2)
let tdb=db(t)
let tph=180/pi*cph(t)
meas ac fu when tdb=0
meas ac phu find tph when tdb=0
meas ac g0 find tdb at=0.01
let pm=180+phu
let ugfk=fu/1000
echo "pm_deg = $&pm"
echo "ugf_khz = $&ugfk"
echo "gain_db = $&g0"
.endc
.end
