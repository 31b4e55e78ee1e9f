Dhape phase emphasis: PRBS7 through the 2:1 stage, driver, pads, channel and bench receiver
.include header.spice
.include cells.spice
.include levels.spice
.include codes.spice

* SUPPLIES
* ramped from zero, because the stage's latch loops give no operating point
Vbench vdd_bench 0 pwl(0 0 50p {vdd})
Vpe vdd_pe 0 pwl(0 0 50p {vdd})
Vdrv vdd_drv 0 pwl(0 0 50p {vdd})

* BENCH CLOCKS
* 20 ps linear ramps give 12 ps from 20 to 80%, and both sources cross mid-rail at 100 ps
Vck8 ck8_src 0 pulse(0 {vdd} 90p 20p 20p 42.5p 125p)
Vck8b ck8b_src 0 pulse({vdd} 0 90p 20p 20p 42.5p 125p)
Rck8 ck8_src ck8_in 50
Rck8b ck8b_src ck8b_in 50
* 3 + 2 fins keep the 50 ohm source's load small, and 8 + 6 fins drive the stage's clock inputs
Xck8a ck8_in ck8_mid vdd_bench 0 inv np=3 nn=2
Xck8b ck8_mid ck8 vdd_bench 0 inv np=8 nn=6
Xck8ba ck8b_in ck8b_mid vdd_bench 0 inv np=3 nn=2
Xck8bb ck8b_mid ck8b vdd_bench 0 inv np=8 nn=6

* DATA
* kit buffers stand in for the 8:2 serialiser's output stage
.include pattern.spice
Reven even_src even_in 50
Rodd odd_src odd_in 50
Xbeven 0 vdd_bench even_in even BUFx2_ASAP7_75t_R
Xbodd 0 vdd_bench odd_in odd BUFx2_ASAP7_75t_R

* DATA PATH
Xpe even odd ck8 ck8b main mainb post postb vdd_pe 0 ser2to1_pe_coded
Xdrv main mainb post postb padp padn vdd_drv 0 sst_driver_coded
Xpadp padp 0 pad
Xpadn padn 0 pad

* CHANNEL AND BENCH RECEIVER
* the receiver is the bench's, so its pads stay at nominal values
Xch padp padn rxp rxn channel
Rterm rxp rxn 100
Crxp rxp 0 150f
Crxn rxn 0 150f

* WIRE LOADS
Cw_ck8_in ck8_in 0 {cwire*cfac}
Cw_ck8_mid ck8_mid 0 {cwire*cfac}
Cw_ck8 ck8 0 {cwire*cfac}
Cw_ck8b_in ck8b_in 0 {cwire*cfac}
Cw_ck8b_mid ck8b_mid 0 {cwire*cfac}
Cw_ck8b ck8b 0 {cwire*cfac}
Cw_even_in even_in 0 {cwire*cfac}
Cw_odd_in odd_in 0 {cwire*cfac}
Cw_even even 0 {cwire*cfac}
Cw_odd odd 0 {cwire*cfac}
Cw_main main 0 {cwire*cfac}
Cw_mainb mainb 0 {cwire*cfac}
Cw_post post 0 {cwire*cfac}
Cw_postb postb 0 {cwire*cfac}
Cw_padp padp 0 {cwire*cfac}
Cw_padn padn 0 {cwire*cfac}

* SOLVER AND OUTPUT
.option abstol=1e-11 klu
.save v(rxp) v(rxn) v(main) v(post)
.include stop.spice
.control
set wr_vecnames
set wr_singlescale
run
rusage all
let vdiff = v(rxp) - v(rxn)
wrdata pe.txt vdiff v(main) v(post)
.endc
.end
