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
T {a chain of current-starved inverters: odd stages time the events after the clk rise, even stages those after the fall} -400 -460 0 0 0.3 0.3 {}
T {each stage ramps its node down at one bias unit and snaps it to ground once the next stage has fired} -400 -430 0 0 0.3 0.3 {}

T {clock buffer} -220 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -200 0 0 {name=MI1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -180 -230 0 1 {name=lb1 lab=vdd}
C {lab_pin.sym} -220 -200 0 0 {name=lb2 lab=clk}
C {lab_pin.sym} -180 -170 0 1 {name=lb3 lab=clkb}
C {lab_pin.sym} -180 -200 0 1 {name=lb4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -100 0 0 {name=MI1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -180 -130 0 1 {name=lb5 lab=clkb}
C {lab_pin.sym} -220 -100 0 0 {name=lb6 lab=clk}
C {lab_pin.sym} -180 -70 0 1 {name=lb7 lab=vss}
C {lab_pin.sym} -180 -100 0 1 {name=lb8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -200 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -80 -230 0 1 {name=lb9 lab=vdd}
C {lab_pin.sym} -120 -200 0 0 {name=lb10 lab=clkb}
C {lab_pin.sym} -80 -170 0 1 {name=lb11 lab=clkd}
C {lab_pin.sym} -80 -200 0 1 {name=lb12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -100 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -80 -130 0 1 {name=lb13 lab=clkd}
C {lab_pin.sym} -120 -100 0 0 {name=lb14 lab=clkb}
C {lab_pin.sym} -80 -70 0 1 {name=lb15 lab=vss}
C {lab_pin.sym} -80 -100 0 1 {name=lb16 lab=vss}
T {1/0.13 drives the delay chain} -100 -260 0 0 0.2 0.2 {}
C {devices/capa.sym} -150 40 0 0 {name=CW0 value=1f lvs_ignore=open}
C {lab_pin.sym} -150 10 0 1 {name=lb17 lab=clkb}
C {lab_pin.sym} -150 70 0 1 {name=lb18 lab=vss}

T {stage sizes} 180 -360 0 0 0.3 0.3 {}
T {0.15/0.5 pmos: the next stage trips at about mid-supply} 180 -330 0 0 0.2 0.2 {}
T {0.15/1 switch; 1/4 source: one bias unit, same l as the diode} 180 -310 0 0 0.2 0.2 {}
T {0.15/10 feedback: snaps the node to ground once the next stage fires, weak so that the transient stays well behaved at large steps} 180 -290 0 0 0.2 0.2 {}
T {mim sizes set 0.75 us (1), 1 us (2, 6) and 0.38 us (others) at one unit} 180 -270 0 0 0.2 0.2 {}

T {1: int fall} 180 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=M1P l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -230 0 1 {name=l1a lab=vdd}
C {lab_pin.sym} 180 -200 0 0 {name=l1b lab=clkd}
C {lab_pin.sym} 220 -170 0 1 {name=l1c lab=n1}
C {lab_pin.sym} 220 -200 0 1 {name=l1d lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=M1S l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -130 0 1 {name=l1e lab=n1}
C {lab_pin.sym} 180 -100 0 0 {name=l1f lab=clkd}
C {lab_pin.sym} 220 -70 0 1 {name=l1g lab=s1}
C {lab_pin.sym} 220 -100 0 1 {name=l1h lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1C l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -30 0 1 {name=l1i lab=s1}
C {lab_pin.sym} 180 0 0 0 {name=l1j lab=ibias}
C {lab_pin.sym} 220 30 0 1 {name=l1k lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l1l lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M1F l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -30 0 1 {name=l1m lab=s1}
C {lab_pin.sym} 280 0 0 0 {name=l1n lab=n2}
C {lab_pin.sym} 320 30 0 1 {name=l1o lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l1p lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 -150 0 0 {name=C1 model=cap_cmim w=9.1e-6 l=9.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -180 0 1 {name=l1q lab=n1}
C {lab_pin.sym} 300 -120 0 1 {name=l1r lab=vss}
C {devices/capa.sym} 300 100 0 0 {name=CW1 value=1f lvs_ignore=open}
C {lab_pin.sym} 300 70 0 1 {name=l1s lab=s1}
C {lab_pin.sym} 300 130 0 1 {name=l1t lab=vss}

T {2: az fall} 380 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=M2P l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -230 0 1 {name=l2a lab=vdd}
C {lab_pin.sym} 380 -200 0 0 {name=l2b lab=n1}
C {lab_pin.sym} 420 -170 0 1 {name=l2c lab=n2}
C {lab_pin.sym} 420 -200 0 1 {name=l2d lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=M2S l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -130 0 1 {name=l2e lab=n2}
C {lab_pin.sym} 380 -100 0 0 {name=l2f lab=n1}
C {lab_pin.sym} 420 -70 0 1 {name=l2g lab=s2}
C {lab_pin.sym} 420 -100 0 1 {name=l2h lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2C l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -30 0 1 {name=l2i lab=s2}
C {lab_pin.sym} 380 0 0 0 {name=l2j lab=ibias}
C {lab_pin.sym} 420 30 0 1 {name=l2k lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l2l lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M2F l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 -30 0 1 {name=l2m lab=s2}
C {lab_pin.sym} 480 0 0 0 {name=l2n lab=n3}
C {lab_pin.sym} 520 30 0 1 {name=l2o lab=vss}
C {lab_pin.sym} 520 0 0 1 {name=l2p lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 -150 0 0 {name=C2 model=cap_cmim w=10.4e-6 l=10.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -180 0 1 {name=l2q lab=n2}
C {lab_pin.sym} 500 -120 0 1 {name=l2r lab=vss}
C {devices/capa.sym} 500 100 0 0 {name=CW2 value=1f lvs_ignore=open}
C {lab_pin.sym} 500 70 0 1 {name=l2s lab=s2}
C {lab_pin.sym} 500 130 0 1 {name=l2t lab=vss}

T {3: az rise} 580 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M3P l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -230 0 1 {name=l3a lab=vdd}
C {lab_pin.sym} 580 -200 0 0 {name=l3b lab=n2}
C {lab_pin.sym} 620 -170 0 1 {name=l3c lab=n3}
C {lab_pin.sym} 620 -200 0 1 {name=l3d lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=M3S l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -130 0 1 {name=l3e lab=n3}
C {lab_pin.sym} 580 -100 0 0 {name=l3f lab=n2}
C {lab_pin.sym} 620 -70 0 1 {name=l3g lab=s3}
C {lab_pin.sym} 620 -100 0 1 {name=l3h lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3C l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -30 0 1 {name=l3i lab=s3}
C {lab_pin.sym} 580 0 0 0 {name=l3j lab=ibias}
C {lab_pin.sym} 620 30 0 1 {name=l3k lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l3l lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M3F l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 -30 0 1 {name=l3m lab=s3}
C {lab_pin.sym} 680 0 0 0 {name=l3n lab=n4}
C {lab_pin.sym} 720 30 0 1 {name=l3o lab=vss}
C {lab_pin.sym} 720 0 0 1 {name=l3p lab=vss}
C {sg13g2_pr/cap_cmim.sym} 700 -150 0 0 {name=C3 model=cap_cmim w=5.0e-6 l=5.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -180 0 1 {name=l3q lab=n3}
C {lab_pin.sym} 700 -120 0 1 {name=l3r lab=vss}
C {devices/capa.sym} 700 100 0 0 {name=CW3 value=1f lvs_ignore=open}
C {lab_pin.sym} 700 70 0 1 {name=l3s lab=s3}
C {lab_pin.sym} 700 130 0 1 {name=l3t lab=vss}

T {4: int rise} 780 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=M4P l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -230 0 1 {name=l4a lab=vdd}
C {lab_pin.sym} 780 -200 0 0 {name=l4b lab=n3}
C {lab_pin.sym} 820 -170 0 1 {name=l4c lab=n4}
C {lab_pin.sym} 820 -200 0 1 {name=l4d lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=M4S l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -130 0 1 {name=l4e lab=n4}
C {lab_pin.sym} 780 -100 0 0 {name=l4f lab=n3}
C {lab_pin.sym} 820 -70 0 1 {name=l4g lab=s4}
C {lab_pin.sym} 820 -100 0 1 {name=l4h lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M4C l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -30 0 1 {name=l4i lab=s4}
C {lab_pin.sym} 780 0 0 0 {name=l4j lab=ibias}
C {lab_pin.sym} 820 30 0 1 {name=l4k lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l4l lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M4F l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -30 0 1 {name=l4m lab=s4}
C {lab_pin.sym} 880 0 0 0 {name=l4n lab=n5}
C {lab_pin.sym} 920 30 0 1 {name=l4o lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l4p lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 -150 0 0 {name=C4 model=cap_cmim w=5.1e-6 l=5.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -180 0 1 {name=l4q lab=n4}
C {lab_pin.sym} 900 -120 0 1 {name=l4r lab=vss}
C {devices/capa.sym} 900 100 0 0 {name=CW4 value=1f lvs_ignore=open}
C {lab_pin.sym} 900 70 0 1 {name=l4s lab=s4}
C {lab_pin.sym} 900 130 0 1 {name=l4t lab=vss}

T {5: mv fall} 980 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=M5P l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -230 0 1 {name=l5a lab=vdd}
C {lab_pin.sym} 980 -200 0 0 {name=l5b lab=n4}
C {lab_pin.sym} 1020 -170 0 1 {name=l5c lab=n5}
C {lab_pin.sym} 1020 -200 0 1 {name=l5d lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=M5S l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -130 0 1 {name=l5e lab=n5}
C {lab_pin.sym} 980 -100 0 0 {name=l5f lab=n4}
C {lab_pin.sym} 1020 -70 0 1 {name=l5g lab=s5}
C {lab_pin.sym} 1020 -100 0 1 {name=l5h lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M5C l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -30 0 1 {name=l5i lab=s5}
C {lab_pin.sym} 980 0 0 0 {name=l5j lab=ibias}
C {lab_pin.sym} 1020 30 0 1 {name=l5k lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=l5l lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=M5F l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 -30 0 1 {name=l5m lab=s5}
C {lab_pin.sym} 1080 0 0 0 {name=l5n lab=n6}
C {lab_pin.sym} 1120 30 0 1 {name=l5o lab=vss}
C {lab_pin.sym} 1120 0 0 1 {name=l5p lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1100 -150 0 0 {name=C5 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -180 0 1 {name=l5q lab=n5}
C {lab_pin.sym} 1100 -120 0 1 {name=l5r lab=vss}
C {devices/capa.sym} 1100 100 0 0 {name=CW5 value=1f lvs_ignore=open}
C {lab_pin.sym} 1100 70 0 1 {name=l5s lab=s5}
C {lab_pin.sym} 1100 130 0 1 {name=l5t lab=vss}

T {6: mv rise} 1180 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=M6P l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -230 0 1 {name=l6a lab=vdd}
C {lab_pin.sym} 1180 -200 0 0 {name=l6b lab=n5}
C {lab_pin.sym} 1220 -170 0 1 {name=l6c lab=n6}
C {lab_pin.sym} 1220 -200 0 1 {name=l6d lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=M6S l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -130 0 1 {name=l6e lab=n6}
C {lab_pin.sym} 1180 -100 0 0 {name=l6f lab=n5}
C {lab_pin.sym} 1220 -70 0 1 {name=l6g lab=s6}
C {lab_pin.sym} 1220 -100 0 1 {name=l6h lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M6C l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -30 0 1 {name=l6i lab=s6}
C {lab_pin.sym} 1180 0 0 0 {name=l6j lab=ibias}
C {lab_pin.sym} 1220 30 0 1 {name=l6k lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l6l lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=M6F l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1320 -30 0 1 {name=l6m lab=s6}
C {lab_pin.sym} 1280 0 0 0 {name=l6n lab=n7}
C {lab_pin.sym} 1320 30 0 1 {name=l6o lab=vss}
C {lab_pin.sym} 1320 0 0 1 {name=l6p lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 -150 0 0 {name=C6 model=cap_cmim w=10.3e-6 l=10.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -180 0 1 {name=l6q lab=n6}
C {lab_pin.sym} 1300 -120 0 1 {name=l6r lab=vss}
C {devices/capa.sym} 1300 100 0 0 {name=CW6 value=1f lvs_ignore=open}
C {lab_pin.sym} 1300 70 0 1 {name=l6s lab=s6}
C {lab_pin.sym} 1300 130 0 1 {name=l6t lab=vss}

T {7: clk_s rise} 1380 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -200 0 0 {name=M7P l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 -230 0 1 {name=l7a lab=vdd}
C {lab_pin.sym} 1380 -200 0 0 {name=l7b lab=n6}
C {lab_pin.sym} 1420 -170 0 1 {name=l7c lab=n7}
C {lab_pin.sym} 1420 -200 0 1 {name=l7d lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -100 0 0 {name=M7S l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 -130 0 1 {name=l7e lab=n7}
C {lab_pin.sym} 1380 -100 0 0 {name=l7f lab=n6}
C {lab_pin.sym} 1420 -70 0 1 {name=l7g lab=s7}
C {lab_pin.sym} 1420 -100 0 1 {name=l7h lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M7C l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 -30 0 1 {name=l7i lab=s7}
C {lab_pin.sym} 1380 0 0 0 {name=l7j lab=ibias}
C {lab_pin.sym} 1420 30 0 1 {name=l7k lab=vss}
C {lab_pin.sym} 1420 0 0 1 {name=l7l lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M7F l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 -30 0 1 {name=l7m lab=s7}
C {lab_pin.sym} 1480 0 0 0 {name=l7n lab=n8}
C {lab_pin.sym} 1520 30 0 1 {name=l7o lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=l7p lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 -150 0 0 {name=C7 model=cap_cmim w=5.4e-6 l=5.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -180 0 1 {name=l7q lab=n7}
C {lab_pin.sym} 1500 -120 0 1 {name=l7r lab=vss}
C {devices/capa.sym} 1500 100 0 0 {name=CW7 value=1f lvs_ignore=open}
C {lab_pin.sym} 1500 70 0 1 {name=l7s lab=s7}
C {lab_pin.sym} 1500 130 0 1 {name=l7t lab=vss}

T {8: fires stage 7, no timing of its own} 1580 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -200 0 0 {name=M8P l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 -230 0 1 {name=l8a lab=vdd}
C {lab_pin.sym} 1580 -200 0 0 {name=l8b lab=n7}
C {lab_pin.sym} 1620 -170 0 1 {name=l8c lab=n8}
C {lab_pin.sym} 1620 -200 0 1 {name=l8d lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -100 0 0 {name=M8S l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 -130 0 1 {name=l8e lab=n8}
C {lab_pin.sym} 1580 -100 0 0 {name=l8f lab=n7}
C {lab_pin.sym} 1620 -70 0 1 {name=l8g lab=s8}
C {lab_pin.sym} 1620 -100 0 1 {name=l8h lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 0 0 0 {name=M8F l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1720 -30 0 1 {name=l8m lab=s8}
C {lab_pin.sym} 1680 0 0 0 {name=l8n lab=vdd}
C {lab_pin.sym} 1720 30 0 1 {name=l8o lab=vss}
C {lab_pin.sym} 1720 0 0 1 {name=l8p lab=vss}
C {devices/capa.sym} 1700 -150 0 0 {name=CW8N value=1f lvs_ignore=open}
C {lab_pin.sym} 1700 -180 0 1 {name=l8q lab=n8}
C {lab_pin.sym} 1700 -120 0 1 {name=l8r lab=vss}
C {devices/capa.sym} 1700 100 0 0 {name=CW8 value=1f lvs_ignore=open}
C {lab_pin.sym} 1700 70 0 1 {name=l8s lab=s8}
C {lab_pin.sym} 1700 130 0 1 {name=l8t lab=vss}

T {9: rst_win rise} 1780 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -200 0 0 {name=M9P l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 -230 0 1 {name=l9a lab=vdd}
C {lab_pin.sym} 1780 -200 0 0 {name=l9b lab=n8}
C {lab_pin.sym} 1820 -170 0 1 {name=l9c lab=n9}
C {lab_pin.sym} 1820 -200 0 1 {name=l9d lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -100 0 0 {name=M9S l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 -130 0 1 {name=l9e lab=n9}
C {lab_pin.sym} 1780 -100 0 0 {name=l9f lab=n8}
C {lab_pin.sym} 1820 -70 0 1 {name=l9g lab=s9}
C {lab_pin.sym} 1820 -100 0 1 {name=l9h lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M9C l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 -30 0 1 {name=l9i lab=s9}
C {lab_pin.sym} 1780 0 0 0 {name=l9j lab=ibias}
C {lab_pin.sym} 1820 30 0 1 {name=l9k lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=l9l lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 0 0 0 {name=M9F l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1920 -30 0 1 {name=l9m lab=s9}
C {lab_pin.sym} 1880 0 0 0 {name=l9n lab=n10}
C {lab_pin.sym} 1920 30 0 1 {name=l9o lab=vss}
C {lab_pin.sym} 1920 0 0 1 {name=l9p lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1900 -150 0 0 {name=C9 model=cap_cmim w=6.6e-6 l=6.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 -180 0 1 {name=l9q lab=n9}
C {lab_pin.sym} 1900 -120 0 1 {name=l9r lab=vss}
C {devices/capa.sym} 1900 100 0 0 {name=CW9 value=1f lvs_ignore=open}
C {lab_pin.sym} 1900 70 0 1 {name=l9s lab=s9}
C {lab_pin.sym} 1900 130 0 1 {name=l9t lab=vss}

T {10: fires stage 9} 1980 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -200 0 0 {name=M10P l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 -230 0 1 {name=l10a lab=vdd}
C {lab_pin.sym} 1980 -200 0 0 {name=l10b lab=n9}
C {lab_pin.sym} 2020 -170 0 1 {name=l10c lab=n10}
C {lab_pin.sym} 2020 -200 0 1 {name=l10d lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -100 0 0 {name=M10S l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 -130 0 1 {name=l10e lab=n10}
C {lab_pin.sym} 1980 -100 0 0 {name=l10f lab=n9}
C {lab_pin.sym} 2020 -70 0 1 {name=l10g lab=s10}
C {lab_pin.sym} 2020 -100 0 1 {name=l10h lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=M10F l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 -30 0 1 {name=l10m lab=s10}
C {lab_pin.sym} 2080 0 0 0 {name=l10n lab=vdd}
C {lab_pin.sym} 2120 30 0 1 {name=l10o lab=vss}
C {lab_pin.sym} 2120 0 0 1 {name=l10p lab=vss}
C {devices/capa.sym} 2100 -150 0 0 {name=CW10N value=1f lvs_ignore=open}
C {lab_pin.sym} 2100 -180 0 1 {name=l10q lab=n10}
C {lab_pin.sym} 2100 -120 0 1 {name=l10r lab=vss}
C {devices/capa.sym} 2100 100 0 0 {name=CW10 value=1f lvs_ignore=open}
C {lab_pin.sym} 2100 70 0 1 {name=l10s lab=s10}
C {lab_pin.sym} 2100 130 0 1 {name=l10t lab=vss}

T {outputs} 180 220 0 0 0.3 0.3 {}
T {thick-oxide pull-ups stay off while a node ramps, so the outputs draw no crossbar current} 180 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 300 0 0 {name=MAZP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 270 0 1 {name=lo1 lab=vdd}
C {lab_pin.sym} 180 300 0 0 {name=lo2 lab=n3}
C {lab_pin.sym} 220 330 0 1 {name=lo3 lab=az}
C {lab_pin.sym} 220 300 0 1 {name=lo4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MAZN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 370 0 1 {name=lo5 lab=az}
C {lab_pin.sym} 180 400 0 0 {name=lo6 lab=n3}
C {lab_pin.sym} 220 430 0 1 {name=lo7 lab=vss}
C {lab_pin.sym} 220 400 0 1 {name=lo8 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 300 0 0 {name=MMVP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 270 0 1 {name=lo9 lab=vdd}
C {lab_pin.sym} 380 300 0 0 {name=lo10 lab=n6}
C {lab_pin.sym} 420 330 0 1 {name=lo11 lab=mv}
C {lab_pin.sym} 420 300 0 1 {name=lo12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MMVN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 370 0 1 {name=lo13 lab=mv}
C {lab_pin.sym} 380 400 0 0 {name=lo14 lab=n6}
C {lab_pin.sym} 420 430 0 1 {name=lo15 lab=vss}
C {lab_pin.sym} 420 400 0 1 {name=lo16 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 300 0 0 {name=MCSP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 270 0 1 {name=lo17 lab=vdd}
C {lab_pin.sym} 580 300 0 0 {name=lo18 lab=n7}
C {lab_pin.sym} 620 330 0 1 {name=lo19 lab=clk_s}
C {lab_pin.sym} 620 300 0 1 {name=lo20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MCSN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 370 0 1 {name=lo21 lab=clk_s}
C {lab_pin.sym} 580 400 0 0 {name=lo22 lab=n7}
C {lab_pin.sym} 620 430 0 1 {name=lo23 lab=vss}
C {lab_pin.sym} 620 400 0 1 {name=lo24 lab=vss}

T {int = nor(n2, n4)} 780 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 300 0 0 {name=MINTPA l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 270 0 1 {name=lo25 lab=vdd}
C {lab_pin.sym} 780 300 0 0 {name=lo26 lab=n2}
C {lab_pin.sym} 820 330 0 1 {name=lo27 lab=int_p}
C {lab_pin.sym} 820 300 0 1 {name=lo28 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 400 0 0 {name=MINTPB l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 370 0 1 {name=lo29 lab=int_p}
C {lab_pin.sym} 780 400 0 0 {name=lo30 lab=n4}
C {lab_pin.sym} 820 430 0 1 {name=lo31 lab=int}
C {lab_pin.sym} 820 400 0 1 {name=lo32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=MINTNA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 470 0 1 {name=lo33 lab=int}
C {lab_pin.sym} 780 500 0 0 {name=lo34 lab=n2}
C {lab_pin.sym} 820 530 0 1 {name=lo35 lab=vss}
C {lab_pin.sym} 820 500 0 1 {name=lo36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=MINTNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 470 0 1 {name=lo37 lab=int}
C {lab_pin.sym} 880 500 0 0 {name=lo38 lab=n4}
C {lab_pin.sym} 920 530 0 1 {name=lo39 lab=vss}
C {lab_pin.sym} 920 500 0 1 {name=lo40 lab=vss}
C {devices/capa.sym} 900 350 0 0 {name=CWI value=1f lvs_ignore=open}
C {lab_pin.sym} 900 320 0 1 {name=lo41 lab=int_p}
C {lab_pin.sym} 900 380 0 1 {name=lo42 lab=vss}

T {rst_win = nor(clkb, n9)} 1080 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 300 0 0 {name=MRWPA l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 270 0 1 {name=lo43 lab=vdd}
C {lab_pin.sym} 1080 300 0 0 {name=lo44 lab=clkb}
C {lab_pin.sym} 1120 330 0 1 {name=lo45 lab=rw_p}
C {lab_pin.sym} 1120 300 0 1 {name=lo46 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 400 0 0 {name=MRWPB l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 370 0 1 {name=lo47 lab=rw_p}
C {lab_pin.sym} 1080 400 0 0 {name=lo48 lab=n9}
C {lab_pin.sym} 1120 430 0 1 {name=lo49 lab=rst_win}
C {lab_pin.sym} 1120 400 0 1 {name=lo50 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 500 0 0 {name=MRWNA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 470 0 1 {name=lo51 lab=rst_win}
C {lab_pin.sym} 1080 500 0 0 {name=lo52 lab=clkb}
C {lab_pin.sym} 1120 530 0 1 {name=lo53 lab=vss}
C {lab_pin.sym} 1120 500 0 1 {name=lo54 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=MRWNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 470 0 1 {name=lo55 lab=rst_win}
C {lab_pin.sym} 1180 500 0 0 {name=lo56 lab=n9}
C {lab_pin.sym} 1220 530 0 1 {name=lo57 lab=vss}
C {lab_pin.sym} 1220 500 0 1 {name=lo58 lab=vss}
C {devices/capa.sym} 1200 350 0 0 {name=CWR value=1f lvs_ignore=open}
C {lab_pin.sym} 1200 320 0 1 {name=lo59 lab=rw_p}
C {lab_pin.sym} 1200 380 0 1 {name=lo60 lab=vss}
T {strobe = nor(clkb, rst_win): the comparator resets when the reset window opens, long before Ci leaves reset and hold opens} -220 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 700 0 0 {name=MSTPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -180 670 0 1 {name=ls1 lab=vdd}
C {lab_pin.sym} -220 700 0 0 {name=ls2 lab=clkb}
C {lab_pin.sym} -180 730 0 1 {name=ls3 lab=strobe_p}
C {lab_pin.sym} -180 700 0 1 {name=ls4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 800 0 0 {name=MSTPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -180 770 0 1 {name=ls5 lab=strobe_p}
C {lab_pin.sym} -220 800 0 0 {name=ls6 lab=rst_win}
C {lab_pin.sym} -180 830 0 1 {name=ls7 lab=strobe}
C {lab_pin.sym} -180 800 0 1 {name=ls8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 900 0 0 {name=MSTNA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -180 870 0 1 {name=ls9 lab=strobe}
C {lab_pin.sym} -220 900 0 0 {name=ls10 lab=clkb}
C {lab_pin.sym} -180 930 0 1 {name=ls11 lab=vss}
C {lab_pin.sym} -180 900 0 1 {name=ls12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 900 0 0 {name=MSTNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -80 870 0 1 {name=ls13 lab=strobe}
C {lab_pin.sym} -120 900 0 0 {name=ls14 lab=rst_win}
C {lab_pin.sym} -80 930 0 1 {name=ls15 lab=vss}
C {lab_pin.sym} -80 900 0 1 {name=ls16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=MND l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {diode of the clock branch, half a unit: the stage kicks stay on this line and never reach the loop or the integrator} 2060 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 170 0 1 {name=l900 lab=ibias}
C {lab_pin.sym} 1980 200 0 0 {name=l901 lab=ibias}
C {lab_pin.sym} 2020 230 0 1 {name=l902 lab=vss}
C {lab_pin.sym} 2020 200 0 1 {name=l903 lab=vss}
