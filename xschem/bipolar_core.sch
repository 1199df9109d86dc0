v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -480 0 0 {name=p1 lab=vdd}
C {ipin.sym} -700 -460 0 0 {name=p2 lab=vss}
C {ipin.sym} -700 -440 0 0 {name=p30 lab=src0}
C {ipin.sym} -700 -420 0 0 {name=p31 lab=src1}
C {ipin.sym} -700 -400 0 0 {name=p32 lab=src2}
C {ipin.sym} -700 -380 0 0 {name=p33 lab=src3}
C {ipin.sym} -700 -360 0 0 {name=p34 lab=src4}
C {ipin.sym} -700 -340 0 0 {name=p35 lab=src5}
C {ipin.sym} -700 -320 0 0 {name=p50 lab=dem0}
C {ipin.sym} -700 -300 0 0 {name=p51 lab=dem1}
C {ipin.sym} -700 -280 0 0 {name=p52 lab=dem2}
C {ipin.sym} -700 -260 0 0 {name=p53 lab=dem3}
C {ipin.sym} -700 -240 0 0 {name=p54 lab=dem4}
C {ipin.sym} -700 -220 0 0 {name=p55 lab=dem5}
C {ipin.sym} -700 -200 0 0 {name=p6 lab=inv}
C {ipin.sym} -700 -180 0 0 {name=p7 lab=mv}
C {iopin.sym} -700 -160 0 0 {name=p8 lab=vq}
C {iopin.sym} -700 -140 0 0 {name=p9 lab=vpark}
T {single-device dVBE core: q carries I in az and 5I in mv, the other sources go to the dump} -400 -640 0 0 0.4 0.4 {}
T {dem picks the single source, one step per cycle over the six} -400 -600 0 0 0.3 0.3 {}
T {p = mv xor inv swaps the two buses between q and the dump} -400 -570 0 0 0.3 0.3 {}
T {source steering} 0 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -440 0 0 {name=MS[0:5] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {0.5/0.13: 20 mV at 5 x 200 nA, pmos so an off switch sees vgs > 0; wells on vpark, since a p+ edge on q's path in a well at vdd leaks 0.1 to 0.2 na at ff_hot} 90 -480 0 0 0.2 0.2 {}
C {lab_pin.sym} 60 -470 0 1 {name=l1 lab=src0,src1,src2,src3,src4,src5}
C {lab_pin.sym} 20 -440 0 0 {name=l2 lab=demb0,demb1,demb2,demb3,demb4,demb5}
C {lab_pin.sym} 60 -410 0 1 {name=l3 lab=single}
C {lab_pin.sym} 60 -440 0 1 {name=l4 lab=vpark}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -340 0 0 {name=MF[0:5] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 60 -370 0 1 {name=l5 lab=src0,src1,src2,src3,src4,src5}
C {lab_pin.sym} 20 -340 0 0 {name=l6 lab=dem0,dem1,dem2,dem3,dem4,dem5}
C {lab_pin.sym} 60 -310 0 1 {name=l7 lab=five}
C {lab_pin.sym} 60 -340 0 1 {name=l8 lab=vpark}
T {dem complements} 0 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -180 0 0 {name=MDP[0:5] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 60 -210 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 20 -180 0 0 {name=l10 lab=dem0,dem1,dem2,dem3,dem4,dem5}
C {lab_pin.sym} 60 -150 0 1 {name=l11 lab=demb0,demb1,demb2,demb3,demb4,demb5}
C {lab_pin.sym} 60 -180 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -90 0 0 {name=MDN[0:5] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 60 -120 0 1 {name=l13 lab=demb0,demb1,demb2,demb3,demb4,demb5}
C {lab_pin.sym} 20 -90 0 0 {name=l14 lab=dem0,dem1,dem2,dem3,dem4,dem5}
C {lab_pin.sym} 60 -60 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 60 -90 0 1 {name=l16 lab=vss}
T {bus to q or dump} 400 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -440 0 0 {name=MSQ l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {1/0.13: carries up to 1 uA, vgs down to -0.45 V at 125 C} 490 -480 0 0 0.2 0.2 {}
C {lab_pin.sym} 460 -470 0 1 {name=l17 lab=single}
C {lab_pin.sym} 420 -440 0 0 {name=l18 lab=p}
C {lab_pin.sym} 460 -410 0 1 {name=l19 lab=vq}
C {lab_pin.sym} 460 -440 0 1 {name=l20 lab=vpark}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -340 0 0 {name=MSD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 460 -370 0 1 {name=l21 lab=single}
C {lab_pin.sym} 420 -340 0 0 {name=l22 lab=pb}
C {lab_pin.sym} 460 -310 0 1 {name=l23 lab=dump}
C {lab_pin.sym} 460 -340 0 1 {name=l24 lab=vpark}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -240 0 0 {name=MFQ l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 460 -270 0 1 {name=l25 lab=five}
C {lab_pin.sym} 420 -240 0 0 {name=l26 lab=pb}
C {lab_pin.sym} 460 -210 0 1 {name=l27 lab=vq}
C {lab_pin.sym} 460 -240 0 1 {name=l28 lab=vpark}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -140 0 0 {name=MFD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 460 -170 0 1 {name=l29 lab=five}
C {lab_pin.sym} 420 -140 0 0 {name=l30 lab=p}
C {lab_pin.sym} 460 -110 0 1 {name=l31 lab=dump}
C {lab_pin.sym} 460 -140 0 1 {name=l32 lab=vpark}
T {bipolar devices, each a separate instance; self-heating off: a few mK at 0.5 uW, and it stalls the solver when cold} 800 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 840 -440 0 0 {name=QQ model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
T {q: the measured device} 890 -470 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 -470 0 1 {name=l33 lab=vq}
C {lab_pin.sym} 820 -440 0 0 {name=l34 lab=vq}
C {lab_pin.sym} 860 -410 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 860 -440 0 1 {name=l36 lab=vss}
C {sg13g2_pr/npn13G2.sym} 840 -340 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
T {dump: keeps every source in saturation} 890 -370 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 -370 0 1 {name=l37 lab=dump}
C {lab_pin.sym} 820 -340 0 0 {name=l38 lab=dump}
C {lab_pin.sym} 860 -310 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 860 -340 0 1 {name=l40 lab=vss}
C {sg13g2_pr/npn13G2.sym} 840 -240 0 0 {name=QP model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
T {park: holds unselected units near VBE(I)} 890 -270 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 -270 0 1 {name=l41 lab=vpark}
C {lab_pin.sym} 820 -240 0 0 {name=l42 lab=vpark}
C {lab_pin.sym} 860 -210 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 860 -240 0 1 {name=l44 lab=vss}
T {p = mv xor inv} 0 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 120 0 0 {name=MIP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 60 90 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 20 120 0 0 {name=l48 lab=mv}
C {lab_pin.sym} 60 150 0 1 {name=l49 lab=mvb}
C {lab_pin.sym} 60 120 0 1 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 210 0 0 {name=MIN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 60 180 0 1 {name=l51 lab=mvb}
C {lab_pin.sym} 20 210 0 0 {name=l52 lab=mv}
C {lab_pin.sym} 60 240 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 60 210 0 1 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 120 0 0 {name=MIP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 260 90 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 220 120 0 0 {name=l56 lab=inv}
C {lab_pin.sym} 260 150 0 1 {name=l57 lab=invb}
C {lab_pin.sym} 260 120 0 1 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 210 0 0 {name=MIN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 260 180 0 1 {name=l59 lab=invb}
C {lab_pin.sym} 220 210 0 0 {name=l60 lab=inv}
C {lab_pin.sym} 260 240 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 260 210 0 1 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 120 0 0 {name=MXN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {passes mv while inv = 0} 490 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 460 90 0 1 {name=l63 lab=mv}
C {lab_pin.sym} 420 120 0 0 {name=l64 lab=invb}
C {lab_pin.sym} 460 150 0 1 {name=l65 lab=p}
C {lab_pin.sym} 460 120 0 1 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 210 0 0 {name=MXP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 460 180 0 1 {name=l67 lab=mv}
C {lab_pin.sym} 420 210 0 0 {name=l68 lab=inv}
C {lab_pin.sym} 460 240 0 1 {name=l69 lab=p}
C {lab_pin.sym} 460 210 0 1 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 120 0 0 {name=MXN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {passes mvb while inv = 1} 690 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 90 0 1 {name=l71 lab=mvb}
C {lab_pin.sym} 620 120 0 0 {name=l72 lab=inv}
C {lab_pin.sym} 660 150 0 1 {name=l73 lab=p}
C {lab_pin.sym} 660 120 0 1 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 210 0 0 {name=MXP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 180 0 1 {name=l75 lab=mvb}
C {lab_pin.sym} 620 210 0 0 {name=l76 lab=invb}
C {lab_pin.sym} 660 240 0 1 {name=l77 lab=p}
C {lab_pin.sym} 660 210 0 1 {name=l78 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 120 0 0 {name=MIP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 90 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 820 120 0 0 {name=l80 lab=p}
C {lab_pin.sym} 860 150 0 1 {name=l81 lab=pb}
C {lab_pin.sym} 860 120 0 1 {name=l82 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 210 0 0 {name=MIN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 180 0 1 {name=l83 lab=pb}
C {lab_pin.sym} 820 210 0 0 {name=l84 lab=p}
C {lab_pin.sym} 860 240 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 860 210 0 1 {name=l86 lab=vss}
T {wire loads} 0 300 0 0 0.3 0.3 {}
C {devices/capa.sym} 40 380 0 0 {name=CW1 value=20f lvs_ignore=open}
C {lab_pin.sym} 40 350 0 1 {name=l87 lab=vq}
C {lab_pin.sym} 40 410 0 1 {name=l88 lab=vss}
C {devices/capa.sym} 140 380 0 0 {name=CW2 value=10f lvs_ignore=open}
C {lab_pin.sym} 140 350 0 1 {name=l89 lab=vpark}
C {lab_pin.sym} 140 410 0 1 {name=l90 lab=vss}
C {devices/capa.sym} 240 380 0 0 {name=CW3 value=5f lvs_ignore=open}
C {lab_pin.sym} 240 350 0 1 {name=l91 lab=single}
C {lab_pin.sym} 240 410 0 1 {name=l92 lab=vss}
C {devices/capa.sym} 340 380 0 0 {name=CW4 value=5f lvs_ignore=open}
C {lab_pin.sym} 340 350 0 1 {name=l93 lab=five}
C {lab_pin.sym} 340 410 0 1 {name=l94 lab=vss}
C {devices/capa.sym} 440 380 0 0 {name=CWL1 value=1f lvs_ignore=open}
C {lab_pin.sym} 440 350 0 1 {name=l301 lab=p}
C {lab_pin.sym} 440 410 0 1 {name=l302 lab=vss}
C {devices/capa.sym} 540 380 0 0 {name=CWL2 value=1f lvs_ignore=open}
C {lab_pin.sym} 540 350 0 1 {name=l303 lab=pb}
C {lab_pin.sym} 540 410 0 1 {name=l304 lab=vss}
C {devices/capa.sym} 640 380 0 0 {name=CWL3 value=1f lvs_ignore=open}
C {lab_pin.sym} 640 350 0 1 {name=l305 lab=mvb}
C {lab_pin.sym} 640 410 0 1 {name=l306 lab=vss}
C {devices/capa.sym} 740 380 0 0 {name=CWL4 value=1f lvs_ignore=open}
C {lab_pin.sym} 740 350 0 1 {name=l307 lab=invb}
C {lab_pin.sym} 740 410 0 1 {name=l308 lab=vss}
T {1 ff on each gate-logic node: with junction capacitance alone, newton swung them by volts at the mv edge} 440 440 0 0 0.2 0.2 {}
