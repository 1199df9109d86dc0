bitzoom leakage into vq from the switches of the capacitor array and lv, in the I and 5I states
* vq held at the hot VBE of each state through an ammeter, vpark at the park diode's hot VBE(I), 16 units selected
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
xlv vdd 0 vq mv low lv lv_switch
xarray vdd 0 sum vq vpark lv high high high high high high high high high high high high high high high high low low low low low low low low low low low low low low low cap_array

.control
set num_threads=1

* i state: mv = 0 and inv = 0, so lv sits on vq and its ground switch is off
op
let leak_i_na = abs(i(vq_meter))*1e9
echo "leak_i_na = $&leak_i_na"

* 5i state: mv = vdd and inv = 0, so lv is grounded
let supply_level = v(high_source)
alter vmv dc = $&supply_level
alter vq_source dc = 0.515
op
let leak_5i_na = abs(i(vq_meter))*1e9
echo "leak_5i_na = $&leak_5i_na"
.endc
.end
