v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {asap7_pfet.sym} 0 0 0 0 {name=Np1 model=pmos_lvt l=20n nfin=2}
N 20 -30 20 -60 {lab=vdd}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l_Np1_20_-60 lab=vdd}
N 20 30 20 60 {lab=s1}
C {devices/lab_pin.sym} 20 60 0 0 {name=l_Np1_20_60 lab=s1}
N -20 0 -50 0 {lab=d}
C {devices/lab_pin.sym} -50 0 0 0 {name=l_Np1_-50_0 lab=d}
N 20 0 50 0 {lab=vdd}
C {devices/lab_pin.sym} 50 0 0 1 {name=l_Np1_50_0 lab=vdd}
T {first stage, 2 fins} -40 75 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 240 0 0 0 {name=Np2 model=pmos_lvt l=20n nfin=2}
N 260 -30 260 -60 {lab=s1}
C {devices/lab_pin.sym} 260 -60 0 0 {name=l_Np2_260_-60 lab=s1}
N 260 30 260 60 {lab=x}
C {devices/lab_pin.sym} 260 60 0 0 {name=l_Np2_260_60 lab=x}
N 220 0 190 0 {lab=ck}
C {devices/lab_pin.sym} 190 0 0 0 {name=l_Np2_190_0 lab=ck}
N 260 0 290 0 {lab=vdd}
C {devices/lab_pin.sym} 290 0 0 1 {name=l_Np2_290_0 lab=vdd}
T {first stage, 2 fins} 200 75 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 480 0 0 0 {name=Nn1 model=nmos_lvt l=20n nfin=1}
N 500 -30 500 -60 {lab=x}
C {devices/lab_pin.sym} 500 -60 0 0 {name=l_Nn1_500_-60 lab=x}
N 500 30 500 60 {lab=vss}
C {devices/lab_pin.sym} 500 60 0 0 {name=l_Nn1_500_60 lab=vss}
N 460 0 430 0 {lab=d}
C {devices/lab_pin.sym} 430 0 0 0 {name=l_Nn1_430_0 lab=d}
N 500 0 530 0 {lab=vss}
C {devices/lab_pin.sym} 530 0 0 1 {name=l_Nn1_530_0 lab=vss}
T {first stage pull-down, 1 fin} 440 75 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 720 0 0 0 {name=Np3 model=pmos_lvt l=20n nfin=1}
N 740 -30 740 -60 {lab=vdd}
C {devices/lab_pin.sym} 740 -60 0 0 {name=l_Np3_740_-60 lab=vdd}
N 740 30 740 60 {lab=y}
C {devices/lab_pin.sym} 740 60 0 0 {name=l_Np3_740_60 lab=y}
N 700 0 670 0 {lab=ck}
C {devices/lab_pin.sym} 670 0 0 0 {name=l_Np3_670_0 lab=ck}
N 740 0 770 0 {lab=vdd}
C {devices/lab_pin.sym} 770 0 0 1 {name=l_Np3_770_0 lab=vdd}
T {precharge, 1 fin} 680 75 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 0 260 0 0 {name=Nn2 model=nmos_lvt l=20n nfin=2}
N 20 230 20 200 {lab=y}
C {devices/lab_pin.sym} 20 200 0 0 {name=l_Nn2_20_200 lab=y}
N 20 290 20 320 {lab=s2}
C {devices/lab_pin.sym} 20 320 0 0 {name=l_Nn2_20_320 lab=s2}
N -20 260 -50 260 {lab=x}
C {devices/lab_pin.sym} -50 260 0 0 {name=l_Nn2_-50_260 lab=x}
N 20 260 50 260 {lab=vss}
C {devices/lab_pin.sym} 50 260 0 1 {name=l_Nn2_50_260 lab=vss}
T {evaluate, 2 fins} -40 335 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 240 260 0 0 {name=Nn3 model=nmos_lvt l=20n nfin=2}
N 260 230 260 200 {lab=s2}
C {devices/lab_pin.sym} 260 200 0 0 {name=l_Nn3_260_200 lab=s2}
N 260 290 260 320 {lab=vss}
C {devices/lab_pin.sym} 260 320 0 0 {name=l_Nn3_260_320 lab=vss}
N 220 260 190 260 {lab=ck}
C {devices/lab_pin.sym} 190 260 0 0 {name=l_Nn3_190_260 lab=ck}
N 260 260 290 260 {lab=vss}
C {devices/lab_pin.sym} 290 260 0 1 {name=l_Nn3_290_260 lab=vss}
T {evaluate, 2 fins} 200 335 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 480 260 0 0 {name=Np4 model=pmos_lvt l=20n nfin=2}
N 500 230 500 200 {lab=vdd}
C {devices/lab_pin.sym} 500 200 0 0 {name=l_Np4_500_200 lab=vdd}
N 500 290 500 320 {lab=z}
C {devices/lab_pin.sym} 500 320 0 0 {name=l_Np4_500_320 lab=z}
N 460 260 430 260 {lab=y}
C {devices/lab_pin.sym} 430 260 0 0 {name=l_Np4_430_260 lab=y}
N 500 260 530 260 {lab=vdd}
C {devices/lab_pin.sym} 530 260 0 1 {name=l_Np4_530_260 lab=vdd}
T {output stage, 2 fins} 440 335 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 720 260 0 0 {name=Nn4 model=nmos_lvt l=20n nfin=2}
N 740 230 740 200 {lab=z}
C {devices/lab_pin.sym} 740 200 0 0 {name=l_Nn4_740_200 lab=z}
N 740 290 740 320 {lab=s3}
C {devices/lab_pin.sym} 740 320 0 0 {name=l_Nn4_740_320 lab=s3}
N 700 260 670 260 {lab=ck}
C {devices/lab_pin.sym} 670 260 0 0 {name=l_Nn4_670_260 lab=ck}
N 740 260 770 260 {lab=vss}
C {devices/lab_pin.sym} 770 260 0 1 {name=l_Nn4_770_260 lab=vss}
T {output stage, 2 fins} 680 335 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 0 520 0 0 {name=Nn5 model=nmos_lvt l=20n nfin=2}
N 20 490 20 460 {lab=s3}
C {devices/lab_pin.sym} 20 460 0 0 {name=l_Nn5_20_460 lab=s3}
N 20 550 20 580 {lab=vss}
C {devices/lab_pin.sym} 20 580 0 0 {name=l_Nn5_20_580 lab=vss}
N -20 520 -50 520 {lab=y}
C {devices/lab_pin.sym} -50 520 0 0 {name=l_Nn5_-50_520 lab=y}
N 20 520 50 520 {lab=vss}
C {devices/lab_pin.sym} 50 520 0 1 {name=l_Nn5_50_520 lab=vss}
T {output stage, 2 fins} -40 595 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 240 520 0 0 {name=Npq model=pmos_lvt l=20n nfin=2}
N 260 490 260 460 {lab=vdd}
C {devices/lab_pin.sym} 260 460 0 0 {name=l_Npq_260_460 lab=vdd}
N 260 550 260 580 {lab=q}
C {devices/lab_pin.sym} 260 580 0 0 {name=l_Npq_260_580 lab=q}
N 220 520 190 520 {lab=z}
C {devices/lab_pin.sym} 190 520 0 0 {name=l_Npq_190_520 lab=z}
N 260 520 290 520 {lab=vdd}
C {devices/lab_pin.sym} 290 520 0 1 {name=l_Npq_290_520 lab=vdd}
T {keeps the dynamic node light} 200 595 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 480 520 0 0 {name=Nnq model=nmos_lvt l=20n nfin=2}
N 500 490 500 460 {lab=q}
C {devices/lab_pin.sym} 500 460 0 0 {name=l_Nnq_500_460 lab=q}
N 500 550 500 580 {lab=vss}
C {devices/lab_pin.sym} 500 580 0 0 {name=l_Nnq_500_580 lab=vss}
N 460 520 430 520 {lab=z}
C {devices/lab_pin.sym} 430 520 0 0 {name=l_Nnq_430_520 lab=z}
N 500 520 530 520 {lab=vss}
C {devices/lab_pin.sym} 530 520 0 1 {name=l_Nnq_530_520 lab=vss}
T {keeps the dynamic node light} 440 595 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 720 520 0 0 {name=Npb model=pmos_lvt l=20n nfin=2}
N 740 490 740 460 {lab=vdd}
C {devices/lab_pin.sym} 740 460 0 0 {name=l_Npb_740_460 lab=vdd}
N 740 550 740 580 {lab=qb}
C {devices/lab_pin.sym} 740 580 0 0 {name=l_Npb_740_580 lab=qb}
N 700 520 670 520 {lab=q}
C {devices/lab_pin.sym} 670 520 0 0 {name=l_Npb_670_520 lab=q}
N 740 520 770 520 {lab=vdd}
C {devices/lab_pin.sym} 770 520 0 1 {name=l_Npb_770_520 lab=vdd}
T {complement for XOR inputs} 680 595 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 0 780 0 0 {name=Nnb model=nmos_lvt l=20n nfin=2}
N 20 750 20 720 {lab=qb}
C {devices/lab_pin.sym} 20 720 0 0 {name=l_Nnb_20_720 lab=qb}
N 20 810 20 840 {lab=vss}
C {devices/lab_pin.sym} 20 840 0 0 {name=l_Nnb_20_840 lab=vss}
N -20 780 -50 780 {lab=q}
C {devices/lab_pin.sym} -50 780 0 0 {name=l_Nnb_-50_780 lab=q}
N 20 780 50 780 {lab=vss}
C {devices/lab_pin.sym} 50 780 0 1 {name=l_Nnb_50_780 lab=vss}
T {complement for XOR inputs} -40 855 0 0 0.15 0.15 {}
C {devices/ipin.sym} 0 -200 0 0 {name=p1 lab=d}
C {devices/ipin.sym} 120 -200 0 0 {name=p2 lab=ck}
C {devices/opin.sym} 240 -200 0 0 {name=p3 lab=q}
C {devices/opin.sym} 360 -200 0 0 {name=p4 lab=qb}
C {devices/iopin.sym} 480 -200 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 600 -200 0 0 {name=p6 lab=vss}
