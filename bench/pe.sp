Dhape phase emphasis: PRBS7 through the 2:1 stage, driver, pads, channel and bench receiver
.include header.spice
.include cells.spice
.include levels.spice
.include codes.spice

* SUPPLIES
* ramped from zero, because the stage's latch loops give no operating point
Vbench vdd_bench 0 pwl(0 0 50p {vdd})
Vclk vdd_clk 0 pwl(0 0 50p {vdd})
Vser vdd_ser 0 pwl(0 0 50p {vdd})
Vpe vdd_pe 0 pwl(0 0 50p {vdd})
Vdrv vdd_drv 0 pwl(0 0 50p {vdd})

* BENCH CLOCKS
* 20 ps linear ramps give 12 ps from 20 to 80%, and every source crosses mid-rail at 100 ps
Vck8 ck8_src 0 pulse(0 {vdd} 90p 20p 20p 42.5p 125p)
Vck4 ck4_src 0 pulse(0 {vdd} 90p 20p 20p 105p 250p)
Vck2 ck2_src 0 pulse(0 {vdd} 90p 20p 20p 230p 500p)
Rck8 ck8_src ck8_in 50
Rck4 ck4_src ck4_in 50
Rck2 ck2_src ck2_in 50
* lane_en is held high through the clock supply
Xclk ck8_in ck4_in ck2_in vdd_clk ck8 ck8b ck4 ck4b ck2 ck2b ck2_word vdd_clk 0 clkbuf

* 8:2 SERIALISER AS CLOCK LOAD
* The serialiser loads ck4 and ck2 as in the lane, with its inputs held low. Its outputs go nowhere,
* because the stage takes its data from the sources below.
Xser 0 0 0 0 0 0 0 0 ck2 ck2b ck4 ck4b ser_even ser_odd vdd_ser 0 ser8to2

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
Cw_ck4_in ck4_in 0 {cwire*cfac}
Cw_ck2_in ck2_in 0 {cwire*cfac}
Cw_ck8 ck8 0 {cwire*cfac}
Cw_ck8b ck8b 0 {cwire*cfac}
Cw_ck4 ck4 0 {cwire*cfac}
Cw_ck4b ck4b 0 {cwire*cfac}
Cw_ck2 ck2 0 {cwire*cfac}
Cw_ck2b ck2b 0 {cwire*cfac}
Cw_ck2_word ck2_word 0 {cwire*cfac}
Cw_ser_even ser_even 0 {cwire*cfac}
Cw_ser_odd ser_odd 0 {cwire*cfac}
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
* Looser current, voltage and relative tolerances save 9% of the Newton iterations and move both DDJs
* by under 0.1%.
.option abstol=1e-9 reltol=2e-3 vntol=1e-4 klu
.save v(rxp) v(rxn) v(main) v(post) v(ck8) v(ck8b) v(even) v(odd)
.include stop.spice
.control
set wr_vecnames
set wr_singlescale
run
rusage all
let vdiff = v(rxp) - v(rxn)
wrdata pe.txt vdiff v(main) v(post) v(ck8) v(ck8b) v(even) v(odd)
.endc
.end
