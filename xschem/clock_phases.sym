v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -120 120 -120 {}
L 4 -120 120 120 120 {}
L 4 -120 -120 -120 120 {}
L 4 120 -120 120 120 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=vdd dir=in}
B 5 -142.5 -82.5 -137.5 -77.5 {name=vss dir=in}
B 5 -142.5 -42.5 -137.5 -37.5 {name=ibias dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=clk dir=in}
B 5 137.5 -102.5 142.5 -97.5 {name=strobe dir=out}
B 5 137.5 -62.5 142.5 -57.5 {name=az dir=out}
B 5 137.5 -22.5 142.5 -17.5 {name=int dir=out}
B 5 137.5 17.5 142.5 22.5 {name=mv dir=out}
B 5 137.5 57.5 142.5 62.5 {name=clk_s dir=out}
B 5 137.5 97.5 142.5 102.5 {name=rst_win dir=out}
T {vdd} -110 -110 0 0 0.2 0.2 {}
T {vss} -110 -90 0 0 0.2 0.2 {}
T {ibias} -110 -50 0 0 0.2 0.2 {}
T {clk} -110 -10 0 0 0.2 0.2 {}
T {strobe} 110 -110 0 1 0.2 0.2 {}
T {az} 110 -70 0 1 0.2 0.2 {}
T {int} 110 -30 0 1 0.2 0.2 {}
T {mv} 110 10 0 1 0.2 0.2 {}
T {clk_s} 110 50 0 1 0.2 0.2 {}
T {rst_win} 110 90 0 1 0.2 0.2 {}
T {@symname} -50 -140 0 0 0.3 0.3 {}
T {@name} -50 125 0 0 0.3 0.3 {}
