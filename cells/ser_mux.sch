v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {asap7_pfet.sym} 0 0 0 0 {name=Npa model=pmos_rvt l=20n nfin=\{nt\}}
N 20 -30 20 -60 {lab=vdd}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l_Npa_vdd_20_-60 lab=vdd}
N 20 30 20 60 {lab=a_p}
C {devices/lab_pin.sym} 20 60 0 0 {name=l_Npa_a_p_20_60 lab=a_p}
N -20 0 -50 0 {lab=a}
C {devices/lab_pin.sym} -50 0 0 0 {name=l_Npa_a_-50_0 lab=a}
N 20 0 50 0 {lab=vdd}
C {devices/lab_pin.sym} 50 0 0 1 {name=l_Npa_vdd_50_0 lab=vdd}
T {nt fins, sets the select-to-output delay} -40 75 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 200 0 0 0 {name=Npas model=pmos_rvt l=20n nfin=\{nt\}}
N 220 -30 220 -60 {lab=a_p}
C {devices/lab_pin.sym} 220 -60 0 0 {name=l_Npas_a_p_220_-60 lab=a_p}
N 220 30 220 60 {lab=yb}
C {devices/lab_pin.sym} 220 60 0 0 {name=l_Npas_yb_220_60 lab=yb}
N 180 0 150 0 {lab=selb}
C {devices/lab_pin.sym} 150 0 0 0 {name=l_Npas_selb_150_0 lab=selb}
N 220 0 250 0 {lab=vdd}
C {devices/lab_pin.sym} 250 0 0 1 {name=l_Npas_vdd_250_0 lab=vdd}
T {nt fins, same as the data device} 160 75 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 400 0 0 0 {name=Nnas model=nmos_rvt l=20n nfin=\{nt\}}
N 420 -30 420 -60 {lab=yb}
C {devices/lab_pin.sym} 420 -60 0 0 {name=l_Nnas_yb_420_-60 lab=yb}
N 420 30 420 60 {lab=a_n}
C {devices/lab_pin.sym} 420 60 0 0 {name=l_Nnas_a_n_420_60 lab=a_n}
N 380 0 350 0 {lab=sel}
C {devices/lab_pin.sym} 350 0 0 0 {name=l_Nnas_sel_350_0 lab=sel}
N 420 0 450 0 {lab=vss}
C {devices/lab_pin.sym} 450 0 0 1 {name=l_Nnas_vss_450_0 lab=vss}
T {nt fins, same as the data device} 360 75 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 600 0 0 0 {name=Nna model=nmos_rvt l=20n nfin=\{nt\}}
N 620 -30 620 -60 {lab=a_n}
C {devices/lab_pin.sym} 620 -60 0 0 {name=l_Nna_a_n_620_-60 lab=a_n}
N 620 30 620 60 {lab=vss}
C {devices/lab_pin.sym} 620 60 0 0 {name=l_Nna_vss_620_60 lab=vss}
N 580 0 550 0 {lab=a}
C {devices/lab_pin.sym} 550 0 0 0 {name=l_Nna_a_550_0 lab=a}
N 620 0 650 0 {lab=vss}
C {devices/lab_pin.sym} 650 0 0 1 {name=l_Nna_vss_650_0 lab=vss}
T {nt fins, sets the select-to-output delay} 560 75 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 0 240 0 0 {name=Npb model=pmos_rvt l=20n nfin=\{nt\}}
N 20 210 20 180 {lab=vdd}
C {devices/lab_pin.sym} 20 180 0 0 {name=l_Npb_vdd_20_180 lab=vdd}
N 20 270 20 300 {lab=b_p}
C {devices/lab_pin.sym} 20 300 0 0 {name=l_Npb_b_p_20_300 lab=b_p}
N -20 240 -50 240 {lab=b}
C {devices/lab_pin.sym} -50 240 0 0 {name=l_Npb_b_-50_240 lab=b}
N 20 240 50 240 {lab=vdd}
C {devices/lab_pin.sym} 50 240 0 1 {name=l_Npb_vdd_50_240 lab=vdd}
T {nt fins, sets the select-to-output delay} -40 315 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 200 240 0 0 {name=Npbs model=pmos_rvt l=20n nfin=\{nt\}}
N 220 210 220 180 {lab=b_p}
C {devices/lab_pin.sym} 220 180 0 0 {name=l_Npbs_b_p_220_180 lab=b_p}
N 220 270 220 300 {lab=yb}
C {devices/lab_pin.sym} 220 300 0 0 {name=l_Npbs_yb_220_300 lab=yb}
N 180 240 150 240 {lab=sel}
C {devices/lab_pin.sym} 150 240 0 0 {name=l_Npbs_sel_150_240 lab=sel}
N 220 240 250 240 {lab=vdd}
C {devices/lab_pin.sym} 250 240 0 1 {name=l_Npbs_vdd_250_240 lab=vdd}
T {nt fins, same as the data device} 160 315 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 400 240 0 0 {name=Nnbs model=nmos_rvt l=20n nfin=\{nt\}}
N 420 210 420 180 {lab=yb}
C {devices/lab_pin.sym} 420 180 0 0 {name=l_Nnbs_yb_420_180 lab=yb}
N 420 270 420 300 {lab=b_n}
C {devices/lab_pin.sym} 420 300 0 0 {name=l_Nnbs_b_n_420_300 lab=b_n}
N 380 240 350 240 {lab=selb}
C {devices/lab_pin.sym} 350 240 0 0 {name=l_Nnbs_selb_350_240 lab=selb}
N 420 240 450 240 {lab=vss}
C {devices/lab_pin.sym} 450 240 0 1 {name=l_Nnbs_vss_450_240 lab=vss}
T {nt fins, same as the data device} 360 315 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 600 240 0 0 {name=Nnb model=nmos_rvt l=20n nfin=\{nt\}}
N 620 210 620 180 {lab=b_n}
C {devices/lab_pin.sym} 620 180 0 0 {name=l_Nnb_b_n_620_180 lab=b_n}
N 620 270 620 300 {lab=vss}
C {devices/lab_pin.sym} 620 300 0 0 {name=l_Nnb_vss_620_300 lab=vss}
N 580 240 550 240 {lab=b}
C {devices/lab_pin.sym} 550 240 0 0 {name=l_Nnb_b_550_240 lab=b}
N 620 240 650 240 {lab=vss}
C {devices/lab_pin.sym} 650 240 0 1 {name=l_Nnb_vss_650_240 lab=vss}
T {nt fins, sets the select-to-output delay} 560 315 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 0 480 0 0 {name=Npo model=pmos_rvt l=20n nfin=\{no\}}
N 20 450 20 420 {lab=vdd}
C {devices/lab_pin.sym} 20 420 0 0 {name=l_Npo_vdd_20_420 lab=vdd}
N 20 510 20 540 {lab=y}
C {devices/lab_pin.sym} 20 540 0 0 {name=l_Npo_y_20_540 lab=y}
N -20 480 -50 480 {lab=yb}
C {devices/lab_pin.sym} -50 480 0 0 {name=l_Npo_yb_-50_480 lab=yb}
N 20 480 50 480 {lab=vdd}
C {devices/lab_pin.sym} 50 480 0 1 {name=l_Npo_vdd_50_480 lab=vdd}
T {no fins, sized for the load of the next stage} -40 555 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 200 480 0 0 {name=Nno model=nmos_rvt l=20n nfin=\{no\}}
N 220 450 220 420 {lab=y}
C {devices/lab_pin.sym} 220 420 0 0 {name=l_Nno_y_220_420 lab=y}
N 220 510 220 540 {lab=vss}
C {devices/lab_pin.sym} 220 540 0 0 {name=l_Nno_vss_220_540 lab=vss}
N 180 480 150 480 {lab=yb}
C {devices/lab_pin.sym} 150 480 0 0 {name=l_Nno_yb_150_480 lab=yb}
N 220 480 250 480 {lab=vss}
C {devices/lab_pin.sym} 250 480 0 1 {name=l_Nno_vss_250_480 lab=vss}
T {no fins, sized for the load of the next stage} 160 555 0 0 0.15 0.15 {}
C {devices/ipin.sym} -250 0 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -250 40 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -250 80 0 0 {name=p3 lab=sel}
C {devices/ipin.sym} -250 120 0 0 {name=p4 lab=selb}
C {devices/opin.sym} -250 160 0 0 {name=p5 lab=y}
C {devices/iopin.sym} -250 200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -250 240 0 0 {name=p7 lab=vss}
T {y follows a while sel is high and b while sel is low} -300 -120 0 0 0.2 0.2 {}
T {nt, no set by the parent} -300 -150 0 0 0.2 0.2 {}
