v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -900 0 0 {name=p1 lab=vdd}
C {ipin.sym} -600 -880 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -860 0 0 {name=p3 lab=inp}
C {ipin.sym} -600 -840 0 0 {name=p4 lab=inn}
C {ipin.sym} -600 -820 0 0 {name=p5 lab=strobe}
C {ipin.sym} -600 -800 0 0 {name=p6 lab=az}
C {opin.sym} -600 -780 0 0 {name=p7 lab=bs}
T {offset stored at the outputs of four low-gain stages in az, while inp and inn are equal; double-tail latch and sr latch after them; bs = 1 when inp > inn} -600 -1100 0 0 0.3 0.3 {}
T {each stage drives coupling caps whose far plates sit on vr through transmission gates while az is high; they open as az falls, a gate delay before the hold switch, so each stage keeps its own offset} -600 -1070 0 0 0.3 0.3 {}
T {static current in five branches of about 30 na each at tt (bias and four tails); the latch draws only at strobe} -600 -1040 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MBS l=200u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=vr}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
T {0.15/200 um, gate on vss: about 40 na at tt; an rhigh feed of that current would be about 10 mm long} 40 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=MBR l=8u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -230 0 1 {name=l5 lab=vr}
C {lab_pin.sym} 280 -200 0 0 {name=l6 lab=vr}
C {lab_pin.sym} 320 -170 0 1 {name=l7 lab=nb}
C {lab_pin.sym} 320 -200 0 1 {name=l8 lab=vss}
T {vr = nb + vgs, about 0.49 v at tt: reset level of every coupling node} 340 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=MBN l=8u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -230 0 1 {name=l9 lab=nb}
C {lab_pin.sym} 580 -200 0 0 {name=l10 lab=nb}
C {lab_pin.sym} 620 -170 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 620 -200 0 1 {name=l12 lab=vss}
T {nb: bias of the four tails} 640 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -200 0 0 {name=MAZN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -230 0 1 {name=l13 lab=azb}
C {lab_pin.sym} 880 -200 0 0 {name=l14 lab=az}
C {lab_pin.sym} 920 -170 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 920 -200 0 1 {name=l16 lab=vss}
T {azb: one inverter, so the pmos switches open one gate delay after az falls, one before the hold switch of int_switch} 940 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MAZP l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.153p ad=0.153p ps=1.58u pd=1.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -230 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1180 -200 0 0 {name=l18 lab=az}
C {lab_pin.sym} 1220 -170 0 1 {name=l19 lab=azb}
C {lab_pin.sym} 1220 -200 0 1 {name=l20 lab=vdd}
T {stage 1: nmos pair on inp and inn, diode load with a cross-coupled pair, gain about 6} 0 50 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M1P l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 370 0 1 {name=l21 lab=a1n}
C {lab_pin.sym} -20 400 0 0 {name=l22 lab=inp}
C {lab_pin.sym} 20 430 0 1 {name=l23 lab=tail1}
C {lab_pin.sym} 20 400 0 1 {name=l24 lab=vss}
T {2/1 um: its offset is stored, so it only has to stay linear} 40 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=M1N l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 370 0 1 {name=l25 lab=a1p}
C {lab_pin.sym} 280 400 0 0 {name=l26 lab=inn}
C {lab_pin.sym} 320 430 0 1 {name=l27 lab=tail1}
C {lab_pin.sym} 320 400 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 550 0 0 {name=MTAIL1 l=8u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 520 0 1 {name=l29 lab=tail1}
C {lab_pin.sym} 580 550 0 0 {name=l30 lab=nb}
C {lab_pin.sym} 620 580 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 620 550 0 1 {name=l32 lab=vss}
T {tail: a copy of the bias branch} 640 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MD1P l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 170 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=a1n}
C {lab_pin.sym} 20 230 0 1 {name=l35 lab=a1n}
C {lab_pin.sym} 20 200 0 1 {name=l36 lab=vdd}
T {diode 0.3/4 um beside a 0.21/4 um cross pair: gain from the ratio 0.7, far from latching over mismatch} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MX1P l=4u w=0.21u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.0714p ad=0.0714p ps=1.1u pd=1.1u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 170 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 280 200 0 0 {name=l38 lab=a1p}
C {lab_pin.sym} 320 230 0 1 {name=l39 lab=a1n}
C {lab_pin.sym} 320 200 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MX1N l=4u w=0.21u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.0714p ad=0.0714p ps=1.1u pd=1.1u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 170 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 580 200 0 0 {name=l42 lab=a1n}
C {lab_pin.sym} 620 230 0 1 {name=l43 lab=a1p}
C {lab_pin.sym} 620 200 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=MD1N l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 170 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 880 200 0 0 {name=l46 lab=a1p}
C {lab_pin.sym} 920 230 0 1 {name=l47 lab=a1p}
C {lab_pin.sym} 920 200 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1200 200 0 0 {name=CC1P
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=l49 lab=a1p}
C {lab_pin.sym} 1200 230 0 0 {name=l50 lab=y1p}
T {37 ff: holds the stage offset from the end of az} 1240 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 200 0 0 {name=CC1N
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1400 170 0 0 {name=l51 lab=a1n}
C {lab_pin.sym} 1400 230 0 0 {name=l52 lab=y1n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=MZ1P l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 470 0 1 {name=l53 lab=y1p}
C {lab_pin.sym} 1180 500 0 0 {name=l54 lab=az}
C {lab_pin.sym} 1220 530 0 1 {name=l55 lab=vr}
C {lab_pin.sym} 1220 500 0 1 {name=l56 lab=vss}
T {0.15/0.13 um nmos to vr, gate on az: off as az falls, before the hold switch} 1240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 500 0 0 {name=MZ1N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 470 0 1 {name=l57 lab=y1n}
C {lab_pin.sym} 1480 500 0 0 {name=l58 lab=az}
C {lab_pin.sym} 1520 530 0 1 {name=l59 lab=vr}
C {lab_pin.sym} 1520 500 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 500 0 0 {name=MW1P l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 470 0 1 {name=l61 lab=vr}
C {lab_pin.sym} 1780 500 0 0 {name=l62 lab=azb}
C {lab_pin.sym} 1820 530 0 1 {name=l63 lab=y1p}
C {lab_pin.sym} 1820 500 0 1 {name=l64 lab=vr}
T {pmos beside it, gate on azb, well on vr: vr reaches 0.67 v at ss_cold, where the nmos alone no longer conducts; its junctions sit at zero bias} 1840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 500 0 0 {name=MW1N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 470 0 1 {name=l65 lab=vr}
C {lab_pin.sym} 2080 500 0 0 {name=l66 lab=azb}
C {lab_pin.sym} 2120 530 0 1 {name=l67 lab=y1n}
C {lab_pin.sym} 2120 500 0 1 {name=l68 lab=vr}
T {stage 2, as stage 1} 0 750 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=M2P l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1070 0 1 {name=l69 lab=a2n}
C {lab_pin.sym} -20 1100 0 0 {name=l70 lab=y1p}
C {lab_pin.sym} 20 1130 0 1 {name=l71 lab=tail2}
C {lab_pin.sym} 20 1100 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1100 0 0 {name=M2N l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 1070 0 1 {name=l73 lab=a2p}
C {lab_pin.sym} 280 1100 0 0 {name=l74 lab=y1n}
C {lab_pin.sym} 320 1130 0 1 {name=l75 lab=tail2}
C {lab_pin.sym} 320 1100 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1250 0 0 {name=MTAIL2 l=8u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 1220 0 1 {name=l77 lab=tail2}
C {lab_pin.sym} 580 1250 0 0 {name=l78 lab=nb}
C {lab_pin.sym} 620 1280 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 620 1250 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MD2P l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 870 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l82 lab=a2n}
C {lab_pin.sym} 20 930 0 1 {name=l83 lab=a2n}
C {lab_pin.sym} 20 900 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 900 0 0 {name=MX2P l=4u w=0.21u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.0714p ad=0.0714p ps=1.1u pd=1.1u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 870 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 280 900 0 0 {name=l86 lab=a2p}
C {lab_pin.sym} 320 930 0 1 {name=l87 lab=a2n}
C {lab_pin.sym} 320 900 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=MX2N l=4u w=0.21u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.0714p ad=0.0714p ps=1.1u pd=1.1u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 870 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 580 900 0 0 {name=l90 lab=a2n}
C {lab_pin.sym} 620 930 0 1 {name=l91 lab=a2p}
C {lab_pin.sym} 620 900 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 900 0 0 {name=MD2N l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 870 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 880 900 0 0 {name=l94 lab=a2p}
C {lab_pin.sym} 920 930 0 1 {name=l95 lab=a2p}
C {lab_pin.sym} 920 900 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1200 900 0 0 {name=CC2P
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1200 870 0 0 {name=l97 lab=a2p}
C {lab_pin.sym} 1200 930 0 0 {name=l98 lab=y2p}
C {sg13g2_pr/cap_cmim.sym} 1400 900 0 0 {name=CC2N
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1400 870 0 0 {name=l99 lab=a2n}
C {lab_pin.sym} 1400 930 0 0 {name=l100 lab=y2n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MZ2P l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 1170 0 1 {name=l101 lab=y2p}
C {lab_pin.sym} 1180 1200 0 0 {name=l102 lab=az}
C {lab_pin.sym} 1220 1230 0 1 {name=l103 lab=vr}
C {lab_pin.sym} 1220 1200 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1200 0 0 {name=MZ2N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 1170 0 1 {name=l105 lab=y2n}
C {lab_pin.sym} 1480 1200 0 0 {name=l106 lab=az}
C {lab_pin.sym} 1520 1230 0 1 {name=l107 lab=vr}
C {lab_pin.sym} 1520 1200 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1200 0 0 {name=MW2P l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 1170 0 1 {name=l109 lab=vr}
C {lab_pin.sym} 1780 1200 0 0 {name=l110 lab=azb}
C {lab_pin.sym} 1820 1230 0 1 {name=l111 lab=y2p}
C {lab_pin.sym} 1820 1200 0 1 {name=l112 lab=vr}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1200 0 0 {name=MW2N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 1170 0 1 {name=l113 lab=vr}
C {lab_pin.sym} 2080 1200 0 0 {name=l114 lab=azb}
C {lab_pin.sym} 2120 1230 0 1 {name=l115 lab=y2n}
C {lab_pin.sym} 2120 1200 0 1 {name=l116 lab=vr}
T {stage 3, as stage 1} 0 1450 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=M3P l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1770 0 1 {name=l117 lab=a3n}
C {lab_pin.sym} -20 1800 0 0 {name=l118 lab=y2p}
C {lab_pin.sym} 20 1830 0 1 {name=l119 lab=tail3}
C {lab_pin.sym} 20 1800 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1800 0 0 {name=M3N l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 1770 0 1 {name=l121 lab=a3p}
C {lab_pin.sym} 280 1800 0 0 {name=l122 lab=y2n}
C {lab_pin.sym} 320 1830 0 1 {name=l123 lab=tail3}
C {lab_pin.sym} 320 1800 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1950 0 0 {name=MTAIL3 l=8u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 1920 0 1 {name=l125 lab=tail3}
C {lab_pin.sym} 580 1950 0 0 {name=l126 lab=nb}
C {lab_pin.sym} 620 1980 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 620 1950 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MD3P l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1570 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} -20 1600 0 0 {name=l130 lab=a3n}
C {lab_pin.sym} 20 1630 0 1 {name=l131 lab=a3n}
C {lab_pin.sym} 20 1600 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1600 0 0 {name=MX3P l=4u w=0.21u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.0714p ad=0.0714p ps=1.1u pd=1.1u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 1570 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 280 1600 0 0 {name=l134 lab=a3p}
C {lab_pin.sym} 320 1630 0 1 {name=l135 lab=a3n}
C {lab_pin.sym} 320 1600 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1600 0 0 {name=MX3N l=4u w=0.21u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.0714p ad=0.0714p ps=1.1u pd=1.1u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 1570 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 580 1600 0 0 {name=l138 lab=a3n}
C {lab_pin.sym} 620 1630 0 1 {name=l139 lab=a3p}
C {lab_pin.sym} 620 1600 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1600 0 0 {name=MD3N l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 1570 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 880 1600 0 0 {name=l142 lab=a3p}
C {lab_pin.sym} 920 1630 0 1 {name=l143 lab=a3p}
C {lab_pin.sym} 920 1600 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1200 1600 0 0 {name=CC3P
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1200 1570 0 0 {name=l145 lab=a3p}
C {lab_pin.sym} 1200 1630 0 0 {name=l146 lab=y3p}
C {sg13g2_pr/cap_cmim.sym} 1400 1600 0 0 {name=CC3N
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1400 1570 0 0 {name=l147 lab=a3n}
C {lab_pin.sym} 1400 1630 0 0 {name=l148 lab=y3n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1900 0 0 {name=MZ3P l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 1870 0 1 {name=l149 lab=y3p}
C {lab_pin.sym} 1180 1900 0 0 {name=l150 lab=az}
C {lab_pin.sym} 1220 1930 0 1 {name=l151 lab=vr}
C {lab_pin.sym} 1220 1900 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1900 0 0 {name=MZ3N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 1870 0 1 {name=l153 lab=y3n}
C {lab_pin.sym} 1480 1900 0 0 {name=l154 lab=az}
C {lab_pin.sym} 1520 1930 0 1 {name=l155 lab=vr}
C {lab_pin.sym} 1520 1900 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1900 0 0 {name=MW3P l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 1870 0 1 {name=l157 lab=vr}
C {lab_pin.sym} 1780 1900 0 0 {name=l158 lab=azb}
C {lab_pin.sym} 1820 1930 0 1 {name=l159 lab=y3p}
C {lab_pin.sym} 1820 1900 0 1 {name=l160 lab=vr}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1900 0 0 {name=MW3N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 1870 0 1 {name=l161 lab=vr}
C {lab_pin.sym} 2080 1900 0 0 {name=l162 lab=azb}
C {lab_pin.sym} 2120 1930 0 1 {name=l163 lab=y3n}
C {lab_pin.sym} 2120 1900 0 1 {name=l164 lab=vr}
T {stage 4, as stage 1; drives the latch inputs xp and xn} 0 2150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2500 0 0 {name=M4P l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 2470 0 1 {name=l1117 lab=a4n}
C {lab_pin.sym} -20 2500 0 0 {name=l1118 lab=y3p}
C {lab_pin.sym} 20 2530 0 1 {name=l1119 lab=tail4}
C {lab_pin.sym} 20 2500 0 1 {name=l1120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2500 0 0 {name=M4N l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 2470 0 1 {name=l1121 lab=a4p}
C {lab_pin.sym} 280 2500 0 0 {name=l1122 lab=y3n}
C {lab_pin.sym} 320 2530 0 1 {name=l1123 lab=tail4}
C {lab_pin.sym} 320 2500 0 1 {name=l1124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2650 0 0 {name=MTAIL4 l=8u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 2620 0 1 {name=l1125 lab=tail4}
C {lab_pin.sym} 580 2650 0 0 {name=l1126 lab=nb}
C {lab_pin.sym} 620 2680 0 1 {name=l1127 lab=vss}
C {lab_pin.sym} 620 2650 0 1 {name=l1128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2300 0 0 {name=MD4P l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 2270 0 1 {name=l1129 lab=vdd}
C {lab_pin.sym} -20 2300 0 0 {name=l1130 lab=a4n}
C {lab_pin.sym} 20 2330 0 1 {name=l1131 lab=a4n}
C {lab_pin.sym} 20 2300 0 1 {name=l1132 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2300 0 0 {name=MX4P l=4u w=0.21u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.0714p ad=0.0714p ps=1.1u pd=1.1u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 2270 0 1 {name=l1133 lab=vdd}
C {lab_pin.sym} 280 2300 0 0 {name=l1134 lab=a4p}
C {lab_pin.sym} 320 2330 0 1 {name=l1135 lab=a4n}
C {lab_pin.sym} 320 2300 0 1 {name=l1136 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2300 0 0 {name=MX4N l=4u w=0.21u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.0714p ad=0.0714p ps=1.1u pd=1.1u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 2270 0 1 {name=l1137 lab=vdd}
C {lab_pin.sym} 580 2300 0 0 {name=l1138 lab=a4n}
C {lab_pin.sym} 620 2330 0 1 {name=l1139 lab=a4p}
C {lab_pin.sym} 620 2300 0 1 {name=l1140 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2300 0 0 {name=MD4N l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 2270 0 1 {name=l1141 lab=vdd}
C {lab_pin.sym} 880 2300 0 0 {name=l1142 lab=a4p}
C {lab_pin.sym} 920 2330 0 1 {name=l1143 lab=a4p}
C {lab_pin.sym} 920 2300 0 1 {name=l1144 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1200 2300 0 0 {name=CC4P
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1200 2270 0 0 {name=l1145 lab=a4p}
C {lab_pin.sym} 1200 2330 0 0 {name=l1146 lab=xp}
C {sg13g2_pr/cap_cmim.sym} 1400 2300 0 0 {name=CC4N
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1400 2270 0 0 {name=l1147 lab=a4n}
C {lab_pin.sym} 1400 2330 0 0 {name=l1148 lab=xn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2600 0 0 {name=MZ4P l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 2570 0 1 {name=l1149 lab=xp}
C {lab_pin.sym} 1180 2600 0 0 {name=l1150 lab=az}
C {lab_pin.sym} 1220 2630 0 1 {name=l1151 lab=vr}
C {lab_pin.sym} 1220 2600 0 1 {name=l1152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2600 0 0 {name=MZ4N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 2570 0 1 {name=l1153 lab=xn}
C {lab_pin.sym} 1480 2600 0 0 {name=l1154 lab=az}
C {lab_pin.sym} 1520 2630 0 1 {name=l1155 lab=vr}
C {lab_pin.sym} 1520 2600 0 1 {name=l1156 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2600 0 0 {name=MW4P l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 2570 0 1 {name=l1157 lab=vr}
C {lab_pin.sym} 1780 2600 0 0 {name=l1158 lab=azb}
C {lab_pin.sym} 1820 2630 0 1 {name=l1159 lab=xp}
C {lab_pin.sym} 1820 2600 0 1 {name=l1160 lab=vr}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2600 0 0 {name=MW4N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 2570 0 1 {name=l1161 lab=vr}
C {lab_pin.sym} 2080 2600 0 0 {name=l1162 lab=azb}
C {lab_pin.sym} 2120 2630 0 1 {name=l1163 lab=xn}
C {lab_pin.sym} 2120 2600 0 1 {name=l1164 lab=vr}
T {clocks: sb enables the latch tail at once, clk starts the integrating stage three slow inverters later} 3000 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -200 0 0 {name=MS1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3020 -230 0 1 {name=k1 lab=sb}
C {lab_pin.sym} 2980 -200 0 0 {name=k2 lab=strobe}
C {lab_pin.sym} 3020 -170 0 1 {name=k3 lab=vss}
C {lab_pin.sym} 3020 -200 0 1 {name=k4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -400 0 0 {name=MS1P l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.153p ad=0.153p ps=1.58u pd=1.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3020 -430 0 1 {name=k5 lab=vdd}
C {lab_pin.sym} 2980 -400 0 0 {name=k6 lab=strobe}
C {lab_pin.sym} 3020 -370 0 1 {name=k7 lab=sb}
C {lab_pin.sym} 3020 -400 0 1 {name=k8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -200 0 0 {name=MS2N l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {0.15/0.5 um: slow inverters, a few 100 ps of delay} 3300 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 3320 -230 0 1 {name=k9 lab=d1}
C {lab_pin.sym} 3280 -200 0 0 {name=k10 lab=sb}
C {lab_pin.sym} 3320 -170 0 1 {name=k11 lab=vss}
C {lab_pin.sym} 3320 -200 0 1 {name=k12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -400 0 0 {name=MS2P l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3320 -430 0 1 {name=k13 lab=vdd}
C {lab_pin.sym} 3280 -400 0 0 {name=k14 lab=sb}
C {lab_pin.sym} 3320 -370 0 1 {name=k15 lab=d1}
C {lab_pin.sym} 3320 -400 0 1 {name=k16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -200 0 0 {name=MS3N l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3620 -230 0 1 {name=k17 lab=d2}
C {lab_pin.sym} 3580 -200 0 0 {name=k18 lab=d1}
C {lab_pin.sym} 3620 -170 0 1 {name=k19 lab=vss}
C {lab_pin.sym} 3620 -200 0 1 {name=k20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -400 0 0 {name=MS3P l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3620 -430 0 1 {name=k21 lab=vdd}
C {lab_pin.sym} 3580 -400 0 0 {name=k22 lab=d1}
C {lab_pin.sym} 3620 -370 0 1 {name=k23 lab=d2}
C {lab_pin.sym} 3620 -400 0 1 {name=k24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 -200 0 0 {name=MS4N l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3920 -230 0 1 {name=k25 lab=clk}
C {lab_pin.sym} 3880 -200 0 0 {name=k26 lab=d2}
C {lab_pin.sym} 3920 -170 0 1 {name=k27 lab=vss}
C {lab_pin.sym} 3920 -200 0 1 {name=k28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -400 0 0 {name=MS4P l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3920 -430 0 1 {name=k29 lab=vdd}
C {lab_pin.sym} 3880 -400 0 0 {name=k30 lab=d2}
C {lab_pin.sym} 3920 -370 0 1 {name=k31 lab=clk}
C {lab_pin.sym} 3920 -400 0 1 {name=k32 lab=vdd}
T {integrating stage: separate tails, pinned at vdd while strobe is low} 3000 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 450 0 0 {name=MPT1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3020 420 0 1 {name=k45 lab=vdd}
C {lab_pin.sym} 2980 450 0 0 {name=k46 lab=clk}
C {lab_pin.sym} 3020 480 0 1 {name=k47 lab=t1}
C {lab_pin.sym} 3020 450 0 1 {name=k48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 450 0 0 {name=MPT2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3320 420 0 1 {name=k49 lab=vdd}
C {lab_pin.sym} 3280 450 0 0 {name=k50 lab=clk}
C {lab_pin.sym} 3320 480 0 1 {name=k51 lab=t2}
C {lab_pin.sym} 3320 450 0 1 {name=k52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 800 0 0 {name=MT1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {tails 0.5 um} 3040 830 0 0 0.2 0.2 {}
C {lab_pin.sym} 3020 770 0 1 {name=k53 lab=t1}
C {lab_pin.sym} 2980 800 0 0 {name=k54 lab=clk}
C {lab_pin.sym} 3020 830 0 1 {name=k55 lab=vss}
C {lab_pin.sym} 3020 800 0 1 {name=k56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 800 0 0 {name=MT2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3320 770 0 1 {name=k57 lab=t2}
C {lab_pin.sym} 3280 800 0 0 {name=k58 lab=clk}
C {lab_pin.sym} 3320 830 0 1 {name=k59 lab=vss}
C {lab_pin.sym} 3320 800 0 1 {name=k60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 650 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {input pair 2/0.13 um: its offset divides by the gain of the four stages in front} 2740 680 0 0 0.2 0.2 {}
C {lab_pin.sym} 3020 620 0 1 {name=k61 lab=fn}
C {lab_pin.sym} 2980 650 0 0 {name=k62 lab=xp}
C {lab_pin.sym} 3020 680 0 1 {name=k63 lab=t1}
C {lab_pin.sym} 3020 650 0 1 {name=k64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 650 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3320 620 0 1 {name=k65 lab=fp}
C {lab_pin.sym} 3280 650 0 0 {name=k66 lab=xn}
C {lab_pin.sym} 3320 680 0 1 {name=k67 lab=t2}
C {lab_pin.sym} 3320 650 0 1 {name=k68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 450 0 0 {name=MR1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {precharge} 3640 420 0 0 0.2 0.2 {}
C {lab_pin.sym} 3620 420 0 1 {name=k69 lab=vdd}
C {lab_pin.sym} 3580 450 0 0 {name=k70 lab=clk}
C {lab_pin.sym} 3620 480 0 1 {name=k71 lab=fn}
C {lab_pin.sym} 3620 450 0 1 {name=k72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 450 0 0 {name=MR2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3920 420 0 1 {name=k73 lab=vdd}
C {lab_pin.sym} 3880 450 0 0 {name=k74 lab=clk}
C {lab_pin.sym} 3920 480 0 1 {name=k75 lab=fp}
C {lab_pin.sym} 3920 450 0 1 {name=k76 lab=vdd}
T {latch: pmos tail on sb, cross-coupled pair, nmos m11/m12 hold the outputs low until fn/fp fall} 4200 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 150 0 0 {name=MQ l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4420 120 0 1 {name=k77 lab=vdd}
C {lab_pin.sym} 4380 150 0 0 {name=k78 lab=sb}
C {lab_pin.sym} 4420 180 0 1 {name=k79 lab=s2}
C {lab_pin.sym} 4420 150 0 1 {name=k80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 350 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4220 320 0 1 {name=k81 lab=s2}
C {lab_pin.sym} 4180 350 0 0 {name=k82 lab=outn}
C {lab_pin.sym} 4220 380 0 1 {name=k83 lab=outp}
C {lab_pin.sym} 4220 350 0 1 {name=k84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 350 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4620 320 0 1 {name=k85 lab=s2}
C {lab_pin.sym} 4580 350 0 0 {name=k86 lab=outp}
C {lab_pin.sym} 4620 380 0 1 {name=k87 lab=outn}
C {lab_pin.sym} 4620 350 0 1 {name=k88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 550 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4220 520 0 1 {name=k89 lab=outp}
C {lab_pin.sym} 4180 550 0 0 {name=k90 lab=outn}
C {lab_pin.sym} 4220 580 0 1 {name=k91 lab=vss}
C {lab_pin.sym} 4220 550 0 1 {name=k92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 550 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4620 520 0 1 {name=k93 lab=outn}
C {lab_pin.sym} 4580 550 0 0 {name=k94 lab=outp}
C {lab_pin.sym} 4620 580 0 1 {name=k95 lab=vss}
C {lab_pin.sym} 4620 550 0 1 {name=k96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 750 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {2 um: the integrating stage must fall far before the latch fires, which sets its gain} 4240 790 0 0 0.2 0.2 {}
C {lab_pin.sym} 4220 720 0 1 {name=k97 lab=outp}
C {lab_pin.sym} 4180 750 0 0 {name=k98 lab=fn}
C {lab_pin.sym} 4220 780 0 1 {name=k99 lab=vss}
C {lab_pin.sym} 4220 750 0 1 {name=k100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 750 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4620 720 0 1 {name=k101 lab=outn}
C {lab_pin.sym} 4580 750 0 0 {name=k102 lab=fp}
C {lab_pin.sym} 4620 780 0 1 {name=k103 lab=vss}
C {lab_pin.sym} 4620 750 0 1 {name=k104 lab=vss}
T {equal inverters on outp and outn: the sr latch state never loads one side more} 5000 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 300 0 0 {name=MISN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5020 270 0 1 {name=k105 lab=sn}
C {lab_pin.sym} 4980 300 0 0 {name=k106 lab=outp}
C {lab_pin.sym} 5020 330 0 1 {name=k107 lab=vss}
C {lab_pin.sym} 5020 300 0 1 {name=k108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 120 0 0 {name=MISP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5020 90 0 1 {name=k109 lab=vdd}
C {lab_pin.sym} 4980 120 0 0 {name=k110 lab=outp}
C {lab_pin.sym} 5020 150 0 1 {name=k111 lab=sn}
C {lab_pin.sym} 5020 120 0 1 {name=k112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5300 300 0 0 {name=MIRN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5320 270 0 1 {name=k113 lab=rn}
C {lab_pin.sym} 5280 300 0 0 {name=k114 lab=outn}
C {lab_pin.sym} 5320 330 0 1 {name=k115 lab=vss}
C {lab_pin.sym} 5320 300 0 1 {name=k116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5300 120 0 0 {name=MIRP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5320 90 0 1 {name=k117 lab=vdd}
C {lab_pin.sym} 5280 120 0 0 {name=k118 lab=outn}
C {lab_pin.sym} 5320 150 0 1 {name=k119 lab=rn}
C {lab_pin.sym} 5320 120 0 1 {name=k120 lab=vdd}
T {sr latch: qq = nand(sn, qb), qb = nand(rn, qq); bs = qq through two inverters} 5000 450 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 700 0 0 {name=ML1N1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5020 670 0 1 {name=k121 lab=qq}
C {lab_pin.sym} 4980 700 0 0 {name=k122 lab=sn}
C {lab_pin.sym} 5020 730 0 1 {name=k123 lab=l1n}
C {lab_pin.sym} 5020 700 0 1 {name=k124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 850 0 0 {name=ML1N2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5020 820 0 1 {name=k125 lab=l1n}
C {lab_pin.sym} 4980 850 0 0 {name=k126 lab=qb}
C {lab_pin.sym} 5020 880 0 1 {name=k127 lab=vss}
C {lab_pin.sym} 5020 850 0 1 {name=k128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 520 0 0 {name=ML1P1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5020 490 0 1 {name=k129 lab=vdd}
C {lab_pin.sym} 4980 520 0 0 {name=k130 lab=sn}
C {lab_pin.sym} 5020 550 0 1 {name=k131 lab=qq}
C {lab_pin.sym} 5020 520 0 1 {name=k132 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 5300 520 0 0 {name=ML1P2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5320 490 0 1 {name=k133 lab=vdd}
C {lab_pin.sym} 5280 520 0 0 {name=k134 lab=qb}
C {lab_pin.sym} 5320 550 0 1 {name=k135 lab=qq}
C {lab_pin.sym} 5320 520 0 1 {name=k136 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 700 0 0 {name=ML2N1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5620 670 0 1 {name=k137 lab=qb}
C {lab_pin.sym} 5580 700 0 0 {name=k138 lab=rn}
C {lab_pin.sym} 5620 730 0 1 {name=k139 lab=l2n}
C {lab_pin.sym} 5620 700 0 1 {name=k140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 850 0 0 {name=ML2N2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5620 820 0 1 {name=k141 lab=l2n}
C {lab_pin.sym} 5580 850 0 0 {name=k142 lab=qq}
C {lab_pin.sym} 5620 880 0 1 {name=k143 lab=vss}
C {lab_pin.sym} 5620 850 0 1 {name=k144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 520 0 0 {name=ML2P1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5620 490 0 1 {name=k145 lab=vdd}
C {lab_pin.sym} 5580 520 0 0 {name=k146 lab=rn}
C {lab_pin.sym} 5620 550 0 1 {name=k147 lab=qb}
C {lab_pin.sym} 5620 520 0 1 {name=k148 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 5900 520 0 0 {name=ML2P2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5920 490 0 1 {name=k149 lab=vdd}
C {lab_pin.sym} 5880 520 0 0 {name=k150 lab=qq}
C {lab_pin.sym} 5920 550 0 1 {name=k151 lab=qb}
C {lab_pin.sym} 5920 520 0 1 {name=k152 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 6200 700 0 0 {name=MO1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 6220 670 0 1 {name=k153 lab=bsb}
C {lab_pin.sym} 6180 700 0 0 {name=k154 lab=qq}
C {lab_pin.sym} 6220 730 0 1 {name=k155 lab=vss}
C {lab_pin.sym} 6220 700 0 1 {name=k156 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 6200 520 0 0 {name=MO1P l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.153p ad=0.153p ps=1.58u pd=1.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 6220 490 0 1 {name=k157 lab=vdd}
C {lab_pin.sym} 6180 520 0 0 {name=k158 lab=qq}
C {lab_pin.sym} 6220 550 0 1 {name=k159 lab=bsb}
C {lab_pin.sym} 6220 520 0 1 {name=k160 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 6500 700 0 0 {name=MO2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 6520 670 0 1 {name=k161 lab=bs}
C {lab_pin.sym} 6480 700 0 0 {name=k162 lab=bsb}
C {lab_pin.sym} 6520 730 0 1 {name=k163 lab=vss}
C {lab_pin.sym} 6520 700 0 1 {name=k164 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 6500 520 0 0 {name=MO2P l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.153p ad=0.153p ps=1.58u pd=1.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 6520 490 0 1 {name=k165 lab=vdd}
C {lab_pin.sym} 6480 520 0 0 {name=k166 lab=bsb}
C {lab_pin.sym} 6520 550 0 1 {name=k167 lab=bs}
C {lab_pin.sym} 6520 520 0 1 {name=k168 lab=vdd}
T {estimated wire loads} 5000 -480 0 0 0.3 0.3 {}
C {devices/capa.sym} 5000 -350 0 0 {name=C1 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 5000 -380 0 0 {name=k169 lab=fn}
C {lab_pin.sym} 5000 -320 0 0 {name=k170 lab=vss}
C {devices/capa.sym} 5150 -350 0 0 {name=C2 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 5150 -380 0 0 {name=k171 lab=fp}
C {lab_pin.sym} 5150 -320 0 0 {name=k172 lab=vss}
C {devices/capa.sym} 5300 -350 0 0 {name=C3 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 5300 -380 0 0 {name=k173 lab=t1}
C {lab_pin.sym} 5300 -320 0 0 {name=k174 lab=vss}
C {devices/capa.sym} 5450 -350 0 0 {name=C4 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 5450 -380 0 0 {name=k175 lab=t2}
C {lab_pin.sym} 5450 -320 0 0 {name=k176 lab=vss}
C {devices/capa.sym} 5600 -350 0 0 {name=C5 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 5600 -380 0 0 {name=k177 lab=s2}
C {lab_pin.sym} 5600 -320 0 0 {name=k178 lab=vss}
C {devices/capa.sym} 5750 -350 0 0 {name=C6 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 5750 -380 0 0 {name=k179 lab=outp}
C {lab_pin.sym} 5750 -320 0 0 {name=k180 lab=vss}
C {devices/capa.sym} 5900 -350 0 0 {name=C7 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 5900 -380 0 0 {name=k181 lab=outn}
C {lab_pin.sym} 5900 -320 0 0 {name=k182 lab=vss}

