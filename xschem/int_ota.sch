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
C {opin.sym} -600 -820 0 0 {name=p5 lab=out}
C {ipin.sym} -600 -800 0 0 {name=p6 lab=ibias}
T {folded cascode, nmos input with nmos cascodes, regulated nmos cascodes at the bottom: one stage, so the load caps compensate it} -600 -1060 0 0 0.3 0.3 {}
T {about 1.3 ua at 27 c (14.5 units); gain 83 to 92 db over the corners within +-0.1 v of vcm} -600 -1030 0 0 0.3 0.3 {}
T {lv nmos has gm/gds near 30 here, so both nmos paths are cascoded or regulated; the pmos side runs 0.25 v per device at 125 c} -600 -1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MT l=4u w=1u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {tail 6 units; the vcasn diode returns 1, so the pair gets 4 units} 40 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 1 {name=l1 lab=tail}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=nbf}
C {lab_pin.sym} 20 230 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=M1A l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {input pair 4 x 2 um: weak inversion for gm/i} -400 40 0 0 0.2 0.2 {}
C {lab_pin.sym} -180 -30 0 1 {name=l5 lab=da}
C {lab_pin.sym} -220 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} -180 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} -180 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1B l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -30 0 1 {name=l9 lab=db}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 220 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 220 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -200 0 0 {name=M2A l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {input cascodes: without them the pair's low ro sets the gain} -460 -240 0 0 0.2 0.2 {}
C {lab_pin.sym} -180 -230 0 1 {name=l13 lab=fa}
C {lab_pin.sym} -220 -200 0 0 {name=l14 lab=vcasn}
C {lab_pin.sym} -180 -170 0 1 {name=l15 lab=da}
C {lab_pin.sym} -180 -200 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=M2B l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -230 0 1 {name=l17 lab=fb}
C {lab_pin.sym} 180 -200 0 0 {name=l18 lab=vcasn}
C {lab_pin.sym} 220 -170 0 1 {name=l19 lab=db}
C {lab_pin.sym} 220 -200 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=MPV l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {one unit into the vcasn diode} 640 -640 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -630 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 580 -600 0 0 {name=l22 lab=pb}
C {lab_pin.sym} 620 -570 0 1 {name=l23 lab=vcasn}
C {lab_pin.sym} 620 -600 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=MX l=8u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {weak diode on the tail: vcasn follows the input level and leaves the pair 0.1 to 0.25 v of vds} 640 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -230 0 1 {name=l25 lab=vcasn}
C {lab_pin.sym} 580 -200 0 0 {name=l26 lab=vcasn}
C {lab_pin.sym} 620 -170 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 620 -200 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MN1 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {one unit for pb} 1040 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 170 0 1 {name=l29 lab=pb}
C {lab_pin.sym} 980 200 0 0 {name=l30 lab=nbf}
C {lab_pin.sym} 1020 230 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1020 200 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -600 0 0 {name=MPD l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {pmos unit 4 x 2 um: weak inversion, 0.25 v of vsd is enough at 125 c} 1040 -640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -630 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 980 -600 0 0 {name=l34 lab=pb}
C {lab_pin.sym} 1020 -570 0 1 {name=l35 lab=pb}
C {lab_pin.sym} 1020 -600 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MN2 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {one unit for vcp} 1440 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 170 0 1 {name=l37 lab=vcp}
C {lab_pin.sym} 1380 200 0 0 {name=l38 lab=nbf}
C {lab_pin.sym} 1420 230 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1420 200 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -600 0 0 {name=MC0 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {four narrow pmos in series form one weak diode, 27 times below the cascode's density:} 1440 -660 0 0 0.2 0.2 {}
T {it sets vcp so the fold nodes sit 0.2 to 0.3 v below vdd, a vsd that tracks temperature} 1440 -640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 -630 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1380 -600 0 0 {name=l42 lab=vcp}
C {lab_pin.sym} 1420 -570 0 1 {name=l43 lab=c0}
C {lab_pin.sym} 1420 -600 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -450 0 0 {name=MC1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 -480 0 1 {name=l45 lab=c0}
C {lab_pin.sym} 1380 -450 0 0 {name=l46 lab=vcp}
C {lab_pin.sym} 1420 -420 0 1 {name=l47 lab=c1}
C {lab_pin.sym} 1420 -450 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 0 {name=MC2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 -330 0 1 {name=l49 lab=c1}
C {lab_pin.sym} 1380 -300 0 0 {name=l50 lab=vcp}
C {lab_pin.sym} 1420 -270 0 1 {name=l51 lab=c2}
C {lab_pin.sym} 1420 -300 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -150 0 0 {name=MC3 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 -180 0 1 {name=l53 lab=c2}
C {lab_pin.sym} 1380 -150 0 0 {name=l54 lab=vcp}
C {lab_pin.sym} 1420 -120 0 1 {name=l55 lab=vcp}
C {lab_pin.sym} 1420 -150 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -600 0 0 {name=M3A l=2u w=4u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {3 units each: 2 for the pair, 1 for the folded branch} -460 -640 0 0 0.2 0.2 {}
C {lab_pin.sym} -180 -630 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} -220 -600 0 0 {name=l58 lab=pb}
C {lab_pin.sym} -180 -570 0 1 {name=l59 lab=fa}
C {lab_pin.sym} -180 -600 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -600 0 0 {name=M3B l=2u w=4u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -630 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 180 -600 0 0 {name=l62 lab=pb}
C {lab_pin.sym} 220 -570 0 1 {name=l63 lab=fb}
C {lab_pin.sym} 220 -600 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -400 0 0 {name=M5A l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {pmos cascodes 1 x 1 um: narrow, since pmos drain leakage at 125 c loads out} -460 -440 0 0 0.2 0.2 {}
C {lab_pin.sym} -180 -430 0 1 {name=l65 lab=fa}
C {lab_pin.sym} -220 -400 0 0 {name=l66 lab=vcp}
C {lab_pin.sym} -180 -370 0 1 {name=l67 lab=m}
C {lab_pin.sym} -180 -400 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=M5B l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -430 0 1 {name=l69 lab=fb}
C {lab_pin.sym} 180 -400 0 0 {name=l70 lab=vcp}
C {lab_pin.sym} 220 -370 0 1 {name=l71 lab=out}
C {lab_pin.sym} 220 -400 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 500 0 0 {name=M9A l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {nmos cascodes, gates driven by the boosters} -460 460 0 0 0.2 0.2 {}
C {lab_pin.sym} -180 470 0 1 {name=l73 lab=m}
C {lab_pin.sym} -220 500 0 0 {name=l74 lab=ga}
C {lab_pin.sym} -180 530 0 1 {name=l75 lab=xa}
C {lab_pin.sym} -180 500 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=M9B l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 470 0 1 {name=l77 lab=out}
C {lab_pin.sym} 180 500 0 0 {name=l78 lab=gb}
C {lab_pin.sym} 220 530 0 1 {name=l79 lab=xb}
C {lab_pin.sym} 220 500 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 700 0 0 {name=M7A l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {mirror 1 x 8 um, long for ro; its gate pole stays near 10 mhz} -460 740 0 0 0.2 0.2 {}
C {lab_pin.sym} -180 670 0 1 {name=l81 lab=xa}
C {lab_pin.sym} -220 700 0 0 {name=l82 lab=m}
C {lab_pin.sym} -180 730 0 1 {name=l83 lab=vss}
C {lab_pin.sym} -180 700 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=M7B l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 670 0 1 {name=l85 lab=xb}
C {lab_pin.sym} 180 700 0 0 {name=l86 lab=m}
C {lab_pin.sym} 220 730 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 220 700 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=MBA l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {boosters: one-transistor amplifiers that regulate the cascode sources;} 640 740 0 0 0.2 0.2 {}
T {0.5 x 4 um puts the mirror vds at 0.22 to 0.32 v} 640 760 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 670 0 1 {name=l89 lab=ga}
C {lab_pin.sym} 580 700 0 0 {name=l90 lab=xa}
C {lab_pin.sym} 620 730 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 620 700 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 700 0 0 {name=MBB l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 670 0 1 {name=l93 lab=gb}
C {lab_pin.sym} 980 700 0 0 {name=l94 lab=xb}
C {lab_pin.sym} 1020 730 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1020 700 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MLA l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {booster loads, one unit each} 640 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 370 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 580 400 0 0 {name=l98 lab=pb}
C {lab_pin.sym} 620 430 0 1 {name=l99 lab=ga}
C {lab_pin.sym} 620 400 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=MLB l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 370 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 980 400 0 0 {name=l102 lab=pb}
C {lab_pin.sym} 1020 430 0 1 {name=l103 lab=gb}
C {lab_pin.sym} 1020 400 0 1 {name=l104 lab=vdd}
T {estimated wire loads} 1800 -640 0 0 0.3 0.3 {}
C {devices/capa.sym} 1800 -500 0 0 {name=C1 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 1800 -530 0 0 {name=l105 lab=out}
C {lab_pin.sym} 1800 -470 0 0 {name=l106 lab=vss}
C {devices/capa.sym} 1950 -500 0 0 {name=C2 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1950 -530 0 0 {name=l107 lab=fa}
C {lab_pin.sym} 1950 -470 0 0 {name=l108 lab=vss}
C {devices/capa.sym} 2100 -500 0 0 {name=C3 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 2100 -530 0 0 {name=l109 lab=fb}
C {lab_pin.sym} 2100 -470 0 0 {name=l110 lab=vss}
C {devices/capa.sym} 2250 -500 0 0 {name=C4 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 2250 -530 0 0 {name=l111 lab=m}
C {lab_pin.sym} 2250 -470 0 0 {name=l112 lab=vss}
C {devices/capa.sym} 2400 -500 0 0 {name=C5 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 2400 -530 0 0 {name=l113 lab=ga}
C {lab_pin.sym} 2400 -470 0 0 {name=l114 lab=vss}
C {devices/capa.sym} 2550 -500 0 0 {name=C6 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 2550 -530 0 0 {name=l115 lab=gb}
C {lab_pin.sym} 2550 -470 0 0 {name=l116 lab=vss}
C {devices/capa.sym} 1800 -300 0 0 {name=C7 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1800 -330 0 0 {name=l117 lab=xa}
C {lab_pin.sym} 1800 -270 0 0 {name=l118 lab=vss}
C {devices/capa.sym} 1950 -300 0 0 {name=C8 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1950 -330 0 0 {name=l119 lab=xb}
C {lab_pin.sym} 1950 -270 0 0 {name=l120 lab=vss}
C {devices/capa.sym} 2100 -300 0 0 {name=C9 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 2100 -330 0 0 {name=l121 lab=vcp}
C {lab_pin.sym} 2100 -270 0 0 {name=l122 lab=vss}
C {devices/capa.sym} 2250 -300 0 0 {name=C10 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 2250 -330 0 0 {name=l123 lab=vcasn}
C {lab_pin.sym} 2250 -270 0 0 {name=l124 lab=vss}
C {devices/capa.sym} 2400 -300 0 0 {name=C11 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 2400 -330 0 0 {name=l125 lab=pb}
C {lab_pin.sym} 2400 -270 0 0 {name=l126 lab=vss}
C {devices/capa.sym} 2550 -300 0 0 {name=C12 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 2550 -330 0 0 {name=l127 lab=tail}
C {lab_pin.sym} 2550 -270 0 0 {name=l128 lab=vss}
C {devices/capa.sym} 1800 -100 0 0 {name=C13 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1800 -130 0 0 {name=l129 lab=da}
C {lab_pin.sym} 1800 -70 0 0 {name=l130 lab=vss}
C {devices/capa.sym} 1950 -100 0 0 {name=C14 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1950 -130 0 0 {name=l131 lab=db}
C {lab_pin.sym} 1950 -70 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MND l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {diode of the integrator branch, 0.5 x 4 um at half a unit: w = 1 um per unit in the mirrors} 1860 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 170 0 1 {name=l300 lab=ibias}
C {lab_pin.sym} 1780 200 0 0 {name=l301 lab=ibias}
C {lab_pin.sym} 1820 230 0 1 {name=l302 lab=vss}
C {lab_pin.sym} 1820 200 0 1 {name=l303 lab=vss}
C {sg13g2_pr/rhigh.sym} 1800 400 0 0 {name=RF
w=0.5e-6
l=20e-6
model=rhigh
body=vss
spiceprefix=X
b=9
m=1}
T {650 kohm and 100 ff: about 1 us, so nothing on the supply or vp reaches the integrator bias within a cycle} 1840 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 370 0 0 {name=l310 lab=ibias}
C {lab_pin.sym} 1800 430 0 0 {name=l311 lab=nbf}
C {sg13g2_pr/cap_cmim.sym} 2000 400 0 0 {name=CF
model=cap_cmim
w=8e-6
l=8e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 2000 370 0 0 {name=l312 lab=nbf}
C {lab_pin.sym} 2000 430 0 0 {name=l313 lab=vss}
