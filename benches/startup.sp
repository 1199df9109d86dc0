bias loop start-up from a supply ramp
.include ../spice/frontend.sp

* 10 us ramp; chop held low as the sequencer does in reset
vsup vsupply 0 pwl(0 0 10u {vdd})
rsup vsupply vdd 10
vchop chopsrc 0 0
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

.option method=gear reltol=1e-4

.control
set num_threads=1
save xfe.a xfe.xcore.c1
tran 10n 150u 0 0.2u

* the drop across the core resistor is the ia branch current times a fixed r
let vr = v(xfe.a) - v(xfe.xcore.c1)
meas tran vr_final avg vr from=140u to=150u
let outside = abs(vr - vr_final) gt 0.01 * abs(vr_final)
let t_start = vecmax(outside * time) * 1e6
let vr_mv = vr_final * 1e3
echo "t_start_us = $&t_start"
echo "vr_mv = $&vr_mv"
.endc
.end
