v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {ipin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=ibias}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=clk}
C {opin.sym} -300 -600 0 0 {name=p5 lab=strobe}
C {opin.sym} -300 -580 0 0 {name=p6 lab=az}
C {opin.sym} -300 -560 0 0 {name=p7 lab=int}
C {opin.sym} -300 -540 0 0 {name=p8 lab=mv}
C {opin.sym} -300 -520 0 0 {name=p9 lab=clk_s}
C {opin.sym} -300 -500 0 0 {name=p10 lab=rst_win}
T {five delay cells in a chain: cell k gives x(k), its input delayed on both edges, so every event follows the one before it} -400 -460 0 0 0.3 0.3 {}
T {after a clock rise x1..x5 rise at 0.5, 0.75, 1.0, 1.25 and 1.5 us; after a fall x1, x2, x3 fall at 0.5, 0.75 and 1.5 us, x4 and x5 follow x3 at once} -400 -430 0 0 0.3 0.3 {}
T {strobe and the end of az come straight from the clock buffer, so nothing in the block switches for more than 6 us before either} -400 -400 0 0 0.3 0.3 {}
T {bias} -420 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -200 0 0 {name=MND l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -380 -230 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -420 -200 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} -380 -170 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -380 -200 0 1 {name=l4 lab=vss}
T {diode of the clock branch, half a unit} -360 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -50 0 0 {name=MNP l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -380 -80 0 1 {name=l5 lab=pbias}
C {lab_pin.sym} -420 -50 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} -380 -20 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -380 -50 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 100 0 0 {name=MPD l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -380 70 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -420 100 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} -380 130 0 1 {name=l11 lab=pbias}
C {lab_pin.sym} -380 100 0 1 {name=l12 lab=vdd}
T {pmos diode for the ramps after the clock fall} -360 80 0 0 0.2 0.2 {}
C {devices/capa.sym} -300 100 0 0 {name=CWP value=1f lvs_ignore=open}
C {lab_pin.sym} -300 70 0 1 {name=l13 lab=pbias}
C {lab_pin.sym} -300 130 0 1 {name=l14 lab=vss}
T {clock buffer} -220 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 300 0 0 {name=MB1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -180 270 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} -220 300 0 0 {name=l16 lab=clk}
C {lab_pin.sym} -180 330 0 1 {name=l17 lab=clkb}
C {lab_pin.sym} -180 300 0 1 {name=l18 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 400 0 0 {name=MB1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -180 370 0 1 {name=l19 lab=clkb}
C {lab_pin.sym} -220 400 0 0 {name=l20 lab=clk}
C {lab_pin.sym} -180 430 0 1 {name=l21 lab=vss}
C {lab_pin.sym} -180 400 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 300 0 0 {name=MB2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -80 270 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} -120 300 0 0 {name=l24 lab=clkb}
C {lab_pin.sym} -80 330 0 1 {name=l25 lab=c}
C {lab_pin.sym} -80 300 0 1 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 400 0 0 {name=MB2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -80 370 0 1 {name=l27 lab=c}
C {lab_pin.sym} -120 400 0 0 {name=l28 lab=clkb}
C {lab_pin.sym} -80 430 0 1 {name=l29 lab=vss}
C {lab_pin.sym} -80 400 0 1 {name=l30 lab=vss}
T {cell sizes} 180 -390 0 0 0.3 0.3 {}
T {y(k) ramps at one diode current (0.5/4) into the first inverter, whose l of 1 um keeps its crossbar current low; 1f wires on the floating nodes, which stopped the transient at ss_cold without them} 180 -360 0 0 0.2 0.2 {}
T {once the next event fires, its output shorts the current source, so the ramp stops short of the rail in that event and leaves no slow tail} 180 -340 0 0 0.2 0.2 {}
T {cell 3 has no such pull after the clock fall: x4 follows x3 at once there, and the pull would let the solver flip the whole chain in one step} 180 -320 0 0 0.2 0.2 {}
T {mim 5 um on cell 1 (0.5 us both ways, 0.72 unit up); 3.5 um on cells 2, 4 and 5 (0.25 us); 6 um on cell 3 (three units down, 0.25 us; 0.64 unit up, 0.75 us); cells 4 and 5 rise at once} 180 -300 0 0 0.2 0.2 {}
T {cell 1} 180 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=M1PS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -230 0 1 {name=l31 lab=tp1}
C {lab_pin.sym} 180 -200 0 0 {name=l32 lab=c}
C {lab_pin.sym} 220 -170 0 1 {name=l33 lab=y1}
C {lab_pin.sym} 220 -200 0 1 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -350 0 0 {name=M1PC l=4u w=0.36u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.1224p ad=0.1224p ps=1.4u pd=1.4u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -380 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 180 -350 0 0 {name=l36 lab=pbias}
C {lab_pin.sym} 220 -320 0 1 {name=l37 lab=tp1}
C {lab_pin.sym} 220 -350 0 1 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -350 0 0 {name=M1PF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -380 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 280 -350 0 0 {name=l40 lab=x2}
C {lab_pin.sym} 320 -320 0 1 {name=l41 lab=tp1}
C {lab_pin.sym} 320 -350 0 1 {name=l42 lab=vdd}
C {devices/capa.sym} 400 -350 0 0 {name=CWP1 value=1f lvs_ignore=open}
C {lab_pin.sym} 400 -380 0 1 {name=l43 lab=tp1}
C {lab_pin.sym} 400 -320 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=M1NS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -130 0 1 {name=l45 lab=y1}
C {lab_pin.sym} 180 -100 0 0 {name=l46 lab=c}
C {lab_pin.sym} 220 -70 0 1 {name=l47 lab=tn1}
C {lab_pin.sym} 220 -100 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1NC l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -30 0 1 {name=l49 lab=tn1}
C {lab_pin.sym} 180 0 0 0 {name=l50 lab=ibias}
C {lab_pin.sym} 220 30 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M1NF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -30 0 1 {name=l53 lab=tn1}
C {lab_pin.sym} 280 0 0 0 {name=l54 lab=x2}
C {lab_pin.sym} 320 30 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l56 lab=vss}
C {devices/capa.sym} 400 0 0 0 {name=CWN1 value=1f lvs_ignore=open}
C {lab_pin.sym} 400 -30 0 1 {name=l57 lab=tn1}
C {lab_pin.sym} 400 30 0 1 {name=l58 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 -150 0 0 {name=C1 model=cap_cmim w=5.0e-6 l=5.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -180 0 1 {name=l59 lab=y1}
C {lab_pin.sym} 300 -120 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=M1IP l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -230 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 380 -200 0 0 {name=l62 lab=y1}
C {lab_pin.sym} 420 -170 0 1 {name=l63 lab=x1}
C {lab_pin.sym} 420 -200 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=M1IN l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -130 0 1 {name=l65 lab=x1}
C {lab_pin.sym} 380 -100 0 0 {name=l66 lab=y1}
C {lab_pin.sym} 420 -70 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 420 -100 0 1 {name=l68 lab=vss}
T {cell 2} 580 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M2PS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -230 0 1 {name=l69 lab=tp2}
C {lab_pin.sym} 580 -200 0 0 {name=l70 lab=x1}
C {lab_pin.sym} 620 -170 0 1 {name=l71 lab=y2}
C {lab_pin.sym} 620 -200 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -350 0 0 {name=M2PC l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -380 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 580 -350 0 0 {name=l74 lab=pbias}
C {lab_pin.sym} 620 -320 0 1 {name=l75 lab=tp2}
C {lab_pin.sym} 620 -350 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -350 0 0 {name=M2PF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 -380 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 680 -350 0 0 {name=l78 lab=x3}
C {lab_pin.sym} 720 -320 0 1 {name=l79 lab=tp2}
C {lab_pin.sym} 720 -350 0 1 {name=l80 lab=vdd}
C {devices/capa.sym} 800 -350 0 0 {name=CWP2 value=1f lvs_ignore=open}
C {lab_pin.sym} 800 -380 0 1 {name=l81 lab=tp2}
C {lab_pin.sym} 800 -320 0 1 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=M2NS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -130 0 1 {name=l83 lab=y2}
C {lab_pin.sym} 580 -100 0 0 {name=l84 lab=x1}
C {lab_pin.sym} 620 -70 0 1 {name=l85 lab=tn2}
C {lab_pin.sym} 620 -100 0 1 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M2NC l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -30 0 1 {name=l87 lab=tn2}
C {lab_pin.sym} 580 0 0 0 {name=l88 lab=ibias}
C {lab_pin.sym} 620 30 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M2NF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 -30 0 1 {name=l91 lab=tn2}
C {lab_pin.sym} 680 0 0 0 {name=l92 lab=x3}
C {lab_pin.sym} 720 30 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 720 0 0 1 {name=l94 lab=vss}
C {devices/capa.sym} 800 0 0 0 {name=CWN2 value=1f lvs_ignore=open}
C {lab_pin.sym} 800 -30 0 1 {name=l95 lab=tn2}
C {lab_pin.sym} 800 30 0 1 {name=l96 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 700 -150 0 0 {name=C2 model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -180 0 1 {name=l97 lab=y2}
C {lab_pin.sym} 700 -120 0 1 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=M2IP l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -230 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 780 -200 0 0 {name=l100 lab=y2}
C {lab_pin.sym} 820 -170 0 1 {name=l101 lab=x2}
C {lab_pin.sym} 820 -200 0 1 {name=l102 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=M2IN l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -130 0 1 {name=l103 lab=x2}
C {lab_pin.sym} 780 -100 0 0 {name=l104 lab=y2}
C {lab_pin.sym} 820 -70 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 820 -100 0 1 {name=l106 lab=vss}
T {cell 3} 980 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=M3PS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -230 0 1 {name=l107 lab=tp3}
C {lab_pin.sym} 980 -200 0 0 {name=l108 lab=x2}
C {lab_pin.sym} 1020 -170 0 1 {name=l109 lab=y3}
C {lab_pin.sym} 1020 -200 0 1 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -350 0 0 {name=M3PC l=4u w=0.32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.1088p ad=0.1088p ps=1.32u pd=1.32u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -380 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 980 -350 0 0 {name=l112 lab=pbias}
C {lab_pin.sym} 1020 -320 0 1 {name=l113 lab=tp3}
C {lab_pin.sym} 1020 -350 0 1 {name=l114 lab=vdd}
C {devices/capa.sym} 1200 -350 0 0 {name=CWP3 value=1f lvs_ignore=open}
C {lab_pin.sym} 1200 -380 0 1 {name=l115 lab=tp3}
C {lab_pin.sym} 1200 -320 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=M3NS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -130 0 1 {name=l117 lab=y3}
C {lab_pin.sym} 980 -100 0 0 {name=l118 lab=x2}
C {lab_pin.sym} 1020 -70 0 1 {name=l119 lab=tn3}
C {lab_pin.sym} 1020 -100 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M3NC l=4u w=0.5u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -30 0 1 {name=l121 lab=tn3}
C {lab_pin.sym} 980 0 0 0 {name=l122 lab=ibias}
C {lab_pin.sym} 1020 30 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=M3NF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 -30 0 1 {name=l125 lab=tn3}
C {lab_pin.sym} 1080 0 0 0 {name=l126 lab=x4}
C {lab_pin.sym} 1120 30 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1120 0 0 1 {name=l128 lab=vss}
C {devices/capa.sym} 1200 0 0 0 {name=CWN3 value=1f lvs_ignore=open}
C {lab_pin.sym} 1200 -30 0 1 {name=l129 lab=tn3}
C {lab_pin.sym} 1200 30 0 1 {name=l130 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1100 -150 0 0 {name=C3 model=cap_cmim w=6.0e-6 l=6.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -180 0 1 {name=l131 lab=y3}
C {lab_pin.sym} 1100 -120 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=M3IP l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -230 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 1180 -200 0 0 {name=l134 lab=y3}
C {lab_pin.sym} 1220 -170 0 1 {name=l135 lab=x3}
C {lab_pin.sym} 1220 -200 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=M3IN l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -130 0 1 {name=l137 lab=x3}
C {lab_pin.sym} 1180 -100 0 0 {name=l138 lab=y3}
C {lab_pin.sym} 1220 -70 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1220 -100 0 1 {name=l140 lab=vss}
T {cell 4} 1380 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -200 0 0 {name=M4PS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 -230 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 1380 -200 0 0 {name=l142 lab=x3}
C {lab_pin.sym} 1420 -170 0 1 {name=l143 lab=y4}
C {lab_pin.sym} 1420 -200 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -100 0 0 {name=M4NS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 -130 0 1 {name=l145 lab=y4}
C {lab_pin.sym} 1380 -100 0 0 {name=l146 lab=x3}
C {lab_pin.sym} 1420 -70 0 1 {name=l147 lab=tn4}
C {lab_pin.sym} 1420 -100 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M4NC l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 -30 0 1 {name=l149 lab=tn4}
C {lab_pin.sym} 1380 0 0 0 {name=l150 lab=ibias}
C {lab_pin.sym} 1420 30 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1420 0 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M4NF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 -30 0 1 {name=l153 lab=tn4}
C {lab_pin.sym} 1480 0 0 0 {name=l154 lab=x5}
C {lab_pin.sym} 1520 30 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=l156 lab=vss}
C {devices/capa.sym} 1600 0 0 0 {name=CWN4 value=1f lvs_ignore=open}
C {lab_pin.sym} 1600 -30 0 1 {name=l157 lab=tn4}
C {lab_pin.sym} 1600 30 0 1 {name=l158 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 -150 0 0 {name=C4 model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -180 0 1 {name=l159 lab=y4}
C {lab_pin.sym} 1500 -120 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -200 0 0 {name=M4IP l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 -230 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 1580 -200 0 0 {name=l162 lab=y4}
C {lab_pin.sym} 1620 -170 0 1 {name=l163 lab=x4}
C {lab_pin.sym} 1620 -200 0 1 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -100 0 0 {name=M4IN l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 -130 0 1 {name=l165 lab=x4}
C {lab_pin.sym} 1580 -100 0 0 {name=l166 lab=y4}
C {lab_pin.sym} 1620 -70 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 1620 -100 0 1 {name=l168 lab=vss}
T {cell 5} 1780 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -200 0 0 {name=M5PS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 -230 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 1780 -200 0 0 {name=l170 lab=x4}
C {lab_pin.sym} 1820 -170 0 1 {name=l171 lab=y5}
C {lab_pin.sym} 1820 -200 0 1 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -100 0 0 {name=M5NS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 -130 0 1 {name=l173 lab=y5}
C {lab_pin.sym} 1780 -100 0 0 {name=l174 lab=x4}
C {lab_pin.sym} 1820 -70 0 1 {name=l175 lab=tn5}
C {lab_pin.sym} 1820 -100 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M5NC l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 -30 0 1 {name=l177 lab=tn5}
C {lab_pin.sym} 1780 0 0 0 {name=l178 lab=ibias}
C {lab_pin.sym} 1820 30 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=l180 lab=vss}
C {devices/capa.sym} 2000 0 0 0 {name=CWN5 value=1f lvs_ignore=open}
C {lab_pin.sym} 2000 -30 0 1 {name=l181 lab=tn5}
C {lab_pin.sym} 2000 30 0 1 {name=l182 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1900 -150 0 0 {name=C5 model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 -180 0 1 {name=l183 lab=y5}
C {lab_pin.sym} 1900 -120 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -200 0 0 {name=M5IP l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 -230 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 1980 -200 0 0 {name=l186 lab=y5}
C {lab_pin.sym} 2020 -170 0 1 {name=l187 lab=x5}
C {lab_pin.sym} 2020 -200 0 1 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -100 0 0 {name=M5IN l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 -130 0 1 {name=l189 lab=x5}
C {lab_pin.sym} 1980 -100 0 0 {name=l190 lab=y5}
C {lab_pin.sym} 2020 -70 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 2020 -100 0 1 {name=l192 lab=vss}
T {outputs} 180 180 0 0 0.3 0.3 {}
T {strobe = clk and not x5, az = clk and x2, int = not x1, mv = not x3, clk_s = x4, rst_win = x2 and x5} 180 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=MW2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 270 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 180 300 0 0 {name=l194 lab=x2}
C {lab_pin.sym} 220 330 0 1 {name=l195 lab=w2}
C {lab_pin.sym} 220 300 0 1 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MW2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 370 0 1 {name=l197 lab=w2}
C {lab_pin.sym} 180 400 0 0 {name=l198 lab=x2}
C {lab_pin.sym} 220 430 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 220 400 0 1 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=MW5P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 270 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 280 300 0 0 {name=l202 lab=x5}
C {lab_pin.sym} 320 330 0 1 {name=l203 lab=w5}
C {lab_pin.sym} 320 300 0 1 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MW5N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 370 0 1 {name=l205 lab=w5}
C {lab_pin.sym} 280 400 0 0 {name=l206 lab=x5}
C {lab_pin.sym} 320 430 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 320 400 0 1 {name=l208 lab=vss}
C {devices/capa.sym} 200 500 0 0 {name=CWW2 value=1f lvs_ignore=open}
C {lab_pin.sym} 200 470 0 1 {name=l209 lab=w2}
C {lab_pin.sym} 200 530 0 1 {name=l210 lab=vss}
C {devices/capa.sym} 300 500 0 0 {name=CWW5 value=1f lvs_ignore=open}
C {lab_pin.sym} 300 470 0 1 {name=l211 lab=w5}
C {lab_pin.sym} 300 530 0 1 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 300 0 0 {name=MSTPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 270 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} 480 300 0 0 {name=l214 lab=clkb}
C {lab_pin.sym} 520 330 0 1 {name=l215 lab=mst_p}
C {lab_pin.sym} 520 300 0 1 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 400 0 0 {name=MSTPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 370 0 1 {name=l217 lab=mst_p}
C {lab_pin.sym} 480 400 0 0 {name=l218 lab=x5}
C {lab_pin.sym} 520 430 0 1 {name=l219 lab=strobe}
C {lab_pin.sym} 520 400 0 1 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 500 0 0 {name=MSTNA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 470 0 1 {name=l221 lab=strobe}
C {lab_pin.sym} 480 500 0 0 {name=l222 lab=clkb}
C {lab_pin.sym} 520 530 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 520 500 0 1 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=MSTNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 470 0 1 {name=l225 lab=strobe}
C {lab_pin.sym} 580 500 0 0 {name=l226 lab=x5}
C {lab_pin.sym} 620 530 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 620 500 0 1 {name=l228 lab=vss}
C {devices/capa.sym} 600 350 0 0 {name=CWMST value=1f lvs_ignore=open}
C {lab_pin.sym} 600 320 0 1 {name=l229 lab=mst_p}
C {lab_pin.sym} 600 380 0 1 {name=l230 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MAZPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 270 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 780 300 0 0 {name=l232 lab=clkb}
C {lab_pin.sym} 820 330 0 1 {name=l233 lab=maz_p}
C {lab_pin.sym} 820 300 0 1 {name=l234 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MAZPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 370 0 1 {name=l235 lab=maz_p}
C {lab_pin.sym} 780 400 0 0 {name=l236 lab=w2}
C {lab_pin.sym} 820 430 0 1 {name=l237 lab=az}
C {lab_pin.sym} 820 400 0 1 {name=l238 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=MAZNA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 470 0 1 {name=l239 lab=az}
C {lab_pin.sym} 780 500 0 0 {name=l240 lab=clkb}
C {lab_pin.sym} 820 530 0 1 {name=l241 lab=vss}
C {lab_pin.sym} 820 500 0 1 {name=l242 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=MAZNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 470 0 1 {name=l243 lab=az}
C {lab_pin.sym} 880 500 0 0 {name=l244 lab=w2}
C {lab_pin.sym} 920 530 0 1 {name=l245 lab=vss}
C {lab_pin.sym} 920 500 0 1 {name=l246 lab=vss}
C {devices/capa.sym} 900 350 0 0 {name=CWMAZ value=1f lvs_ignore=open}
C {lab_pin.sym} 900 320 0 1 {name=l247 lab=maz_p}
C {lab_pin.sym} 900 380 0 1 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 300 0 0 {name=MINTP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 270 0 1 {name=l249 lab=vdd}
C {lab_pin.sym} 1080 300 0 0 {name=l250 lab=x1}
C {lab_pin.sym} 1120 330 0 1 {name=l251 lab=int}
C {lab_pin.sym} 1120 300 0 1 {name=l252 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 400 0 0 {name=MINTN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 370 0 1 {name=l253 lab=int}
C {lab_pin.sym} 1080 400 0 0 {name=l254 lab=x1}
C {lab_pin.sym} 1120 430 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 1120 400 0 1 {name=l256 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MMVP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 270 0 1 {name=l257 lab=vdd}
C {lab_pin.sym} 1180 300 0 0 {name=l258 lab=x3}
C {lab_pin.sym} 1220 330 0 1 {name=l259 lab=mv}
C {lab_pin.sym} 1220 300 0 1 {name=l260 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MMVN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 370 0 1 {name=l261 lab=mv}
C {lab_pin.sym} 1180 400 0 0 {name=l262 lab=x3}
C {lab_pin.sym} 1220 430 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 1220 400 0 1 {name=l264 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 300 0 0 {name=MCS1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1320 270 0 1 {name=l265 lab=vdd}
C {lab_pin.sym} 1280 300 0 0 {name=l266 lab=x4}
C {lab_pin.sym} 1320 330 0 1 {name=l267 lab=w4}
C {lab_pin.sym} 1320 300 0 1 {name=l268 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=MCS1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1320 370 0 1 {name=l269 lab=w4}
C {lab_pin.sym} 1280 400 0 0 {name=l270 lab=x4}
C {lab_pin.sym} 1320 430 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 1320 400 0 1 {name=l272 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 300 0 0 {name=MCS2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 270 0 1 {name=l273 lab=vdd}
C {lab_pin.sym} 1380 300 0 0 {name=l274 lab=w4}
C {lab_pin.sym} 1420 330 0 1 {name=l275 lab=clk_s}
C {lab_pin.sym} 1420 300 0 1 {name=l276 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=MCS2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 370 0 1 {name=l277 lab=clk_s}
C {lab_pin.sym} 1380 400 0 0 {name=l278 lab=w4}
C {lab_pin.sym} 1420 430 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 1420 400 0 1 {name=l280 lab=vss}
C {devices/capa.sym} 1300 500 0 0 {name=CWW4 value=1f lvs_ignore=open}
C {lab_pin.sym} 1300 470 0 1 {name=l281 lab=w4}
C {lab_pin.sym} 1300 530 0 1 {name=l282 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=MRWPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 270 0 1 {name=l283 lab=vdd}
C {lab_pin.sym} 1580 300 0 0 {name=l284 lab=w2}
C {lab_pin.sym} 1620 330 0 1 {name=l285 lab=mrw_p}
C {lab_pin.sym} 1620 300 0 1 {name=l286 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=MRWPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 370 0 1 {name=l287 lab=mrw_p}
C {lab_pin.sym} 1580 400 0 0 {name=l288 lab=w5}
C {lab_pin.sym} 1620 430 0 1 {name=l289 lab=rst_win}
C {lab_pin.sym} 1620 400 0 1 {name=l290 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 500 0 0 {name=MRWNA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 470 0 1 {name=l291 lab=rst_win}
C {lab_pin.sym} 1580 500 0 0 {name=l292 lab=w2}
C {lab_pin.sym} 1620 530 0 1 {name=l293 lab=vss}
C {lab_pin.sym} 1620 500 0 1 {name=l294 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 500 0 0 {name=MRWNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1720 470 0 1 {name=l295 lab=rst_win}
C {lab_pin.sym} 1680 500 0 0 {name=l296 lab=w5}
C {lab_pin.sym} 1720 530 0 1 {name=l297 lab=vss}
C {lab_pin.sym} 1720 500 0 1 {name=l298 lab=vss}
C {devices/capa.sym} 1700 350 0 0 {name=CWMRW value=1f lvs_ignore=open}
C {lab_pin.sym} 1700 320 0 1 {name=l299 lab=mrw_p}
C {lab_pin.sym} 1700 380 0 1 {name=l300 lab=vss}
T {rst_win ends at x2, after int has risen} 1580 260 0 0 0.2 0.2 {}
