v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {asap7_pfet.sym} 0 0 0 0 {name=Npd model=pmos_lvt l=20n nfin=\{nd\}}
N 20 -30 20 -60 {lab=vdd}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l_Npd_20_-60 lab=vdd}
N 20 30 20 60 {lab=fp}
C {devices/lab_pin.sym} 20 60 0 0 {name=l_Npd_20_60 lab=fp}
N -20 0 -50 0 {lab=d}
C {devices/lab_pin.sym} -50 0 0 0 {name=l_Npd_-50_0 lab=d}
N 20 0 50 0 {lab=vdd}
C {devices/lab_pin.sym} 50 0 0 1 {name=l_Npd_50_0 lab=vdd}
T {clocked input, nd from parent} -40 75 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 240 0 0 0 {name=Npc model=pmos_lvt l=20n nfin=\{nd\}}
N 260 -30 260 -60 {lab=fp}
C {devices/lab_pin.sym} 260 -60 0 0 {name=l_Npc_260_-60 lab=fp}
N 260 30 260 60 {lab=x}
C {devices/lab_pin.sym} 260 60 0 0 {name=l_Npc_260_60 lab=x}
N 220 0 190 0 {lab=ckb}
C {devices/lab_pin.sym} 190 0 0 0 {name=l_Npc_190_0 lab=ckb}
N 260 0 290 0 {lab=vdd}
C {devices/lab_pin.sym} 290 0 0 1 {name=l_Npc_290_0 lab=vdd}
T {clocked input, nd from parent} 200 75 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 480 0 0 0 {name=Nnc model=nmos_lvt l=20n nfin=\{nd\}}
N 500 -30 500 -60 {lab=x}
C {devices/lab_pin.sym} 500 -60 0 0 {name=l_Nnc_500_-60 lab=x}
N 500 30 500 60 {lab=fn}
C {devices/lab_pin.sym} 500 60 0 0 {name=l_Nnc_500_60 lab=fn}
N 460 0 430 0 {lab=ck}
C {devices/lab_pin.sym} 430 0 0 0 {name=l_Nnc_430_0 lab=ck}
N 500 0 530 0 {lab=vss}
C {devices/lab_pin.sym} 530 0 0 1 {name=l_Nnc_530_0 lab=vss}
T {clocked input, nd from parent} 440 75 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 720 0 0 0 {name=Nnd model=nmos_lvt l=20n nfin=\{nd\}}
N 740 -30 740 -60 {lab=fn}
C {devices/lab_pin.sym} 740 -60 0 0 {name=l_Nnd_740_-60 lab=fn}
N 740 30 740 60 {lab=vss}
C {devices/lab_pin.sym} 740 60 0 0 {name=l_Nnd_740_60 lab=vss}
N 700 0 670 0 {lab=d}
C {devices/lab_pin.sym} 670 0 0 0 {name=l_Nnd_670_0 lab=d}
N 740 0 770 0 {lab=vss}
C {devices/lab_pin.sym} 770 0 0 1 {name=l_Nnd_770_0 lab=vss}
T {clocked input, nd from parent} 680 75 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 0 260 0 0 {name=Npo model=pmos_lvt l=20n nfin=\{no\}}
N 20 230 20 200 {lab=vdd}
C {devices/lab_pin.sym} 20 200 0 0 {name=l_Npo_20_200 lab=vdd}
N 20 290 20 320 {lab=q}
C {devices/lab_pin.sym} 20 320 0 0 {name=l_Npo_20_320 lab=q}
N -20 260 -50 260 {lab=x}
C {devices/lab_pin.sym} -50 260 0 0 {name=l_Npo_-50_260 lab=x}
N 20 260 50 260 {lab=vdd}
C {devices/lab_pin.sym} 50 260 0 1 {name=l_Npo_50_260 lab=vdd}
T {output, no from parent} -40 335 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 240 260 0 0 {name=Nno model=nmos_lvt l=20n nfin=\{no\}}
N 260 230 260 200 {lab=q}
C {devices/lab_pin.sym} 260 200 0 0 {name=l_Nno_260_200 lab=q}
N 260 290 260 320 {lab=vss}
C {devices/lab_pin.sym} 260 320 0 0 {name=l_Nno_260_320 lab=vss}
N 220 260 190 260 {lab=x}
C {devices/lab_pin.sym} 190 260 0 0 {name=l_Nno_190_260 lab=x}
N 260 260 290 260 {lab=vss}
C {devices/lab_pin.sym} 290 260 0 1 {name=l_Nno_290_260 lab=vss}
T {output, no from parent} 200 335 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 480 260 0 0 {name=Npk model=pmos_lvt l=20n nfin=1}
N 500 230 500 200 {lab=vdd}
C {devices/lab_pin.sym} 500 200 0 0 {name=l_Npk_500_200 lab=vdd}
N 500 290 500 320 {lab=kp}
C {devices/lab_pin.sym} 500 320 0 0 {name=l_Npk_500_320 lab=kp}
N 460 260 430 260 {lab=q}
C {devices/lab_pin.sym} 430 260 0 0 {name=l_Npk_430_260 lab=q}
N 500 260 530 260 {lab=vdd}
C {devices/lab_pin.sym} 530 260 0 1 {name=l_Npk_530_260 lab=vdd}
T {weak keeper} 440 335 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 720 260 0 0 {name=Npj model=pmos_lvt l=20n nfin=1}
N 740 230 740 200 {lab=kp}
C {devices/lab_pin.sym} 740 200 0 0 {name=l_Npj_740_200 lab=kp}
N 740 290 740 320 {lab=x}
C {devices/lab_pin.sym} 740 320 0 0 {name=l_Npj_740_320 lab=x}
N 700 260 670 260 {lab=ck}
C {devices/lab_pin.sym} 670 260 0 0 {name=l_Npj_670_260 lab=ck}
N 740 260 770 260 {lab=vdd}
C {devices/lab_pin.sym} 770 260 0 1 {name=l_Npj_770_260 lab=vdd}
T {weak keeper} 680 335 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 0 520 0 0 {name=Nnj model=nmos_lvt l=20n nfin=1}
N 20 490 20 460 {lab=x}
C {devices/lab_pin.sym} 20 460 0 0 {name=l_Nnj_20_460 lab=x}
N 20 550 20 580 {lab=kn}
C {devices/lab_pin.sym} 20 580 0 0 {name=l_Nnj_20_580 lab=kn}
N -20 520 -50 520 {lab=ckb}
C {devices/lab_pin.sym} -50 520 0 0 {name=l_Nnj_-50_520 lab=ckb}
N 20 520 50 520 {lab=vss}
C {devices/lab_pin.sym} 50 520 0 1 {name=l_Nnj_50_520 lab=vss}
T {weak keeper} -40 595 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 240 520 0 0 {name=Nnk model=nmos_lvt l=20n nfin=1}
N 260 490 260 460 {lab=kn}
C {devices/lab_pin.sym} 260 460 0 0 {name=l_Nnk_260_460 lab=kn}
N 260 550 260 580 {lab=vss}
C {devices/lab_pin.sym} 260 580 0 0 {name=l_Nnk_260_580 lab=vss}
N 220 520 190 520 {lab=q}
C {devices/lab_pin.sym} 190 520 0 0 {name=l_Nnk_190_520 lab=q}
N 260 520 290 520 {lab=vss}
C {devices/lab_pin.sym} 290 520 0 1 {name=l_Nnk_290_520 lab=vss}
T {weak keeper} 200 595 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 480 520 0 0 {name=Npb model=pmos_lvt l=20n nfin=\{no\}}
N 500 490 500 460 {lab=vdd}
C {devices/lab_pin.sym} 500 460 0 0 {name=l_Npb_500_460 lab=vdd}
N 500 550 500 580 {lab=qb}
C {devices/lab_pin.sym} 500 580 0 0 {name=l_Npb_500_580 lab=qb}
N 460 520 430 520 {lab=q}
C {devices/lab_pin.sym} 430 520 0 0 {name=l_Npb_430_520 lab=q}
N 500 520 530 520 {lab=vdd}
C {devices/lab_pin.sym} 530 520 0 1 {name=l_Npb_530_520 lab=vdd}
T {complement, no from parent} 440 595 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 720 520 0 0 {name=Nnb model=nmos_lvt l=20n nfin=\{no\}}
N 740 490 740 460 {lab=qb}
C {devices/lab_pin.sym} 740 460 0 0 {name=l_Nnb_740_460 lab=qb}
N 740 550 740 580 {lab=vss}
C {devices/lab_pin.sym} 740 580 0 0 {name=l_Nnb_740_580 lab=vss}
N 700 520 670 520 {lab=q}
C {devices/lab_pin.sym} 670 520 0 0 {name=l_Nnb_670_520 lab=q}
N 740 520 770 520 {lab=vss}
C {devices/lab_pin.sym} 770 520 0 1 {name=l_Nnb_770_520 lab=vss}
T {complement, no from parent} 680 595 0 0 0.15 0.15 {}
C {devices/ipin.sym} 0 -200 0 0 {name=p1 lab=d}
C {devices/ipin.sym} 120 -200 0 0 {name=p2 lab=ck}
C {devices/ipin.sym} 240 -200 0 0 {name=p3 lab=ckb}
C {devices/opin.sym} 360 -200 0 0 {name=p4 lab=q}
C {devices/opin.sym} 480 -200 0 0 {name=p5 lab=qb}
C {devices/iopin.sym} 600 -200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 720 -200 0 0 {name=p7 lab=vss}
