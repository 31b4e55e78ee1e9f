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
T {static} 30 40 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 260 0 0 0 {name=Npubn model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l5 lab=pub}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=pu}
C {devices/lab_pin.sym} 280 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
T {low rail of the pull-up drivers while enabled, one switches at a time} 290 40 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 520 0 0 0 {name=Nhup model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 540 30 0 1 {name=l9 lab=gup}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 lab=dp}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 lab=vdd}
T {turns the leg off} 550 40 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 780 0 0 0 {name=Nlup model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l13 lab=gup}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 lab=dp}
C {devices/lab_pin.sym} 800 30 0 1 {name=l15 lab=pub}
C {devices/lab_pin.sym} 800 0 0 1 {name=l16 lab=vss}
T {source on pub, so a disabled unit cannot turn its leg on} 810 40 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1040 0 0 0 {name=Nhdp model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l17 lab=gdp}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 lab=dp}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l19 lab=pd}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l20 lab=vdd}
T {source on pd, so a disabled unit cannot turn its leg on} 1070 40 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1300 0 0 0 {name=Nldp model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l21 lab=gdp}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 lab=dp}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l24 lab=vss}
T {turns the leg off} 1330 40 0 0 0.15 0.15 {}
C {devices/res.sym} 0 200 0 0 {name=Rupp value=\{rup*rfac\} m=1}
C {devices/lab_pin.sym} 0 170 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 0 230 0 1 {name=l26 lab=yup}
T {rail side, so an off leg hides this net from the pad} 30 240 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 260 200 0 0 {name=Nupp model=pmos_slvt l=20n nfin=\{np\}}
C {devices/lab_pin.sym} 280 230 0 1 {name=l27 lab=padp}
C {devices/lab_pin.sym} 240 200 0 0 {name=l28 lab=gup}
C {devices/lab_pin.sym} 280 170 0 1 {name=l29 lab=yup}
C {devices/lab_pin.sym} 280 200 0 1 {name=l30 lab=vdd}
T {about a quarter of the unit, so the level holds better on steady bits} 290 240 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 520 200 0 0 {name=Ndnp model=nmos_slvt l=20n nfin=\{nn\}}
C {devices/lab_pin.sym} 540 170 0 1 {name=l31 lab=padp}
C {devices/lab_pin.sym} 500 200 0 0 {name=l32 lab=gdp}
C {devices/lab_pin.sym} 540 230 0 1 {name=l33 lab=ydp}
C {devices/lab_pin.sym} 540 200 0 1 {name=l34 lab=vss}
T {same share as the pull-up} 550 240 0 0 0.15 0.15 {}
C {devices/res.sym} 780 200 0 0 {name=Rdnp value=\{rdn*rfac\} m=1}
C {devices/lab_pin.sym} 780 170 0 1 {name=l35 lab=ydp}
C {devices/lab_pin.sym} 780 230 0 1 {name=l36 lab=vss}
T {rail side} 810 240 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1040 200 0 0 {name=Nhun model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l37 lab=gun}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l38 lab=dn}
C {devices/lab_pin.sym} 1060 170 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1060 200 0 1 {name=l40 lab=vdd}
T {turns the leg off} 1070 240 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1300 200 0 0 {name=Nlun model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l41 lab=gun}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l42 lab=dn}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l43 lab=pub}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l44 lab=vss}
T {source on pub, so a disabled unit cannot turn its leg on} 1330 240 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 0 400 0 0 {name=Nhdn model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 20 430 0 1 {name=l45 lab=gdn}
C {devices/lab_pin.sym} -20 400 0 0 {name=l46 lab=dn}
C {devices/lab_pin.sym} 20 370 0 1 {name=l47 lab=pd}
C {devices/lab_pin.sym} 20 400 0 1 {name=l48 lab=vdd}
T {source on pd, so a disabled unit cannot turn its leg on} 30 440 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 260 400 0 0 {name=Nldn model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 280 370 0 1 {name=l49 lab=gdn}
C {devices/lab_pin.sym} 240 400 0 0 {name=l50 lab=dn}
C {devices/lab_pin.sym} 280 430 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 280 400 0 1 {name=l52 lab=vss}
T {turns the leg off} 290 440 0 0 0.15 0.15 {}
C {devices/res.sym} 520 400 0 0 {name=Rupn value=\{rup*rfac\} m=1}
C {devices/lab_pin.sym} 520 370 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 520 430 0 1 {name=l54 lab=yun}
T {rail side, so an off leg hides this net from the pad} 550 440 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 780 400 0 0 {name=Nupn model=pmos_slvt l=20n nfin=\{np\}}
C {devices/lab_pin.sym} 800 430 0 1 {name=l55 lab=padn}
C {devices/lab_pin.sym} 760 400 0 0 {name=l56 lab=gun}
C {devices/lab_pin.sym} 800 370 0 1 {name=l57 lab=yun}
C {devices/lab_pin.sym} 800 400 0 1 {name=l58 lab=vdd}
T {about a quarter of the unit, so the level holds better on steady bits} 810 440 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1040 400 0 0 {name=Ndnn model=nmos_slvt l=20n nfin=\{nn\}}
C {devices/lab_pin.sym} 1060 370 0 1 {name=l59 lab=padn}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l60 lab=gdn}
C {devices/lab_pin.sym} 1060 430 0 1 {name=l61 lab=ydn}
C {devices/lab_pin.sym} 1060 400 0 1 {name=l62 lab=vss}
T {same share as the pull-up} 1070 440 0 0 0.15 0.15 {}
C {devices/res.sym} 1300 400 0 0 {name=Rdnn value=\{rdn*rfac\} m=1}
C {devices/lab_pin.sym} 1300 370 0 1 {name=l63 lab=ydn}
C {devices/lab_pin.sym} 1300 430 0 1 {name=l64 lab=vss}
T {rail side} 1330 440 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 0 600 0 0 {name=Npdb model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 630 0 1 {name=l_Npdb_d lab=pdb}
C {devices/lab_pin.sym} -20 600 0 0 {name=l_Npdb_g lab=pd}
C {devices/lab_pin.sym} 20 570 0 1 {name=l_Npdb_s lab=vdd}
C {devices/lab_pin.sym} 20 600 0 1 {name=l_Npdb_b lab=vdd}
T {static, minimum size: it drives only the two 1-fin keeper gates} 10 640 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 260 600 0 0 {name=Npdbn model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 280 570 0 1 {name=l_Npdbn_d lab=pdb}
C {devices/lab_pin.sym} 240 600 0 0 {name=l_Npdbn_g lab=pd}
C {devices/lab_pin.sym} 280 630 0 1 {name=l_Npdbn_s lab=vss}
C {devices/lab_pin.sym} 280 600 0 1 {name=l_Npdbn_b lab=vss}
T {static, minimum size; its output pdb is the gate of the pull-down keepers} 270 640 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 520 600 0 0 {name=Nkup model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 540 630 0 1 {name=l_Nkup_d lab=gup}
C {devices/lab_pin.sym} 500 600 0 0 {name=l_Nkup_g lab=pu}
C {devices/lab_pin.sym} 540 570 0 1 {name=l_Nkup_s lab=vdd}
C {devices/lab_pin.sym} 540 600 0 1 {name=l_Nkup_b lab=vdd}
T {1 fin, the least load on gup: it holds a disabled leg gate at vdd against leakage while dp is high, and is off whenever the leg is enabled} 530 640 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 780 600 0 0 {name=Nkun model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 800 630 0 1 {name=l_Nkun_d lab=gun}
C {devices/lab_pin.sym} 760 600 0 0 {name=l_Nkun_g lab=pu}
C {devices/lab_pin.sym} 800 570 0 1 {name=l_Nkun_s lab=vdd}
C {devices/lab_pin.sym} 800 600 0 1 {name=l_Nkun_b lab=vdd}
T {1 fin, as Nkup} 790 640 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1040 600 0 0 {name=Nkdp model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1060 570 0 1 {name=l_Nkdp_d lab=gdp}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l_Nkdp_g lab=pdb}
C {devices/lab_pin.sym} 1060 630 0 1 {name=l_Nkdp_s lab=vss}
C {devices/lab_pin.sym} 1060 600 0 1 {name=l_Nkdp_b lab=vss}
T {1 fin, the least load on gdp: it holds a disabled leg gate at 0 against leakage while dp is low, and is off whenever the leg is enabled} 1050 640 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1300 600 0 0 {name=Nkdn model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1320 570 0 1 {name=l_Nkdn_d lab=gdn}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l_Nkdn_g lab=pdb}
C {devices/lab_pin.sym} 1320 630 0 1 {name=l_Nkdn_s lab=vss}
C {devices/lab_pin.sym} 1320 600 0 1 {name=l_Nkdn_b lab=vss}
T {1 fin, as Nkdp} 1310 640 0 0 0.15 0.15 {}
