Dhape lane: PRBS7 words through the whole data path on transistors, pads, channel and bench receiver
.include header.spice
.include cells.spice
.include levels.spice
.include codes.spice

* SUPPLIES
* ramped from zero, because the latch loops and kit buffers give no operating point at ff
Vclk vdd_clk 0 pwl(0 0 50p {vdd})
Vbuf vdd_buf 0 pwl(0 0 50p {vdd})
Vser vdd_ser 0 pwl(0 0 50p {vdd})
Vpe vdd_pe 0 pwl(0 0 50p {vdd})
Vdrv vdd_drv 0 pwl(0 0 50p {vdd})

* BENCH CLOCKS
* 20 ps linear ramps give the 12 ps 20-80% edges; rising edges aligned at the source. Each corner is a
* breakpoint that cuts the next step tenfold, and the corners cost a seventh of the lane's points, but
* the same ramps from B sources of time stopped the lane on too small a time step at a dac_bridge data
* input (a3 at ss, and a4 at tt with reltol=2e-3), so the pulse sources stay.
Vck8 ck8_src 0 pulse(0 {vdd} 100p 20p 20p 42.5p 125p)
Vck4 ck4_src 0 pulse(0 {vdd} 100p 20p 20p 105p 250p)
Vck2 ck2_src 0 pulse(0 {vdd} 100p 20p 20p 230p 500p)
Rck8 ck8_src ck8_in 50
Rck4 ck4_src ck4_in 50
Rck2 ck2_src ck2_in 50
* lane_en is held high through the clock supply
Xclk ck8_in ck4_in ck2_in vdd_clk ck8 ck8b ck4 ck4b ck2 ck2b ck2_word vdd_clk 0 clkbuf

* RTL SOURCE
* d_cosim vectors are listed MSB first
Vrst rst 0 pwl(0 0 850p 0 870p {vdd})
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=0.1p fall_delay=0.1p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=15p t_fall=15p)
.model rtl d_cosim simulation="ivlng" sim_args=["lane_source.vvp"]
Aclk [rst ck2_word] [rst_d ck2_d] to_logic
Artl [rst_d ck2_d] [q7 q6 q5 q4 q3 q2 q1 q0] rtl
Adac [q0 q1 q2 q3 q4 q5 q6 q7] [r0 r1 r2 r3 r4 r5 r6 r7] to_analog
Rq0 r0 a0 50
Rq1 r1 a1 50
Rq2 r2 a2 50
Rq3 r3 a3 50
Rq4 r4 a4 50
Rq5 r5 a5 50
Rq6 r6 a6 50
Rq7 r7 a7 50
Xbuf0 0 vdd_buf a0 d0 BUFx2_ASAP7_75t_R
Xbuf1 0 vdd_buf a1 d1 BUFx2_ASAP7_75t_R
Xbuf2 0 vdd_buf a2 d2 BUFx2_ASAP7_75t_R
Xbuf3 0 vdd_buf a3 d3 BUFx2_ASAP7_75t_R
Xbuf4 0 vdd_buf a4 d4 BUFx2_ASAP7_75t_R
Xbuf5 0 vdd_buf a5 d5 BUFx2_ASAP7_75t_R
Xbuf6 0 vdd_buf a6 d6 BUFx2_ASAP7_75t_R
Xbuf7 0 vdd_buf a7 d7 BUFx2_ASAP7_75t_R

* DATA PATH
Xser d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b ck4 ck4b even odd vdd_ser 0 ser8to2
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
Cw_ck8 ck8 0 {cwire*cfac}
Cw_ck8b ck8b 0 {cwire*cfac}
Cw_ck4 ck4 0 {cwire*cfac}
Cw_ck4b ck4b 0 {cwire*cfac}
Cw_ck2 ck2 0 {cwire*cfac}
Cw_ck2b ck2b 0 {cwire*cfac}
Cw_ck2_word ck2_word 0 {cwire*cfac}
Cw_a0 a0 0 {cwire*cfac}
Cw_a1 a1 0 {cwire*cfac}
Cw_a2 a2 0 {cwire*cfac}
Cw_a3 a3 0 {cwire*cfac}
Cw_a4 a4 0 {cwire*cfac}
Cw_a5 a5 0 {cwire*cfac}
Cw_a6 a6 0 {cwire*cfac}
Cw_a7 a7 0 {cwire*cfac}
Cw_d0 d0 0 {cwire*cfac}
Cw_d1 d1 0 {cwire*cfac}
Cw_d2 d2 0 {cwire*cfac}
Cw_d3 d3 0 {cwire*cfac}
Cw_d4 d4 0 {cwire*cfac}
Cw_d5 d5 0 {cwire*cfac}
Cw_d6 d6 0 {cwire*cfac}
Cw_d7 d7 0 {cwire*cfac}
Cw_even even 0 {cwire*cfac}
Cw_odd odd 0 {cwire*cfac}
Cw_main main 0 {cwire*cfac}
Cw_mainb mainb 0 {cwire*cfac}
Cw_post post 0 {cwire*cfac}
Cw_postb postb 0 {cwire*cfac}
Cw_padp padp 0 {cwire*cfac}
Cw_padn padn 0 {cwire*cfac}

* SOLVER AND OUTPUT
* the kit buffers' micro-ohm parasitics need a looser current tolerance to converge in a few iterations,
* and KLU solves the lane several times faster than the default sparse solver. reltol=2e-3 with
* abstol=1e-10 takes 7% off the Newton iterations at tt and 3% at ss, and moves the lane figures by
* under 0.11%.
.option abstol=1e-10 reltol=2e-3 klu
* vectors the bench reads
.save v(rxp) v(rxn) i(vclk) i(vbuf) i(vser) i(vpe) i(vdrv)

* 280 UI after the first clock edge. The step sits at its maximum most of the time, so the maximum
* sets the run time. 2 ps holds the lane figures within 1% of 1 ps steps, and longer steps moved the
* DDJ or aborted.
.tran 0.5p 17.6n 0 2p
.control
set wr_vecnames
run
rusage all
let vdiff = v(rxp) - v(rxn)
wrdata lane.txt vdiff i(vclk) i(vbuf) i(vser) i(vpe) i(vdrv)
.endc
.end
