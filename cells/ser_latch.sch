v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {asap7_pfet.sym} 0 0 0 0 {name=Npd model=pmos_rvt l=20n nfin=\{nf\}}
N 20 -30 20 -60 {lab=vdd}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l_Npd_vdd_20_-60 lab=vdd}
N 20 30 20 60 {lab=fwd_p}
C {devices/lab_pin.sym} 20 60 0 0 {name=l_Npd_fwd_p_20_60 lab=fwd_p}
N -20 0 -50 0 {lab=d}
C {devices/lab_pin.sym} -50 0 0 0 {name=l_Npd_d_-50_0 lab=d}
N 20 0 50 0 {lab=vdd}
C {devices/lab_pin.sym} 50 0 0 1 {name=l_Npd_vdd_50_0 lab=vdd}
T {nf fins, small load on the BUFx2} -40 75 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 200 0 0 0 {name=Npc model=pmos_rvt l=20n nfin=\{nf\}}
N 220 -30 220 -60 {lab=fwd_p}
C {devices/lab_pin.sym} 220 -60 0 0 {name=l_Npc_fwd_p_220_-60 lab=fwd_p}
N 220 30 220 60 {lab=x}
C {devices/lab_pin.sym} 220 60 0 0 {name=l_Npc_x_220_60 lab=x}
N 180 0 150 0 {lab=enb}
C {devices/lab_pin.sym} 150 0 0 0 {name=l_Npc_enb_150_0 lab=enb}
N 220 0 250 0 {lab=vdd}
C {devices/lab_pin.sym} 250 0 0 1 {name=l_Npc_vdd_250_0 lab=vdd}
T {nf fins, same as the data device} 160 75 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 400 0 0 0 {name=Nnc model=nmos_rvt l=20n nfin=\{nf\}}
N 420 -30 420 -60 {lab=x}
C {devices/lab_pin.sym} 420 -60 0 0 {name=l_Nnc_x_420_-60 lab=x}
N 420 30 420 60 {lab=fwd_n}
C {devices/lab_pin.sym} 420 60 0 0 {name=l_Nnc_fwd_n_420_60 lab=fwd_n}
N 380 0 350 0 {lab=en}
C {devices/lab_pin.sym} 350 0 0 0 {name=l_Nnc_en_350_0 lab=en}
N 420 0 450 0 {lab=vss}
C {devices/lab_pin.sym} 450 0 0 1 {name=l_Nnc_vss_450_0 lab=vss}
T {nf fins, same as the data device} 360 75 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 600 0 0 0 {name=Nnd model=nmos_rvt l=20n nfin=\{nf\}}
N 620 -30 620 -60 {lab=fwd_n}
C {devices/lab_pin.sym} 620 -60 0 0 {name=l_Nnd_fwd_n_620_-60 lab=fwd_n}
N 620 30 620 60 {lab=vss}
C {devices/lab_pin.sym} 620 60 0 0 {name=l_Nnd_vss_620_60 lab=vss}
N 580 0 550 0 {lab=d}
C {devices/lab_pin.sym} 550 0 0 0 {name=l_Nnd_d_550_0 lab=d}
N 620 0 650 0 {lab=vss}
C {devices/lab_pin.sym} 650 0 0 1 {name=l_Nnd_vss_650_0 lab=vss}
T {nf fins, small load on the BUFx2} 560 75 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 0 240 0 0 {name=Npq model=pmos_rvt l=20n nfin=1}
N 20 210 20 180 {lab=vdd}
C {devices/lab_pin.sym} 20 180 0 0 {name=l_Npq_vdd_20_180 lab=vdd}
N 20 270 20 300 {lab=keep_p}
C {devices/lab_pin.sym} 20 300 0 0 {name=l_Npq_keep_p_20_300 lab=keep_p}
N -20 240 -50 240 {lab=q}
C {devices/lab_pin.sym} -50 240 0 0 {name=l_Npq_q_-50_240 lab=q}
N 20 240 50 240 {lab=vdd}
C {devices/lab_pin.sym} 50 240 0 1 {name=l_Npq_vdd_50_240 lab=vdd}
T {1 fin, the input stack overrides it} -40 315 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 200 240 0 0 {name=Npk model=pmos_rvt l=20n nfin=1}
N 220 210 220 180 {lab=keep_p}
C {devices/lab_pin.sym} 220 180 0 0 {name=l_Npk_keep_p_220_180 lab=keep_p}
N 220 270 220 300 {lab=x}
C {devices/lab_pin.sym} 220 300 0 0 {name=l_Npk_x_220_300 lab=x}
N 180 240 150 240 {lab=en}
C {devices/lab_pin.sym} 150 240 0 0 {name=l_Npk_en_150_240 lab=en}
N 220 240 250 240 {lab=vdd}
C {devices/lab_pin.sym} 250 240 0 1 {name=l_Npk_vdd_250_240 lab=vdd}
T {1 fin, keeper only} 160 315 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 400 240 0 0 {name=Nnk model=nmos_rvt l=20n nfin=1}
N 420 210 420 180 {lab=x}
C {devices/lab_pin.sym} 420 180 0 0 {name=l_Nnk_x_420_180 lab=x}
N 420 270 420 300 {lab=keep_n}
C {devices/lab_pin.sym} 420 300 0 0 {name=l_Nnk_keep_n_420_300 lab=keep_n}
N 380 240 350 240 {lab=enb}
C {devices/lab_pin.sym} 350 240 0 0 {name=l_Nnk_enb_350_240 lab=enb}
N 420 240 450 240 {lab=vss}
C {devices/lab_pin.sym} 450 240 0 1 {name=l_Nnk_vss_450_240 lab=vss}
T {1 fin, keeper only} 360 315 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 600 240 0 0 {name=Nnq model=nmos_rvt l=20n nfin=1}
N 620 210 620 180 {lab=keep_n}
C {devices/lab_pin.sym} 620 180 0 0 {name=l_Nnq_keep_n_620_180 lab=keep_n}
N 620 270 620 300 {lab=vss}
C {devices/lab_pin.sym} 620 300 0 0 {name=l_Nnq_vss_620_300 lab=vss}
N 580 240 550 240 {lab=q}
C {devices/lab_pin.sym} 550 240 0 0 {name=l_Nnq_q_550_240 lab=q}
N 620 240 650 240 {lab=vss}
C {devices/lab_pin.sym} 650 240 0 1 {name=l_Nnq_vss_650_240 lab=vss}
T {1 fin, the input stack overrides it} 560 315 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 0 480 0 0 {name=Npo model=pmos_rvt l=20n nfin=\{nq\}}
N 20 450 20 420 {lab=vdd}
C {devices/lab_pin.sym} 20 420 0 0 {name=l_Npo_vdd_20_420 lab=vdd}
N 20 510 20 540 {lab=q}
C {devices/lab_pin.sym} 20 540 0 0 {name=l_Npo_q_20_540 lab=q}
N -20 480 -50 480 {lab=x}
C {devices/lab_pin.sym} -50 480 0 0 {name=l_Npo_x_-50_480 lab=x}
N 20 480 50 480 {lab=vdd}
C {devices/lab_pin.sym} 50 480 0 1 {name=l_Npo_vdd_50_480 lab=vdd}
T {nq fins, drives one latch or mux input} -40 555 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 200 480 0 0 {name=Nno model=nmos_rvt l=20n nfin=\{nq\}}
N 220 450 220 420 {lab=q}
C {devices/lab_pin.sym} 220 420 0 0 {name=l_Nno_q_220_420 lab=q}
N 220 510 220 540 {lab=vss}
C {devices/lab_pin.sym} 220 540 0 0 {name=l_Nno_vss_220_540 lab=vss}
N 180 480 150 480 {lab=x}
C {devices/lab_pin.sym} 150 480 0 0 {name=l_Nno_x_150_480 lab=x}
N 220 480 250 480 {lab=vss}
C {devices/lab_pin.sym} 250 480 0 1 {name=l_Nno_vss_250_480 lab=vss}
T {nq fins, drives one latch or mux input} 160 555 0 0 0.15 0.15 {}
C {devices/ipin.sym} -250 0 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -250 40 0 0 {name=p2 lab=en}
C {devices/ipin.sym} -250 80 0 0 {name=p3 lab=enb}
C {devices/opin.sym} -250 120 0 0 {name=p4 lab=q}
C {devices/iopin.sym} -250 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -250 200 0 0 {name=p6 lab=vss}
T {C2MOS latch with clocked keeper, transparent while en is high} -300 -120 0 0 0.2 0.2 {}
T {nf, nq set by the parent} -300 -150 0 0 0.2 0.2 {}
