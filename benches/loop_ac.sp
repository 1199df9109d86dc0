bias loop gain in each chop phase
* the loop is broken at the amplifier output by a zero-volt source (vprobe)
* and a zero-amp source (iprobe); the two ac runs give the loop gain without
* disturbing the operating point

* supply ramps from zero in each phase so the start-up circuit sets the operating point
vsup vsupply 0 dc {vdd} pwl(0 0 10u {vdd})
rsup vsupply vdd 10

vchop chopsrc 0 0
rchop chopsrc chop 1k

xstartup vdd 0 vp startup
xamp vdd 0 a b vpamp chop bias_amp
xcore a b 0 bias_core
xsources vdd 0 vp a b src0 src1 src2 src3 src4 src5 ipark ibias_ota ibias_vcm ibias_clk current_sources
vprobe vp vpamp dc 0 ac 0
iprobe 0 vpamp dc 0 ac 0

* dc hold for the ac operating point: vp is pinned through 1 GH to the value
* it settled to in the transient, so newton starts on the running loop
vhold hold 0 0
lhold hold vp 1e9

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
foreach phase 0 1
  if $phase = 1
    alter vchop dc = $vtopv
  end
  alter vhold dc = 0
  tran 20n 80u 0 30n
  let t_end = time[length(time) - 1]
  if t_end lt 79.99u
    echo "loop_ac: transient of chop phase $phase stopped at $&t_end s"
    quit 1
  end
  let vtop = v(vsupply)[length(v(vsupply)) - 1]
  set vtopv = "$&vtop"
  let vpend = v(vp)[length(v(vp)) - 1]
  alter vhold dc = $&vpend
  op

  * run 1: voltage injection
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 20 1k 100meg
  set vplot = $curplot
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 20 1k 100meg

  * solve the two runs for the driver gain and both impedances at the break
  let v1 = {$vplot}.v(vp)
  let i1 = -{$vplot}.i(vprobe)
  let v2 = v(vp)
  let i2 = -i(vprobe)
  let det = v1 * (1 - i2) + i1 * v2
  let gain = ((v1 - 1) * (1 - i2) + i1 * v2) / det
  let zdrive = (v1 * v2 - (v1 - 1) * v2) / det
  let zload = v2 / i2
  let loop = -gain * zload / (zload + zdrive)
  let loopdb = db(loop)
  let loopdeg = 180 / pi * cph(loop)
  let f_end = real(frequency[length(frequency) - 1])
  if f_end lt 99.9meg
    echo "loop_ac: ac run of chop phase $phase stopped at $&f_end Hz"
    quit 1
  end

  * a failed meas keeps the value of the previous phase, so clear both first
  let crossover = -1
  let phase_at = 1000
  meas ac crossover when loopdb=0
  meas ac phase_at find loopdeg at=crossover
  if (crossover le 0) | (phase_at ge 1000)
    echo "loop_ac: no unity-gain crossover in chop phase $phase"
    quit 1
  end
  let pm = 180 + phase_at
  let ugf = crossover / 1e3
  echo "pm_deg = $&pm"
  echo "ugf_khz = $&ugf"
end
.endc
.end
