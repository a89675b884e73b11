v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
L 4 -100 -20 -80 -20 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=ibias dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=nbias dir=out}
B 5 97.5 17.5 102.5 22.5 {name=pbias dir=out}
B 5 97.5 37.5 102.5 42.5 {name=tail_bias dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {ibias} -75 -26 0 0 0.2 0.2 {}
T {nbias} 75 -26 0 1 0.2 0.2 {}
T {pbias} 75 14 0 1 0.2 0.2 {}
T {tail_bias} 75 34 0 1 0.2 0.2 {}
T {vdd} 5 -56 0 0 0.2 0.2 {}
T {vss} 5 40 0 0 0.2 0.2 {}
T {@symname} -40 0 0 0 0.25 0.25 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
