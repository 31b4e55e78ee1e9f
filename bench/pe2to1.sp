2:1 serialiser with phase emphasis, ser2to1_pe
.include header.spice
.include cells.spice
.include levels.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* CLOCKS
* 20 ps linear ramps give 12 ps from 20 to 80 percent; both sources cross mid-rail at 100 ps
Vck8 ck8_src 0 pulse(0 {vdd} 90p 20p 20p 42.5p 125p)
Vck8b ck8b_src 0 pulse({vdd} 0 90p 20p 20p 42.5p 125p)
Rck8 ck8_src ck8_in 50
Rck8b ck8b_src ck8b_in 50
xck8a ck8_in ck8_mid vdd vss inv np=3 nn=2
xck8b ck8_mid ck8 vdd vss inv np=8 nn=6
xck8ba ck8b_in ck8b_mid vdd vss inv np=3 nn=2
xck8bb ck8b_mid ck8b vdd vss inv np=8 nn=6

* DATA
.include pattern.spice
Reven even_src even_in 50
Rodd odd_src odd_in 50
xbeven vss vdd even_in even BUFx2_ASAP7_75t_R
xbodd vss vdd odd_in odd BUFx2_ASAP7_75t_R

* DEVICE UNDER TEST
.include dut.spice

* DRIVER INPUT STAND-INS
* 26 + 26 fins is about 3 fF of gate
xlmain main lmain vdd vss inv np=26 nn=26
xlmainb mainb lmainb vdd vss inv np=26 nn=26
xlpost post lpost vdd vss inv np=26 nn=26
xlpostb postb lpostb vdd vss inv np=26 nn=26

* WIRE LOADS
Cw_ck8_in ck8_in vss {cwire*cfac}
Cw_ck8_mid ck8_mid vss {cwire*cfac}
Cw_ck8 ck8 vss {cwire*cfac}
Cw_ck8b_in ck8b_in vss {cwire*cfac}
Cw_ck8b_mid ck8b_mid vss {cwire*cfac}
Cw_ck8b ck8b vss {cwire*cfac}
Cw_even_in even_in vss {cwire*cfac}
Cw_odd_in odd_in vss {cwire*cfac}
Cw_even even vss {cwire*cfac}
Cw_odd odd vss {cwire*cfac}
Cw_main main vss {cwire*cfac}
Cw_mainb mainb vss {cwire*cfac}
Cw_post post vss {cwire*cfac}
Cw_postb postb vss {cwire*cfac}

.include stop.spice
.control
run
wrdata waves.txt v(ck8) v(even) v(odd) v(main) v(mainb) v(post) v(postb) i(Vddd)
.endc
.end
