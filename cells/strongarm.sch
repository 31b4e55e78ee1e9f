v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=leg}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=outn}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vss}
C {asap7_pfet.sym} 0 0 0 0 {name=Nclkbp model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=clkb}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {drives two gates of 2 fins} 10 40 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 260 0 0 0 {name=Nclkbn model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l5 lab=clkb}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 280 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
T {as its pmos} 270 40 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 520 0 0 0 {name=Nlegbp model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 lab=leg}
C {devices/lab_pin.sym} 540 30 0 1 {name=l11 lab=legb}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 lab=vdd}
T {static select, minimum size} 530 40 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 780 0 0 0 {name=Nlegbn model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l13 lab=legb}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 lab=leg}
C {devices/lab_pin.sym} 800 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 800 0 0 1 {name=l16 lab=vss}
T {static select, minimum size} 790 40 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1040 0 0 0 {name=Ntenpa model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 lab=clkb}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l19 lab=tena}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l20 lab=vdd}
T {series pair, sized to switch the tail within a few ps} 1050 40 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1300 0 0 0 {name=Ntenpb model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l21 lab=tena}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 lab=leg}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l23 lab=ten}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l24 lab=vdd}
T {series pair, as Ntenpa} 1310 40 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 0 200 0 0 {name=Ntenna model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 170 0 1 {name=l25 lab=ten}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 lab=clkb}
C {devices/lab_pin.sym} 20 230 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l28 lab=vss}
T {pulls the nmos tail off on clk falling} 10 240 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 260 200 0 0 {name=Ntennb model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 280 170 0 1 {name=l29 lab=ten}
C {devices/lab_pin.sym} 240 200 0 0 {name=l30 lab=leg}
C {devices/lab_pin.sym} 280 230 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 280 200 0 1 {name=l32 lab=vss}
T {static, holds the nmos tail off in the pmos mode} 270 240 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 520 200 0 0 {name=Ntpbpa model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 540 170 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 500 200 0 0 {name=l34 lab=clk}
C {devices/lab_pin.sym} 540 230 0 1 {name=l35 lab=tpb}
C {devices/lab_pin.sym} 540 200 0 1 {name=l36 lab=vdd}
T {turns the pmos tail off on clk falling} 530 240 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 780 200 0 0 {name=Ntpbpb model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 800 170 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 760 200 0 0 {name=l38 lab=leg}
C {devices/lab_pin.sym} 800 230 0 1 {name=l39 lab=tpb}
C {devices/lab_pin.sym} 800 200 0 1 {name=l40 lab=vdd}
T {static, holds the pmos tail off in the nmos mode} 790 240 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1040 200 0 0 {name=Ntpbna model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1060 170 0 1 {name=l41 lab=tpb}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l42 lab=clk}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l43 lab=tpbs}
C {devices/lab_pin.sym} 1060 200 0 1 {name=l44 lab=vss}
T {series pair, sized to switch the tail within a few ps} 1050 240 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1300 200 0 0 {name=Ntpbnb model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l45 lab=tpbs}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l46 lab=leg}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l48 lab=vss}
T {series pair, as Ntpbna} 1310 240 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 0 400 0 0 {name=Nrnbpa model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 370 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} -20 400 0 0 {name=l50 lab=clkb}
C {devices/lab_pin.sym} 20 430 0 1 {name=l51 lab=rnb}
C {devices/lab_pin.sym} 20 400 0 1 {name=l52 lab=vdd}
T {starts the nmos-mode reset on clk falling} 10 440 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 260 400 0 0 {name=Nrnbpb model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 280 370 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 240 400 0 0 {name=l54 lab=legb}
C {devices/lab_pin.sym} 280 430 0 1 {name=l55 lab=rnb}
C {devices/lab_pin.sym} 280 400 0 1 {name=l56 lab=vdd}
T {static, holds the nmos-mode reset off in the pmos mode} 270 440 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 520 400 0 0 {name=Nrnbna model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 540 370 0 1 {name=l57 lab=rnb}
C {devices/lab_pin.sym} 500 400 0 0 {name=l58 lab=clkb}
C {devices/lab_pin.sym} 540 430 0 1 {name=l59 lab=rnbs}
C {devices/lab_pin.sym} 540 400 0 1 {name=l60 lab=vss}
T {series pair, releases the reset as fast as the tail turns on} 530 440 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 780 400 0 0 {name=Nrnbnb model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 800 370 0 1 {name=l61 lab=rnbs}
C {devices/lab_pin.sym} 760 400 0 0 {name=l62 lab=legb}
C {devices/lab_pin.sym} 800 430 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 800 400 0 1 {name=l64 lab=vss}
T {series pair, as Nrnbna} 790 440 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1040 400 0 0 {name=Nrppa model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1060 370 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l66 lab=clk}
C {devices/lab_pin.sym} 1060 430 0 1 {name=l67 lab=rpa}
C {devices/lab_pin.sym} 1060 400 0 1 {name=l68 lab=vdd}
T {series pair, drives four reset gates} 1050 440 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1300 400 0 0 {name=Nrppb model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1320 370 0 1 {name=l69 lab=rpa}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l70 lab=legb}
C {devices/lab_pin.sym} 1320 430 0 1 {name=l71 lab=rp}
C {devices/lab_pin.sym} 1320 400 0 1 {name=l72 lab=vdd}
T {series pair, as Nrppa} 1310 440 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 0 600 0 0 {name=Nrpna model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 570 0 1 {name=l73 lab=rp}
C {devices/lab_pin.sym} -20 600 0 0 {name=l74 lab=clk}
C {devices/lab_pin.sym} 20 630 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 20 600 0 1 {name=l76 lab=vss}
T {releases the pmos-mode reset on clk rising} 10 640 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 260 600 0 0 {name=Nrpnb model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 280 570 0 1 {name=l77 lab=rp}
C {devices/lab_pin.sym} 240 600 0 0 {name=l78 lab=legb}
C {devices/lab_pin.sym} 280 630 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 280 600 0 1 {name=l80 lab=vss}
T {static, holds the pmos-mode reset off in the nmos mode} 270 640 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 520 600 0 0 {name=Ntailn model=nmos_slvt l=20n nfin=8}
C {devices/lab_pin.sym} 540 570 0 1 {name=l81 lab=sn}
C {devices/lab_pin.sym} 500 600 0 0 {name=l82 lab=ten}
C {devices/lab_pin.sym} 540 630 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 540 600 0 1 {name=l84 lab=vss}
T {8 fins, half a side of the pair, sets the integration current} 530 640 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 780 600 0 0 {name=Ninp0 model=nmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 800 570 0 1 {name=l85 lab=da}
C {devices/lab_pin.sym} 760 600 0 0 {name=l86 lab=inp}
C {devices/lab_pin.sym} 800 630 0 1 {name=l87 lab=sn}
C {devices/lab_pin.sym} 800 600 0 1 {name=l88 lab=vss}
T {four 4-fin units a side, each with its own threshold draw, halve the pair offset} 790 640 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1040 600 0 0 {name=Ninp1 model=nmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 1060 570 0 1 {name=l89 lab=da}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l90 lab=inp}
C {devices/lab_pin.sym} 1060 630 0 1 {name=l91 lab=sn}
C {devices/lab_pin.sym} 1060 600 0 1 {name=l92 lab=vss}
T {unit of the input device} 1050 640 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1300 600 0 0 {name=Ninp2 model=nmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 1320 570 0 1 {name=l93 lab=da}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l94 lab=inp}
C {devices/lab_pin.sym} 1320 630 0 1 {name=l95 lab=sn}
C {devices/lab_pin.sym} 1320 600 0 1 {name=l96 lab=vss}
T {unit of the input device} 1310 640 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 0 800 0 0 {name=Ninp3 model=nmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 20 770 0 1 {name=l97 lab=da}
C {devices/lab_pin.sym} -20 800 0 0 {name=l98 lab=inp}
C {devices/lab_pin.sym} 20 830 0 1 {name=l99 lab=sn}
C {devices/lab_pin.sym} 20 800 0 1 {name=l100 lab=vss}
T {unit of the input device} 10 840 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 260 800 0 0 {name=Ninn0 model=nmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 280 770 0 1 {name=l101 lab=db}
C {devices/lab_pin.sym} 240 800 0 0 {name=l102 lab=inn}
C {devices/lab_pin.sym} 280 830 0 1 {name=l103 lab=sn}
C {devices/lab_pin.sym} 280 800 0 1 {name=l104 lab=vss}
T {matches Ninp} 270 840 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 520 800 0 0 {name=Ninn1 model=nmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 540 770 0 1 {name=l105 lab=db}
C {devices/lab_pin.sym} 500 800 0 0 {name=l106 lab=inn}
C {devices/lab_pin.sym} 540 830 0 1 {name=l107 lab=sn}
C {devices/lab_pin.sym} 540 800 0 1 {name=l108 lab=vss}
T {unit of the input device} 530 840 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 780 800 0 0 {name=Ninn2 model=nmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 800 770 0 1 {name=l109 lab=db}
C {devices/lab_pin.sym} 760 800 0 0 {name=l110 lab=inn}
C {devices/lab_pin.sym} 800 830 0 1 {name=l111 lab=sn}
C {devices/lab_pin.sym} 800 800 0 1 {name=l112 lab=vss}
T {unit of the input device} 790 840 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1040 800 0 0 {name=Ninn3 model=nmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 1060 770 0 1 {name=l113 lab=db}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l114 lab=inn}
C {devices/lab_pin.sym} 1060 830 0 1 {name=l115 lab=sn}
C {devices/lab_pin.sym} 1060 800 0 1 {name=l116 lab=vss}
T {unit of the input device} 1050 840 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1300 800 0 0 {name=Ntailp model=pmos_slvt l=20n nfin=8}
C {devices/lab_pin.sym} 1320 770 0 1 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 1280 800 0 0 {name=l118 lab=tpb}
C {devices/lab_pin.sym} 1320 830 0 1 {name=l119 lab=sp}
C {devices/lab_pin.sym} 1320 800 0 1 {name=l120 lab=vdd}
T {8 fins, as Ntailn} 1310 840 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 0 1000 0 0 {name=Npinn0 model=pmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 20 970 0 1 {name=l121 lab=sp}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l122 lab=inn}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l123 lab=ua}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l124 lab=vdd}
T {inn on side a, so ya leaves its reset level when inp > inn in both modes} 10 1040 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 260 1000 0 0 {name=Npinn1 model=pmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 280 970 0 1 {name=l125 lab=sp}
C {devices/lab_pin.sym} 240 1000 0 0 {name=l126 lab=inn}
C {devices/lab_pin.sym} 280 1030 0 1 {name=l127 lab=ua}
C {devices/lab_pin.sym} 280 1000 0 1 {name=l128 lab=vdd}
T {unit of the input device} 270 1040 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 520 1000 0 0 {name=Npinn2 model=pmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 540 970 0 1 {name=l129 lab=sp}
C {devices/lab_pin.sym} 500 1000 0 0 {name=l130 lab=inn}
C {devices/lab_pin.sym} 540 1030 0 1 {name=l131 lab=ua}
C {devices/lab_pin.sym} 540 1000 0 1 {name=l132 lab=vdd}
T {unit of the input device} 530 1040 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 780 1000 0 0 {name=Npinn3 model=pmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 800 970 0 1 {name=l133 lab=sp}
C {devices/lab_pin.sym} 760 1000 0 0 {name=l134 lab=inn}
C {devices/lab_pin.sym} 800 1030 0 1 {name=l135 lab=ua}
C {devices/lab_pin.sym} 800 1000 0 1 {name=l136 lab=vdd}
T {unit of the input device} 790 1040 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1040 1000 0 0 {name=Npinp0 model=pmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 1060 970 0 1 {name=l137 lab=sp}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l138 lab=inp}
C {devices/lab_pin.sym} 1060 1030 0 1 {name=l139 lab=ub}
C {devices/lab_pin.sym} 1060 1000 0 1 {name=l140 lab=vdd}
T {matches Npinn} 1050 1040 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1300 1000 0 0 {name=Npinp1 model=pmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 1320 970 0 1 {name=l141 lab=sp}
C {devices/lab_pin.sym} 1280 1000 0 0 {name=l142 lab=inp}
C {devices/lab_pin.sym} 1320 1030 0 1 {name=l143 lab=ub}
C {devices/lab_pin.sym} 1320 1000 0 1 {name=l144 lab=vdd}
T {unit of the input device} 1310 1040 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 0 1200 0 0 {name=Npinp2 model=pmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l145 lab=sp}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l146 lab=inp}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l147 lab=ub}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l148 lab=vdd}
T {unit of the input device} 10 1240 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 260 1200 0 0 {name=Npinp3 model=pmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 280 1170 0 1 {name=l149 lab=sp}
C {devices/lab_pin.sym} 240 1200 0 0 {name=l150 lab=inp}
C {devices/lab_pin.sym} 280 1230 0 1 {name=l151 lab=ub}
C {devices/lab_pin.sym} 280 1200 0 1 {name=l152 lab=vdd}
T {unit of the input device} 270 1240 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 520 1200 0 0 {name=Nlatna model=nmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 540 1170 0 1 {name=l153 lab=ya}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l154 lab=yb}
C {devices/lab_pin.sym} 540 1230 0 1 {name=l155 lab=da}
C {devices/lab_pin.sym} 540 1200 0 1 {name=l156 lab=vss}
T {a quarter of the input fins, so the latch offset divides by the pair's gain} 530 1240 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 780 1200 0 0 {name=Nlatnb model=nmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 800 1170 0 1 {name=l157 lab=yb}
C {devices/lab_pin.sym} 760 1200 0 0 {name=l158 lab=ya}
C {devices/lab_pin.sym} 800 1230 0 1 {name=l159 lab=db}
C {devices/lab_pin.sym} 800 1200 0 1 {name=l160 lab=vss}
T {matches Nlatna} 790 1240 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1040 1200 0 0 {name=Nlatpa model=pmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 1060 1170 0 1 {name=l161 lab=ua}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l162 lab=yb}
C {devices/lab_pin.sym} 1060 1230 0 1 {name=l163 lab=ya}
C {devices/lab_pin.sym} 1060 1200 0 1 {name=l164 lab=vdd}
T {as the nmos half, for the pmos mode} 1050 1240 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1300 1200 0 0 {name=Nlatpb model=pmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 1320 1170 0 1 {name=l165 lab=ub}
C {devices/lab_pin.sym} 1280 1200 0 0 {name=l166 lab=ya}
C {devices/lab_pin.sym} 1320 1230 0 1 {name=l167 lab=yb}
C {devices/lab_pin.sym} 1320 1200 0 1 {name=l168 lab=vdd}
T {matches Nlatpa} 1310 1240 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 0 1400 0 0 {name=Nsidepa model=pmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l169 lab=vdd}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l170 lab=leg}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l171 lab=ua}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l172 lab=vdd}
T {ties the pmos half to vdd in the nmos mode, as wide as the latch pmos} 10 1440 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 260 1400 0 0 {name=Nsidepb model=pmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 280 1370 0 1 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 240 1400 0 0 {name=l174 lab=leg}
C {devices/lab_pin.sym} 280 1430 0 1 {name=l175 lab=ub}
C {devices/lab_pin.sym} 280 1400 0 1 {name=l176 lab=vdd}
T {matches Nsidepa} 270 1440 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 520 1400 0 0 {name=Nsidena model=nmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 540 1370 0 1 {name=l177 lab=da}
C {devices/lab_pin.sym} 500 1400 0 0 {name=l178 lab=leg}
C {devices/lab_pin.sym} 540 1430 0 1 {name=l179 lab=vss}
C {devices/lab_pin.sym} 540 1400 0 1 {name=l180 lab=vss}
T {ties the nmos half to vss in the pmos mode, as wide as the latch nmos} 530 1440 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 780 1400 0 0 {name=Nsidenb model=nmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 800 1370 0 1 {name=l181 lab=db}
C {devices/lab_pin.sym} 760 1400 0 0 {name=l182 lab=leg}
C {devices/lab_pin.sym} 800 1430 0 1 {name=l183 lab=vss}
C {devices/lab_pin.sym} 800 1400 0 1 {name=l184 lab=vss}
T {matches Nsidena} 790 1440 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1040 1400 0 0 {name=Nrstya model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 1060 1370 0 1 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 1020 1400 0 0 {name=l186 lab=rnb}
C {devices/lab_pin.sym} 1060 1430 0 1 {name=l187 lab=ya}
C {devices/lab_pin.sym} 1060 1400 0 1 {name=l188 lab=vdd}
T {nmos-mode reset, 2 fins restore ya well within the low phase} 1050 1440 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1300 1400 0 0 {name=Nrstyb model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 1320 1370 0 1 {name=l189 lab=vdd}
C {devices/lab_pin.sym} 1280 1400 0 0 {name=l190 lab=rnb}
C {devices/lab_pin.sym} 1320 1430 0 1 {name=l191 lab=yb}
C {devices/lab_pin.sym} 1320 1400 0 1 {name=l192 lab=vdd}
T {matches Nrstya} 1310 1440 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 0 1600 0 0 {name=Nrstda model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l193 lab=vdd}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l194 lab=rnb}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l195 lab=da}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l196 lab=vdd}
T {precharges the input drain, so no history is left} 10 1640 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 260 1600 0 0 {name=Nrstdb model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 280 1570 0 1 {name=l197 lab=vdd}
C {devices/lab_pin.sym} 240 1600 0 0 {name=l198 lab=rnb}
C {devices/lab_pin.sym} 280 1630 0 1 {name=l199 lab=db}
C {devices/lab_pin.sym} 280 1600 0 1 {name=l200 lab=vdd}
T {matches Nrstda} 270 1640 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 520 1600 0 0 {name=Nrstna model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 540 1570 0 1 {name=l201 lab=ya}
C {devices/lab_pin.sym} 500 1600 0 0 {name=l202 lab=rp}
C {devices/lab_pin.sym} 540 1630 0 1 {name=l203 lab=vss}
C {devices/lab_pin.sym} 540 1600 0 1 {name=l204 lab=vss}
T {pmos-mode reset, 2 fins restore ya well within the low phase} 530 1640 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 780 1600 0 0 {name=Nrstnb model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 800 1570 0 1 {name=l205 lab=yb}
C {devices/lab_pin.sym} 760 1600 0 0 {name=l206 lab=rp}
C {devices/lab_pin.sym} 800 1630 0 1 {name=l207 lab=vss}
C {devices/lab_pin.sym} 800 1600 0 1 {name=l208 lab=vss}
T {matches Nrstna} 790 1640 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1040 1600 0 0 {name=Nrstua model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 1060 1570 0 1 {name=l209 lab=ua}
C {devices/lab_pin.sym} 1020 1600 0 0 {name=l210 lab=rp}
C {devices/lab_pin.sym} 1060 1630 0 1 {name=l211 lab=vss}
C {devices/lab_pin.sym} 1060 1600 0 1 {name=l212 lab=vss}
T {discharges the input drain, so no history is left} 1050 1640 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1300 1600 0 0 {name=Nrstub model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 1320 1570 0 1 {name=l213 lab=ub}
C {devices/lab_pin.sym} 1280 1600 0 0 {name=l214 lab=rp}
C {devices/lab_pin.sym} 1320 1630 0 1 {name=l215 lab=vss}
C {devices/lab_pin.sym} 1320 1600 0 1 {name=l216 lab=vss}
T {matches Nrstua} 1310 1640 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 0 1800 0 0 {name=Nbuf1ap model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l217 lab=vdd}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l218 lab=ya}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l219 lab=yab}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l220 lab=vdd}
T {1 fin, a light equal load on the latch nodes} 10 1840 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 260 1800 0 0 {name=Nbuf1an model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 280 1770 0 1 {name=l221 lab=yab}
C {devices/lab_pin.sym} 240 1800 0 0 {name=l222 lab=ya}
C {devices/lab_pin.sym} 280 1830 0 1 {name=l223 lab=vss}
C {devices/lab_pin.sym} 280 1800 0 1 {name=l224 lab=vss}
T {1 fin, a light equal load on the latch nodes} 270 1840 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 520 1800 0 0 {name=Nbuf2ap model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 540 1770 0 1 {name=l225 lab=vdd}
C {devices/lab_pin.sym} 500 1800 0 0 {name=l226 lab=yab}
C {devices/lab_pin.sym} 540 1830 0 1 {name=l227 lab=yat}
C {devices/lab_pin.sym} 540 1800 0 1 {name=l228 lab=vdd}
T {restores the true phase for the nmos mode} 530 1840 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 780 1800 0 0 {name=Nbuf2an model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 800 1770 0 1 {name=l229 lab=yat}
C {devices/lab_pin.sym} 760 1800 0 0 {name=l230 lab=yab}
C {devices/lab_pin.sym} 800 1830 0 1 {name=l231 lab=vss}
C {devices/lab_pin.sym} 800 1800 0 1 {name=l232 lab=vss}
T {restores the true phase for the nmos mode} 790 1840 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1040 1800 0 0 {name=Nmuxtan model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1060 1770 0 1 {name=l233 lab=sa}
C {devices/lab_pin.sym} 1020 1800 0 0 {name=l234 lab=legb}
C {devices/lab_pin.sym} 1060 1830 0 1 {name=l235 lab=yat}
C {devices/lab_pin.sym} 1060 1800 0 1 {name=l236 lab=vss}
T {passes the true phase in the nmos mode} 1050 1840 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1300 1800 0 0 {name=Nmuxtap model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1320 1770 0 1 {name=l237 lab=yat}
C {devices/lab_pin.sym} 1280 1800 0 0 {name=l238 lab=leg}
C {devices/lab_pin.sym} 1320 1830 0 1 {name=l239 lab=sa}
C {devices/lab_pin.sym} 1320 1800 0 1 {name=l240 lab=vdd}
T {passes the true phase in the nmos mode} 1310 1840 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 0 2000 0 0 {name=Nmuxcan model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l241 lab=sa}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l242 lab=leg}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l243 lab=yab}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l244 lab=vss}
T {passes the inverted phase in the pmos mode} 10 2040 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 260 2000 0 0 {name=Nmuxcap model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 280 1970 0 1 {name=l245 lab=yab}
C {devices/lab_pin.sym} 240 2000 0 0 {name=l246 lab=legb}
C {devices/lab_pin.sym} 280 2030 0 1 {name=l247 lab=sa}
C {devices/lab_pin.sym} 280 2000 0 1 {name=l248 lab=vdd}
T {passes the inverted phase in the pmos mode} 270 2040 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 520 2000 0 0 {name=Nbuf1bp model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 540 1970 0 1 {name=l249 lab=vdd}
C {devices/lab_pin.sym} 500 2000 0 0 {name=l250 lab=yb}
C {devices/lab_pin.sym} 540 2030 0 1 {name=l251 lab=ybb}
C {devices/lab_pin.sym} 540 2000 0 1 {name=l252 lab=vdd}
T {Matches the side a} 530 2040 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 780 2000 0 0 {name=Nbuf1bn model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 800 1970 0 1 {name=l253 lab=ybb}
C {devices/lab_pin.sym} 760 2000 0 0 {name=l254 lab=yb}
C {devices/lab_pin.sym} 800 2030 0 1 {name=l255 lab=vss}
C {devices/lab_pin.sym} 800 2000 0 1 {name=l256 lab=vss}
T {Matches the side a} 790 2040 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1040 2000 0 0 {name=Nbuf2bp model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1060 1970 0 1 {name=l257 lab=vdd}
C {devices/lab_pin.sym} 1020 2000 0 0 {name=l258 lab=ybb}
C {devices/lab_pin.sym} 1060 2030 0 1 {name=l259 lab=ybt}
C {devices/lab_pin.sym} 1060 2000 0 1 {name=l260 lab=vdd}
T {Matches the side a} 1050 2040 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1300 2000 0 0 {name=Nbuf2bn model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1320 1970 0 1 {name=l261 lab=ybt}
C {devices/lab_pin.sym} 1280 2000 0 0 {name=l262 lab=ybb}
C {devices/lab_pin.sym} 1320 2030 0 1 {name=l263 lab=vss}
C {devices/lab_pin.sym} 1320 2000 0 1 {name=l264 lab=vss}
T {Matches the side a} 1310 2040 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 0 2200 0 0 {name=Nmuxtbn model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l265 lab=sb}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l266 lab=legb}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l267 lab=ybt}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l268 lab=vss}
T {Matches the side a} 10 2240 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 260 2200 0 0 {name=Nmuxtbp model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 280 2170 0 1 {name=l269 lab=ybt}
C {devices/lab_pin.sym} 240 2200 0 0 {name=l270 lab=leg}
C {devices/lab_pin.sym} 280 2230 0 1 {name=l271 lab=sb}
C {devices/lab_pin.sym} 280 2200 0 1 {name=l272 lab=vdd}
T {Matches the side a} 270 2240 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 520 2200 0 0 {name=Nmuxcbn model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 540 2170 0 1 {name=l273 lab=sb}
C {devices/lab_pin.sym} 500 2200 0 0 {name=l274 lab=leg}
C {devices/lab_pin.sym} 540 2230 0 1 {name=l275 lab=ybb}
C {devices/lab_pin.sym} 540 2200 0 1 {name=l276 lab=vss}
T {Matches the side a} 530 2240 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 780 2200 0 0 {name=Nmuxcbp model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 800 2170 0 1 {name=l277 lab=ybb}
C {devices/lab_pin.sym} 760 2200 0 0 {name=l278 lab=legb}
C {devices/lab_pin.sym} 800 2230 0 1 {name=l279 lab=sb}
C {devices/lab_pin.sym} 800 2200 0 1 {name=l280 lab=vdd}
T {Matches the side a} 790 2240 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1040 2200 0 0 {name=Nsrqpa model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1060 2170 0 1 {name=l281 lab=vdd}
C {devices/lab_pin.sym} 1020 2200 0 0 {name=l282 lab=sa}
C {devices/lab_pin.sym} 1060 2230 0 1 {name=l283 lab=q}
C {devices/lab_pin.sym} 1060 2200 0 1 {name=l284 lab=vdd}
T {set side, two fins to flip against the held state} 1050 2240 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1300 2200 0 0 {name=Nsrqpb model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1320 2170 0 1 {name=l285 lab=vdd}
C {devices/lab_pin.sym} 1280 2200 0 0 {name=l286 lab=qb}
C {devices/lab_pin.sym} 1320 2230 0 1 {name=l287 lab=q}
C {devices/lab_pin.sym} 1320 2200 0 1 {name=l288 lab=vdd}
T {holding side} 1310 2240 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 0 2400 0 0 {name=Nsrqna model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l289 lab=q}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l290 lab=sa}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l291 lab=srqs}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l292 lab=vss}
T {stack of two} 10 2440 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 260 2400 0 0 {name=Nsrqnb model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 280 2370 0 1 {name=l293 lab=srqs}
C {devices/lab_pin.sym} 240 2400 0 0 {name=l294 lab=qb}
C {devices/lab_pin.sym} 280 2430 0 1 {name=l295 lab=vss}
C {devices/lab_pin.sym} 280 2400 0 1 {name=l296 lab=vss}
T {stack of two} 270 2440 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 520 2400 0 0 {name=Nsrbpa model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 540 2370 0 1 {name=l297 lab=vdd}
C {devices/lab_pin.sym} 500 2400 0 0 {name=l298 lab=sb}
C {devices/lab_pin.sym} 540 2430 0 1 {name=l299 lab=qb}
C {devices/lab_pin.sym} 540 2400 0 1 {name=l300 lab=vdd}
T {matches Nsrqpa} 530 2440 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 780 2400 0 0 {name=Nsrbpb model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 800 2370 0 1 {name=l301 lab=vdd}
C {devices/lab_pin.sym} 760 2400 0 0 {name=l302 lab=q}
C {devices/lab_pin.sym} 800 2430 0 1 {name=l303 lab=qb}
C {devices/lab_pin.sym} 800 2400 0 1 {name=l304 lab=vdd}
T {matches Nsrqpb} 790 2440 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1040 2400 0 0 {name=Nsrbna model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1060 2370 0 1 {name=l305 lab=qb}
C {devices/lab_pin.sym} 1020 2400 0 0 {name=l306 lab=sb}
C {devices/lab_pin.sym} 1060 2430 0 1 {name=l307 lab=srbs}
C {devices/lab_pin.sym} 1060 2400 0 1 {name=l308 lab=vss}
T {matches Nsrqna} 1050 2440 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1300 2400 0 0 {name=Nsrbnb model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1320 2370 0 1 {name=l309 lab=srbs}
C {devices/lab_pin.sym} 1280 2400 0 0 {name=l310 lab=q}
C {devices/lab_pin.sym} 1320 2430 0 1 {name=l311 lab=vss}
C {devices/lab_pin.sym} 1320 2400 0 1 {name=l312 lab=vss}
T {matches Nsrqnb} 1310 2440 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 0 2600 0 0 {name=Noutpp model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 2570 0 1 {name=l313 lab=vdd}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l314 lab=qb}
C {devices/lab_pin.sym} 20 2630 0 1 {name=l315 lab=outp}
C {devices/lab_pin.sym} 20 2600 0 1 {name=l316 lab=vdd}
T {drives the zcal output line} 10 2640 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 260 2600 0 0 {name=Noutpn model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 280 2570 0 1 {name=l317 lab=outp}
C {devices/lab_pin.sym} 240 2600 0 0 {name=l318 lab=qb}
C {devices/lab_pin.sym} 280 2630 0 1 {name=l319 lab=vss}
C {devices/lab_pin.sym} 280 2600 0 1 {name=l320 lab=vss}
T {drives the zcal output line} 270 2640 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 520 2600 0 0 {name=Noutnp model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 540 2570 0 1 {name=l321 lab=vdd}
C {devices/lab_pin.sym} 500 2600 0 0 {name=l322 lab=q}
C {devices/lab_pin.sym} 540 2630 0 1 {name=l323 lab=outn}
C {devices/lab_pin.sym} 540 2600 0 1 {name=l324 lab=vdd}
T {equal load on q and qb} 530 2640 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 780 2600 0 0 {name=Noutnn model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 800 2570 0 1 {name=l325 lab=outn}
C {devices/lab_pin.sym} 760 2600 0 0 {name=l326 lab=q}
C {devices/lab_pin.sym} 800 2630 0 1 {name=l327 lab=vss}
C {devices/lab_pin.sym} 800 2600 0 1 {name=l328 lab=vss}
T {equal load on q and qb} 790 2640 0 0 0.15 0.15 {}
