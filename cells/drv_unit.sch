v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=dp}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=dn}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=pu}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=pd}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=padp}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=padn}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vss}
C {devices/res.sym} 0 0 0 0 {name=Rupp value=\{rup*rfac\} m=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=yup}
T {rail side, so an off unit hides this net from the pad} 30 40 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 260 0 0 0 {name=Nupp model=pmos_slvt l=20n nfin=3}
C {devices/lab_pin.sym} 280 30 0 1 {name=l3 lab=padp}
C {devices/lab_pin.sym} 240 0 0 0 {name=l4 lab=gup}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l5 lab=yup}
C {devices/lab_pin.sym} 280 0 0 1 {name=l6 lab=vdd}
T {slvt, 3 fins: about half of the 5.1 kohm unit at the lane operating point} 290 40 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 520 0 0 0 {name=Ndnp model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l7 lab=padp}
C {devices/lab_pin.sym} 500 0 0 0 {name=l8 lab=gdp}
C {devices/lab_pin.sym} 540 30 0 1 {name=l9 lab=ydp}
C {devices/lab_pin.sym} 540 0 0 1 {name=l10 lab=vss}
T {slvt, 2 fins: about half of the 5.1 kohm unit, same share as the pull-up} 550 40 0 0 0.15 0.15 {}
C {devices/res.sym} 780 0 0 0 {name=Rdnp value=\{rdn*rfac\} m=1}
C {devices/lab_pin.sym} 780 -30 0 1 {name=l11 lab=ydp}
C {devices/lab_pin.sym} 780 30 0 1 {name=l12 lab=vss}
T {rail side} 810 40 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1040 0 0 0 {name=Nnandpp model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l13 lab=gup}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l14 lab=dp}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l16 lab=vdd}
T {1 fin: leg gate is 0.35 fF with its wire} 1070 40 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1300 0 0 0 {name=Nnandep model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l17 lab=gup}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l18 lab=pu}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l20 lab=vdd}
T {holds the leg off while disabled} 1330 40 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 0 200 0 0 {name=Nnandnp model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 170 0 1 {name=l21 lab=gup}
C {devices/lab_pin.sym} -20 200 0 0 {name=l22 lab=dp}
C {devices/lab_pin.sym} 20 230 0 1 {name=l23 lab=zu}
C {devices/lab_pin.sym} 20 200 0 1 {name=l24 lab=vss}
T {2 fins in the stack to match the 1-fin rise} 30 240 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 260 200 0 0 {name=Nnorpp model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 280 230 0 1 {name=l25 lab=gdp}
C {devices/lab_pin.sym} 240 200 0 0 {name=l26 lab=dp}
C {devices/lab_pin.sym} 280 170 0 1 {name=l27 lab=hd}
C {devices/lab_pin.sym} 280 200 0 1 {name=l28 lab=vdd}
T {2 fins in the stack to match the 1-fin fall} 290 240 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 520 200 0 0 {name=Nnornp model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 540 170 0 1 {name=l29 lab=gdp}
C {devices/lab_pin.sym} 500 200 0 0 {name=l30 lab=dp}
C {devices/lab_pin.sym} 540 230 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 540 200 0 1 {name=l32 lab=vss}
T {1 fin: leg gate is 0.3 fF with its wire} 550 240 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 780 200 0 0 {name=Nnorep model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 800 170 0 1 {name=l33 lab=gdp}
C {devices/lab_pin.sym} 760 200 0 0 {name=l34 lab=pdb}
C {devices/lab_pin.sym} 800 230 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 800 200 0 1 {name=l36 lab=vss}
T {holds the leg off while disabled} 810 240 0 0 0.15 0.15 {}
C {devices/res.sym} 1040 200 0 0 {name=Rupn value=\{rup*rfac\} m=1}
C {devices/lab_pin.sym} 1040 170 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1040 230 0 1 {name=l38 lab=yun}
T {rail side, so an off unit hides this net from the pad} 1070 240 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1300 200 0 0 {name=Nupn model=pmos_slvt l=20n nfin=3}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l39 lab=padn}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l40 lab=gun}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l41 lab=yun}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l42 lab=vdd}
T {slvt, 3 fins: about half of the 5.1 kohm unit at the lane operating point} 1330 240 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 0 400 0 0 {name=Ndnn model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 370 0 1 {name=l43 lab=padn}
C {devices/lab_pin.sym} -20 400 0 0 {name=l44 lab=gdn}
C {devices/lab_pin.sym} 20 430 0 1 {name=l45 lab=ydn}
C {devices/lab_pin.sym} 20 400 0 1 {name=l46 lab=vss}
T {slvt, 2 fins: about half of the 5.1 kohm unit, same share as the pull-up} 30 440 0 0 0.15 0.15 {}
C {devices/res.sym} 260 400 0 0 {name=Rdnn value=\{rdn*rfac\} m=1}
C {devices/lab_pin.sym} 260 370 0 1 {name=l47 lab=ydn}
C {devices/lab_pin.sym} 260 430 0 1 {name=l48 lab=vss}
T {rail side} 290 440 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 520 400 0 0 {name=Nnandpn model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 540 430 0 1 {name=l49 lab=gun}
C {devices/lab_pin.sym} 500 400 0 0 {name=l50 lab=dn}
C {devices/lab_pin.sym} 540 370 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 540 400 0 1 {name=l52 lab=vdd}
T {1 fin: leg gate is 0.35 fF with its wire} 550 440 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 780 400 0 0 {name=Nnanden model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 800 430 0 1 {name=l53 lab=gun}
C {devices/lab_pin.sym} 760 400 0 0 {name=l54 lab=pu}
C {devices/lab_pin.sym} 800 370 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 800 400 0 1 {name=l56 lab=vdd}
T {holds the leg off while disabled} 810 440 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1040 400 0 0 {name=Nnandnn model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1060 370 0 1 {name=l57 lab=gun}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l58 lab=dn}
C {devices/lab_pin.sym} 1060 430 0 1 {name=l59 lab=zu}
C {devices/lab_pin.sym} 1060 400 0 1 {name=l60 lab=vss}
T {2 fins in the stack to match the 1-fin rise} 1070 440 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1300 400 0 0 {name=Nnorpn model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1320 430 0 1 {name=l61 lab=gdn}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l62 lab=dn}
C {devices/lab_pin.sym} 1320 370 0 1 {name=l63 lab=hd}
C {devices/lab_pin.sym} 1320 400 0 1 {name=l64 lab=vdd}
T {2 fins in the stack to match the 1-fin fall} 1330 440 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 0 600 0 0 {name=Nnornn model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 570 0 1 {name=l65 lab=gdn}
C {devices/lab_pin.sym} -20 600 0 0 {name=l66 lab=dn}
C {devices/lab_pin.sym} 20 630 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 20 600 0 1 {name=l68 lab=vss}
T {1 fin: leg gate is 0.3 fF with its wire} 30 640 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 260 600 0 0 {name=Nnoren model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 280 570 0 1 {name=l69 lab=gdn}
C {devices/lab_pin.sym} 240 600 0 0 {name=l70 lab=pdb}
C {devices/lab_pin.sym} 280 630 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 280 600 0 1 {name=l72 lab=vss}
T {holds the leg off while disabled} 290 640 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 520 600 0 0 {name=Nfoot model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 540 570 0 1 {name=l73 lab=zu}
C {devices/lab_pin.sym} 500 600 0 0 {name=l74 lab=pu}
C {devices/lab_pin.sym} 540 630 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 540 600 0 1 {name=l76 lab=vss}
T {footer shared by both sides, only one output falls at a time} 550 640 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 780 600 0 0 {name=Nhead model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 800 630 0 1 {name=l77 lab=hd}
C {devices/lab_pin.sym} 760 600 0 0 {name=l78 lab=pdb}
C {devices/lab_pin.sym} 800 570 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 800 600 0 1 {name=l80 lab=vdd}
T {header shared by both sides, only one output rises at a time} 810 640 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1040 600 0 0 {name=Npdbp model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1060 630 0 1 {name=l81 lab=pdb}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l82 lab=pd}
C {devices/lab_pin.sym} 1060 570 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1060 600 0 1 {name=l84 lab=vdd}
T {static, minimum size} 1070 640 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1300 600 0 0 {name=Npdbn model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1320 570 0 1 {name=l85 lab=pdb}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l86 lab=pd}
C {devices/lab_pin.sym} 1320 630 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1320 600 0 1 {name=l88 lab=vss}
T {static, minimum size} 1330 640 0 0 0.15 0.15 {}
