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
C {asap7_pfet.sym} 0 0 0 0 {name=Npub model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=pub}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=pu}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {static, minimum size} 10 40 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 260 0 0 0 {name=Npubn model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l5 lab=pub}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=pu}
C {devices/lab_pin.sym} 280 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
T {low rail of both pull-up gates' turn-on path, one switches at a time} 270 40 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 520 0 0 0 {name=Npdb model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 540 30 0 1 {name=l9 lab=pdb}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 lab=pd}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 lab=vdd}
T {static, minimum size: it drives only the two keeper gates} 530 40 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 780 0 0 0 {name=Npdbn model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l13 lab=pdb}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 lab=pd}
C {devices/lab_pin.sym} 800 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 800 0 0 1 {name=l16 lab=vss}
T {static, minimum size} 790 40 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1040 0 0 0 {name=Nhup model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l17 lab=gup}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 lab=dp}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l20 lab=vdd}
T {turns the pull-up off: the fast edge, about twice the turn-on path} 1050 40 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1300 0 0 0 {name=Nlup model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l21 lab=gup}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 lab=dp}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l23 lab=pub}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l24 lab=vss}
T {turns the pull-up on through Npubn: the slow edge, so the pull-down is off first} 1310 40 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 0 200 0 0 {name=Nkup model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 230 0 1 {name=l25 lab=gup}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 lab=pu}
C {devices/lab_pin.sym} 20 170 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 20 200 0 1 {name=l28 lab=vdd}
T {1 fin, the least load on the gate: holds a disabled pull-up off against leakage} 10 240 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 260 200 0 0 {name=Nhdp model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 280 230 0 1 {name=l29 lab=gdp}
C {devices/lab_pin.sym} 240 200 0 0 {name=l30 lab=dp}
C {devices/lab_pin.sym} 280 170 0 1 {name=l31 lab=pd}
C {devices/lab_pin.sym} 280 200 0 1 {name=l32 lab=vdd}
T {turns the pull-down on: 1 fin, the slow edge, so the pull-up is off first} 270 240 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 520 200 0 0 {name=Nldp model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 540 170 0 1 {name=l33 lab=gdp}
C {devices/lab_pin.sym} 500 200 0 0 {name=l34 lab=dp}
C {devices/lab_pin.sym} 540 230 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 540 200 0 1 {name=l36 lab=vss}
T {turns the pull-down off: the fast edge} 530 240 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 780 200 0 0 {name=Nkdp model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 800 170 0 1 {name=l37 lab=gdp}
C {devices/lab_pin.sym} 760 200 0 0 {name=l38 lab=pdb}
C {devices/lab_pin.sym} 800 230 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 800 200 0 1 {name=l40 lab=vss}
T {1 fin, as the pull-up keeper: holds a disabled pull-down off} 790 240 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1040 200 0 0 {name=Nupp model=pmos_slvt l=20n nfin=6}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l41 lab=xp}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l42 lab=gup}
C {devices/lab_pin.sym} 1060 170 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1060 200 0 1 {name=l44 lab=vdd}
T {6 fins of slvt, about a fifth of the unit at tt. At the rail it keeps full gate drive, so the unit holds within 2% at the steady drop. Fewer fins widen the ss to ff spread past codes 1 and 150, more add junction to every disabled node} 1050 240 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1300 200 0 0 {name=Ndnp model=nmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l45 lab=xp}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l46 lab=gdp}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l48 lab=vss}
T {4 fins, within 3% of the pull-up unit at tt} 1310 240 0 0 0.15 0.15 {}
C {devices/res.sym} 0 400 0 0 {name=Rp value=\{3980*rfac\} m=1}
C {devices/lab_pin.sym} 0 370 0 1 {name=l49 lab=xp}
C {devices/lab_pin.sym} 0 430 0 1 {name=l50 lab=padp}
T {3980 ohm makes a unit of about 5100 ohm at tt, so the 50 ohm codes sit near 46 (tt), 74 (ss) and 25 (ff), and code 1 at ff and code 150 at ss reach 69 and 32 ohm} 30 440 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 260 400 0 0 {name=Nhun model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 280 430 0 1 {name=l51 lab=gun}
C {devices/lab_pin.sym} 240 400 0 0 {name=l52 lab=dn}
C {devices/lab_pin.sym} 280 370 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 280 400 0 1 {name=l54 lab=vdd}
T {as Nhup} 270 440 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 520 400 0 0 {name=Nlun model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 540 370 0 1 {name=l55 lab=gun}
C {devices/lab_pin.sym} 500 400 0 0 {name=l56 lab=dn}
C {devices/lab_pin.sym} 540 430 0 1 {name=l57 lab=pub}
C {devices/lab_pin.sym} 540 400 0 1 {name=l58 lab=vss}
T {as Nlup} 530 440 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 780 400 0 0 {name=Nkun model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 800 430 0 1 {name=l59 lab=gun}
C {devices/lab_pin.sym} 760 400 0 0 {name=l60 lab=pu}
C {devices/lab_pin.sym} 800 370 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 800 400 0 1 {name=l62 lab=vdd}
T {as Nkup} 790 440 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1040 400 0 0 {name=Nhdn model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1060 430 0 1 {name=l63 lab=gdn}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l64 lab=dn}
C {devices/lab_pin.sym} 1060 370 0 1 {name=l65 lab=pd}
C {devices/lab_pin.sym} 1060 400 0 1 {name=l66 lab=vdd}
T {as Nhdp} 1050 440 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1300 400 0 0 {name=Nldn model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1320 370 0 1 {name=l67 lab=gdn}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l68 lab=dn}
C {devices/lab_pin.sym} 1320 430 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} 1320 400 0 1 {name=l70 lab=vss}
T {as Nldp} 1310 440 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 0 600 0 0 {name=Nkdn model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 570 0 1 {name=l71 lab=gdn}
C {devices/lab_pin.sym} -20 600 0 0 {name=l72 lab=pdb}
C {devices/lab_pin.sym} 20 630 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 20 600 0 1 {name=l74 lab=vss}
T {as Nkdp} 10 640 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 260 600 0 0 {name=Nupn model=pmos_slvt l=20n nfin=6}
C {devices/lab_pin.sym} 280 630 0 1 {name=l75 lab=xn}
C {devices/lab_pin.sym} 240 600 0 0 {name=l76 lab=gun}
C {devices/lab_pin.sym} 280 570 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 280 600 0 1 {name=l78 lab=vdd}
T {as Nupp} 270 640 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 520 600 0 0 {name=Ndnn model=nmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 540 570 0 1 {name=l79 lab=xn}
C {devices/lab_pin.sym} 500 600 0 0 {name=l80 lab=gdn}
C {devices/lab_pin.sym} 540 630 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} 540 600 0 1 {name=l82 lab=vss}
T {as Ndnp} 530 640 0 0 0.15 0.15 {}
C {devices/res.sym} 780 600 0 0 {name=Rn value=\{3980*rfac\} m=1}
C {devices/lab_pin.sym} 780 570 0 1 {name=l83 lab=xn}
C {devices/lab_pin.sym} 780 630 0 1 {name=l84 lab=padn}
T {as Rp, the one resistor of both halves} 810 640 0 0 0.15 0.15 {}
