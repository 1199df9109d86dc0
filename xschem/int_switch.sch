v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -900 0 0 {name=p1 lab=vdd}
C {ipin.sym} -600 -880 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -860 0 0 {name=p3 lab=sum}
C {iopin.sym} -600 -840 0 0 {name=p4 lab=out}
C {ipin.sym} -600 -820 0 0 {name=p5 lab=az}
C {ipin.sym} -600 -800 0 0 {name=p6 lab=int}
C {ipin.sym} -600 -780 0 0 {name=p7 lab=rst_int}
C {ipin.sym} -600 -760 0 0 {name=p8 lab=rst_win}
C {ipin.sym} -600 -740 0 0 {name=p9 lab=swap_ci}
C {iopin.sym} -600 -720 0 0 {name=p10 lab=hold}
T {ci = two 6 x 6 um units anti-parallel between plates a and b; swap_ci = 0: a stays on sum, b switches to out; 1: the reverse} -600 -1130 0 0 0.3 0.3 {}
T {the summing-side plate leaves sum only at the swap, so within a cycle no parasitic of a floating plate reaches the summing node} -600 -1100 0 0 0.3 0.3 {}
T {the output-side plate is on out while int is high, and while rst_int and rst_win are both high (the reset keeps it on through az)} -600 -1070 0 0 0.3 0.3 {}
T {switches on sum and hold are nmos alone: those nodes sit near 0.4 v, and a pmos drain there leaks 13 pa at ff_hot} -600 -1040 0 0 0.3 0.3 {}
T {a_sum = nor(swap_ci, b_sum), b_sum = nor(swap_b, a_sum): the plate that leaves sum opens before the other one closes} 0 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MI1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=swap_b}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=swap_ci}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MI1P l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.153p ad=0.153p ps=1.58u pd=1.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -430 0 1 {name=l5 lab=swap_b}
C {lab_pin.sym} -20 -400 0 0 {name=l6 lab=swap_ci}
C {lab_pin.sym} 20 -370 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 20 -400 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -560 0 0 {name=MG1P1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -590 0 1 {name=l9 lab=g1p}
C {lab_pin.sym} 280 -560 0 0 {name=l10 lab=swap_ci}
C {lab_pin.sym} 320 -530 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 320 -560 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=MG1P2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -430 0 1 {name=l13 lab=a_sum}
C {lab_pin.sym} 280 -400 0 0 {name=l14 lab=b_sum}
C {lab_pin.sym} 320 -370 0 1 {name=l15 lab=g1p}
C {lab_pin.sym} 320 -400 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=MG1N1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -230 0 1 {name=l17 lab=a_sum}
C {lab_pin.sym} 280 -200 0 0 {name=l18 lab=swap_ci}
C {lab_pin.sym} 320 -170 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 320 -200 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=MG1N2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -230 0 1 {name=l21 lab=a_sum}
C {lab_pin.sym} 580 -200 0 0 {name=l22 lab=b_sum}
C {lab_pin.sym} 620 -170 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 620 -200 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -560 0 0 {name=MG2P1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -590 0 1 {name=l25 lab=g2p}
C {lab_pin.sym} 880 -560 0 0 {name=l26 lab=swap_b}
C {lab_pin.sym} 920 -530 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 920 -560 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -400 0 0 {name=MG2P2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -430 0 1 {name=l29 lab=b_sum}
C {lab_pin.sym} 880 -400 0 0 {name=l30 lab=a_sum}
C {lab_pin.sym} 920 -370 0 1 {name=l31 lab=g2p}
C {lab_pin.sym} 920 -400 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -200 0 0 {name=MG2N1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -230 0 1 {name=l33 lab=b_sum}
C {lab_pin.sym} 880 -200 0 0 {name=l34 lab=swap_b}
C {lab_pin.sym} 920 -170 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 920 -200 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=MG2N2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -230 0 1 {name=l37 lab=b_sum}
C {lab_pin.sym} 1180 -200 0 0 {name=l38 lab=a_sum}
C {lab_pin.sym} 1220 -170 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1220 -200 0 1 {name=l40 lab=vss}
T {b_off = not((int or (rst_int and rst_win)) and a_sum): one gate, so an int edge switches three gates in all} 0 100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=MG3P1 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.153p ad=0.153p ps=1.58u pd=1.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 210 0 1 {name=l41 lab=b_off}
C {lab_pin.sym} -20 240 0 0 {name=l42 lab=a_sum}
C {lab_pin.sym} 20 270 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 20 240 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 240 0 0 {name=MG3P2 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.153p ad=0.153p ps=1.58u pd=1.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 210 0 1 {name=l45 lab=g3p}
C {lab_pin.sym} 280 240 0 0 {name=l46 lab=rst_int}
C {lab_pin.sym} 320 270 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 320 240 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 240 0 0 {name=MG3P3 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.153p ad=0.153p ps=1.58u pd=1.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 210 0 1 {name=l49 lab=g3p}
C {lab_pin.sym} 580 240 0 0 {name=l50 lab=rst_win}
C {lab_pin.sym} 620 270 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 620 240 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=MG3P4 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.153p ad=0.153p ps=1.58u pd=1.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 370 0 1 {name=l53 lab=b_off}
C {lab_pin.sym} 280 400 0 0 {name=l54 lab=int}
C {lab_pin.sym} 320 430 0 1 {name=l55 lab=g3p}
C {lab_pin.sym} 320 400 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MG3N1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 570 0 1 {name=l57 lab=b_off}
C {lab_pin.sym} -20 600 0 0 {name=l58 lab=a_sum}
C {lab_pin.sym} 20 630 0 1 {name=l59 lab=g3n}
C {lab_pin.sym} 20 600 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=MG3N2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 720 0 1 {name=l61 lab=g3n}
C {lab_pin.sym} -20 750 0 0 {name=l62 lab=int}
C {lab_pin.sym} 20 780 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 20 750 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 750 0 0 {name=MG3N3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 720 0 1 {name=l65 lab=g3n}
C {lab_pin.sym} 280 750 0 0 {name=l66 lab=rst_int}
C {lab_pin.sym} 320 780 0 1 {name=l67 lab=g3r}
C {lab_pin.sym} 320 750 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=MG3N4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 870 0 1 {name=l69 lab=g3r}
C {lab_pin.sym} 280 900 0 0 {name=l70 lab=rst_win}
C {lab_pin.sym} 320 930 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 320 900 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 440 0 0 {name=MI2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 410 0 1 {name=l73 lab=b_on}
C {lab_pin.sym} 880 440 0 0 {name=l74 lab=b_off}
C {lab_pin.sym} 920 470 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 920 440 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 240 0 0 {name=MI2P l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.153p ad=0.153p ps=1.58u pd=1.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 210 0 1 {name=l77 lab=b_on}
C {lab_pin.sym} 880 240 0 0 {name=l78 lab=b_off}
C {lab_pin.sym} 920 270 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 920 240 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 440 0 0 {name=MI3N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 410 0 1 {name=l81 lab=b_dummy}
C {lab_pin.sym} 1180 440 0 0 {name=l82 lab=b_on}
C {lab_pin.sym} 1220 470 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1220 440 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 240 0 0 {name=MI3P l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.153p ad=0.153p ps=1.58u pd=1.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 210 0 1 {name=l85 lab=b_dummy}
C {lab_pin.sym} 1180 240 0 0 {name=l86 lab=b_on}
C {lab_pin.sym} 1220 270 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1220 240 0 1 {name=l88 lab=vdd}
T {a_off = not((int or (rst_int and rst_win)) and b_sum)} 0 1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1140 0 0 {name=MG4P1 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.153p ad=0.153p ps=1.58u pd=1.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1110 0 1 {name=l89 lab=a_off}
C {lab_pin.sym} -20 1140 0 0 {name=l90 lab=b_sum}
C {lab_pin.sym} 20 1170 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 20 1140 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1140 0 0 {name=MG4P2 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.153p ad=0.153p ps=1.58u pd=1.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 1110 0 1 {name=l93 lab=g4p}
C {lab_pin.sym} 280 1140 0 0 {name=l94 lab=rst_int}
C {lab_pin.sym} 320 1170 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 320 1140 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1140 0 0 {name=MG4P3 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.153p ad=0.153p ps=1.58u pd=1.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 1110 0 1 {name=l97 lab=g4p}
C {lab_pin.sym} 580 1140 0 0 {name=l98 lab=rst_win}
C {lab_pin.sym} 620 1170 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 620 1140 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1300 0 0 {name=MG4P4 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.153p ad=0.153p ps=1.58u pd=1.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 1270 0 1 {name=l101 lab=a_off}
C {lab_pin.sym} 280 1300 0 0 {name=l102 lab=int}
C {lab_pin.sym} 320 1330 0 1 {name=l103 lab=g4p}
C {lab_pin.sym} 320 1300 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MG4N1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1470 0 1 {name=l105 lab=a_off}
C {lab_pin.sym} -20 1500 0 0 {name=l106 lab=b_sum}
C {lab_pin.sym} 20 1530 0 1 {name=l107 lab=g4n}
C {lab_pin.sym} 20 1500 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1650 0 0 {name=MG4N2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1620 0 1 {name=l109 lab=g4n}
C {lab_pin.sym} -20 1650 0 0 {name=l110 lab=int}
C {lab_pin.sym} 20 1680 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 20 1650 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1650 0 0 {name=MG4N3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 1620 0 1 {name=l113 lab=g4n}
C {lab_pin.sym} 280 1650 0 0 {name=l114 lab=rst_int}
C {lab_pin.sym} 320 1680 0 1 {name=l115 lab=g4r}
C {lab_pin.sym} 320 1650 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1800 0 0 {name=MG4N4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 1770 0 1 {name=l117 lab=g4r}
C {lab_pin.sym} 280 1800 0 0 {name=l118 lab=rst_win}
C {lab_pin.sym} 320 1830 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 320 1800 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1340 0 0 {name=MI4N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 1310 0 1 {name=l121 lab=a_on}
C {lab_pin.sym} 880 1340 0 0 {name=l122 lab=a_off}
C {lab_pin.sym} 920 1370 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 920 1340 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1140 0 0 {name=MI4P l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.153p ad=0.153p ps=1.58u pd=1.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 1110 0 1 {name=l125 lab=a_on}
C {lab_pin.sym} 880 1140 0 0 {name=l126 lab=a_off}
C {lab_pin.sym} 920 1170 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 920 1140 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1340 0 0 {name=MI5N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 1310 0 1 {name=l129 lab=a_dummy}
C {lab_pin.sym} 1180 1340 0 0 {name=l130 lab=a_on}
C {lab_pin.sym} 1220 1370 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1220 1340 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1140 0 0 {name=MI5P l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.153p ad=0.153p ps=1.58u pd=1.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 1110 0 1 {name=l133 lab=a_dummy}
C {lab_pin.sym} 1180 1140 0 0 {name=l134 lab=a_on}
C {lab_pin.sym} 1220 1170 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 1220 1140 0 1 {name=l136 lab=vdd}
T {hold and the az switch open together on sample; their dummies close one inverter later, once both are open} 0 1900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2260 0 0 {name=MI6N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 2230 0 1 {name=l137 lab=az_b}
C {lab_pin.sym} -20 2260 0 0 {name=l138 lab=az}
C {lab_pin.sym} 20 2290 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 20 2260 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2060 0 0 {name=MI6P l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.153p ad=0.153p ps=1.58u pd=1.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 2030 0 1 {name=l141 lab=az_b}
C {lab_pin.sym} -20 2060 0 0 {name=l142 lab=az}
C {lab_pin.sym} 20 2090 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 20 2060 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2260 0 0 {name=MI7N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 2230 0 1 {name=l145 lab=sample}
C {lab_pin.sym} 280 2260 0 0 {name=l146 lab=az_b}
C {lab_pin.sym} 320 2290 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 320 2260 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2060 0 0 {name=MI7P l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.153p ad=0.153p ps=1.58u pd=1.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 2030 0 1 {name=l149 lab=sample}
C {lab_pin.sym} 280 2060 0 0 {name=l150 lab=az_b}
C {lab_pin.sym} 320 2090 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 320 2060 0 1 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2260 0 0 {name=MI8N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 2230 0 1 {name=l153 lab=sample_b}
C {lab_pin.sym} 580 2260 0 0 {name=l154 lab=sample}
C {lab_pin.sym} 620 2290 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 620 2260 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2060 0 0 {name=MI8P l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.153p ad=0.153p ps=1.58u pd=1.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 2030 0 1 {name=l157 lab=sample_b}
C {lab_pin.sym} 580 2060 0 0 {name=l158 lab=sample}
C {lab_pin.sym} 620 2090 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 620 2060 0 1 {name=l160 lab=vdd}
T {the output-side switch is an nmos alone with a half-size dummy: at ff_hot a pmos drain on a plate puts 13 pa into it (0.14 pa for an nmos),} 2000 -620 0 0 0.3 0.3 {}
T {and each plate also sits on sum, so no pmos touches a plate; at ss_cold the nmos still conducts at 0.55 v (2.9 mohm), vcm + 0.12 v, past the range where int_ota keeps its gain} 2000 -590 0 0 0.3 0.3 {}
T {the dummy closes one inverter after the switch opens and takes back what the switch left on the plate; at ff_hot its gate tunnelling (0.7 to 2.3 pa, more with the plate low) is the leak onto the floating plate} 2000 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -300 0 0 {name=MSA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {a to sum} 2040 -270 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -330 0 1 {name=l161 lab=a}
C {lab_pin.sym} 1980 -300 0 0 {name=l162 lab=a_sum}
C {lab_pin.sym} 2020 -270 0 1 {name=l163 lab=sum}
C {lab_pin.sym} 2020 -300 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -300 0 0 {name=MSB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {b to sum} 2340 -270 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 -330 0 1 {name=l165 lab=b}
C {lab_pin.sym} 2280 -300 0 0 {name=l166 lab=b_sum}
C {lab_pin.sym} 2320 -270 0 1 {name=l167 lab=sum}
C {lab_pin.sym} 2320 -300 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MOB l=0.13u w=0.32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.1088p ad=0.1088p ps=1.32u pd=1.32u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {b to out: 0.32 um, a little over twice the dummy: at 0.3 um the dummy still takes back more than the switch leaves (its channel goes mostly to out), and the tunnelling adds to that at ff_hot} 2040 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -30 0 1 {name=l169 lab=b}
C {lab_pin.sym} 1980 0 0 0 {name=l170 lab=b_on}
C {lab_pin.sym} 2020 30 0 1 {name=l171 lab=out}
C {lab_pin.sym} 2020 0 0 1 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 0 0 0 {name=MDB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {dummy} 2340 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 -30 0 1 {name=l173 lab=b}
C {lab_pin.sym} 2280 0 0 0 {name=l174 lab=b_dummy}
C {lab_pin.sym} 2320 30 0 1 {name=l175 lab=b}
C {lab_pin.sym} 2320 0 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=MOA l=0.13u w=0.32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.1088p ad=0.1088p ps=1.32u pd=1.32u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {a to out: 0.32 um, as b} 2040 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 270 0 1 {name=l177 lab=a}
C {lab_pin.sym} 1980 300 0 0 {name=l178 lab=a_on}
C {lab_pin.sym} 2020 330 0 1 {name=l179 lab=out}
C {lab_pin.sym} 2020 300 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 300 0 0 {name=MDA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {dummy} 2340 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 270 0 1 {name=l181 lab=a}
C {lab_pin.sym} 2280 300 0 0 {name=l182 lab=a_dummy}
C {lab_pin.sym} 2320 330 0 1 {name=l183 lab=a}
C {lab_pin.sym} 2320 300 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MAZ l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {az switch, 0.3 um: twice its dummy} 2040 630 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 570 0 1 {name=l185 lab=sum}
C {lab_pin.sym} 1980 600 0 0 {name=l186 lab=sample}
C {lab_pin.sym} 2020 630 0 1 {name=l187 lab=out}
C {lab_pin.sym} 2020 600 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 600 0 0 {name=MDAZ l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {dummy on sum} 2340 630 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 570 0 1 {name=l189 lab=sum}
C {lab_pin.sym} 2280 600 0 0 {name=l190 lab=sample_b}
C {lab_pin.sym} 2320 630 0 1 {name=l191 lab=sum}
C {lab_pin.sym} 2320 600 0 1 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=MH l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {hold switch} 2040 930 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 870 0 1 {name=l193 lab=out}
C {lab_pin.sym} 1980 900 0 0 {name=l194 lab=sample}
C {lab_pin.sym} 2020 930 0 1 {name=l195 lab=hold}
C {lab_pin.sym} 2020 900 0 1 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 900 0 0 {name=MDH l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {dummy on hold} 2340 930 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 870 0 1 {name=l197 lab=hold}
C {lab_pin.sym} 2280 900 0 0 {name=l198 lab=sample_b}
C {lab_pin.sym} 2320 930 0 1 {name=l199 lab=hold}
C {lab_pin.sym} 2320 900 0 1 {name=l200 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3100 -300 0 0 {name=C1
model=cap_cmim
w=6e-6
l=6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 3100 -330 0 0 {name=l201 lab=a}
C {lab_pin.sym} 3100 -270 0 0 {name=l202 lab=b}
T {ci: two units, one each way round, so both orientations see the same plates} 3140 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3300 -300 0 0 {name=C2
model=cap_cmim
w=6e-6
l=6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 3300 -330 0 0 {name=l203 lab=b}
C {lab_pin.sym} 3300 -270 0 0 {name=l204 lab=a}
C {sg13g2_pr/cap_cmim.sym} 3100 0 0 0 {name=CH
model=cap_cmim
w=8e-6
l=8e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 3100 -30 0 0 {name=l205 lab=hold}
C {lab_pin.sym} 3100 30 0 0 {name=l206 lab=vss}
T {hold 97 ff} 3140 0 0 0 0.2 0.2 {}
T {estimated wire loads} 3100 300 0 0 0.3 0.3 {}
C {devices/capa.sym} 3100 450 0 0 {name=C3 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 3100 420 0 0 {name=l207 lab=sum}
C {lab_pin.sym} 3100 480 0 0 {name=l208 lab=vss}
C {devices/capa.sym} 3250 450 0 0 {name=C4 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 3250 420 0 0 {name=l209 lab=out}
C {lab_pin.sym} 3250 480 0 0 {name=l210 lab=vss}
C {devices/capa.sym} 3400 450 0 0 {name=C5 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 3400 420 0 0 {name=l211 lab=a}
C {lab_pin.sym} 3400 480 0 0 {name=l212 lab=vss}
C {devices/capa.sym} 3550 450 0 0 {name=C6 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 3550 420 0 0 {name=l213 lab=b}
C {lab_pin.sym} 3550 480 0 0 {name=l214 lab=vss}
C {devices/capa.sym} 3700 450 0 0 {name=C7 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 3700 420 0 0 {name=l215 lab=hold}
C {lab_pin.sym} 3700 480 0 0 {name=l216 lab=vss}
C {devices/capa.sym} 3100 650 0 0 {name=CWG1P m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 3100 620 0 0 {name=l217 lab=g1p}
C {lab_pin.sym} 3100 680 0 0 {name=l218 lab=vss}
C {devices/capa.sym} 3250 650 0 0 {name=CWG2P m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 3250 620 0 0 {name=l219 lab=g2p}
C {lab_pin.sym} 3250 680 0 0 {name=l220 lab=vss}
C {devices/capa.sym} 3400 650 0 0 {name=CWG3P m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 3400 620 0 0 {name=l221 lab=g3p}
C {lab_pin.sym} 3400 680 0 0 {name=l222 lab=vss}
C {devices/capa.sym} 3550 650 0 0 {name=CWG3N m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 3550 620 0 0 {name=l223 lab=g3n}
C {lab_pin.sym} 3550 680 0 0 {name=l224 lab=vss}
C {devices/capa.sym} 3700 650 0 0 {name=CWG3R m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 3700 620 0 0 {name=l225 lab=g3r}
C {lab_pin.sym} 3700 680 0 0 {name=l226 lab=vss}
C {devices/capa.sym} 3850 650 0 0 {name=CWG4P m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 3850 620 0 0 {name=l227 lab=g4p}
C {lab_pin.sym} 3850 680 0 0 {name=l228 lab=vss}
C {devices/capa.sym} 4000 650 0 0 {name=CWG4N m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 4000 620 0 0 {name=l229 lab=g4n}
C {lab_pin.sym} 4000 680 0 0 {name=l230 lab=vss}
C {devices/capa.sym} 4150 650 0 0 {name=CWG4R m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 4150 620 0 0 {name=l231 lab=g4r}
C {lab_pin.sym} 4150 680 0 0 {name=l232 lab=vss}
T {1 ff on each stack node: with junction capacitance alone, newton swung these nodes by volts at int edges and the transient stopped} 3100 550 0 0 0.2 0.2 {}
