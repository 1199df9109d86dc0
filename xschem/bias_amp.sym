v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 -80 80 {}
L 4 -80 -80 80 0 {}
L 4 -80 80 80 0 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=in}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inp dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=inn dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
B 5 -42.5 97.5 -37.5 102.5 {name=chop dir=in}
L 4 0 -100 0 -40 {}
L 4 0 40 0 100 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 40 -80 40 {}
L 4 80 0 100 0 {}
L 4 -40 60 -40 100 {}
T {+} -70 -50 0 0 0.3 0.3 {}
T {-} -70 30 0 0 0.3 0.3 {}
T {@symname} 20 -80 0 0 0.3 0.3 {}
T {@name} 20 60 0 0 0.3 0.3 {}
