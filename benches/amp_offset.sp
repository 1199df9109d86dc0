bias amplifier residual offset with the chopper running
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
save vp xfe.a xfe.b
tran 10n 160u 0 30n
let dab = v(xfe.a) - v(xfe.b)

* settled half of each phase: chop high 60-80 and 100-120 us, low 80-100 and 120-140 us
meas tran high1 avg dab from=70u to=80u
meas tran high2 avg dab from=110u to=120u
meas tran low1 avg dab from=90u to=100u
meas tran low2 avg dab from=130u to=140u
let phase0 = (low1 + low2) / 2 * 1e6
let phase1 = (high1 + high2) / 2 * 1e6
let offset = abs(phase0 + phase1) / 2
echo "offset_uv = $&offset"
echo "phase0_uv = $&phase0"
echo "phase1_uv = $&phase1"
.endc
.end
