v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -160 80 -160 {}
L 4 -80 160 80 160 {}
L 4 -80 -160 -80 160 {}
L 4 80 -160 80 160 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=vdd dir=in}
B 5 -102.5 137.5 -97.5 142.5 {name=vss dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=vp dir=in}
B 5 97.5 -142.5 102.5 -137.5 {name=ia dir=inout}
B 5 97.5 -122.5 102.5 -117.5 {name=ib5 dir=inout}
B 5 97.5 -82.5 102.5 -77.5 {name=src0 dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=src1 dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=src2 dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=src3 dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=src4 dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=src5 dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=ipark dir=inout}
B 5 97.5 97.5 102.5 102.5 {name=ibias_ota dir=inout}
B 5 97.5 117.5 102.5 122.5 {name=ibias_vcm dir=inout}
B 5 97.5 137.5 102.5 142.5 {name=ibias_clk dir=inout}
T {@symname} -60 -190 0 0 0.3 0.3 {}
T {@name} -60 165 0 0 0.3 0.3 {}
