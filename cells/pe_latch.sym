v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname nd=@nd no=@no"
template="name=x1 nd=2 no=2"}
V {}
S {}
E {}
B 4 -40 -20 40 60 {}
L 4 -60 0 -40 0 {}
T {d} -35 -5 0 0 0.15 0.15 {}
L 4 -60 20 -40 20 {}
T {ck} -35 15 0 0 0.15 0.15 {}
L 4 -60 40 -40 40 {}
T {ckb} -35 35 0 0 0.15 0.15 {}
L 4 40 0 60 0 {}
T {q} 35 -5 0 1 0.15 0.15 {}
L 4 40 20 60 20 {}
T {qb} 35 15 0 1 0.15 0.15 {}
L 4 -20 -40 -20 -20 {}
L 4 20 80 20 60 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=d dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=ck dir=in}
B 5 -62.5 37.5 -57.5 42.5 {name=ckb dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=q dir=out}
B 5 57.5 17.5 62.5 22.5 {name=qb dir=out}
B 5 -22.5 -42.5 -17.5 -37.5 {name=vdd dir=inout}
B 5 17.5 77.5 22.5 82.5 {name=vss dir=inout}
T {@name} -40 -35 0 0 0.2 0.2 {}
T {@symname} -40 85 0 0 0.15 0.15 {}
