* CLOCK PHASES FOR ONE INPUT
* The in-phase output leaves through two inverters, the inverted one through a pass gate and one
* inverter, so both see two stages. The sizes below set the ck8 pair within 0.2 ps at tt, ss and ff
* into the 2:1 stage's clock inverters.
.subckt clkbuf_phases ck_in ck ckb vdd vss
Xtrue1 ck_in true1 vdd vss inv np=6 nn=6        $ as the pass gate, so the gate output sees both alike
Xtrue2 true1 ck vdd vss inv np=12 nn=12       $ fanout 4 into the stage's clock inverters and wire
Xpass ck_in comp1 vdd vss ser_tgate nf=4      $ 6 fins left ckb 1 ps late, 3 fins 1 ps early
Xcomp2 comp1 ckb vdd vss inv np=12 nn=12      $ as true2

* crossing aligner
* With 4 fins the rising ck edge led at ss, with 6 it trailed at every corner.
Xcross1 ck ckb vdd vss inv np=5 nn=5
Xcross2 ckb ck vdd vss inv np=5 nn=5
Cw_true1 true1 vss {cwire*cfac}
Cw_comp1 comp1 vss {cwire*cfac}
.ends

* GATED BRANCH FOR ONE CLOCK
* en is retimed by a flop on the branch's own rising edge and passed on by a latch that is open
* while the clock is low, so the gate input only moves while the clock is low. The gate output is
* high while gated, and it is the in-phase input of the phase split, so a gated branch stops with ck
* low and ckb high. Both phases follow the gate, so it adds no skew between them.
* The flop holds en inverted because it powers up with q low, so a branch whose en is high from
* power-up passes its first edge. lane_en is low out of reset in the lane, where this does not matter.
.subckt clkbuf_branch ck_in en ck ckb ck_free vdd vss
Xrx1 ck_in rx1 vdd vss inv np=3 nn=3          $ small load on the 50 ohm source, duty cycle with rx2
* The receiver sets the duty cycle, which becomes the spacing of the even and odd launches. With
* 2/2 and 6/6 fins ck8 stayed high 1 ps short at tt and ff; 3/3 and 7/6 put the stage's odd launch
* 62.1 ps after the even one at tt, 62.8 at ss and 62.0 at ff.
Xrx2 rx1 ck_free vdd vss inv np=7 nn=6        $ gate, flop and latch clocks, duty cycle

* retiming
Xen en enb vdd vss inv np=1 nn=1              $ static input, smallest
Xsync enb ck_free syncb sync vdd vss pe_ff     $ the stage's own flop, 7 fins of clock load
Xhold sync rx1 ck_free open openb vdd vss pe_latch   $ open while ck_free is low

* gate
* The clock is on the input nearer the output. The pmos is 10 fins, because 6 left the gate's
* rising edge 4 ps (tt) to 8 ps (ss) behind its falling one and ck4 fell that late after ck8 rose.
Xgate ck_free open gated vdd vss pe_nand2 np=10 nn=12
Xphases gated ckb ck vdd vss clkbuf_phases
Cw_rx1 rx1 vss {cwire*cfac}
Cw_ck_free ck_free vss {cwire*cfac}
Cw_enb enb vss {cwire*cfac}
Cw_sync sync vss {cwire*cfac}
Cw_open open vss {cwire*cfac}
Cw_gated gated vss {cwire*cfac}
.ends

.subckt clkbuf ck8_in ck4_in ck2_in lane_en ck8 ck8b ck4 ck4b ck2 ck2b ck2_word vdd vss
Xck8 ck8_in lane_en ck8 ck8b ck8_free vdd vss clkbuf_branch
Xck4 ck4_in lane_en ck4 ck4b ck4_free vdd vss clkbuf_branch
Xck2 ck2_in lane_en ck2 ck2b ck2_free vdd vss clkbuf_branch

* WORD CLOCK
* ck2_word is never gated. A gate held open and three small inverters put it within 4 ps of the
* gated ck2 at every corner, so the words from ser16to8 keep the timing they had at ser8to2.
Xword_gate ck2_free vdd word_gate vdd vss pe_nand2 np=2 nn=4   $ one RTL clock input to drive
Xword1 word_gate word1 vdd vss inv np=2 nn=2
Xword2 word1 word2 vdd vss inv np=2 nn=2
Xword word2 ck2_word vdd vss inv np=4 nn=4
Cw_word_gate word_gate vss {cwire*cfac}
Cw_word1 word1 vss {cwire*cfac}
Cw_word2 word2 vss {cwire*cfac}
.ends
