v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {iopin.sym} -380 -260 0 0 {name=p3 lab=vq}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=mv}
C {ipin.sym} -400 -220 0 0 {name=p5 lab=inv}
C {iopin.sym} -380 -200 0 0 {name=p6 lab=lv}
T {left plate of unit 0: vq while p = 0, ground while p = 1} -400 -380 0 0 0.4 0.4 {}
T {p = mv xor inv} 0 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -260 0 0 {name=MIP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 60 -290 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -260 0 0 {name=l2 lab=mv}
C {lab_pin.sym} 60 -230 0 1 {name=l3 lab=mvb}
C {lab_pin.sym} 60 -260 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -170 0 0 {name=MIN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 60 -200 0 1 {name=l5 lab=mvb}
C {lab_pin.sym} 20 -170 0 0 {name=l6 lab=mv}
C {lab_pin.sym} 60 -140 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 60 -170 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -260 0 0 {name=MIP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 260 -290 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 220 -260 0 0 {name=l10 lab=inv}
C {lab_pin.sym} 260 -230 0 1 {name=l11 lab=invb}
C {lab_pin.sym} 260 -260 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -170 0 0 {name=MIN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 260 -200 0 1 {name=l13 lab=invb}
C {lab_pin.sym} 220 -170 0 0 {name=l14 lab=inv}
C {lab_pin.sym} 260 -140 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 260 -170 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -260 0 0 {name=MXN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {passes mv while inv = 0} 490 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 460 -290 0 1 {name=l17 lab=mv}
C {lab_pin.sym} 420 -260 0 0 {name=l18 lab=invb}
C {lab_pin.sym} 460 -230 0 1 {name=l19 lab=p}
C {lab_pin.sym} 460 -260 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -170 0 0 {name=MXP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 460 -200 0 1 {name=l21 lab=mv}
C {lab_pin.sym} 420 -170 0 0 {name=l22 lab=inv}
C {lab_pin.sym} 460 -140 0 1 {name=l23 lab=p}
C {lab_pin.sym} 460 -170 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -260 0 0 {name=MXN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {passes mvb while inv = 1} 690 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 -290 0 1 {name=l25 lab=mvb}
C {lab_pin.sym} 620 -260 0 0 {name=l26 lab=inv}
C {lab_pin.sym} 660 -230 0 1 {name=l27 lab=p}
C {lab_pin.sym} 660 -260 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -170 0 0 {name=MXP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 -200 0 1 {name=l29 lab=mvb}
C {lab_pin.sym} 620 -170 0 0 {name=l30 lab=invb}
C {lab_pin.sym} 660 -140 0 1 {name=l31 lab=p}
C {lab_pin.sym} 660 -170 0 1 {name=l32 lab=vdd}
T {switches} 0 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 20 0 0 {name=MVQ l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {pmos alone: off with its gate at vdd and vgs > 0; its p+ edges put up to 80 pA into vq at ff_hot} 90 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 60 -10 0 1 {name=l33 lab=vq}
C {lab_pin.sym} 20 20 0 0 {name=l34 lab=p}
C {lab_pin.sym} 60 50 0 1 {name=l35 lab=lv}
C {lab_pin.sym} 60 20 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 140 0 0 {name=MGND l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {thick oxide 0.3/1: off at vgs = 0 it leaks 4 pA at ff_hot, where 1/0.45 leaked 62 pA} 90 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 60 110 0 1 {name=l37 lab=lv}
C {lab_pin.sym} 20 140 0 0 {name=l38 lab=p}
C {lab_pin.sym} 60 170 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 60 140 0 1 {name=l40 lab=vss}
C {devices/capa.sym} 240 140 0 0 {name=CW1 value=5f lvs_ignore=open}
C {lab_pin.sym} 240 110 0 1 {name=l41 lab=lv}
C {lab_pin.sym} 240 170 0 1 {name=l42 lab=vss}
C {devices/capa.sym} 340 140 0 0 {name=CWL1 value=1f lvs_ignore=open}
C {lab_pin.sym} 340 110 0 1 {name=l301 lab=p}
C {lab_pin.sym} 340 170 0 1 {name=l302 lab=vss}
C {devices/capa.sym} 440 140 0 0 {name=CWL2 value=1f lvs_ignore=open}
C {lab_pin.sym} 440 110 0 1 {name=l303 lab=mvb}
C {lab_pin.sym} 440 170 0 1 {name=l304 lab=vss}
C {devices/capa.sym} 540 140 0 0 {name=CWL3 value=1f lvs_ignore=open}
C {lab_pin.sym} 540 110 0 1 {name=l305 lab=invb}
C {lab_pin.sym} 540 170 0 1 {name=l306 lab=vss}
T {1 ff on each gate-logic node: with junction capacitance alone, newton swung them by volts at the mv edge} 340 200 0 0 0.2 0.2 {}
