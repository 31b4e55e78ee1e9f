v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {asap7_pfet.sym} 0 0 0 0 {name=Npd1 model=pmos_lvt l=20n nfin=6}
N 20 -30 20 -60 {lab=vdd}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l_Npd1_20_-60 lab=vdd}
N 20 30 20 60 {lab=a1}
C {devices/lab_pin.sym} 20 60 0 0 {name=l_Npd1_20_60 lab=a1}
N -20 0 -50 0 {lab=i1}
C {devices/lab_pin.sym} -50 0 0 0 {name=l_Npd1_-50_0 lab=i1}
N 20 0 50 0 {lab=vdd}
C {devices/lab_pin.sym} 50 0 0 1 {name=l_Npd1_50_0 lab=vdd}
T {data, 6 fins} -40 75 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 240 0 0 0 {name=Npc1 model=pmos_lvt l=20n nfin=6}
N 260 -30 260 -60 {lab=a1}
C {devices/lab_pin.sym} 260 -60 0 0 {name=l_Npc1_260_-60 lab=a1}
N 260 30 260 60 {lab=y}
C {devices/lab_pin.sym} 260 60 0 0 {name=l_Npc1_260_60 lab=y}
N 220 0 190 0 {lab=sb}
C {devices/lab_pin.sym} 190 0 0 0 {name=l_Npc1_190_0 lab=sb}
N 260 0 290 0 {lab=vdd}
C {devices/lab_pin.sym} 290 0 0 1 {name=l_Npc1_290_0 lab=vdd}
T {select next to y, 6 fins} 200 75 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 480 0 0 0 {name=Nnc1 model=nmos_lvt l=20n nfin=4}
N 500 -30 500 -60 {lab=y}
C {devices/lab_pin.sym} 500 -60 0 0 {name=l_Nnc1_500_-60 lab=y}
N 500 30 500 60 {lab=b1}
C {devices/lab_pin.sym} 500 60 0 0 {name=l_Nnc1_500_60 lab=b1}
N 460 0 430 0 {lab=s}
C {devices/lab_pin.sym} 430 0 0 0 {name=l_Nnc1_430_0 lab=s}
N 500 0 530 0 {lab=vss}
C {devices/lab_pin.sym} 530 0 0 1 {name=l_Nnc1_530_0 lab=vss}
T {select next to y, 4 fins} 440 75 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 720 0 0 0 {name=Nnd1 model=nmos_lvt l=20n nfin=4}
N 740 -30 740 -60 {lab=b1}
C {devices/lab_pin.sym} 740 -60 0 0 {name=l_Nnd1_740_-60 lab=b1}
N 740 30 740 60 {lab=vss}
C {devices/lab_pin.sym} 740 60 0 0 {name=l_Nnd1_740_60 lab=vss}
N 700 0 670 0 {lab=i1}
C {devices/lab_pin.sym} 670 0 0 0 {name=l_Nnd1_670_0 lab=i1}
N 740 0 770 0 {lab=vss}
C {devices/lab_pin.sym} 770 0 0 1 {name=l_Nnd1_770_0 lab=vss}
T {data, 4 fins} 680 75 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 0 260 0 0 {name=Npd0 model=pmos_lvt l=20n nfin=6}
N 20 230 20 200 {lab=vdd}
C {devices/lab_pin.sym} 20 200 0 0 {name=l_Npd0_20_200 lab=vdd}
N 20 290 20 320 {lab=a0}
C {devices/lab_pin.sym} 20 320 0 0 {name=l_Npd0_20_320 lab=a0}
N -20 260 -50 260 {lab=i0}
C {devices/lab_pin.sym} -50 260 0 0 {name=l_Npd0_-50_260 lab=i0}
N 20 260 50 260 {lab=vdd}
C {devices/lab_pin.sym} 50 260 0 1 {name=l_Npd0_50_260 lab=vdd}
T {data, 6 fins} -40 335 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 240 260 0 0 {name=Npc0 model=pmos_lvt l=20n nfin=6}
N 260 230 260 200 {lab=a0}
C {devices/lab_pin.sym} 260 200 0 0 {name=l_Npc0_260_200 lab=a0}
N 260 290 260 320 {lab=y}
C {devices/lab_pin.sym} 260 320 0 0 {name=l_Npc0_260_320 lab=y}
N 220 260 190 260 {lab=s}
C {devices/lab_pin.sym} 190 260 0 0 {name=l_Npc0_190_260 lab=s}
N 260 260 290 260 {lab=vdd}
C {devices/lab_pin.sym} 290 260 0 1 {name=l_Npc0_290_260 lab=vdd}
T {select next to y, 6 fins} 200 335 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 480 260 0 0 {name=Nnc0 model=nmos_lvt l=20n nfin=4}
N 500 230 500 200 {lab=y}
C {devices/lab_pin.sym} 500 200 0 0 {name=l_Nnc0_500_200 lab=y}
N 500 290 500 320 {lab=b0}
C {devices/lab_pin.sym} 500 320 0 0 {name=l_Nnc0_500_320 lab=b0}
N 460 260 430 260 {lab=sb}
C {devices/lab_pin.sym} 430 260 0 0 {name=l_Nnc0_430_260 lab=sb}
N 500 260 530 260 {lab=vss}
C {devices/lab_pin.sym} 530 260 0 1 {name=l_Nnc0_530_260 lab=vss}
T {select next to y, 4 fins} 440 335 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 720 260 0 0 {name=Nnd0 model=nmos_lvt l=20n nfin=4}
N 740 230 740 200 {lab=b0}
C {devices/lab_pin.sym} 740 200 0 0 {name=l_Nnd0_740_200 lab=b0}
N 740 290 740 320 {lab=vss}
C {devices/lab_pin.sym} 740 320 0 0 {name=l_Nnd0_740_320 lab=vss}
N 700 260 670 260 {lab=i0}
C {devices/lab_pin.sym} 670 260 0 0 {name=l_Nnd0_670_260 lab=i0}
N 740 260 770 260 {lab=vss}
C {devices/lab_pin.sym} 770 260 0 1 {name=l_Nnd0_770_260 lab=vss}
T {data, 4 fins} 680 335 0 0 0.15 0.15 {}
C {devices/ipin.sym} 0 -200 0 0 {name=p1 lab=i0}
C {devices/ipin.sym} 120 -200 0 0 {name=p2 lab=i1}
C {devices/ipin.sym} 240 -200 0 0 {name=p3 lab=s}
C {devices/ipin.sym} 360 -200 0 0 {name=p4 lab=sb}
C {devices/opin.sym} 480 -200 0 0 {name=p5 lab=y}
C {devices/iopin.sym} 600 -200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 720 -200 0 0 {name=p7 lab=vss}
