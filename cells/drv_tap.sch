v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=ap}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=bp}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=an}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=bn}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=ps}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=dp}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=dn}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=padp}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=padn}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=vss}
C {asap7_pfet.sym} 0 0 0 0 {name=Npsp model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=psb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ps}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {static, minimum size} 30 40 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 260 0 0 0 {name=Npsn model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l5 lab=psb}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=ps}
C {devices/lab_pin.sym} 280 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
T {static, minimum size} 290 40 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 520 0 0 0 {name=Nbufapp model=pmos_lvt l=20n nfin=5}
C {devices/lab_pin.sym} 540 30 0 1 {name=l9 lab=mp}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 lab=ap}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 lab=vdd}
T {main and post paths are equal, so the global nets see the same load for every deemph} 550 40 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 780 0 0 0 {name=Nbufanp model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l13 lab=mp}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 lab=ap}
C {devices/lab_pin.sym} 800 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 800 0 0 1 {name=l16 lab=vss}
T {drives the repeater through the mux} 810 40 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1040 0 0 0 {name=Nbufbpp model=pmos_lvt l=20n nfin=5}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l17 lab=qp}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 lab=bp}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l20 lab=vdd}
T {copy of the main buffer} 1070 40 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1300 0 0 0 {name=Nbufbnp model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l21 lab=qp}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 lab=bp}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l24 lab=vss}
T {copy of the main buffer} 1330 40 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 0 200 0 0 {name=Nmuxanp model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 20 170 0 1 {name=l25 lab=xp}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 lab=psb}
C {devices/lab_pin.sym} 20 230 0 1 {name=l27 lab=mp}
C {devices/lab_pin.sym} 20 200 0 1 {name=l28 lab=vss}
T {4 fins against the 9-fin repeater} 30 240 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 260 200 0 0 {name=Nmuxapp model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 280 230 0 1 {name=l29 lab=xp}
C {devices/lab_pin.sym} 240 200 0 0 {name=l30 lab=ps}
C {devices/lab_pin.sym} 280 170 0 1 {name=l31 lab=mp}
C {devices/lab_pin.sym} 280 200 0 1 {name=l32 lab=vdd}
T {pass gate, main tap} 290 240 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 520 200 0 0 {name=Nmuxbnp model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 540 170 0 1 {name=l33 lab=xp}
C {devices/lab_pin.sym} 500 200 0 0 {name=l34 lab=ps}
C {devices/lab_pin.sym} 540 230 0 1 {name=l35 lab=qp}
C {devices/lab_pin.sym} 540 200 0 1 {name=l36 lab=vss}
T {pass gate, post tap} 550 240 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 780 200 0 0 {name=Nmuxbpp model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 800 230 0 1 {name=l37 lab=xp}
C {devices/lab_pin.sym} 760 200 0 0 {name=l38 lab=psb}
C {devices/lab_pin.sym} 800 170 0 1 {name=l39 lab=qp}
C {devices/lab_pin.sym} 800 200 0 1 {name=l40 lab=vdd}
T {pass gate, post tap} 810 240 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1040 200 0 0 {name=Ngbpp model=pmos_lvt l=20n nfin=6}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l41 lab=gbp}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l42 lab=dp}
C {devices/lab_pin.sym} 1060 170 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1060 200 0 1 {name=l44 lab=vdd}
T {base gates are 3.75 leg gates, so about 3x a unit driver} 1070 240 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1300 200 0 0 {name=Ngbnp model=nmos_lvt l=20n nfin=6}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l45 lab=gbp}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l46 lab=dp}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l48 lab=vss}
T {equal to the pull-up for even edges} 1330 240 0 0 0.15 0.15 {}
C {devices/res.sym} 0 400 0 0 {name=Rbup value=\{rup/3.78*rfac\} m=1}
C {devices/lab_pin.sym} 0 370 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 0 430 0 1 {name=l50 lab=yup}
T {rup/3.78 with the 22-fin device gives 3.75 units at the vdd/4 drop (3.745 to 3.753 over corners)} 30 440 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 260 400 0 0 {name=Nbup model=pmos_slvt l=20n nfin=22}
C {devices/lab_pin.sym} 280 430 0 1 {name=l51 lab=padp}
C {devices/lab_pin.sym} 240 400 0 0 {name=l52 lab=gbp}
C {devices/lab_pin.sym} 280 370 0 1 {name=l53 lab=yup}
C {devices/lab_pin.sym} 280 400 0 1 {name=l54 lab=vdd}
T {22 fins, as 3.75 units of 6 would be 22.5 and the resistor makes up the rest} 290 440 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 520 400 0 0 {name=Nbdp model=nmos_slvt l=20n nfin=15}
C {devices/lab_pin.sym} 540 370 0 1 {name=l55 lab=padp}
C {devices/lab_pin.sym} 500 400 0 0 {name=l56 lab=gbp}
C {devices/lab_pin.sym} 540 430 0 1 {name=l57 lab=ydp}
C {devices/lab_pin.sym} 540 400 0 1 {name=l58 lab=vss}
T {3.75 units of 4 fins} 550 440 0 0 0.15 0.15 {}
C {devices/res.sym} 780 400 0 0 {name=Rbdp value=\{rdn/3.75*rfac\} m=1}
C {devices/lab_pin.sym} 780 370 0 1 {name=l59 lab=ydp}
C {devices/lab_pin.sym} 780 430 0 1 {name=l60 lab=vss}
T {base leg is 3.75 units} 810 440 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1040 400 0 0 {name=Nbufapn model=pmos_lvt l=20n nfin=5}
C {devices/lab_pin.sym} 1060 430 0 1 {name=l61 lab=mn}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l62 lab=an}
C {devices/lab_pin.sym} 1060 370 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1060 400 0 1 {name=l64 lab=vdd}
T {main and post paths are equal, so the global nets see the same load for every deemph} 1070 440 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1300 400 0 0 {name=Nbufann model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1320 370 0 1 {name=l65 lab=mn}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l66 lab=an}
C {devices/lab_pin.sym} 1320 430 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1320 400 0 1 {name=l68 lab=vss}
T {drives the repeater through the mux} 1330 440 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 0 600 0 0 {name=Nbufbpn model=pmos_lvt l=20n nfin=5}
C {devices/lab_pin.sym} 20 630 0 1 {name=l69 lab=qn}
C {devices/lab_pin.sym} -20 600 0 0 {name=l70 lab=bn}
C {devices/lab_pin.sym} 20 570 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 20 600 0 1 {name=l72 lab=vdd}
T {copy of the main buffer} 30 640 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 260 600 0 0 {name=Nbufbnn model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 280 570 0 1 {name=l73 lab=qn}
C {devices/lab_pin.sym} 240 600 0 0 {name=l74 lab=bn}
C {devices/lab_pin.sym} 280 630 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 280 600 0 1 {name=l76 lab=vss}
T {copy of the main buffer} 290 640 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 520 600 0 0 {name=Nmuxann model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 540 570 0 1 {name=l77 lab=xn}
C {devices/lab_pin.sym} 500 600 0 0 {name=l78 lab=psb}
C {devices/lab_pin.sym} 540 630 0 1 {name=l79 lab=mn}
C {devices/lab_pin.sym} 540 600 0 1 {name=l80 lab=vss}
T {4 fins against the 9-fin repeater} 550 640 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 780 600 0 0 {name=Nmuxapn model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 800 630 0 1 {name=l81 lab=xn}
C {devices/lab_pin.sym} 760 600 0 0 {name=l82 lab=ps}
C {devices/lab_pin.sym} 800 570 0 1 {name=l83 lab=mn}
C {devices/lab_pin.sym} 800 600 0 1 {name=l84 lab=vdd}
T {pass gate, main tap} 810 640 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1040 600 0 0 {name=Nmuxbnn model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1060 570 0 1 {name=l85 lab=xn}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l86 lab=ps}
C {devices/lab_pin.sym} 1060 630 0 1 {name=l87 lab=qn}
C {devices/lab_pin.sym} 1060 600 0 1 {name=l88 lab=vss}
T {pass gate, post tap} 1070 640 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1300 600 0 0 {name=Nmuxbpn model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1320 630 0 1 {name=l89 lab=xn}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l90 lab=psb}
C {devices/lab_pin.sym} 1320 570 0 1 {name=l91 lab=qn}
C {devices/lab_pin.sym} 1320 600 0 1 {name=l92 lab=vdd}
T {pass gate, post tap} 1330 640 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 0 800 0 0 {name=Ngbpn model=pmos_lvt l=20n nfin=6}
C {devices/lab_pin.sym} 20 830 0 1 {name=l93 lab=gbn}
C {devices/lab_pin.sym} -20 800 0 0 {name=l94 lab=dn}
C {devices/lab_pin.sym} 20 770 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 20 800 0 1 {name=l96 lab=vdd}
T {base gates are 3.75 leg gates, so about 3x a unit driver} 30 840 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 260 800 0 0 {name=Ngbnn model=nmos_lvt l=20n nfin=6}
C {devices/lab_pin.sym} 280 770 0 1 {name=l97 lab=gbn}
C {devices/lab_pin.sym} 240 800 0 0 {name=l98 lab=dn}
C {devices/lab_pin.sym} 280 830 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 280 800 0 1 {name=l100 lab=vss}
T {equal to the pull-up for even edges} 290 840 0 0 0.15 0.15 {}
C {devices/res.sym} 520 800 0 0 {name=Rbun value=\{rup/3.78*rfac\} m=1}
C {devices/lab_pin.sym} 520 770 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 520 830 0 1 {name=l102 lab=yun}
T {rup/3.78 with the 22-fin device gives 3.75 units at the vdd/4 drop (3.745 to 3.753 over corners)} 550 840 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 780 800 0 0 {name=Nbun model=pmos_slvt l=20n nfin=22}
C {devices/lab_pin.sym} 800 830 0 1 {name=l103 lab=padn}
C {devices/lab_pin.sym} 760 800 0 0 {name=l104 lab=gbn}
C {devices/lab_pin.sym} 800 770 0 1 {name=l105 lab=yun}
C {devices/lab_pin.sym} 800 800 0 1 {name=l106 lab=vdd}
T {22 fins, as 3.75 units of 6 would be 22.5 and the resistor makes up the rest} 810 840 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1040 800 0 0 {name=Nbdn model=nmos_slvt l=20n nfin=15}
C {devices/lab_pin.sym} 1060 770 0 1 {name=l107 lab=padn}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l108 lab=gbn}
C {devices/lab_pin.sym} 1060 830 0 1 {name=l109 lab=ydn}
C {devices/lab_pin.sym} 1060 800 0 1 {name=l110 lab=vss}
T {3.75 units of 4 fins} 1070 840 0 0 0.15 0.15 {}
C {devices/res.sym} 1300 800 0 0 {name=Rbdn value=\{rdn/3.75*rfac\} m=1}
C {devices/lab_pin.sym} 1300 770 0 1 {name=l111 lab=ydn}
C {devices/lab_pin.sym} 1300 830 0 1 {name=l112 lab=vss}
T {base leg is 3.75 units} 1330 840 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 0 1000 0 0 {name=Nrep1pp model=pmos_lvt l=20n nfin=5}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l_Nrep1pp_d lab=yp}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l_Nrep1pp_g lab=xp}
C {devices/lab_pin.sym} 20 970 0 1 {name=l_Nrep1pp_s lab=vdd}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l_Nrep1pp_b lab=vdd}
T {light load on the mux, so the pass gates switch fast} 10 1040 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 260 1000 0 0 {name=Nrep1np model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 280 970 0 1 {name=l_Nrep1np_d lab=yp}
C {devices/lab_pin.sym} 240 1000 0 0 {name=l_Nrep1np_g lab=xp}
C {devices/lab_pin.sym} 280 1030 0 1 {name=l_Nrep1np_s lab=vss}
C {devices/lab_pin.sym} 280 1000 0 1 {name=l_Nrep1np_b lab=vss}
T {pair with the 5-fin pull-up} 270 1040 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 520 1000 0 0 {name=Nrep2pp model=pmos_lvt l=20n nfin=14}
C {devices/lab_pin.sym} 540 1030 0 1 {name=l_Nrep2pp_d lab=dp}
C {devices/lab_pin.sym} 500 1000 0 0 {name=l_Nrep2pp_g lab=yp}
C {devices/lab_pin.sym} 540 970 0 1 {name=l_Nrep2pp_s lab=vdd}
C {devices/lab_pin.sym} 540 1000 0 1 {name=l_Nrep2pp_b lab=vdd}
T {drives the eight unit drivers and the base inverter (about 100 fins) at a fanout of four} 530 1040 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 780 1000 0 0 {name=Nrep2np model=nmos_lvt l=20n nfin=12}
C {devices/lab_pin.sym} 800 970 0 1 {name=l_Nrep2np_d lab=dp}
C {devices/lab_pin.sym} 760 1000 0 0 {name=l_Nrep2np_g lab=yp}
C {devices/lab_pin.sym} 800 1030 0 1 {name=l_Nrep2np_s lab=vss}
C {devices/lab_pin.sym} 800 1000 0 1 {name=l_Nrep2np_b lab=vss}
T {pair with the 14-fin pull-up} 790 1040 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 0 1200 0 0 {name=Nrep1pn model=pmos_lvt l=20n nfin=5}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l_Nrep1pn_d lab=yn}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l_Nrep1pn_g lab=xn}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l_Nrep1pn_s lab=vdd}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l_Nrep1pn_b lab=vdd}
T {light load on the mux, so the pass gates switch fast} 10 1240 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 260 1200 0 0 {name=Nrep1nn model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 280 1170 0 1 {name=l_Nrep1nn_d lab=yn}
C {devices/lab_pin.sym} 240 1200 0 0 {name=l_Nrep1nn_g lab=xn}
C {devices/lab_pin.sym} 280 1230 0 1 {name=l_Nrep1nn_s lab=vss}
C {devices/lab_pin.sym} 280 1200 0 1 {name=l_Nrep1nn_b lab=vss}
T {pair with the 5-fin pull-up} 270 1240 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 520 1200 0 0 {name=Nrep2pn model=pmos_lvt l=20n nfin=14}
C {devices/lab_pin.sym} 540 1230 0 1 {name=l_Nrep2pn_d lab=dn}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l_Nrep2pn_g lab=yn}
C {devices/lab_pin.sym} 540 1170 0 1 {name=l_Nrep2pn_s lab=vdd}
C {devices/lab_pin.sym} 540 1200 0 1 {name=l_Nrep2pn_b lab=vdd}
T {drives the eight unit drivers and the base inverter (about 100 fins) at a fanout of four} 530 1240 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 780 1200 0 0 {name=Nrep2nn model=nmos_lvt l=20n nfin=12}
C {devices/lab_pin.sym} 800 1170 0 1 {name=l_Nrep2nn_d lab=dn}
C {devices/lab_pin.sym} 760 1200 0 0 {name=l_Nrep2nn_g lab=yn}
C {devices/lab_pin.sym} 800 1230 0 1 {name=l_Nrep2nn_s lab=vss}
C {devices/lab_pin.sym} 800 1200 0 1 {name=l_Nrep2nn_b lab=vss}
T {pair with the 14-fin pull-up} 790 1240 0 0 0.15 0.15 {}
