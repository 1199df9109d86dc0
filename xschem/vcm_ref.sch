v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=ibias}
C {opin.sym} -400 -240 0 0 {name=p4 lab=vcm}
T {vcm = vgs of a unit diode plus one unit through rhigh: the ptat drop cancels the diode's fall with temperature,} -400 -420 0 0 0.3 0.3 {}
T {about 0.46 to 0.50 v at every corner, passive, one unit of its own from the loop} -400 -390 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 320 -40 0 0 {name=R1
w=0.5e-6
l=600e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
T {about 1.6 mohm: one unit across it gives a ptat 0.15 v that flattens vcm over temperature;} 360 -60 0 0 0.2 0.2 {}
T {it tracks the bias resistor, so i times r does not move with the resistor corner} 360 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -70 0 0 {name=l13 lab=ibias}
C {lab_pin.sym} 320 -10 0 0 {name=l14 lab=v1}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MD l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {diode, unit size: its vgs sets the level and the negative temperature slope} 340 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 70 0 1 {name=l15 lab=v1}
C {lab_pin.sym} 280 100 0 0 {name=l16 lab=v1}
C {lab_pin.sym} 320 130 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 320 100 0 1 {name=l18 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 700 -100 0 0 {name=C1
model=cap_cmim
w=8e-6
l=8e-6
m=1
spiceprefix=X}
T {55 ff and the filter below hold vcm against kicks from the amplifier input} 740 -100 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 -130 0 0 {name=l19 lab=vcm}
C {lab_pin.sym} 700 -70 0 0 {name=l20 lab=vss}
C {devices/capa.sym} 900 -100 0 0 {name=C2 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 900 -130 0 0 {name=l21 lab=vcm}
C {lab_pin.sym} 900 -70 0 0 {name=l22 lab=vss}
C {sg13g2_pr/rhigh.sym} 500 -100 0 0 {name=RF
w=0.5e-6
l=20e-6
model=rhigh
body=vss
spiceprefix=X
b=9
m=1}
T {650 kohm into 100 ff: vcm carries no current, so the filter costs no level} 540 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 -130 0 0 {name=l23 lab=ibias}
C {lab_pin.sym} 500 -70 0 0 {name=l24 lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 100 -100 0 0 {name=C3
model=cap_cmim
w=6e-6
l=6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 100 -130 0 0 {name=l25 lab=ibias}
C {lab_pin.sym} 100 -70 0 0 {name=l26 lab=vss}
