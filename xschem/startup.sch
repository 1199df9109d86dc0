v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -380 -300 0 0 {name=p1 lab=vdd}
C {ipin.sym} -380 -280 0 0 {name=p2 lab=vss}
C {iopin.sym} -360 -260 0 0 {name=p3 lab=vp}
T {a copy of the loop current against a sink that needs no loop: zero loop current always reads as off} -380 -420 0 0 0.3 0.3 {}
T {no capacitor holds the state, so a dip, a brown-out or a slow ramp restarts the loop} -380 -390 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MS l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=vp}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=s}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
T {four units of loop current by w/l, 16 ff on vp: one unit alone lost to the sink at ff, 1.32 v, -40 c} -60 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -80 0 0 {name=MK1 l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -110 0 1 {name=l5 lab=s}
C {lab_pin.sym} -20 -80 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 20 -50 0 1 {name=l7 lab=k1}
C {lab_pin.sym} 20 -80 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 40 0 0 {name=MK2 l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 10 0 1 {name=l9 lab=k1}
C {lab_pin.sym} -20 40 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 20 70 0 1 {name=l11 lab=k2}
C {lab_pin.sym} 20 40 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=MK3 l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 130 0 1 {name=l13 lab=k2}
C {lab_pin.sym} -20 160 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 20 190 0 1 {name=l15 lab=k3}
C {lab_pin.sym} 20 160 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 280 0 0 {name=MK4 l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 250 0 1 {name=l17 lab=k3}
C {lab_pin.sym} -20 280 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 20 310 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 280 0 1 {name=l20 lab=vss}
T {sink: four thick-oxide 0.3 x 40 um in series, gates on vdd:} 60 -110 0 0 0.2 0.2 {}
T {11 na at ss_cold, 28 na at tt, 51 na at ff, 1.32 v, -40 c: trips at 0.06 to 0.27 of the loop current} 60 -90 0 0 0.2 0.2 {}
T {once the loop runs this is the whole static current} 60 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MIP l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -230 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 280 -200 0 0 {name=l22 lab=s}
C {lab_pin.sym} 320 -170 0 1 {name=l23 lab=on}
C {lab_pin.sym} 320 -200 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -80 0 0 {name=MIN l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -110 0 1 {name=l25 lab=on}
C {lab_pin.sym} 280 -80 0 0 {name=l26 lab=s}
C {lab_pin.sym} 320 -50 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 320 -80 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -200 0 0 {name=MPD l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 -230 0 1 {name=l29 lab=vp}
C {lab_pin.sym} 680 -200 0 0 {name=l30 lab=on}
C {lab_pin.sym} 720 -170 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 720 -200 0 1 {name=l32 lab=vss}
T {pull-down 20 to 65 ua: after a brown-out the amplifier's miller node stays low and its output} 740 -280 0 0 0.2 0.2 {}
T {stage holds vp near vdd with no bias; thick oxide leaks under 0.1 na once off} 740 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 -200 0 0 {name=C1
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X}
T {37 ff: slows the fast loop from on through vp and ms back to s; the sink empties it in 2 to 5 us} 460 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 -230 0 0 {name=l50 lab=s}
C {lab_pin.sym} 500 -170 0 0 {name=l51 lab=vss}
C {devices/capa.sym} 900 -200 0 0 {name=C2 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 900 -230 0 0 {name=l33 lab=s}
C {lab_pin.sym} 900 -170 0 0 {name=l34 lab=vss}
