clkbuf idle and wake on transistors
.include header.spice
.include cells.spice
.include levels.spice

* SUPPLIES
* ramped from zero, because at ff the operating point of the latch loops does not converge
Vclk vdd_clk 0 PWL(0 0 50p {vdd})
Vload vdd_load 0 PWL(0 0 50p {vdd})

* BENCH CLOCKS
* as in the ser8to2 bench: 20 ps ramps, rising edges crossing mid-swing together at 100 ps
Vck8 ck8_src 0 PULSE(0 {vdd} 90p 20p 20p 42.5p 125p)
Vck4 ck4_src 0 PULSE(0 {vdd} 90p 20p 20p 105p 250p)
Vck2 ck2_src 0 PULSE(0 {vdd} 90p 20p 20p 230p 500p)
Rck8 ck8_src ck8_in 50
Rck4 ck4_src ck4_in 50
Rck2 ck2_src ck2_in 50

* LANE ENABLE
* The word clock is ck2 divided by two, with rising edges on the ck2 edges at 100 ps + k ns. lane_en
* leaves its register 150 ps after such an edge at the source, about 40 ps after ck2_word rises.
.param tdrop=2250p
.param twake=5250p
Vlane_en lane_en_src 0 PWL(0 0 50p {vdd} {tdrop-10p} {vdd} {tdrop+10p} 0 {twake-10p} 0 {twake+10p} {vdd})
Rlane_en lane_en_src lane_en 50
Xbuf_en 0 vdd_load lane_en lane_en_buf BUFx2_ASAP7_75t_R

* DEVICE UNDER TEST AND LOADS
* ser8to2 with its data held low loads ck4 and ck2, and the 2:1 stage at zero weights loads ck8.
Xclkbuf ck8_in ck4_in ck2_in lane_en_buf ck8 ck8b ck4 ck4b ck2 ck2b ck2_word vdd_clk 0 clkbuf
Xser 0 0 0 0 0 0 0 0 ck2 ck2b ck4 ck4b even odd vdd_load 0 ser8to2
Xload even odd ck8 ck8b 0 0 0 0 0 0 0 0 0 0 0 0 0 main mainb post postb vdd_load 0 ser2to1_pe
Xload_word ck2_word load_word vdd_load 0 inv np=4 nn=4

* WIRE LOADS
Cw_ck8 ck8 0 {cwire*cfac}
Cw_ck8b ck8b 0 {cwire*cfac}
Cw_ck4 ck4 0 {cwire*cfac}
Cw_ck4b ck4b 0 {cwire*cfac}
Cw_ck2 ck2 0 {cwire*cfac}
Cw_ck2b ck2b 0 {cwire*cfac}
Cw_ck2_word ck2_word 0 {cwire*cfac}
Cw_lane_en lane_en_buf 0 {cwire*cfac}
Cw_even even 0 {cwire*cfac}
Cw_odd odd 0 {cwire*cfac}

.option abstol=1e-11
.tran 0.5p 8.2n 0 1p

.control
set noaskquit
set wr_singlescale
set wr_vecnames
run
let end = time[length(time) - 1]
if end < 8.19n
  echo "simulation ended early"
end
wrdata idle.txt v(ck8) v(ck8b) v(ck4) v(ck4b) v(ck2) v(ck2b) v(ck2_word) v(lane_en_buf) i(vclk)
.endc
.end
