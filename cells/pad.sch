v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -60 0 -30 {lab=pad}
N 0 30 0 60 {lab=vss}
N -60 -60 0 -60 {lab=pad}
C {devices/capa.sym} 0 0 0 0 {name=C1 value=\{150f*cfac\} m=1}
C {devices/iopin.sym} -60 -60 0 1 {name=p1 lab=pad}
C {devices/iopin.sym} 0 60 0 0 {name=p2 lab=vss}
T {pad and ESD, 150 fF per side} 30 -20 0 0 0.2 0.2 {}
