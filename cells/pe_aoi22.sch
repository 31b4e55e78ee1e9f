v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {asap7_pfet.sym} 0 0 0 0 {name=Npa1 model=pmos_lvt l=20n nfin=2}
N 20 -30 20 -60 {lab=vdd}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l_Npa1_20_-60 lab=vdd}
N 20 30 20 60 {lab=mid}
C {devices/lab_pin.sym} 20 60 0 0 {name=l_Npa1_20_60 lab=mid}
N -20 0 -50 0 {lab=a1}
C {devices/lab_pin.sym} -50 0 0 0 {name=l_Npa1_-50_0 lab=a1}
N 20 0 50 0 {lab=vdd}
C {devices/lab_pin.sym} 50 0 0 1 {name=l_Npa1_50_0 lab=vdd}
T {two in series, 2 fins} -40 75 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 240 0 0 0 {name=Npa2 model=pmos_lvt l=20n nfin=2}
N 260 -30 260 -60 {lab=vdd}
C {devices/lab_pin.sym} 260 -60 0 0 {name=l_Npa2_260_-60 lab=vdd}
N 260 30 260 60 {lab=mid}
C {devices/lab_pin.sym} 260 60 0 0 {name=l_Npa2_260_60 lab=mid}
N 220 0 190 0 {lab=a2}
C {devices/lab_pin.sym} 190 0 0 0 {name=l_Npa2_190_0 lab=a2}
N 260 0 290 0 {lab=vdd}
C {devices/lab_pin.sym} 290 0 0 1 {name=l_Npa2_290_0 lab=vdd}
T {two in series, 2 fins} 200 75 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 480 0 0 0 {name=Npb1 model=pmos_lvt l=20n nfin=2}
N 500 -30 500 -60 {lab=mid}
C {devices/lab_pin.sym} 500 -60 0 0 {name=l_Npb1_500_-60 lab=mid}
N 500 30 500 60 {lab=y}
C {devices/lab_pin.sym} 500 60 0 0 {name=l_Npb1_500_60 lab=y}
N 460 0 430 0 {lab=b1}
C {devices/lab_pin.sym} 430 0 0 0 {name=l_Npb1_430_0 lab=b1}
N 500 0 530 0 {lab=vdd}
C {devices/lab_pin.sym} 530 0 0 1 {name=l_Npb1_530_0 lab=vdd}
T {two in series, 2 fins} 440 75 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 720 0 0 0 {name=Npb2 model=pmos_lvt l=20n nfin=2}
N 740 -30 740 -60 {lab=mid}
C {devices/lab_pin.sym} 740 -60 0 0 {name=l_Npb2_740_-60 lab=mid}
N 740 30 740 60 {lab=y}
C {devices/lab_pin.sym} 740 60 0 0 {name=l_Npb2_740_60 lab=y}
N 700 0 670 0 {lab=b2}
C {devices/lab_pin.sym} 670 0 0 0 {name=l_Npb2_670_0 lab=b2}
N 740 0 770 0 {lab=vdd}
C {devices/lab_pin.sym} 770 0 0 1 {name=l_Npb2_770_0 lab=vdd}
T {two in series, 2 fins} 680 75 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 0 260 0 0 {name=Nna1 model=nmos_lvt l=20n nfin=2}
N 20 230 20 200 {lab=y}
C {devices/lab_pin.sym} 20 200 0 0 {name=l_Nna1_20_200 lab=y}
N 20 290 20 320 {lab=sa}
C {devices/lab_pin.sym} 20 320 0 0 {name=l_Nna1_20_320 lab=sa}
N -20 260 -50 260 {lab=a1}
C {devices/lab_pin.sym} -50 260 0 0 {name=l_Nna1_-50_260 lab=a1}
N 20 260 50 260 {lab=vss}
C {devices/lab_pin.sym} 50 260 0 1 {name=l_Nna1_50_260 lab=vss}
T {two in series, 2 fins} -40 335 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 240 260 0 0 {name=Nna2 model=nmos_lvt l=20n nfin=2}
N 260 230 260 200 {lab=sa}
C {devices/lab_pin.sym} 260 200 0 0 {name=l_Nna2_260_200 lab=sa}
N 260 290 260 320 {lab=vss}
C {devices/lab_pin.sym} 260 320 0 0 {name=l_Nna2_260_320 lab=vss}
N 220 260 190 260 {lab=a2}
C {devices/lab_pin.sym} 190 260 0 0 {name=l_Nna2_190_260 lab=a2}
N 260 260 290 260 {lab=vss}
C {devices/lab_pin.sym} 290 260 0 1 {name=l_Nna2_290_260 lab=vss}
T {two in series, 2 fins} 200 335 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 480 260 0 0 {name=Nnb1 model=nmos_lvt l=20n nfin=2}
N 500 230 500 200 {lab=y}
C {devices/lab_pin.sym} 500 200 0 0 {name=l_Nnb1_500_200 lab=y}
N 500 290 500 320 {lab=sb}
C {devices/lab_pin.sym} 500 320 0 0 {name=l_Nnb1_500_320 lab=sb}
N 460 260 430 260 {lab=b1}
C {devices/lab_pin.sym} 430 260 0 0 {name=l_Nnb1_430_260 lab=b1}
N 500 260 530 260 {lab=vss}
C {devices/lab_pin.sym} 530 260 0 1 {name=l_Nnb1_530_260 lab=vss}
T {two in series, 2 fins} 440 335 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 720 260 0 0 {name=Nnb2 model=nmos_lvt l=20n nfin=2}
N 740 230 740 200 {lab=sb}
C {devices/lab_pin.sym} 740 200 0 0 {name=l_Nnb2_740_200 lab=sb}
N 740 290 740 320 {lab=vss}
C {devices/lab_pin.sym} 740 320 0 0 {name=l_Nnb2_740_320 lab=vss}
N 700 260 670 260 {lab=b2}
C {devices/lab_pin.sym} 670 260 0 0 {name=l_Nnb2_670_260 lab=b2}
N 740 260 770 260 {lab=vss}
C {devices/lab_pin.sym} 770 260 0 1 {name=l_Nnb2_770_260 lab=vss}
T {two in series, 2 fins} 680 335 0 0 0.15 0.15 {}
C {devices/ipin.sym} 0 -200 0 0 {name=p1 lab=a1}
C {devices/ipin.sym} 120 -200 0 0 {name=p2 lab=a2}
C {devices/ipin.sym} 240 -200 0 0 {name=p3 lab=b1}
C {devices/ipin.sym} 360 -200 0 0 {name=p4 lab=b2}
C {devices/opin.sym} 480 -200 0 0 {name=p5 lab=y}
C {devices/iopin.sym} 600 -200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 720 -200 0 0 {name=p7 lab=vss}
