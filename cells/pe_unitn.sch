v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {asap7_pfet.sym} 0 0 0 0 {name=Npi model=pmos_lvt l=20n nfin=1}
N 20 -30 20 -60 {lab=vdd}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l_Npi_20_-60 lab=vdd}
N 20 30 20 60 {lab=wb}
C {devices/lab_pin.sym} 20 60 0 0 {name=l_Npi_20_60 lab=wb}
N -20 0 -50 0 {lab=w}
C {devices/lab_pin.sym} -50 0 0 0 {name=l_Npi_-50_0 lab=w}
N 20 0 50 0 {lab=vdd}
C {devices/lab_pin.sym} 50 0 0 1 {name=l_Npi_50_0 lab=vdd}
T {static code inverter, 1 fin} -40 75 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 240 0 0 0 {name=Nni model=nmos_lvt l=20n nfin=1}
N 260 -30 260 -60 {lab=wb}
C {devices/lab_pin.sym} 260 -60 0 0 {name=l_Nni_260_-60 lab=wb}
N 260 30 260 60 {lab=vss}
C {devices/lab_pin.sym} 260 60 0 0 {name=l_Nni_260_60 lab=vss}
N 220 0 190 0 {lab=w}
C {devices/lab_pin.sym} 190 0 0 0 {name=l_Nni_190_0 lab=w}
N 260 0 290 0 {lab=vss}
C {devices/lab_pin.sym} 290 0 0 1 {name=l_Nni_290_0 lab=vss}
T {static code inverter, 1 fin} 200 75 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 480 0 0 0 {name=Npa model=pmos_lvt l=20n nfin=1}
N 500 -30 500 -60 {lab=vdd}
C {devices/lab_pin.sym} 500 -60 0 0 {name=l_Npa_500_-60 lab=vdd}
N 500 30 500 60 {lab=stack}
C {devices/lab_pin.sym} 500 60 0 0 {name=l_Npa_500_60 lab=stack}
N 460 0 430 0 {lab=tckb}
C {devices/lab_pin.sym} 430 0 0 0 {name=l_Npa_430_0 lab=tckb}
N 500 0 530 0 {lab=vdd}
C {devices/lab_pin.sym} 530 0 0 1 {name=l_Npa_530_0 lab=vdd}
T {enable NOR, 1 fin} 440 75 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 720 0 0 0 {name=Npb model=pmos_lvt l=20n nfin=1}
N 740 -30 740 -60 {lab=stack}
C {devices/lab_pin.sym} 740 -60 0 0 {name=l_Npb_740_-60 lab=stack}
N 740 30 740 60 {lab=en}
C {devices/lab_pin.sym} 740 60 0 0 {name=l_Npb_740_60 lab=en}
N 700 0 670 0 {lab=wb}
C {devices/lab_pin.sym} 670 0 0 0 {name=l_Npb_670_0 lab=wb}
N 740 0 770 0 {lab=vdd}
C {devices/lab_pin.sym} 770 0 0 1 {name=l_Npb_770_0 lab=vdd}
T {enable NOR, 1 fin} 680 75 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 0 260 0 0 {name=Nna model=nmos_lvt l=20n nfin=1}
N 20 230 20 200 {lab=en}
C {devices/lab_pin.sym} 20 200 0 0 {name=l_Nna_20_200 lab=en}
N 20 290 20 320 {lab=vss}
C {devices/lab_pin.sym} 20 320 0 0 {name=l_Nna_20_320 lab=vss}
N -20 260 -50 260 {lab=tckb}
C {devices/lab_pin.sym} -50 260 0 0 {name=l_Nna_-50_260 lab=tckb}
N 20 260 50 260 {lab=vss}
C {devices/lab_pin.sym} 50 260 0 1 {name=l_Nna_50_260 lab=vss}
T {enable NOR, 1 fin} -40 335 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 240 260 0 0 {name=Nnb model=nmos_lvt l=20n nfin=1}
N 260 230 260 200 {lab=en}
C {devices/lab_pin.sym} 260 200 0 0 {name=l_Nnb_260_200 lab=en}
N 260 290 260 320 {lab=vss}
C {devices/lab_pin.sym} 260 320 0 0 {name=l_Nnb_260_320 lab=vss}
N 220 260 190 260 {lab=wb}
C {devices/lab_pin.sym} 190 260 0 0 {name=l_Nnb_190_260 lab=wb}
N 260 260 290 260 {lab=vss}
C {devices/lab_pin.sym} 290 260 0 1 {name=l_Nnb_290_260 lab=vss}
T {enable NOR, 1 fin} 200 335 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 480 260 0 0 {name=Nns model=nmos_lvt l=20n nfin=2}
N 500 230 500 200 {lab=load}
C {devices/lab_pin.sym} 500 200 0 0 {name=l_Nns_500_200 lab=load}
N 500 290 500 320 {lab=node}
C {devices/lab_pin.sym} 500 320 0 0 {name=l_Nns_500_320 lab=node}
N 460 260 430 260 {lab=en}
C {devices/lab_pin.sym} 430 260 0 0 {name=l_Nns_430_260 lab=en}
N 500 260 530 260 {lab=vss}
C {devices/lab_pin.sym} 530 260 0 1 {name=l_Nns_530_260 lab=vss}
T {switch, 2 fins keep R times C near 1 ps} 440 335 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 720 260 0 0 {name=Npc model=pmos_lvt l=20n nfin=\{nv\}}
N 740 230 740 200 {lab=vdd}
C {devices/lab_pin.sym} 740 200 0 0 {name=l_Npc_740_200 lab=vdd}
N 740 290 740 320 {lab=vdd}
C {devices/lab_pin.sym} 740 320 0 0 {name=l_Npc_740_320 lab=vdd}
N 700 260 670 260 {lab=load}
C {devices/lab_pin.sym} 670 260 0 0 {name=l_Npc_670_260 lab=load}
N 740 260 770 260 {lab=vdd}
C {devices/lab_pin.sym} 770 260 0 1 {name=l_Npc_770_260 lab=vdd}
T {gate load, inverted from 0 V up, nv sets the unit} 680 335 0 0 0.15 0.15 {}
C {devices/ipin.sym} 0 -200 0 0 {name=p1 lab=node}
C {devices/ipin.sym} 120 -200 0 0 {name=p2 lab=tckb}
C {devices/ipin.sym} 240 -200 0 0 {name=p3 lab=w}
C {devices/iopin.sym} 360 -200 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 480 -200 0 0 {name=p5 lab=vss}
