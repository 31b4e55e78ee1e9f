v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
B 4 -40 -20 40 80 {}
L 4 -60 0 -40 0 {}
T {a1} -35 -5 0 0 0.15 0.15 {}
L 4 -60 20 -40 20 {}
T {a2} -35 15 0 0 0.15 0.15 {}
L 4 -60 40 -40 40 {}
T {b1} -35 35 0 0 0.15 0.15 {}
L 4 -60 60 -40 60 {}
T {b2} -35 55 0 0 0.15 0.15 {}
L 4 40 0 60 0 {}
T {y} 35 -5 0 1 0.15 0.15 {}
L 4 -20 -40 -20 -20 {}
L 4 20 100 20 80 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=a1 dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=a2 dir=in}
B 5 -62.5 37.5 -57.5 42.5 {name=b1 dir=in}
B 5 -62.5 57.5 -57.5 62.5 {name=b2 dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=y dir=out}
B 5 -22.5 -42.5 -17.5 -37.5 {name=vdd dir=inout}
B 5 17.5 97.5 22.5 102.5 {name=vss dir=inout}
T {@name} -40 -35 0 0 0.2 0.2 {}
T {@symname} -40 105 0 0 0.15 0.15 {}
