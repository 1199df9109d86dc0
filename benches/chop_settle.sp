bias loop settling after each chop edge
.include ../spice/frontend.sp

* supply ramps from zero so the start-up circuit sets the operating point
vsup vsupply 0 dc {vdd} pwl(0 0 10u {vdd})
rsup vsupply vdd 10

* chop toggles every 20 us, first edge at 40 us
vchop chopsrc 0 pulse(0 {vdd} 40u 5n 5n 20u 40u)
rchop chopsrc chop 1k

xfe vdd 0 chop vp src0 src1 src2 src3 src4 src5 ipark ibias_ota ibias_vcm ibias_clk frontend

* next stage: diode-connected core devices
xq0 src0 src0 0 0 npn13G2 Nx=1 selft=0
xq1 src1 src1 0 0 npn13G2 Nx=1 selft=0
xq2 src2 src2 0 0 npn13G2 Nx=1 selft=0
xq3 src3 src3 0 0 npn13G2 Nx=1 selft=0
xq4 src4 src4 0 0 npn13G2 Nx=1 selft=0
xq5 src5 src5 0 0 npn13G2 Nx=1 selft=0
xqp ipark ipark 0 0 npn13G2 Nx=1 selft=0
* next stage of the bias branches
xota_diode ibias_ota ibias_ota 0 0 sg13_lv_nmos w=0.5u l=4u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xvcm vdd 0 ibias_vcm vcm vcm_ref
xclock_diode ibias_clk ibias_clk 0 0 sg13_lv_nmos w=0.5u l=4u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.include ../spice/solver.sp

.control
set num_threads=1
save vp
tran 10n 160u 0 30n

* vp 2 us after each edge against vp at the end of that phase
meas tran early60 find v(vp) at=62u
meas tran late60 find v(vp) at=79.9u
meas tran early80 find v(vp) at=82u
meas tran late80 find v(vp) at=99.9u
meas tran early100 find v(vp) at=102u
meas tran late100 find v(vp) at=119.9u
meas tran early120 find v(vp) at=122u
meas tran late120 find v(vp) at=139.9u
meas tran early140 find v(vp) at=142u
meas tran late140 find v(vp) at=159.9u
let error = max(abs(early60 - late60), abs(early80 - late80))
let error = max(error, abs(early100 - late100))
let error = max(error, abs(early120 - late120))
let error = max(error, abs(early140 - late140)) * 1e6
let step = abs(late120 - late140) * 1e6
echo "error_uv = $&error"
echo "step_uv = $&step"
.endc
.end
