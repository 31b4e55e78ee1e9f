.subckt ser8to2 d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b ck4 ck4b even odd vdd vss
* The latches are static C2MOS with a clocked keeper. A TSPC node would have to hold its charge
* for up to 250 ps at 125 C, and clkbuf delivers both clock phases anyway.

* 8:4 ON CK2
* Every input is sampled at the ck2 falling edge, mid-way through its 500 ps bit. The a-inputs
* of the muxes wait one more latch so that they hold while ck2 is high.
Xm6 d6 ck2 ck2b m6 vdd vss ser_latch
Xs6 m6 ck2b ck2 s6 vdd vss ser_latch
Xl2 d2 ck2 ck2b l2 vdd vss ser_latch
Xmux62 s6 l2 ck2 ck2b even_a vdd vss ser_mux

Xm4 d4 ck2 ck2b m4 vdd vss ser_latch
Xs4 m4 ck2b ck2 s4 vdd vss ser_latch
Xl0 d0 ck2 ck2b l0 vdd vss ser_latch
Xmux40 s4 l0 ck2 ck2b even_b vdd vss ser_mux

Xm7 d7 ck2 ck2b m7 vdd vss ser_latch
Xs7 m7 ck2b ck2 s7 vdd vss ser_latch
Xl3 d3 ck2 ck2b l3 vdd vss ser_latch
Xmux73 s7 l3 ck2 ck2b odd_a vdd vss ser_mux

Xm5 d5 ck2 ck2b m5 vdd vss ser_latch
Xs5 m5 ck2b ck2 s5 vdd vss ser_latch
Xl1 d1 ck2 ck2b l1 vdd vss ser_latch
Xmux51 s5 l1 ck2 ck2b odd_b vdd vss ser_mux

* 4:2 ON CK4
* The 4 Gb/s streams change just after each ck4 rising edge and are sampled at the ck4 falling edge.
Xmea even_a ck4 ck4b mea vdd vss ser_latch
Xsea mea ck4b ck4 sea vdd vss ser_latch
Xleb even_b ck4 ck4b leb vdd vss ser_latch
Xmuxe sea leb ck4 ck4b even vdd vss ser_mux nt=4 no=6     $ 3 fF load at 8 Gb/s

Xmoa odd_a ck4 ck4b moa vdd vss ser_latch
Xsoa moa ck4b ck4 soa vdd vss ser_latch
Xlob odd_b ck4 ck4b lob vdd vss ser_latch
Xmuxo soa lob ck4 ck4b odd vdd vss ser_mux nt=4 no=6

* WIRE LOADS
Cw_m6 m6 vss {cwire*cfac}
Cw_s6 s6 vss {cwire*cfac}
Cw_l2 l2 vss {cwire*cfac}
Cw_m4 m4 vss {cwire*cfac}
Cw_s4 s4 vss {cwire*cfac}
Cw_l0 l0 vss {cwire*cfac}
Cw_m7 m7 vss {cwire*cfac}
Cw_s7 s7 vss {cwire*cfac}
Cw_l3 l3 vss {cwire*cfac}
Cw_m5 m5 vss {cwire*cfac}
Cw_s5 s5 vss {cwire*cfac}
Cw_l1 l1 vss {cwire*cfac}
Cw_even_a even_a vss {cwire*cfac}
Cw_even_b even_b vss {cwire*cfac}
Cw_odd_a odd_a vss {cwire*cfac}
Cw_odd_b odd_b vss {cwire*cfac}
Cw_mea mea vss {cwire*cfac}
Cw_sea sea vss {cwire*cfac}
Cw_leb leb vss {cwire*cfac}
Cw_moa moa vss {cwire*cfac}
Cw_soa soa vss {cwire*cfac}
Cw_lob lob vss {cwire*cfac}
.ends
