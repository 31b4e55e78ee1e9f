v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -60 20 60 {lab=y}
N 20 0 100 0 {lab=y}
N -20 -90 -60 -90 {lab=a}
N -20 90 -60 90 {lab=a}
N -60 -90 -60 90 {lab=a}
N -100 0 -60 0 {lab=a}
N 20 -120 20 -160 {lab=vdd}
N 20 120 20 160 {lab=vss}
N 20 -90 60 -90 {lab=vdd}
N 20 90 60 90 {lab=vss}
C {asap7_pfet.sym} 0 -90 0 0 {name=Np model=pmos_rvt l=20n nfin=\{np\}}
C {asap7_nfet.sym} 0 90 0 0 {name=Nn model=nmos_rvt l=20n nfin=\{nn\}}
C {devices/ipin.sym} -100 0 0 0 {name=p1 lab=a}
C {devices/opin.sym} 100 0 0 0 {name=p2 lab=y}
C {devices/iopin.sym} 20 -160 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 20 160 0 0 {name=p4 lab=vss}
C {devices/lab_pin.sym} 60 -90 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 60 90 0 1 {name=l2 lab=vss}
T {np fins, set by the parent for its load} 40 -130 0 0 0.2 0.2 {}
T {nn fins, set by the parent for its load} 40 110 0 0 0.2 0.2 {}
