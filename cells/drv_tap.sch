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
T {static, minimum size} 10 40 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 260 0 0 0 {name=Npsn model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l5 lab=psb}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=ps}
C {devices/lab_pin.sym} 280 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
T {static, minimum size} 270 40 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 520 0 0 0 {name=Nbufapp model=pmos_lvt l=20n nfin=5}
C {devices/lab_pin.sym} 540 30 0 1 {name=l9 lab=mp}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 lab=ap}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 lab=vdd}
T {main and post paths are equal, so the global nets see the same load for every deemph} 530 40 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 780 0 0 0 {name=Nbufanp model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l13 lab=mp}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 lab=ap}
C {devices/lab_pin.sym} 800 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 800 0 0 1 {name=l16 lab=vss}
T {drives the repeater through the mux} 790 40 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1040 0 0 0 {name=Nbufbpp model=pmos_lvt l=20n nfin=5}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l17 lab=qp}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 lab=bp}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l20 lab=vdd}
T {copy of the main buffer} 1050 40 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1300 0 0 0 {name=Nbufbnp model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l21 lab=qp}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 lab=bp}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l24 lab=vss}
T {copy of the main buffer} 1310 40 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 0 200 0 0 {name=Nmuxanp model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 20 170 0 1 {name=l25 lab=xp}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 lab=psb}
C {devices/lab_pin.sym} 20 230 0 1 {name=l27 lab=mp}
C {devices/lab_pin.sym} 20 200 0 1 {name=l28 lab=vss}
T {4 fins against the 9-fin repeater} 10 240 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 260 200 0 0 {name=Nmuxapp model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 280 230 0 1 {name=l29 lab=xp}
C {devices/lab_pin.sym} 240 200 0 0 {name=l30 lab=ps}
C {devices/lab_pin.sym} 280 170 0 1 {name=l31 lab=mp}
C {devices/lab_pin.sym} 280 200 0 1 {name=l32 lab=vdd}
T {pass gate, main tap} 270 240 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 520 200 0 0 {name=Nmuxbnp model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 540 170 0 1 {name=l33 lab=xp}
C {devices/lab_pin.sym} 500 200 0 0 {name=l34 lab=ps}
C {devices/lab_pin.sym} 540 230 0 1 {name=l35 lab=qp}
C {devices/lab_pin.sym} 540 200 0 1 {name=l36 lab=vss}
T {pass gate, post tap} 530 240 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 780 200 0 0 {name=Nmuxbpp model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 800 230 0 1 {name=l37 lab=xp}
C {devices/lab_pin.sym} 760 200 0 0 {name=l38 lab=psb}
C {devices/lab_pin.sym} 800 170 0 1 {name=l39 lab=qp}
C {devices/lab_pin.sym} 800 200 0 1 {name=l40 lab=vdd}
T {pass gate, post tap} 790 240 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1040 200 0 0 {name=Nrep1pp model=pmos_lvt l=20n nfin=5}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l41 lab=yp}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l42 lab=xp}
C {devices/lab_pin.sym} 1060 170 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1060 200 0 1 {name=l44 lab=vdd}
T {light load on the mux, so the pass gates switch fast} 1050 240 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1300 200 0 0 {name=Nrep1np model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l45 lab=yp}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l46 lab=xp}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l48 lab=vss}
T {pair with the 5-fin pull-up} 1310 240 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 0 400 0 0 {name=Nrep2pp model=pmos_lvt l=20n nfin=20}
C {devices/lab_pin.sym} 20 430 0 1 {name=l49 lab=dp}
C {devices/lab_pin.sym} -20 400 0 0 {name=l50 lab=yp}
C {devices/lab_pin.sym} 20 370 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 20 400 0 1 {name=l52 lab=vdd}
T {drives up to ten unit predrivers and the base predrivers (about 130 fins) at a fanout of four} 10 440 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 260 400 0 0 {name=Nrep2np model=nmos_lvt l=20n nfin=17}
C {devices/lab_pin.sym} 280 370 0 1 {name=l53 lab=dp}
C {devices/lab_pin.sym} 240 400 0 0 {name=l54 lab=yp}
C {devices/lab_pin.sym} 280 430 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 280 400 0 1 {name=l56 lab=vss}
T {pair with the 20-fin pull-up} 270 440 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 520 400 0 0 {name=Ngbupp model=pmos_lvt l=20n nfin=14}
C {devices/lab_pin.sym} 540 430 0 1 {name=l57 lab=gbup}
C {devices/lab_pin.sym} 500 400 0 0 {name=l58 lab=dp}
C {devices/lab_pin.sym} 540 370 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 540 400 0 1 {name=l60 lab=vdd}
T {turns the base pull-up off: 3.5 times the unit's 4 fins, the fast edge} 530 440 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 780 400 0 0 {name=Ngbunp model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 800 370 0 1 {name=l61 lab=gbup}
C {devices/lab_pin.sym} 760 400 0 0 {name=l62 lab=dp}
C {devices/lab_pin.sym} 800 430 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 800 400 0 1 {name=l64 lab=vss}
T {turns the base pull-up on: the slow edge, 3.5 times the unit's 2 fins behind 3} 790 440 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1040 400 0 0 {name=Ngbdpp model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1060 430 0 1 {name=l65 lab=gbdp}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l66 lab=dp}
C {devices/lab_pin.sym} 1060 370 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1060 400 0 1 {name=l68 lab=vdd}
T {turns the base pull-down on: the slow edge, 3.5 times the unit's 1 fin, rounded up} 1050 440 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1300 400 0 0 {name=Ngbdnp model=nmos_lvt l=20n nfin=10}
C {devices/lab_pin.sym} 1320 370 0 1 {name=l69 lab=gbdp}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l70 lab=dp}
C {devices/lab_pin.sym} 1320 430 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1320 400 0 1 {name=l72 lab=vss}
T {turns the base pull-down off: the fast edge, 3.5 times the unit's 3 fins} 1310 440 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 0 600 0 0 {name=Nbup model=pmos_slvt l=20n nfin=21}
C {devices/lab_pin.sym} 20 630 0 1 {name=l73 lab=basep}
C {devices/lab_pin.sym} -20 600 0 0 {name=l74 lab=gbup}
C {devices/lab_pin.sym} 20 570 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 20 600 0 1 {name=l76 lab=vdd}
T {3.5 units of 6 fins} 10 640 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 260 600 0 0 {name=Nbdp model=nmos_slvt l=20n nfin=14}
C {devices/lab_pin.sym} 280 570 0 1 {name=l77 lab=basep}
C {devices/lab_pin.sym} 240 600 0 0 {name=l78 lab=gbdp}
C {devices/lab_pin.sym} 280 630 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 280 600 0 1 {name=l80 lab=vss}
T {3.5 units of 4 fins} 270 640 0 0 0.15 0.15 {}
C {devices/res.sym} 520 600 0 0 {name=Rbp value=\{3980/3.5*rfac\} m=1}
C {devices/lab_pin.sym} 520 570 0 1 {name=l81 lab=basep}
C {devices/lab_pin.sym} 520 630 0 1 {name=l82 lab=padp}
T {the unit resistor over 3.5: the base leg is K/16 = 3.5 units} 550 640 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 780 600 0 0 {name=Nbufapn model=pmos_lvt l=20n nfin=5}
C {devices/lab_pin.sym} 800 630 0 1 {name=l83 lab=mn}
C {devices/lab_pin.sym} 760 600 0 0 {name=l84 lab=an}
C {devices/lab_pin.sym} 800 570 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 800 600 0 1 {name=l86 lab=vdd}
T {main and post paths are equal, so the global nets see the same load for every deemph} 790 640 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1040 600 0 0 {name=Nbufann model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1060 570 0 1 {name=l87 lab=mn}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l88 lab=an}
C {devices/lab_pin.sym} 1060 630 0 1 {name=l89 lab=vss}
C {devices/lab_pin.sym} 1060 600 0 1 {name=l90 lab=vss}
T {drives the repeater through the mux} 1050 640 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1300 600 0 0 {name=Nbufbpn model=pmos_lvt l=20n nfin=5}
C {devices/lab_pin.sym} 1320 630 0 1 {name=l91 lab=qn}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l92 lab=bn}
C {devices/lab_pin.sym} 1320 570 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1320 600 0 1 {name=l94 lab=vdd}
T {copy of the main buffer} 1310 640 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 0 800 0 0 {name=Nbufbnn model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 20 770 0 1 {name=l95 lab=qn}
C {devices/lab_pin.sym} -20 800 0 0 {name=l96 lab=bn}
C {devices/lab_pin.sym} 20 830 0 1 {name=l97 lab=vss}
C {devices/lab_pin.sym} 20 800 0 1 {name=l98 lab=vss}
T {copy of the main buffer} 10 840 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 260 800 0 0 {name=Nmuxann model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 280 770 0 1 {name=l99 lab=xn}
C {devices/lab_pin.sym} 240 800 0 0 {name=l100 lab=psb}
C {devices/lab_pin.sym} 280 830 0 1 {name=l101 lab=mn}
C {devices/lab_pin.sym} 280 800 0 1 {name=l102 lab=vss}
T {4 fins against the 9-fin repeater} 270 840 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 520 800 0 0 {name=Nmuxapn model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 540 830 0 1 {name=l103 lab=xn}
C {devices/lab_pin.sym} 500 800 0 0 {name=l104 lab=ps}
C {devices/lab_pin.sym} 540 770 0 1 {name=l105 lab=mn}
C {devices/lab_pin.sym} 540 800 0 1 {name=l106 lab=vdd}
T {pass gate, main tap} 530 840 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 780 800 0 0 {name=Nmuxbnn model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 800 770 0 1 {name=l107 lab=xn}
C {devices/lab_pin.sym} 760 800 0 0 {name=l108 lab=ps}
C {devices/lab_pin.sym} 800 830 0 1 {name=l109 lab=qn}
C {devices/lab_pin.sym} 800 800 0 1 {name=l110 lab=vss}
T {pass gate, post tap} 790 840 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1040 800 0 0 {name=Nmuxbpn model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1060 830 0 1 {name=l111 lab=xn}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l112 lab=psb}
C {devices/lab_pin.sym} 1060 770 0 1 {name=l113 lab=qn}
C {devices/lab_pin.sym} 1060 800 0 1 {name=l114 lab=vdd}
T {pass gate, post tap} 1050 840 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1300 800 0 0 {name=Nrep1pn model=pmos_lvt l=20n nfin=5}
C {devices/lab_pin.sym} 1320 830 0 1 {name=l115 lab=yn}
C {devices/lab_pin.sym} 1280 800 0 0 {name=l116 lab=xn}
C {devices/lab_pin.sym} 1320 770 0 1 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 1320 800 0 1 {name=l118 lab=vdd}
T {light load on the mux, so the pass gates switch fast} 1310 840 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 0 1000 0 0 {name=Nrep1nn model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 20 970 0 1 {name=l119 lab=yn}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l120 lab=xn}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l121 lab=vss}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l122 lab=vss}
T {pair with the 5-fin pull-up} 10 1040 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 260 1000 0 0 {name=Nrep2pn model=pmos_lvt l=20n nfin=20}
C {devices/lab_pin.sym} 280 1030 0 1 {name=l123 lab=dn}
C {devices/lab_pin.sym} 240 1000 0 0 {name=l124 lab=yn}
C {devices/lab_pin.sym} 280 970 0 1 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 280 1000 0 1 {name=l126 lab=vdd}
T {as Nrep2pp} 270 1040 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 520 1000 0 0 {name=Nrep2nn model=nmos_lvt l=20n nfin=17}
C {devices/lab_pin.sym} 540 970 0 1 {name=l127 lab=dn}
C {devices/lab_pin.sym} 500 1000 0 0 {name=l128 lab=yn}
C {devices/lab_pin.sym} 540 1030 0 1 {name=l129 lab=vss}
C {devices/lab_pin.sym} 540 1000 0 1 {name=l130 lab=vss}
T {pair with the 20-fin pull-up} 530 1040 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 780 1000 0 0 {name=Ngbupn model=pmos_lvt l=20n nfin=14}
C {devices/lab_pin.sym} 800 1030 0 1 {name=l131 lab=gbun}
C {devices/lab_pin.sym} 760 1000 0 0 {name=l132 lab=dn}
C {devices/lab_pin.sym} 800 970 0 1 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 800 1000 0 1 {name=l134 lab=vdd}
T {as Ngbupp} 790 1040 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1040 1000 0 0 {name=Ngbunn model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1060 970 0 1 {name=l135 lab=gbun}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l136 lab=dn}
C {devices/lab_pin.sym} 1060 1030 0 1 {name=l137 lab=vss}
C {devices/lab_pin.sym} 1060 1000 0 1 {name=l138 lab=vss}
T {as Ngbunp} 1050 1040 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1300 1000 0 0 {name=Ngbdpn model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1320 1030 0 1 {name=l139 lab=gbdn}
C {devices/lab_pin.sym} 1280 1000 0 0 {name=l140 lab=dn}
C {devices/lab_pin.sym} 1320 970 0 1 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 1320 1000 0 1 {name=l142 lab=vdd}
T {as Ngbdpp} 1310 1040 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 0 1200 0 0 {name=Ngbdnn model=nmos_lvt l=20n nfin=10}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l143 lab=gbdn}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l144 lab=dn}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l145 lab=vss}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l146 lab=vss}
T {as Ngbdnp} 10 1240 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 260 1200 0 0 {name=Nbun model=pmos_slvt l=20n nfin=21}
C {devices/lab_pin.sym} 280 1230 0 1 {name=l147 lab=basen}
C {devices/lab_pin.sym} 240 1200 0 0 {name=l148 lab=gbun}
C {devices/lab_pin.sym} 280 1170 0 1 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 280 1200 0 1 {name=l150 lab=vdd}
T {as Nbup} 270 1240 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 520 1200 0 0 {name=Nbdn model=nmos_slvt l=20n nfin=14}
C {devices/lab_pin.sym} 540 1170 0 1 {name=l151 lab=basen}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l152 lab=gbdn}
C {devices/lab_pin.sym} 540 1230 0 1 {name=l153 lab=vss}
C {devices/lab_pin.sym} 540 1200 0 1 {name=l154 lab=vss}
T {as Nbdp} 530 1240 0 0 0.15 0.15 {}
C {devices/res.sym} 780 1200 0 0 {name=Rbn value=\{3980/3.5*rfac\} m=1}
C {devices/lab_pin.sym} 780 1170 0 1 {name=l155 lab=basen}
C {devices/lab_pin.sym} 780 1230 0 1 {name=l156 lab=padn}
T {as Rbp} 810 1240 0 0 0.15 0.15 {}
