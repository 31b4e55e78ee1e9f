v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
B 4 -20 -20 20 20 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=pad dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=vss dir=inout}
T {@name} 0 -35 0 0 0.2 0.2 {}
