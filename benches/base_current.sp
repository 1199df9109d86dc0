bitzoom base-current error of the diode-connected core device
.include ../spice/frontend.sp

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1

* bias loop and core, states held by static logic levels for 40 us each
vchop chop_source 0 pwl(0 0 120u 0 120.01u {vdd})
rchop chop_source chop 10k
vmv mv_source 0 pwl(0 0 80u 0 80.01u {vdd} 120u {vdd} 120.01u 0 160u 0 160.01u {vdd})
rmv mv_source mv 10k
rhigh vdd high 10k
xfront vdd 0 chop vp src0 src1 src2 src3 src4 src5 vpark ibias_ota ibias_vcm ibias_clk frontend
xcore vdd 0 src0 src1 src2 src3 src4 src5 high 0 0 0 0 0 0 mv vq vpark bipolar_core
* next stage of the bias branches
xota_diode ibias_ota ibias_ota 0 0 sg13_lv_nmos w=0.5u l=4u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xvcm vdd 0 ibias_vcm vcm vcm_ref
xclock_diode ibias_clk ibias_clk 0 0 sg13_lv_nmos w=0.5u l=4u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* replica devices fed by a copy of the unit sources, with feed and collector currents measured
xreplica vdd 0 vp one_fed five_fed r0 r1 r2 r3 r4 r5 rpark rbias rbias rbias current_sources
xrbias rbias rbias 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vfeed_one one_fed one 0
vcollector_one one one_collector 0
xq_one one_collector one 0 0 npn13G2 selft=0
vfeed_five five_fed five 0
vcollector_five five five_collector 0
xq_five five_collector five 0 0 npn13G2 selft=0
xr0 r0 r0 0 0 npn13G2 selft=0
xr1 r1 r1 0 0 npn13G2 selft=0
xr2 r2 r2 0 0 npn13G2 selft=0
xr3 r3 r3 0 0 npn13G2 selft=0
xr4 r4 r4 0 0 npn13G2 selft=0
xr5 r5 r5 0 0 npn13G2 selft=0
xrpark rpark rpark 0 0 npn13G2 selft=0

.include ../spice/solver.sp
.control
set num_threads=1
let temps = vector(6)
let temps[0] = -40
let temps[1] = -10
let temps[2] = 30
let temps[3] = 60
let temps[4] = 90
let temps[5] = 125
let x_real = vector(6)
let x_ideal = vector(6)
let beta = vector(6)
let i = 0
while i < 6
  let t = temps[i]
  set temp = $&t
  let thermal = 1.380649e-23*(t + 273.15)/1.602177e-19
  save v(vq) i(vfeed_one) i(vcollector_one) i(vfeed_five) i(vcollector_five)
  tran 0.1u 200u 0 30n

* core held at I and then at 5I in each chop phase
  meas tran one_a avg v(vq) from=70u to=80u
  meas tran five_a avg v(vq) from=110u to=120u
  meas tran one_b avg v(vq) from=150u to=160u
  meas tran five_b avg v(vq) from=190u to=200u
  meas tran feed_one avg i(vfeed_one) from=150u to=160u
  meas tran collector_one avg i(vcollector_one) from=150u to=160u
  meas tran feed_five avg i(vfeed_five) from=190u to=200u
  meas tran collector_five avg i(vcollector_five) from=190u to=200u
  let vbe_one = (one_a + one_b)/2
  let vbe_five = (five_a + five_b)/2
  let x_real[i] = vbe_one/(vbe_five - vbe_one)
  let ideal_one = vbe_one + thermal*ln(feed_one/collector_one)
  let ideal_five = vbe_five + thermal*ln(feed_five/collector_five)
  let x_ideal[i] = ideal_one/(ideal_five - ideal_one)
  let beta[i] = collector_one/(feed_one - collector_one)
  let i = i + 1
end
* temperature error through the slope of X(T), untrimmed and after an offset trim of X at 30 C
let error_untrimmed = vector(6)
let error_trimmed = vector(6)
let i = 0
while i < 6
  let j = i + 1
  if i eq 5
    let j = 4
  end
  let slope = (x_ideal[j] - x_ideal[i])/(temps[j] - temps[i])
  let error_untrimmed[i] = (x_real[i] - x_ideal[i])/slope
  let error_trimmed[i] = ((x_real[i] - x_ideal[i]) - (x_real[2] - x_ideal[2]))/slope
  let i = i + 1
end
let error_c = vecmax(abs(error_trimmed))
let error_untrimmed_c = vecmax(abs(error_untrimmed))
let beta_min = vecmin(beta)
let x_cold = x_ideal[0]
let x_hot = x_ideal[5]
echo "error_c = $&error_c"
echo "error_untrimmed_c = $&error_untrimmed_c"
echo "beta_min = $&beta_min"
echo "x_cold = $&x_cold"
echo "x_hot = $&x_hot"
.endc
.end
