v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -380 -400 0 0 {name=p1 lab=vdd}
C {ipin.sym} -380 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -380 -360 0 0 {name=p3 lab=vp}
C {iopin.sym} -360 -340 0 0 {name=p4 lab=ia}
C {iopin.sym} -360 -320 0 0 {name=p5 lab=ib5}
C {iopin.sym} -360 -300 0 0 {name=p6 lab=src0}
C {iopin.sym} -360 -280 0 0 {name=p7 lab=src1}
C {iopin.sym} -360 -260 0 0 {name=p8 lab=src2}
C {iopin.sym} -360 -240 0 0 {name=p9 lab=src3}
C {iopin.sym} -360 -220 0 0 {name=p10 lab=src4}
C {iopin.sym} -360 -200 0 0 {name=p11 lab=src5}
C {iopin.sym} -360 -180 0 0 {name=p12 lab=ipark}
C {iopin.sym} -360 -140 0 0 {name=p14 lab=ibias_ota}
C {iopin.sym} -360 -120 0 0 {name=p15 lab=ibias_vcm}
C {iopin.sym} -360 -100 0 0 {name=p16 lab=ibias_clk}
T {13 matched units, 4 x 4 um: near weak inversion for loop gain, 64 ff each on vp} 0 -320 0 0 0.3 0.3 {}
T {vsd down to 0.25 v at 1.08 v and -40 c still saturates them} 0 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MU0 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=vp}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=ia}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -200 0 0 {name=MU1 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 140 -230 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 100 -200 0 0 {name=l6 lab=vp}
C {lab_pin.sym} 140 -170 0 1 {name=l7 lab=ib5}
C {lab_pin.sym} 140 -200 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -200 0 0 {name=MU2 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 260 -230 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 220 -200 0 0 {name=l10 lab=vp}
C {lab_pin.sym} 260 -170 0 1 {name=l11 lab=ib5}
C {lab_pin.sym} 260 -200 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -200 0 0 {name=MU3 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 380 -230 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 340 -200 0 0 {name=l14 lab=vp}
C {lab_pin.sym} 380 -170 0 1 {name=l15 lab=ib5}
C {lab_pin.sym} 380 -200 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -200 0 0 {name=MU4 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 500 -230 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 460 -200 0 0 {name=l18 lab=vp}
C {lab_pin.sym} 500 -170 0 1 {name=l19 lab=ib5}
C {lab_pin.sym} 500 -200 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MU5 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -230 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 580 -200 0 0 {name=l22 lab=vp}
C {lab_pin.sym} 620 -170 0 1 {name=l23 lab=ib5}
C {lab_pin.sym} 620 -200 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -200 0 0 {name=MS0 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 -230 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 700 -200 0 0 {name=l26 lab=vp}
C {lab_pin.sym} 740 -170 0 1 {name=l27 lab=src0}
C {lab_pin.sym} 740 -200 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -200 0 0 {name=MS1 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 -230 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 820 -200 0 0 {name=l30 lab=vp}
C {lab_pin.sym} 860 -170 0 1 {name=l31 lab=src1}
C {lab_pin.sym} 860 -200 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -200 0 0 {name=MS2 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 -230 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 940 -200 0 0 {name=l34 lab=vp}
C {lab_pin.sym} 980 -170 0 1 {name=l35 lab=src2}
C {lab_pin.sym} 980 -200 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -200 0 0 {name=MS3 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1100 -230 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1060 -200 0 0 {name=l38 lab=vp}
C {lab_pin.sym} 1100 -170 0 1 {name=l39 lab=src3}
C {lab_pin.sym} 1100 -200 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MS4 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -230 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1180 -200 0 0 {name=l42 lab=vp}
C {lab_pin.sym} 1220 -170 0 1 {name=l43 lab=src4}
C {lab_pin.sym} 1220 -200 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -200 0 0 {name=MS5 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1340 -230 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1300 -200 0 0 {name=l46 lab=vp}
C {lab_pin.sym} 1340 -170 0 1 {name=l47 lab=src5}
C {lab_pin.sym} 1340 -200 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -200 0 0 {name=MPK l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1460 -230 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1420 -200 0 0 {name=l50 lab=vp}
C {lab_pin.sym} 1460 -170 0 1 {name=l51 lab=ipark}
C {lab_pin.sym} 1460 -200 0 1 {name=l52 lab=vdd}
T {bias leaves as currents, one branch per consumer group, each into a diode of its own:} 1540 -320 0 0 0.2 0.2 {}
T {no clocked block shares a gate line with the loop or the integrator} 1540 -300 0 0 0.2 0.2 {}
T {half units, 2 x 4 um, keep the gate load on vp near 15 units} 1540 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -200 0 0 {name=MBO l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 -230 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1660 -200 0 0 {name=l58 lab=vp}
C {lab_pin.sym} 1700 -170 0 1 {name=l59 lab=ibias_ota}
C {lab_pin.sym} 1700 -200 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -200 0 0 {name=MBV l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 -230 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1780 -200 0 0 {name=l62 lab=vp}
C {lab_pin.sym} 1820 -170 0 1 {name=l63 lab=ibias_vcm}
C {lab_pin.sym} 1820 -200 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -200 0 0 {name=MBC l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1940 -230 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1900 -200 0 0 {name=l68 lab=vp}
C {lab_pin.sym} 1940 -170 0 1 {name=l69 lab=ibias_clk}
C {lab_pin.sym} 1940 -200 0 1 {name=l70 lab=vdd}
C {devices/capa.sym} 0 0 0 0 {name=C1 m=1 value=20f lvs_ignore=open}
C {lab_pin.sym} 0 -30 0 0 {name=l71 lab=vp}
C {lab_pin.sym} 0 30 0 0 {name=l72 lab=vss}
