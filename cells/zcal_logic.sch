v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=cal_en}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=cal_leg}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=cal_swap}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=cmp_clk}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=en}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=enb}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=leg}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=legb}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=swap}
C {devices/opin.sym} -400 360 0 0 {name=p10 lab=swapb}
C {devices/opin.sym} -400 400 0 0 {name=p11 lab=clk}
C {devices/iopin.sym} -400 440 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -400 480 0 0 {name=p13 lab=vss}
C {asap7_pfet.sym} 0 0 0 0 {name=Nenbp model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=cal_en}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=enb}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {static line, minimum size} 10 40 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 260 0 0 0 {name=Nenbn model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l5 lab=enb}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=cal_en}
C {devices/lab_pin.sym} 280 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
T {static line, minimum size} 270 40 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 520 0 0 0 {name=Nenp model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 lab=enb}
C {devices/lab_pin.sym} 540 30 0 1 {name=l11 lab=en}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 lab=vdd}
T {drives the replica's 1.2 fF main input} 530 40 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 780 0 0 0 {name=Nenn model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l13 lab=en}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 lab=enb}
C {devices/lab_pin.sym} 800 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 800 0 0 1 {name=l16 lab=vss}
T {drives the replica's 1.2 fF main input} 790 40 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1040 0 0 0 {name=Nlegbp model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 lab=cal_leg}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l19 lab=legb}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l20 lab=vdd}
T {static line, minimum size} 1050 40 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1300 0 0 0 {name=Nlegbn model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l21 lab=legb}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 lab=cal_leg}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l24 lab=vss}
T {static line, minimum size} 1310 40 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 0 200 0 0 {name=Nlegp model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 170 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 lab=legb}
C {devices/lab_pin.sym} 20 230 0 1 {name=l27 lab=leg}
C {devices/lab_pin.sym} 20 200 0 1 {name=l28 lab=vdd}
T {drives the leg mux and the comparator's leg} 10 240 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 260 200 0 0 {name=Nlegn model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 280 170 0 1 {name=l29 lab=leg}
C {devices/lab_pin.sym} 240 200 0 0 {name=l30 lab=legb}
C {devices/lab_pin.sym} 280 230 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 280 200 0 1 {name=l32 lab=vss}
T {drives the leg mux and the comparator's leg} 270 240 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 520 200 0 0 {name=Nswapbp model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 540 170 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 500 200 0 0 {name=l34 lab=cal_swap}
C {devices/lab_pin.sym} 540 230 0 1 {name=l35 lab=swapb}
C {devices/lab_pin.sym} 540 200 0 1 {name=l36 lab=vdd}
T {drives four switch gates} 530 240 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 780 200 0 0 {name=Nswapbn model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 800 170 0 1 {name=l37 lab=swapb}
C {devices/lab_pin.sym} 760 200 0 0 {name=l38 lab=cal_swap}
C {devices/lab_pin.sym} 800 230 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 800 200 0 1 {name=l40 lab=vss}
T {drives four switch gates} 790 240 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1040 200 0 0 {name=Nswapp model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1060 170 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l42 lab=swapb}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l43 lab=swap}
C {devices/lab_pin.sym} 1060 200 0 1 {name=l44 lab=vdd}
T {drives four switch gates} 1050 240 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1300 200 0 0 {name=Nswapn model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l45 lab=swap}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l46 lab=swapb}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l48 lab=vss}
T {drives four switch gates} 1310 240 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 0 400 0 0 {name=Nckgpa model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 370 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} -20 400 0 0 {name=l50 lab=cmp_clk}
C {devices/lab_pin.sym} 20 430 0 1 {name=l51 lab=ckg}
C {devices/lab_pin.sym} 20 400 0 1 {name=l52 lab=vdd}
T {NAND of cmp_clk and en} 10 440 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 260 400 0 0 {name=Nckgpb model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 280 370 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 240 400 0 0 {name=l54 lab=en}
C {devices/lab_pin.sym} 280 430 0 1 {name=l55 lab=ckg}
C {devices/lab_pin.sym} 280 400 0 1 {name=l56 lab=vdd}
T {NAND of cmp_clk and en} 270 440 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 520 400 0 0 {name=Nckgna model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 540 370 0 1 {name=l57 lab=ckg}
C {devices/lab_pin.sym} 500 400 0 0 {name=l58 lab=cmp_clk}
C {devices/lab_pin.sym} 540 430 0 1 {name=l59 lab=ckgs}
C {devices/lab_pin.sym} 540 400 0 1 {name=l60 lab=vss}
T {stack of two, as fast as the pmos} 530 440 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 780 400 0 0 {name=Nckgnb model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 800 370 0 1 {name=l61 lab=ckgs}
C {devices/lab_pin.sym} 760 400 0 0 {name=l62 lab=en}
C {devices/lab_pin.sym} 800 430 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 800 400 0 1 {name=l64 lab=vss}
T {stack of two, as fast as the pmos} 790 440 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1040 400 0 0 {name=Nckp model=pmos_lvt l=20n nfin=6}
C {devices/lab_pin.sym} 1060 370 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l66 lab=ckg}
C {devices/lab_pin.sym} 1060 430 0 1 {name=l67 lab=clk}
C {devices/lab_pin.sym} 1060 400 0 1 {name=l68 lab=vdd}
T {drives the comparator clock, about 20 fins of gates} 1050 440 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1300 400 0 0 {name=Nckn model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1320 370 0 1 {name=l69 lab=clk}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l70 lab=ckg}
C {devices/lab_pin.sym} 1320 430 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1320 400 0 1 {name=l72 lab=vss}
T {drives the comparator clock, about 20 fins of gates} 1310 440 0 0 0.15 0.15 {}
