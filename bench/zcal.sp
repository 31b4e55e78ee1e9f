Dhape zcal: dhape_ctrl calibrating the replica legs of the transistor zcal block
.include header.spice
.include zcal_cells.spice
.include levels.spice
.include zcal_lines.spice
.include zcal_run.spice

* SUPPLIES
* ramped from zero, as in the lane, so the operating point is the trivial one
Vzcal vdd_zcal 0 pwl(0 0 50p {vdd})
Vlogic vdd_logic 0 pwl(0 0 50p {vdd})

* OFF-CHIP REFERENCE
* precise, so it is not scaled by rfac
Rref rref_a rref_b 100
Xpada rref_a 0 pad
Xpadb rref_b 0 pad

* WORD CLOCK AND RESET
Vclk clk 0 pulse(0 {vdd} 500p 20p 20p 480p 1n)
Vrst rst 0 pwl(0 0 2.5n 0 2.52n {vdd})
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=15p t_fall=15p)
Aclk [rst clk cmp_rx] [rst_d clk_d cmp_d] to_logic

* COMPARATOR OUTPUT INTO THE LOGIC
Xrx 0 vdd_logic cmp_out cmp_rx BUFx2_ASAP7_75t_R
Cw_cmp_out cmp_out 0 {cwire*cfac}
Cw_cmp_rx cmp_rx 0 {cwire*cfac}
Cw_rref_a rref_a 0 {cwire*cfac}
Cw_rref_b rref_b 0 {cwire*cfac}

* SOLVER
* The looser current tolerance serves the kit buffer's micro-ohm parasitics. rshunt puts 1 Tohm from
* every node to ground, so that nodes of a disabled replica unit are not left floating.
.option klu abstol=1e-11 rshunt=1e12
.end
