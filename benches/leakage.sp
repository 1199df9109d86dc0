bitzoom leakage into vq from every junction on q's path: bipolar_core, the capacitor array and lv, in the I and 5I states
* vq held at the hot VBE of each state through an ammeter, vpark at the park diode's hot VBE(I), 16 units selected.
* The source nodes are held at the level of the bus that they feed, so no source current crosses a switch,
* and q's own diode current is taken off the ammeter reading.
.include ../spice/solver.sp

vsupply supply 0 {vdd}
rsupply supply vdd 1
vq_source vq_held 0 0.457
vq_meter vq_held vq 0
vpark_source vpark 0 0.457
vsum sum 0 0.6
vhigh high_source 0 {vdd}
rhigh high_source high 10k
rlow low 0 10k
vmv mv_source 0 0
rmv mv_source mv 10k

* dem0 high: source 0 is the single source
vsingle src0 0 0.457
vfive five_held 0 0.515
rfive1 five_held src1 1
rfive2 five_held src2 1
rfive3 five_held src3 1
rfive4 five_held src4 1
rfive5 five_held src5 1

xcore vdd 0 src0 src1 src2 src3 src4 src5 high low low low low low low mv vq vpark bipolar_core
xlv vdd 0 vq mv low lv lv_switch
xarray vdd 0 sum vq vpark lv high high high high high high high high high high high high high high high high low low low low low low low low low low low low low low low cap_array

.control
set num_threads=1

* i state: mv = 0 and inv = 0, so q and lv sit on the single source and lv's ground switch is off
op
let q_na = (@q.xcore.xqq.qnpn13g2[ic] + @q.xcore.xqq.qnpn13g2[ib])*1e9
let meter_na = i(vq_meter)*1e9
let leak_i_na = abs(meter_na - q_na)
echo "q_current_i_na = $&q_na"
echo "leak_i_na = $&leak_i_na"

* 5i state: mv = vdd and inv = 0, so q sits on the five sources and lv is grounded
let supply_level = v(high_source)
alter vmv dc = $&supply_level
alter vq_source dc = 0.515
alter vsingle dc = 0.457
op
let q_na = (@q.xcore.xqq.qnpn13g2[ic] + @q.xcore.xqq.qnpn13g2[ib])*1e9
let meter_na = i(vq_meter)*1e9
let leak_5i_na = abs(meter_na - q_na)
echo "q_current_5i_na = $&q_na"
echo "leak_5i_na = $&leak_5i_na"
.endc
.end
