v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {asap7_pfet.sym} 0 0 0 0 {name=Npa model=pmos_lvt l=20n nfin=1}
N 20 -30 20 -60 {lab=vdd}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l_Npa_20_-60 lab=vdd}
N 20 30 20 60 {lab=enb}
C {devices/lab_pin.sym} 20 60 0 0 {name=l_Npa_20_60 lab=enb}
N -20 0 -50 0 {lab=tck}
C {devices/lab_pin.sym} -50 0 0 0 {name=l_Npa_-50_0 lab=tck}
N 20 0 50 0 {lab=vdd}
C {devices/lab_pin.sym} 50 0 0 1 {name=l_Npa_50_0 lab=vdd}
T {enable NAND, 1 fin} -40 75 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 240 0 0 0 {name=Npb model=pmos_lvt l=20n nfin=1}
N 260 -30 260 -60 {lab=vdd}
C {devices/lab_pin.sym} 260 -60 0 0 {name=l_Npb_260_-60 lab=vdd}
N 260 30 260 60 {lab=enb}
C {devices/lab_pin.sym} 260 60 0 0 {name=l_Npb_260_60 lab=enb}
N 220 0 190 0 {lab=w}
C {devices/lab_pin.sym} 190 0 0 0 {name=l_Npb_190_0 lab=w}
N 260 0 290 0 {lab=vdd}
C {devices/lab_pin.sym} 290 0 0 1 {name=l_Npb_290_0 lab=vdd}
T {enable NAND, 1 fin} 200 75 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 480 0 0 0 {name=Nna model=nmos_lvt l=20n nfin=1}
N 500 -30 500 -60 {lab=enb}
C {devices/lab_pin.sym} 500 -60 0 0 {name=l_Nna_500_-60 lab=enb}
N 500 30 500 60 {lab=stack}
C {devices/lab_pin.sym} 500 60 0 0 {name=l_Nna_500_60 lab=stack}
N 460 0 430 0 {lab=tck}
C {devices/lab_pin.sym} 430 0 0 0 {name=l_Nna_430_0 lab=tck}
N 500 0 530 0 {lab=vss}
C {devices/lab_pin.sym} 530 0 0 1 {name=l_Nna_530_0 lab=vss}
T {enable NAND, 1 fin} 440 75 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 720 0 0 0 {name=Nnb model=nmos_lvt l=20n nfin=1}
N 740 -30 740 -60 {lab=stack}
C {devices/lab_pin.sym} 740 -60 0 0 {name=l_Nnb_740_-60 lab=stack}
N 740 30 740 60 {lab=vss}
C {devices/lab_pin.sym} 740 60 0 0 {name=l_Nnb_740_60 lab=vss}
N 700 0 670 0 {lab=w}
C {devices/lab_pin.sym} 670 0 0 0 {name=l_Nnb_670_0 lab=w}
N 740 0 770 0 {lab=vss}
C {devices/lab_pin.sym} 770 0 0 1 {name=l_Nnb_770_0 lab=vss}
T {enable NAND, 1 fin} 680 75 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 0 260 0 0 {name=Nps model=pmos_lvt l=20n nfin=2}
N 20 230 20 200 {lab=node}
C {devices/lab_pin.sym} 20 200 0 0 {name=l_Nps_20_200 lab=node}
N 20 290 20 320 {lab=load}
C {devices/lab_pin.sym} 20 320 0 0 {name=l_Nps_20_320 lab=load}
N -20 260 -50 260 {lab=enb}
C {devices/lab_pin.sym} -50 260 0 0 {name=l_Nps_-50_260 lab=enb}
N 20 260 50 260 {lab=vdd}
C {devices/lab_pin.sym} 50 260 0 1 {name=l_Nps_50_260 lab=vdd}
T {switch, 2 fins keep R times C near 1 ps} -40 335 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 240 260 0 0 {name=Nnc model=nmos_lvt l=20n nfin=\{nv\}}
N 260 230 260 200 {lab=vss}
C {devices/lab_pin.sym} 260 200 0 0 {name=l_Nnc_260_200 lab=vss}
N 260 290 260 320 {lab=vss}
C {devices/lab_pin.sym} 260 320 0 0 {name=l_Nnc_260_320 lab=vss}
N 220 260 190 260 {lab=load}
C {devices/lab_pin.sym} 190 260 0 0 {name=l_Nnc_190_260 lab=load}
N 260 260 290 260 {lab=vss}
C {devices/lab_pin.sym} 290 260 0 1 {name=l_Nnc_290_260 lab=vss}
T {gate load, inverted from vdd down, nv sets the unit} 200 335 0 0 0.15 0.15 {}
C {devices/ipin.sym} 0 -200 0 0 {name=p1 lab=node}
C {devices/ipin.sym} 120 -200 0 0 {name=p2 lab=tck}
C {devices/ipin.sym} 240 -200 0 0 {name=p3 lab=w}
C {devices/iopin.sym} 360 -200 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 480 -200 0 0 {name=p5 lab=vss}
