v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=en}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=enb}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=leg}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=legb}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=swap}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=swapb}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=rref_a}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=rref_b}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=inp}
C {devices/opin.sym} -400 360 0 0 {name=p10 lab=inn}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -400 440 0 0 {name=p12 lab=vss}
C {asap7_pfet.sym} 0 0 0 0 {name=Nupt model=pmos_slvt l=20n nfin=32}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=enb}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=tup}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {32 fins, half the resistance of Nupb, so the two switch drops cancel at the tap} 10 40 0 0 0.15 0.15 {}
C {devices/res.sym} 260 0 0 0 {name=Rup1 value=\{16k*rfac\} m=1}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l5 lab=tup}
C {devices/lab_pin.sym} 260 30 0 1 {name=l6 lab=tapu}
T {a third of 48 kohm, the divider draws 0.3% of the leg current} 270 40 0 0 0.15 0.15 {}
C {devices/res.sym} 520 0 0 0 {name=Rup2 value=\{32k*rfac\} m=1}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l7 lab=tapu}
C {devices/lab_pin.sym} 520 30 0 1 {name=l8 lab=sup}
T {two thirds, the tap sits at (2 vdd + Z)/3} 530 40 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 780 0 0 0 {name=Nupb model=nmos_slvt l=20n nfin=14}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l9 lab=sup}
C {devices/lab_pin.sym} 760 0 0 0 {name=l10 lab=en}
C {devices/lab_pin.sym} 800 30 0 1 {name=l11 lab=rref_b}
C {devices/lab_pin.sym} 800 0 0 1 {name=l12 lab=vss}
T {14 fins, twice the resistance of Nupt within 5% over the corners} 790 40 0 0 0.15 0.15 {}
C {devices/capa.sym} 1040 0 0 0 {name=Cup1 value=\{400f*cfac\} m=1}
C {devices/lab_pin.sym} 1040 -30 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1040 30 0 1 {name=l14 lab=tapu}
T {twice Cup2, so the tap follows a step of Z at once} 1050 40 0 0 0.15 0.15 {}
C {devices/capa.sym} 1300 0 0 0 {name=Cup2 value=\{200f*cfac\} m=1}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l15 lab=tapu}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l16 lab=rref_b}
T {matches Rup1 with Cup1, and 600 fF on the tap absorbs the kickback} 1310 40 0 0 0.15 0.15 {}
C {devices/res.sym} 0 200 0 0 {name=Rdn1 value=\{32k*rfac\} m=1}
C {devices/lab_pin.sym} 0 170 0 1 {name=l17 lab=rref_a}
C {devices/lab_pin.sym} 0 230 0 1 {name=l18 lab=tapd}
T {two thirds of 48 kohm, X is 0 V while cal_en is low, so no switch} 10 240 0 0 0.15 0.15 {}
C {devices/res.sym} 260 200 0 0 {name=Rdn2 value=\{16k*rfac\} m=1}
C {devices/lab_pin.sym} 260 170 0 1 {name=l19 lab=tapd}
C {devices/lab_pin.sym} 260 230 0 1 {name=l20 lab=vss}
T {a third, the tap sits at X/3} 270 240 0 0 0.15 0.15 {}
C {devices/capa.sym} 520 200 0 0 {name=Cdn1 value=\{200f*cfac\} m=1}
C {devices/lab_pin.sym} 520 170 0 1 {name=l21 lab=rref_a}
C {devices/lab_pin.sym} 520 230 0 1 {name=l22 lab=tapd}
T {half of Cdn2, so the tap follows a step of X at once} 530 240 0 0 0.15 0.15 {}
C {devices/capa.sym} 780 200 0 0 {name=Cdn2 value=\{400f*cfac\} m=1}
C {devices/lab_pin.sym} 780 170 0 1 {name=l23 lab=tapd}
C {devices/lab_pin.sym} 780 230 0 1 {name=l24 lab=vss}
T {matches Rdn1 with Cdn1, and 600 fF on the tap absorbs the kickback} 790 240 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1040 200 0 0 {name=Nsxn model=nmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 1060 170 0 1 {name=l25 lab=sense}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l26 lab=legb}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l27 lab=rref_a}
C {devices/lab_pin.sym} 1060 200 0 1 {name=l28 lab=vss}
T {passes X in CAL_UP, 4 fins settle the comparator input well within a clock phase} 1050 240 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1300 200 0 0 {name=Nsxp model=pmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l29 lab=rref_a}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l30 lab=leg}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l31 lab=sense}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l32 lab=vdd}
T {pmos half, X is near 0.5 V} 1310 240 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 0 400 0 0 {name=Nstn model=nmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 20 370 0 1 {name=l33 lab=sense}
C {devices/lab_pin.sym} -20 400 0 0 {name=l34 lab=leg}
C {devices/lab_pin.sym} 20 430 0 1 {name=l35 lab=tapd}
C {devices/lab_pin.sym} 20 400 0 1 {name=l36 lab=vss}
T {passes X/3 in CAL_DOWN} 10 440 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 260 400 0 0 {name=Nstp model=pmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 280 370 0 1 {name=l37 lab=tapd}
C {devices/lab_pin.sym} 240 400 0 0 {name=l38 lab=legb}
C {devices/lab_pin.sym} 280 430 0 1 {name=l39 lab=sense}
C {devices/lab_pin.sym} 280 400 0 1 {name=l40 lab=vdd}
T {pmos half, as Nsxp} 270 440 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 520 400 0 0 {name=Nrtn model=nmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 540 370 0 1 {name=l41 lab=ref}
C {devices/lab_pin.sym} 500 400 0 0 {name=l42 lab=legb}
C {devices/lab_pin.sym} 540 430 0 1 {name=l43 lab=tapu}
C {devices/lab_pin.sym} 540 400 0 1 {name=l44 lab=vss}
T {passes the CAL_UP tap} 530 440 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 780 400 0 0 {name=Nrtp model=pmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 800 370 0 1 {name=l45 lab=tapu}
C {devices/lab_pin.sym} 760 400 0 0 {name=l46 lab=leg}
C {devices/lab_pin.sym} 800 430 0 1 {name=l47 lab=ref}
C {devices/lab_pin.sym} 800 400 0 1 {name=l48 lab=vdd}
T {pmos half, as Nsxp} 790 440 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1040 400 0 0 {name=Nrzn model=nmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 1060 370 0 1 {name=l49 lab=ref}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l50 lab=leg}
C {devices/lab_pin.sym} 1060 430 0 1 {name=l51 lab=rref_b}
C {devices/lab_pin.sym} 1060 400 0 1 {name=l52 lab=vss}
T {passes Z in CAL_DOWN} 1050 440 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1300 400 0 0 {name=Nrzp model=pmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 1320 370 0 1 {name=l53 lab=rref_b}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l54 lab=legb}
C {devices/lab_pin.sym} 1320 430 0 1 {name=l55 lab=ref}
C {devices/lab_pin.sym} 1320 400 0 1 {name=l56 lab=vdd}
T {pmos half, as Nsxp} 1310 440 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 0 600 0 0 {name=Nspn model=nmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 20 570 0 1 {name=l57 lab=inp}
C {devices/lab_pin.sym} -20 600 0 0 {name=l58 lab=swapb}
C {devices/lab_pin.sym} 20 630 0 1 {name=l59 lab=sense}
C {devices/lab_pin.sym} 20 600 0 1 {name=l60 lab=vss}
T {straight path, equal to the crossed one} 10 640 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 260 600 0 0 {name=Nspp model=pmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 280 570 0 1 {name=l61 lab=sense}
C {devices/lab_pin.sym} 240 600 0 0 {name=l62 lab=swap}
C {devices/lab_pin.sym} 280 630 0 1 {name=l63 lab=inp}
C {devices/lab_pin.sym} 280 600 0 1 {name=l64 lab=vdd}
T {pmos half, 4 fins as the nmos} 270 640 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 520 600 0 0 {name=Nrnn model=nmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 540 570 0 1 {name=l65 lab=inn}
C {devices/lab_pin.sym} 500 600 0 0 {name=l66 lab=swapb}
C {devices/lab_pin.sym} 540 630 0 1 {name=l67 lab=ref}
C {devices/lab_pin.sym} 540 600 0 1 {name=l68 lab=vss}
T {straight path} 530 640 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 780 600 0 0 {name=Nrnp model=pmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 800 570 0 1 {name=l69 lab=ref}
C {devices/lab_pin.sym} 760 600 0 0 {name=l70 lab=swap}
C {devices/lab_pin.sym} 800 630 0 1 {name=l71 lab=inn}
C {devices/lab_pin.sym} 800 600 0 1 {name=l72 lab=vdd}
T {pmos half, 4 fins as the nmos} 790 640 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1040 600 0 0 {name=Nsnn model=nmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 1060 570 0 1 {name=l73 lab=inn}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l74 lab=swap}
C {devices/lab_pin.sym} 1060 630 0 1 {name=l75 lab=sense}
C {devices/lab_pin.sym} 1060 600 0 1 {name=l76 lab=vss}
T {crossed path} 1050 640 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1300 600 0 0 {name=Nsnp model=pmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 1320 570 0 1 {name=l77 lab=sense}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l78 lab=swapb}
C {devices/lab_pin.sym} 1320 630 0 1 {name=l79 lab=inn}
C {devices/lab_pin.sym} 1320 600 0 1 {name=l80 lab=vdd}
T {pmos half, 4 fins as the nmos} 1310 640 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 0 800 0 0 {name=Nrpn model=nmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 20 770 0 1 {name=l81 lab=inp}
C {devices/lab_pin.sym} -20 800 0 0 {name=l82 lab=swap}
C {devices/lab_pin.sym} 20 830 0 1 {name=l83 lab=ref}
C {devices/lab_pin.sym} 20 800 0 1 {name=l84 lab=vss}
T {crossed path} 10 840 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 260 800 0 0 {name=Nrpp model=pmos_slvt l=20n nfin=4}
C {devices/lab_pin.sym} 280 770 0 1 {name=l85 lab=ref}
C {devices/lab_pin.sym} 240 800 0 0 {name=l86 lab=swapb}
C {devices/lab_pin.sym} 280 830 0 1 {name=l87 lab=inp}
C {devices/lab_pin.sym} 280 800 0 1 {name=l88 lab=vdd}
T {pmos half, 4 fins as the nmos} 270 840 0 0 0.15 0.15 {}
