v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -380 -700 0 0 {name=p1 lab=vdd}
C {ipin.sym} -380 -680 0 0 {name=p2 lab=vss}
C {ipin.sym} -380 -660 0 0 {name=p3 lab=inp}
C {ipin.sym} -380 -640 0 0 {name=p4 lab=inn}
C {opin.sym} -360 -620 0 0 {name=p5 lab=out}
C {ipin.sym} -380 -600 0 0 {name=p6 lab=chop}
T {chopped two-stage miller ota: out rises when inp > inn} -380 -800 0 0 0.4 0.4 {}
T {pair, cascodes and load sit between the choppers; only the second stage is outside} -380 -770 0 0 0.3 0.3 {}
T {chop complement} -60 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MCP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -630 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=chop}
C {lab_pin.sym} 20 -570 0 1 {name=l3 lab=chopb}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -480 0 0 {name=MCN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -510 0 1 {name=l5 lab=chopb}
C {lab_pin.sym} -20 -480 0 0 {name=l6 lab=chop}
C {lab_pin.sym} 20 -450 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -480 0 1 {name=l8 lab=vss}
T {input chopper: transmission gates, since an nmos alone has no drive at 0.78 v} 180 -680 0 0 0.2 0.2 {}
T {chop = 0: g1 = inp, g2 = inn} 180 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -600 0 0 {name=MS1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -630 0 1 {name=l9 lab=inp}
C {lab_pin.sym} 180 -600 0 0 {name=l10 lab=chopb}
C {lab_pin.sym} 220 -570 0 1 {name=l11 lab=g1}
C {lab_pin.sym} 220 -600 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -480 0 0 {name=MS1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -510 0 1 {name=l13 lab=inp}
C {lab_pin.sym} 180 -480 0 0 {name=l14 lab=chop}
C {lab_pin.sym} 220 -450 0 1 {name=l15 lab=g1}
C {lab_pin.sym} 220 -480 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -600 0 0 {name=MS2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -630 0 1 {name=l17 lab=inn}
C {lab_pin.sym} 380 -600 0 0 {name=l18 lab=chopb}
C {lab_pin.sym} 420 -570 0 1 {name=l19 lab=g2}
C {lab_pin.sym} 420 -600 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -480 0 0 {name=MS2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -510 0 1 {name=l21 lab=inn}
C {lab_pin.sym} 380 -480 0 0 {name=l22 lab=chop}
C {lab_pin.sym} 420 -450 0 1 {name=l23 lab=g2}
C {lab_pin.sym} 420 -480 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -600 0 0 {name=MS3N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -630 0 1 {name=l25 lab=inp}
C {lab_pin.sym} 580 -600 0 0 {name=l26 lab=chop}
C {lab_pin.sym} 620 -570 0 1 {name=l27 lab=g2}
C {lab_pin.sym} 620 -600 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -480 0 0 {name=MS3P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -510 0 1 {name=l29 lab=inp}
C {lab_pin.sym} 580 -480 0 0 {name=l30 lab=chopb}
C {lab_pin.sym} 620 -450 0 1 {name=l31 lab=g2}
C {lab_pin.sym} 620 -480 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -600 0 0 {name=MS4N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -630 0 1 {name=l33 lab=inn}
C {lab_pin.sym} 780 -600 0 0 {name=l34 lab=chop}
C {lab_pin.sym} 820 -570 0 1 {name=l35 lab=g1}
C {lab_pin.sym} 820 -600 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -480 0 0 {name=MS4P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -510 0 1 {name=l37 lab=inn}
C {lab_pin.sym} 780 -480 0 0 {name=l38 lab=chopb}
C {lab_pin.sym} 820 -450 0 1 {name=l39 lab=g1}
C {lab_pin.sym} 820 -480 0 1 {name=l40 lab=vdd}
T {output chopper: swaps which load is the diode and which feeds x} 980 -680 0 0 0.2 0.2 {}
T {chop = 0: m4 is the diode, d1 drives x} 980 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -600 0 0 {name=MS5N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -630 0 1 {name=l41 lab=d2}
C {lab_pin.sym} 980 -600 0 0 {name=l42 lab=chopb}
C {lab_pin.sym} 1020 -570 0 1 {name=l43 lab=pg}
C {lab_pin.sym} 1020 -600 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -480 0 0 {name=MS5P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -510 0 1 {name=l45 lab=d2}
C {lab_pin.sym} 980 -480 0 0 {name=l46 lab=chop}
C {lab_pin.sym} 1020 -450 0 1 {name=l47 lab=pg}
C {lab_pin.sym} 1020 -480 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -600 0 0 {name=MS6N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -630 0 1 {name=l49 lab=d1}
C {lab_pin.sym} 1180 -600 0 0 {name=l50 lab=chopb}
C {lab_pin.sym} 1220 -570 0 1 {name=l51 lab=x}
C {lab_pin.sym} 1220 -600 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -480 0 0 {name=MS6P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -510 0 1 {name=l53 lab=d1}
C {lab_pin.sym} 1180 -480 0 0 {name=l54 lab=chop}
C {lab_pin.sym} 1220 -450 0 1 {name=l55 lab=x}
C {lab_pin.sym} 1220 -480 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -600 0 0 {name=MS7N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 -630 0 1 {name=l57 lab=d1}
C {lab_pin.sym} 1380 -600 0 0 {name=l58 lab=chop}
C {lab_pin.sym} 1420 -570 0 1 {name=l59 lab=pg}
C {lab_pin.sym} 1420 -600 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -480 0 0 {name=MS7P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 -510 0 1 {name=l61 lab=d1}
C {lab_pin.sym} 1380 -480 0 0 {name=l62 lab=chopb}
C {lab_pin.sym} 1420 -450 0 1 {name=l63 lab=pg}
C {lab_pin.sym} 1420 -480 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -600 0 0 {name=MS8N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 -630 0 1 {name=l65 lab=d2}
C {lab_pin.sym} 1580 -600 0 0 {name=l66 lab=chop}
C {lab_pin.sym} 1620 -570 0 1 {name=l67 lab=x}
C {lab_pin.sym} 1620 -600 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -480 0 0 {name=MS8P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 -510 0 1 {name=l69 lab=d2}
C {lab_pin.sym} 1580 -480 0 0 {name=l70 lab=chopb}
C {lab_pin.sym} 1620 -450 0 1 {name=l71 lab=x}
C {lab_pin.sym} 1620 -480 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -360 0 0 {name=M3 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {load 4 x 2 um: low vsg leaves the pair headroom at 1.08 v, -40 c} -200 -410 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -390 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} -20 -360 0 0 {name=l74 lab=pg}
C {lab_pin.sym} 20 -330 0 1 {name=l75 lab=d1}
C {lab_pin.sym} 20 -360 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -360 0 0 {name=M4 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -390 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 180 -360 0 0 {name=l78 lab=pg}
C {lab_pin.sym} 220 -330 0 1 {name=l79 lab=d2}
C {lab_pin.sym} 220 -360 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -240 0 0 {name=M1C l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {cascodes lift the first-stage gain to about 200; the unchopped second-stage offset divides by it} -200 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -270 0 1 {name=l81 lab=d1}
C {lab_pin.sym} -20 -240 0 0 {name=l82 lab=vcas}
C {lab_pin.sym} 20 -210 0 1 {name=l83 lab=c1}
C {lab_pin.sym} 20 -240 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -240 0 0 {name=M2C l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -270 0 1 {name=l85 lab=d2}
C {lab_pin.sym} 180 -240 0 0 {name=l86 lab=vcas}
C {lab_pin.sym} 220 -210 0 1 {name=l87 lab=c2}
C {lab_pin.sym} 220 -240 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -120 0 0 {name=M1 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {pair 4 x 4 um: 1 mv per device, gate load on inp kept near 60 ff} -200 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -150 0 1 {name=l89 lab=c1}
C {lab_pin.sym} -20 -120 0 0 {name=l90 lab=g1}
C {lab_pin.sym} 20 -90 0 1 {name=l91 lab=t}
C {lab_pin.sym} 20 -120 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -120 0 0 {name=M2 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -150 0 1 {name=l93 lab=c2}
C {lab_pin.sym} 180 -120 0 0 {name=l94 lab=g2}
C {lab_pin.sym} 220 -90 0 1 {name=l95 lab=t}
C {lab_pin.sym} 220 -120 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MT l=4u w=1u ng=1 m=9 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {tail 9 units: 4 to each side, 1 to the cascode bias} 240 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -30 0 1 {name=l97 lab=t}
C {lab_pin.sym} 180 0 0 0 {name=l98 lab=nbf}
C {lab_pin.sym} 220 30 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -360 0 0 {name=MCB1 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {one unit from out feeds the cascode bias diode} 480 -410 0 0 0.2 0.2 {}
C {lab_pin.sym} 460 -390 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 420 -360 0 0 {name=l102 lab=out}
C {lab_pin.sym} 460 -330 0 1 {name=l103 lab=vcas}
C {lab_pin.sym} 460 -360 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -240 0 0 {name=MCB2 l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {narrow diode on t sets vcas: pair vds 0.08 v at -40 c to 0.17 v at 125 c} 480 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 460 -270 0 1 {name=l105 lab=vcas}
C {lab_pin.sym} 420 -240 0 0 {name=l106 lab=vcas}
C {lab_pin.sym} 460 -210 0 1 {name=l107 lab=t}
C {lab_pin.sym} 460 -240 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -360 0 0 {name=M5 l=2u w=6u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X as=2.04p ad=2.04p ps=12.68u pd=12.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {4.5 x load at 4.5 x its current: x sits at the load gate voltage} 840 -410 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -390 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 780 -360 0 0 {name=l110 lab=x}
C {lab_pin.sym} 820 -330 0 1 {name=l111 lab=out}
C {lab_pin.sym} 820 -360 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -240 0 0 {name=M6C l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {gate on inn puts k at the tail voltage, so the 18:9 mirror ratio holds} 840 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -270 0 1 {name=l113 lab=out}
C {lab_pin.sym} 780 -240 0 0 {name=l114 lab=inn}
C {lab_pin.sym} 820 -210 0 1 {name=l115 lab=k}
C {lab_pin.sym} 820 -240 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -120 0 0 {name=M6 l=4u w=1u ng=1 m=18 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {second stage 18 units, 1.6 ua at 27 c} 840 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -150 0 1 {name=l117 lab=k}
C {lab_pin.sym} 780 -120 0 0 {name=l118 lab=nbf}
C {lab_pin.sym} 820 -90 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 820 -120 0 1 {name=l120 lab=vss}
C {sg13g2_pr/rhigh.sym} 1200 -360 0 0 {name=R1
w=0.5e-6
l=32e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
T {zero-nulling, 100 kohm at 27 c; rhigh so it tracks the core resistor} 1240 -380 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 -390 0 0 {name=l121 lab=x}
C {lab_pin.sym} 1200 -330 0 0 {name=l122 lab=m}
C {sg13g2_pr/cap_cmim.sym} 1200 -240 0 0 {name=C1
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X}
T {miller 1.35 pf, bottom plate on out: 64 degrees at ff_hot, where the crossover is highest} 1240 -240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 -270 0 0 {name=l123 lab=m}
C {lab_pin.sym} 1200 -210 0 0 {name=l124 lab=out}
C {devices/capa.sym} 1500 -240 0 0 {name=C2 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 1500 -270 0 0 {name=l127 lab=x}
C {lab_pin.sym} 1500 -210 0 0 {name=l128 lab=vss}
C {devices/capa.sym} 1600 -240 0 0 {name=C3 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 1600 -270 0 0 {name=l129 lab=pg}
C {lab_pin.sym} 1600 -210 0 0 {name=l130 lab=vss}
C {devices/capa.sym} 1700 -240 0 0 {name=C4 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 1700 -270 0 0 {name=l131 lab=out}
C {lab_pin.sym} 1700 -210 0 0 {name=l132 lab=vss}
C {devices/capa.sym} 1800 -240 0 0 {name=C5 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 1800 -270 0 0 {name=l133 lab=g1}
C {lab_pin.sym} 1800 -210 0 0 {name=l134 lab=vss}
C {devices/capa.sym} 1900 -240 0 0 {name=C6 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 1900 -270 0 0 {name=l135 lab=g2}
C {lab_pin.sym} 1900 -210 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 40 0 0 {name=MND l=4u w=1u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {diode of six units at 1:1.5 to the tail and 1:3 to the second stage} 1260 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 10 0 1 {name=l140 lab=nbf}
C {lab_pin.sym} 1180 40 0 0 {name=l141 lab=nbf}
C {lab_pin.sym} 1220 70 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 1220 40 0 1 {name=l143 lab=vss}
C {sg13g2_pr/rhigh.sym} 1000 40 0 0 {name=RB
w=0.5e-6
l=62e-6
model=rhigh
body=vss
spiceprefix=X
b=9
m=1}
T {1.9 mohm from the supply, 0.48 ua at 27 c: the amplifier takes no bias from vp, because a loop unit carried each chop step of the loop current} 760 100 0 0 0.2 0.2 {}
T {into the second-stage sink, a positive path that left a tail of microseconds after every chop edge; rhigh follows the core resistor over corners} 760 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 10 0 0 {name=l144 lab=vdd}
C {lab_pin.sym} 1000 70 0 0 {name=l145 lab=nbf}
