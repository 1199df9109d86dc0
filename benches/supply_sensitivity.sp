bitzoom supply sensitivity of X at the core operating point
.include ../spice/frontend.sp

.param supply_level={vdd}
vsupply supply 0 pwl(0 0 10u {supply_level})
rsupply supply vdd 1

* bias loop and core, states held by static logic levels for 40 us each
vchop chop_source 0 pwl(0 0 120u 0 120.01u {supply_level})
rchop chop_source chop 10k
vmv mv_source 0 pwl(0 0 80u 0 80.01u {supply_level} 120u {supply_level} 120.01u 0 160u 0 160.01u {supply_level})
rmv mv_source mv 10k
rhigh vdd high 10k
xfront vdd 0 chop vp src0 src1 src2 src3 src4 src5 vpark ibias_ota ibias_vcm ibias_clk frontend
xcore vdd 0 src0 src1 src2 src3 src4 src5 high 0 0 0 0 0 0 mv vq vpark bipolar_core
* next stage of the bias branches
xota_diode ibias_ota ibias_ota 0 0 sg13_lv_nmos w=0.5u l=4u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xvcm vdd 0 ibias_vcm vcm vcm_ref
xclock_diode ibias_clk ibias_clk 0 0 sg13_lv_nmos w=0.5u l=4u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.include ../spice/solver.sp
.control
set num_threads=1
let corner_temp = $temp
let x = vector(4)
save v(vq) v(supply)

* X over both chop phases at the corner, 5 C warmer for the slope, then at each end of the supply range
let i = 0
while i < 4
  if i eq 1
    let warmer = corner_temp + 5
    set temp = $&warmer
  end
  if i eq 2
    set temp = $&corner_temp
    alterparam supply_level = 1.08
    reset
  end
  if i eq 3
    alterparam supply_level = 1.32
    reset
  end
  tran 0.1u 200u 0 30n
  let t_end = time[length(time) - 1]
  if t_end lt 199.99u
    echo "supply_sensitivity: run $&i stopped at $&t_end s"
    quit 1
  end

  * a failed meas keeps the value of the previous run, so clear each first
  let one_a = 0
  let five_a = 0
  let one_b = 0
  let five_b = 0
  meas tran one_a avg v(vq) from=70u to=80u
  meas tran five_a avg v(vq) from=110u to=120u
  meas tran one_b avg v(vq) from=150u to=160u
  meas tran five_b avg v(vq) from=190u to=200u
  if (one_a eq 0) | (five_a eq 0) | (one_b eq 0) | (five_b eq 0)
    echo "supply_sensitivity: a level of run $&i was not measured"
    quit 1
  end
  let vbe_one = (one_a + one_b)/2
  let vbe_five = (five_a + five_b)/2
  let x[i] = vbe_one/(vbe_five - vbe_one)
  let i = i + 1
end

let slope = (x[1] - x[0])/5
let x_per_volt = (x[3] - x[2])/0.24
let sens_c_per_v = abs(x_per_volt/slope)
let x_low_supply = x[2]
let x_high_supply = x[3]
echo "x_low_supply = $&x_low_supply"
echo "x_high_supply = $&x_high_supply"
echo "sens_c_per_v = $&sens_c_per_v"
.endc
.end
