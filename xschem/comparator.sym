v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 100 80 100 {}
L 4 -80 -80 -80 100 {}
L 4 80 -80 80 100 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vdd dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vss dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=inp dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=inn dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=strobe dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=az dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=bs dir=out}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 80 0 100 0 {}
T {vdd} -75 -66 0 0 0.2 0.2 {}
T {vss} -75 -46 0 0 0.2 0.2 {}
T {inp} -75 -6 0 0 0.2 0.2 {}
T {inn} -75 14 0 0 0.2 0.2 {}
T {strobe} -75 54 0 0 0.2 0.2 {}
T {az} -75 74 0 0 0.2 0.2 {}
T {bs} 55 -6 0 0 0.2 0.2 {}
T {@symname} -50 -100 0 0 0.3 0.3 {}
T {@name} -50 105 0 0 0.3 0.3 {}
