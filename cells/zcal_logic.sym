v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
B 4 -60 -20 60 180 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=cal_en dir=in}
T {cal_en} -55 -5 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=cal_leg dir=in}
T {cal_leg} -55 15 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=cal_swap dir=in}
T {cal_swap} -55 35 0 0 0.15 0.15 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=cmp_clk dir=in}
T {cmp_clk} -55 55 0 0 0.15 0.15 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=en dir=out}
T {en} 55 -5 0 1 0.15 0.15 {}
L 4 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=enb dir=out}
T {enb} 55 15 0 1 0.15 0.15 {}
L 4 60 40 80 40 {}
B 5 77.5 37.5 82.5 42.5 {name=leg dir=out}
T {leg} 55 35 0 1 0.15 0.15 {}
L 4 60 60 80 60 {}
B 5 77.5 57.5 82.5 62.5 {name=legb dir=out}
T {legb} 55 55 0 1 0.15 0.15 {}
L 4 60 80 80 80 {}
B 5 77.5 77.5 82.5 82.5 {name=swap dir=out}
T {swap} 55 75 0 1 0.15 0.15 {}
L 4 60 100 80 100 {}
B 5 77.5 97.5 82.5 102.5 {name=swapb dir=out}
T {swapb} 55 95 0 1 0.15 0.15 {}
L 4 60 120 80 120 {}
B 5 77.5 117.5 82.5 122.5 {name=clk dir=out}
T {clk} 55 115 0 1 0.15 0.15 {}
L 4 60 140 80 140 {}
B 5 77.5 137.5 82.5 142.5 {name=vdd dir=inout}
T {vdd} 55 135 0 1 0.15 0.15 {}
L 4 60 160 80 160 {}
B 5 77.5 157.5 82.5 162.5 {name=vss dir=inout}
T {vss} 55 155 0 1 0.15 0.15 {}
T {@symname} -30 185 0 0 0.2 0.2 {}
T {@name} -30 -40 0 0 0.2 0.2 {}
