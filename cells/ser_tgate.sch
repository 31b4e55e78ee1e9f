v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {asap7_nfet.sym} 0 0 0 0 {name=Nn model=nmos_rvt l=20n nfin=\{nf\}}
N 20 -30 20 -60 {lab=y}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l_Nn_y_20_-60 lab=y}
N 20 30 20 60 {lab=a}
C {devices/lab_pin.sym} 20 60 0 0 {name=l_Nn_a_20_60 lab=a}
N -20 0 -50 0 {lab=vdd}
C {devices/lab_pin.sym} -50 0 0 0 {name=l_Nn_vdd_-50_0 lab=vdd}
N 20 0 50 0 {lab=vss}
C {devices/lab_pin.sym} 50 0 0 1 {name=l_Nn_vss_50_0 lab=vss}
T {nf fins, delay of the inverter it stands beside} -40 75 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 200 0 0 0 {name=Np model=pmos_rvt l=20n nfin=\{nf\}}
N 220 -30 220 -60 {lab=a}
C {devices/lab_pin.sym} 220 -60 0 0 {name=l_Np_a_220_-60 lab=a}
N 220 30 220 60 {lab=y}
C {devices/lab_pin.sym} 220 60 0 0 {name=l_Np_y_220_60 lab=y}
N 180 0 150 0 {lab=vss}
C {devices/lab_pin.sym} 150 0 0 0 {name=l_Np_vss_150_0 lab=vss}
N 220 0 250 0 {lab=vdd}
C {devices/lab_pin.sym} 250 0 0 1 {name=l_Np_vdd_250_0 lab=vdd}
T {nf fins, same as the nmos} 160 75 0 0 0.15 0.15 {}
C {devices/ipin.sym} -250 0 0 0 {name=p1 lab=a}
C {devices/opin.sym} -250 40 0 0 {name=p2 lab=y}
C {devices/iopin.sym} -250 80 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -250 120 0 0 {name=p4 lab=vss}
T {always-on pass gate, one inverter delay without inversion} -300 -120 0 0 0.2 0.2 {}
T {nf set by the parent} -300 -150 0 0 0.2 0.2 {}
