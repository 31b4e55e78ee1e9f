* CLOCK PHASES FOR ONE INPUT
* The complement leaves through a pass gate and one inverter, the true phase through two
* inverters, so both see the same delay. The small cross-coupled pair pulls the crossing to mid-swing.
.subckt clkbuf_phases ck_in ck ckb vdd vss
Xrx1 ck_in rx1 vdd vss inv np=2 nn=2
Xrx2 rx1 rx2 vdd vss inv np=6 nn=6
Xtrue1 rx2 true1 vdd vss inv np=6 nn=6
Xtrue2 true1 ck vdd vss inv np=18 nn=18     $ about fanout 5 into 8 fF
Xpass rx2 comp1 vdd vss ser_tgate nf=6
Xcomp2 comp1 ckb vdd vss inv np=18 nn=18
Xcross1 ck ckb vdd vss inv np=4 nn=4
Xcross2 ckb ck vdd vss inv np=4 nn=4
Cw_rx1 rx1 vss {cwire*cfac}
Cw_rx2 rx2 vss {cwire*cfac}
Cw_true1 true1 vss {cwire*cfac}
Cw_comp1 comp1 vss {cwire*cfac}
.ends

.subckt clkbuf ck8_in ck4_in ck2_in ck8 ck8b ck4 ck4b ck2 ck2b vdd vss
Xck8 ck8_in ck8 ck8b vdd vss clkbuf_phases
Xck4 ck4_in ck4 ck4b vdd vss clkbuf_phases
Xck2 ck2_in ck2 ck2b vdd vss clkbuf_phases

* LOAD MATCHING
* ser8to2 puts about 1.3 fF on each ck4 and ck2 phase against 8 fF on ck8. Dummy gates of
* about 6 fF bring every phase near the ck8 load, so the paths keep the same delay at every corner.
Xdummy_ck4 ck4 dummy_ck4 vdd vss inv np=57 nn=57
Xdummy_ck4b ck4b dummy_ck4b vdd vss inv np=57 nn=57
Xdummy_ck2 ck2 dummy_ck2 vdd vss inv np=57 nn=57
Xdummy_ck2b ck2b dummy_ck2b vdd vss inv np=57 nn=57
Cw_dummy_ck4 dummy_ck4 vss {cwire*cfac}
Cw_dummy_ck4b dummy_ck4b vss {cwire*cfac}
Cw_dummy_ck2 dummy_ck2 vss {cwire*cfac}
Cw_dummy_ck2b dummy_ck2b vss {cwire*cfac}
.ends
