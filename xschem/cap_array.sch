v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -400 0 0 {name=p1 lab=vdd}
C {ipin.sym} -500 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -480 -360 0 0 {name=p3 lab=sum}
C {iopin.sym} -480 -340 0 0 {name=p4 lab=vq}
C {iopin.sym} -480 -320 0 0 {name=p5 lab=vpark}
C {iopin.sym} -480 -300 0 0 {name=p6 lab=lv}
C {ipin.sym} -500 -280 0 0 {name=ps1 lab=sel1}
C {ipin.sym} -500 -260 0 0 {name=ps2 lab=sel2}
C {ipin.sym} -500 -240 0 0 {name=ps3 lab=sel3}
C {ipin.sym} -500 -220 0 0 {name=ps4 lab=sel4}
C {ipin.sym} -500 -200 0 0 {name=ps5 lab=sel5}
C {ipin.sym} -500 -180 0 0 {name=ps6 lab=sel6}
C {ipin.sym} -500 -160 0 0 {name=ps7 lab=sel7}
C {ipin.sym} -500 -140 0 0 {name=ps8 lab=sel8}
C {ipin.sym} -500 -120 0 0 {name=ps9 lab=sel9}
C {ipin.sym} -500 -100 0 0 {name=ps10 lab=sel10}
C {ipin.sym} -500 -80 0 0 {name=ps11 lab=sel11}
C {ipin.sym} -500 -60 0 0 {name=ps12 lab=sel12}
C {ipin.sym} -500 -40 0 0 {name=ps13 lab=sel13}
C {ipin.sym} -500 -20 0 0 {name=ps14 lab=sel14}
C {ipin.sym} -500 0 0 0 {name=ps15 lab=sel15}
C {ipin.sym} -500 20 0 0 {name=ps16 lab=sel16}
C {ipin.sym} -500 40 0 0 {name=ps17 lab=sel17}
C {ipin.sym} -500 60 0 0 {name=ps18 lab=sel18}
C {ipin.sym} -500 80 0 0 {name=ps19 lab=sel19}
C {ipin.sym} -500 100 0 0 {name=ps20 lab=sel20}
C {ipin.sym} -500 120 0 0 {name=ps21 lab=sel21}
C {ipin.sym} -500 140 0 0 {name=ps22 lab=sel22}
C {ipin.sym} -500 160 0 0 {name=ps23 lab=sel23}
C {ipin.sym} -500 180 0 0 {name=ps24 lab=sel24}
C {ipin.sym} -500 200 0 0 {name=ps25 lab=sel25}
C {ipin.sym} -500 220 0 0 {name=ps26 lab=sel26}
C {ipin.sym} -500 240 0 0 {name=ps27 lab=sel27}
C {ipin.sym} -500 260 0 0 {name=ps28 lab=sel28}
C {ipin.sym} -500 280 0 0 {name=ps29 lab=sel29}
C {ipin.sym} -500 300 0 0 {name=ps30 lab=sel30}
C {ipin.sym} -500 320 0 0 {name=ps31 lab=sel31}
T {32 units of 55 fF with their top plates on sum; unit 0 on lv, units 1 to 31 on vq when selected, else on vpark} -500 -480 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 440 -300 0 0 {name=C0 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
T {6 x 6 um: 2.3 fC per dVBE at 27 C, well above switch charge} 480 -330 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 -330 0 1 {name=l1 lab=sum}
C {lab_pin.sym} 440 -270 0 1 {name=l2 lab=lv}
C {sg13g2_pr/cap_cmim.sym} 440 -150 0 0 {name=C[1:31] model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 440 -180 0 1 {name=l3 lab=sum}
C {lab_pin.sym} 440 -120 0 1 {name=l4 lab=plate1,plate2,plate3,plate4,plate5,plate6,plate7,plate8,plate9,plate10,plate11,plate12,plate13,plate14,plate15,plate16,plate17,plate18,plate19,plate20,plate21,plate22,plate23,plate24,plate25,plate26,plate27,plate28,plate29,plate30,plate31}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -150 0 0 {name=MQ[1:31] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {minimum pmos switches, wells on vpark: a p+ edge on vq in a well at vdd leaks 12 pA at ff_hot, whatever the gate} 90 -190 0 0 0.2 0.2 {}
C {lab_pin.sym} 60 -180 0 1 {name=l5 lab=vq}
C {lab_pin.sym} 20 -150 0 0 {name=l6 lab=selb1,selb2,selb3,selb4,selb5,selb6,selb7,selb8,selb9,selb10,selb11,selb12,selb13,selb14,selb15,selb16,selb17,selb18,selb19,selb20,selb21,selb22,selb23,selb24,selb25,selb26,selb27,selb28,selb29,selb30,selb31}
C {lab_pin.sym} 60 -120 0 1 {name=l7 lab=plate1,plate2,plate3,plate4,plate5,plate6,plate7,plate8,plate9,plate10,plate11,plate12,plate13,plate14,plate15,plate16,plate17,plate18,plate19,plate20,plate21,plate22,plate23,plate24,plate25,plate26,plate27,plate28,plate29,plate30,plate31}
C {lab_pin.sym} 60 -150 0 1 {name=l8 lab=vpark}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -50 0 0 {name=MP[1:31] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 60 -80 0 1 {name=l9 lab=vpark}
C {lab_pin.sym} 20 -50 0 0 {name=l10 lab=sel1,sel2,sel3,sel4,sel5,sel6,sel7,sel8,sel9,sel10,sel11,sel12,sel13,sel14,sel15,sel16,sel17,sel18,sel19,sel20,sel21,sel22,sel23,sel24,sel25,sel26,sel27,sel28,sel29,sel30,sel31}
C {lab_pin.sym} 60 -20 0 1 {name=l11 lab=plate1,plate2,plate3,plate4,plate5,plate6,plate7,plate8,plate9,plate10,plate11,plate12,plate13,plate14,plate15,plate16,plate17,plate18,plate19,plate20,plate21,plate22,plate23,plate24,plate25,plate26,plate27,plate28,plate29,plate30,plate31}
C {lab_pin.sym} 60 -50 0 1 {name=l12 lab=vpark}
T {select complements} 0 50 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 130 0 0 {name=MIP[1:31] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 60 100 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 20 130 0 0 {name=l14 lab=sel1,sel2,sel3,sel4,sel5,sel6,sel7,sel8,sel9,sel10,sel11,sel12,sel13,sel14,sel15,sel16,sel17,sel18,sel19,sel20,sel21,sel22,sel23,sel24,sel25,sel26,sel27,sel28,sel29,sel30,sel31}
C {lab_pin.sym} 60 160 0 1 {name=l15 lab=selb1,selb2,selb3,selb4,selb5,selb6,selb7,selb8,selb9,selb10,selb11,selb12,selb13,selb14,selb15,selb16,selb17,selb18,selb19,selb20,selb21,selb22,selb23,selb24,selb25,selb26,selb27,selb28,selb29,selb30,selb31}
C {lab_pin.sym} 60 130 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 220 0 0 {name=MIN[1:31] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 60 190 0 1 {name=l17 lab=selb1,selb2,selb3,selb4,selb5,selb6,selb7,selb8,selb9,selb10,selb11,selb12,selb13,selb14,selb15,selb16,selb17,selb18,selb19,selb20,selb21,selb22,selb23,selb24,selb25,selb26,selb27,selb28,selb29,selb30,selb31}
C {lab_pin.sym} 20 220 0 0 {name=l18 lab=sel1,sel2,sel3,sel4,sel5,sel6,sel7,sel8,sel9,sel10,sel11,sel12,sel13,sel14,sel15,sel16,sel17,sel18,sel19,sel20,sel21,sel22,sel23,sel24,sel25,sel26,sel27,sel28,sel29,sel30,sel31}
C {lab_pin.sym} 60 250 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 60 220 0 1 {name=l20 lab=vss}
T {wire loads} 600 50 0 0 0.3 0.3 {}
C {devices/capa.sym} 640 130 0 0 {name=CW1 value=40f lvs_ignore=open}
C {lab_pin.sym} 640 100 0 1 {name=l21 lab=sum}
C {lab_pin.sym} 640 160 0 1 {name=l22 lab=vss}
C {devices/capa.sym} 740 130 0 0 {name=CW2 value=40f lvs_ignore=open}
C {lab_pin.sym} 740 100 0 1 {name=l23 lab=vq}
C {lab_pin.sym} 740 160 0 1 {name=l24 lab=vss}
C {devices/capa.sym} 840 130 0 0 {name=CW3 value=40f lvs_ignore=open}
C {lab_pin.sym} 840 100 0 1 {name=l25 lab=vpark}
C {lab_pin.sym} 840 160 0 1 {name=l26 lab=vss}
C {devices/capa.sym} 940 130 0 0 {name=CW4 value=50f lvs_ignore=open}
T {switch wells} 960 170 0 0 0.2 0.2 {}
C {lab_pin.sym} 940 100 0 1 {name=l27 lab=vpark}
C {lab_pin.sym} 940 160 0 1 {name=l28 lab=vss}
