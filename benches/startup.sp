bias loop start-up from a supply ramp and restart after supply disturbances

* 10 us ramp, then a dip to 0.3 v, a brown-out to 0.7 v and a slow 100 us ramp from zero;
* each return edge takes 100 ns
vsup vsupply 0 pwl(0 0 10u {vdd} 70u {vdd} 70.1u 0.3 90u 0.3 90.1u {vdd}
+ 160u {vdd} 160.1u 0.7 180u 0.7 180.1u {vdd} 280u {vdd} 280.1u 0 290u 0 390u {vdd})
rsup vsupply vdd 10
vchop chopsrc 0 0
rchop chopsrc chop 1k

* the blocks of frontend, with meters on the supply and the vp pin of the start-up circuit
vstartup_supply vdd vdd_startup 0
xstartup vdd_startup 0 vp_startup startup
vstartup_vp vp_startup vp 0
xamp vdd 0 a b vp chop bias_amp
xcore a b 0 bias_core
xsources vdd 0 vp a b src0 src1 src2 src3 src4 src5 ipark ibias_ota ibias_vcm ibias_clk
+ current_sources

* 100 na drawn from vp before the last disturbance gives the amplifier transconductance at vp
iprobe vp 0 pwl(0 0 250u 0 251u 100n 280u 100n 280.1u 0)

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
save vdd a b vp xcore.c1 xstartup.s xstartup.on vstartup_supply#branch vstartup_vp#branch
tran 10n 460u 0 30n

* the drop across the core resistor is the ia branch current times a fixed r
let vr = v(a) - v(xcore.c1)
meas tran vr_final avg vr from=60u to=70u
meas tran vr_end avg vr from=240u to=250u
let outside = abs(vr - vr_final) gt 0.01 * abs(vr_final)

* last time outside the band, from the start and from each return edge
let t_start = abs(vecmax(outside * (time le 70u) * time)) * 1e6
let t_dip = abs(vecmax(outside * (time ge 90.1u) * (time le 160u) * (time - 90.1u))) * 1e6
let t_brownout = abs(vecmax(outside * (time ge 180.1u) * (time le 250u) * (time - 180.1u))) * 1e6
let t_ramp = abs(vecmax(outside * (time ge 390u) * (time le 460u) * (time - 390u))) * 1e6
let t_restart = max(max(t_dip, t_brownout), t_ramp)

* current of the start-up circuit once the loop runs, and the input shift per ampere at vp
let vab = v(a) - v(b)
meas tran vab_before avg vab from=245u to=250u
meas tran vab_probe avg vab from=275u to=280u
meas tran i_vp avg vstartup_vp#branch from=240u to=250u
meas tran i_startup avg vstartup_supply#branch from=240u to=250u
let ohms_at_vp = abs(vab_probe - vab_before) / 100n
let error_uv = abs(i_vp) * ohms_at_vp * 1e6
let i_startup_na = i_startup * 1e9

* a loop that never ran or ran away, or a run cut short, fails every figure instead of reading as
* settled; the error needs the loop back at its working point before the probe
let ran = (vr_final gt 0.02) * (vr_final lt 0.1) * (vecmax(time) ge 459.9u)
let back = ran * (abs(vr_end - vr_final) lt 0.01 * vr_final)
let t_start = t_start * ran + 1000 * (1 - ran)
let t_restart = t_restart * ran + 1000 * (1 - ran)
let error_uv = error_uv * back + 1000 * (1 - back)
let vr_mv = vr_final * 1e3
echo "t_start_us = $&t_start"
echo "t_restart_us = $&t_restart"
echo "startup_error_uv = $&error_uv"
echo "vr_mv = $&vr_mv"
echo "t_dip_us = $&t_dip"
echo "t_brownout_us = $&t_brownout"
echo "t_ramp_us = $&t_ramp"
echo "startup_current_na = $&i_startup_na"
echo "ohms_at_vp = $&ohms_at_vp"
.endc
.end
