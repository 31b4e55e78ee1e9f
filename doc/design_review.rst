Design review
=============

Before design work, concrete cases were worked through the plan by hand, from the specification, the
limits and the plan alone, without simulation. A second reading of the plan added three cases (S1 to
S3), a review of the revised plan added R11 to R19, the transistor benches led to one change of
the plan (T1), and a review of the corner work added R20 to R34. R20 to R28 and R30 to R34 are
taken up here, and R29 with the lane's settled window. R20
withdraws R7's leg order. A review of the flow and run-time work added R40 and R41, and both are
taken up here. A review of the driver, calibration and phase-emphasis landings added R42 to R44,
and all three are taken up here. A review of the back-channel plan added R35 to R39, all taken up
with the tap search. The table keeps each finding, what was done about it and the run that
covers it. Figures are from the schematic with junction areas unless a row
says otherwise. A run named "not built yet" stands on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - 2:1 stage at ss with full weights: the retiming latch shows D[2] before a 30 ps delayed launch
       edge, so the D[1] edge time depends on D[2].
     - breaks ddj_cut and model_agreement
     - Data latches of each phase are clocked from the other phase's delayed select, and TCK is
       computed half a period early and held in a latch.
     - ``make pe2to1 CORNER=tt`` (and ss, ff): 000100 against 000101 and complements, full weights,
       D[1] edge within 0.08 ps (tt), 0.19 ps (ss), 0.10 ps (ff). The ±5 ps CK4 skew case is not run yet.
   * - R2
     - One delay line per phase that also carries its trailing edge gives the falling edge the previous
       bit's delay.
     - breaks ddj_cut and model_agreement
     - Each line carries only its own launch edge, and a set-reset stage forms the select.
     - ``make pe2to1``: rising and falling edges of 000010 and 111010 and complements, zero and full
       weights. At tt with full weights 000010 rises at 67.0 ps (TCK 000) and falls at 79.0 ps
       (TCK 111). The pe bench prints the rising and falling delays of main on the same four patterns
       at zero and trained weights (``make pe``).
   * - R3
     - Loaded nodes with a 43 ps time constant at ss do not settle in the idle half, so an edge after a
       full-code edge leaves early.
     - degrades margin, can break weight_step
     - Three loaded nodes per line with time constants under 10 ps, enables changed only while the line
       rests.
     - ``make pe2to1``: within one TCK class, full-weight delays spread by at most 0.3 ps at ss whatever
       the previous edge. ``make pw CORNER=ss``: the alternating-code run, (0,0,0) and (7,3,3) on
       successive even edges against each code held, differs by at most 0.218 ps over 30 edges. The
       deck first gives every unit one use at full code and changes the code in the middle of the even
       line's idle half; the 2.71 ps of the first deck came from units used for the first time at a
       compared edge, a loaded odd line and codes arriving late in the idle half (design notes).
   * - R4
     - A trim range that puts code 0 near 56 Ω at ff pins one swapped search at a rail on most seeds.
     - breaks leg_impedance rows and prbs_all at ff
     - Eight units per segment leg (codes 0 to 127), code 0 at least 80 Ω and code 127 at most 27 Ω at
       tt, reference resistor not scaled, a rail code sets cal_error.
     - ``signoff sim signoff/dhape.toml driver_dc --corner C``: with K = 60 (R14) the 50 Ω codes are
       42/43 (tt), 71/71 (ss) and 18/21 (ff), the largest step 1.73%, and the rail code sets cal_error
       in the logic bench (rail_0_error, rail_127_error, rail_on_swapped_search). ``make zcal
       CORNER=C`` (real logic by d_cosim on the transistor zcal block for the offset seed, the same
       logic on the model's zcal for all nine seeds at their transistor offsets): at tt the offset seed
       searches 18 and 80 on the pull-up and 71 and 25 on the pull-down, and the least room to a rail
       over the nine seeds is 29.1 mV. At ff the offset seed's pull-up search ends on code 1 (6.3 mV of
       room), and at ff hot at low supply 15.7 mV remain. At ss the offset seed's swapped pull-up
       search ends on code 127: the bridge gives +36.4 mV there against the seed's −35.5 mV, so the
       case stands open on signoff/pending (leg_impedance rows). The eight random seeds (offsets up to
       13.5 mV) keep 41/43 at tt, 71 or 72 at ss and 17 to 21 at ff, far from the rails.
   * - R5
     - The arithmetic mean of the swapped codes reads up to 5% low on the pull-down at a 30 mV offset.
     - degrades margin on leg_impedance_low
     - Geometric mean in conductance, c = round(√((K + c0)(K + c1))) − K.
     - ``signoff sim signoff/dhape.toml logic``: the case swap_pair_20_60 keeps 38 with K = 60, not
       the arithmetic 40; rtl/cal_mean.sv holds the mean. On transistors (``make zcal CORNER=tt``, offset
       seed at −35.5 mV) the means of 18 and 80 and of 71 and 25 keep 44 and 46, 48.8 and 49.7 Ω on
       the driver's legs, where the model keeps 43 and 44. Over all nine seeds the legs lie at 48.76 to
       50.35 Ω at tt and 48.89 to 50.90 Ω at ff.
   * - R6
     - Units spread evenly make some segments heavier, and the non-transition level wanders with the code.
     - degrades margin (eye at ss, model agreement)
     - Bit-reversed unit fill and a post-segment choice searched over every code.
     - ``make driver-dc``: still open. At tt the level misses (16 − 2·deemph)/16 by up to 1.37 dB at
       deemph 5 (1.68 dB before the leg rework), because the post legs carry a larger drop on steady
       bits. Listed on signoff/pending.
   * - R7
     - At ss the driver's pad-side nets reach 64 to 94 fF, and return loss falls below 10 dB.
     - breaks return_loss
     - Resistors on the rail side, transistors on the pad side, 60 fF budget per pad at ss.
     - ``signoff sim signoff/dhape.toml driver_tran --corner ss``: 45.9 fF per pad without junction
       areas, 108.9 fF with them (code 71), against the 60 fF budget. ``make rl CORNER=ss``: 111.1 fF
       by .ac. Two attempts with fewer pad-side fins reached 77.4 fF and 54.6 fF, but return loss fell
       (R18). The order is withdrawn by R20, whose standard unit puts 51.6 fF of driver on each pad
       at ss.
   * - R8
     - A weight unit on an ideal capacitor grows past 2 ps at ss.
     - breaks weight_step
     - Units are switched MOS gate loads.
     - ``make pw CORNER=ss`` (eight seeds of 10 mV delvtrand on every device of the stage, on the
       stage mended for full reach): largest step 1.889 ps, smallest 0.972 ps, span 16.82 ps, all three
       weight rows met.
   * - R9
     - The run-time table left out the faults and priced zcal at the word clock divided by eight.
     - breaks CI's limit on a two-core machine
     - zcal clocks its comparator at 1 GHz from the bench (see S3 for the change), faults aimed at short
       benches, CPU time recorded per bench.
     - The lane prints its CPU seconds at every corner: 1082 to 1402 s in one run of .ci/run on eight
       cores, which took 24 minutes of wall time and 82 of CPU. That is three to four times the plan's
       lane budget. The two-worker run is not recorded yet.
   * - R10
     - 200 lane bits leave too few checked bits after latency, flight and settling.
     - breaks prbs_bits_tt and prbs_bits_all
     - The lane simulates 280 bits.
     - ``make lane CORNER=tt`` prints bits_checked and the index of the first checked bit.
   * - S1
     - Legs calibrated with the replica node at vdd/2 work near vdd/4 in the driver, where the transistor
       has more gate drive. One pull-up trim unit at ss (3750 Ω and a 6-fin pmos_slvt) reads 7.3 kΩ at
       a vdd/2 drop and 6.6 kΩ at vdd/4, so a leg set to 50 Ω at vdd/2 gives about 45 Ω in the driver,
       on the edge of the row. The first unit (2520 Ω, 3 fins) gave 8.2 and 7.0 kΩ, about 43 Ω.
     - breaks leg_impedance_low at ss
     - Calibrate and judge the legs at the driver's operating drop (about vdd/4), on the driver's own legs.
     - One-unit DC sweep of the pad voltage at ss, in a scratch deck. The zcal replica is the driver
       itself between the rails and the 100 Ω reference, so its legs carry the driver's drop, and the
       zcal bench judges the driver's own legs at the kept codes (not run over seeds yet, R4).
   * - S2
     - The plan's logic section ends in ERROR at code 112, while the driver section makes 0 and 127 the
       rails. A reference stuck low then passes, and a slow part with offset that needs 112 fails.
     - breaks logic_cal_failure_case and leg_impedance at ss
     - Only codes 0 and 127 are errors. Logic bench cases for a reference too low and for a search
       ending at 112.
     - ``signoff sim signoff/dhape.toml logic``: a reference too low to reach ends in ERROR
       (logic.cal_failure_flagged = 1, row logic_cal_failure_case), and a search that ends at 112
       passes (case code_112_valid with a scripted comparator, run model_code_112 on the model). The zcal block is not built yet.
   * - S3
     - The plan does not say when cmp_out is read. Read on the edge that raises cmp_clk, the StrongARM is
       in precharge, and the zcal bench with its own 1 GHz clock hides it.
     - breaks calibration
     - cmp_out is read, and the code changed, on the word-clock edge that lowers cmp_clk, with an output
       latch on the comparator. The zcal bench runs from the logic's own cmp_clk.
     - ``signoff sim signoff/dhape.toml logic``: dhape_ctrl reads cmp_out and changes the code on the
       word-clock edge that lowers cmp_clk, with cmp_clk the word clock divided by eight (cases
       comparator_clock and comparator_read_edge). The transistor zcal bench runs from the logic's own
       cmp_clk by d_cosim (divide-by-two, or eight by ``make zcal-div8``), and the strongarm's output
       latch holds each decision until the next. d_cosim's default output delay of 1 ns had put every
       read on the edge that raises cmp_clk in the deck, one decision late, which is this case exactly.
       The bench now sets 20 ps, and the co-simulated searches agree with the model's within three
       codes.
   * - R11
     - No device carried junction areas, so drains were nearly free; the driver's pad capacitance and
       every internal node of the serialisers would grow once they are added.
     - breaks return_loss, can break weight_step, moves every lane row
     - ASEJ, ADEJ, PSEJ and PDEJ on every device from nfin, a merged 27 nm by 34 nm footprint per fin
       from the DRM's fin and gate pitches, set once in the two device symbols. The lane at ss then
       exposed a slow tap mux in each driver segment (41 ps edges, runt pulses), now followed by a
       two-stage repeater.
     - ``make lane CORNER=C`` at tt, ss and ff (results in the README). With doubled wires at ss the
       2:1 stage lost bits until its launch pulse chain, set-reset NANDs, select buffers and select
       latches were resized; ``make lane CORNER=ss AT=cwire=0.30e-15`` now gives 0 errors in 189 bits
       and 0.617 UI. ``make rl CORNER=ss``: 111.1 fF per pad against the 60 fF budget, open with return
       loss. ``make pw CORNER=ss`` meets the weight rows on the mended stage (R8).
   * - R12
     - The link budget chose deemph on ideal levels while the driver's steady level misses
       (16 − 2·deemph)/16 by up to 1.37 dB.
     - breaks model_agreement, degrades margin
     - The driver DC bench measures main and post levels at each code and corner; the model bench
       measures the register code and its neighbours at the calibrated codes, and the link budget and
       the model use those levels.
     - ``signoff sim signoff/dhape.toml driver_dc --corner C`` prints the levels and the sign of their
       error (all positive, up to +1.3 dB at the level code); the model bench prints budget_deemph on
       the measured levels (5 at every corner). The level row itself stays open (driver_level).
   * - R13
     - The lane ran hand-set codes with the weights at zero, so no lane run launched a delayed edge.
     - breaks prbs_all once the codes are trained
     - The lane runs the model part first and the transistor lane on the codes the logic found there,
       and prints them.
     - ``make lane CORNER=C``: trained codes, trim pull-up/pull-down and w0, w1, w2, are 41/43 and
       (3, 1, 0) at tt, 71/71 and (4, 2, 0) at ss, 18/21 and (1, 2, 2) at ff, with 0 errors at every
       corner. The 2:1 stage at ff
       with full weights is recorded in the design notes (before junction areas).
   * - R14
     - The 50 Ω code at ff sat near the bottom of the trim range, so an offset could pin a swapped
       search at code 0.
     - breaks leg_impedance rows and calibration at ff
     - K = 60: base legs of 3.75 units.
     - ``signoff sim signoff/dhape.toml driver_dc --corner C``: 50 Ω codes 18/21 (ff), 42/43 (tt) and
       71/71 (ss), largest step 1.73%. The zcal block's bridge in scratch decks (design notes,
       impedance calibration block) leaves 36.4 mV to code 127 at ss and 41.8 mV to code 0 at ff, so a
       30 mV seed keeps 6.4 mV at the worst rail. The zcal bench (R4) finds the rooms: 0.9 mV at code 127 at ss for a −35.5 mV seed, 6.3 mV at
       code 0 at ff, and a reach of 29.25% above the kept code at ff (trim_range_up, open).
   * - R15
     - The lane cost 1,100 to 1,500 CPU s a corner against 370 s planned, and faults aimed at it would
       rerun it at every corner.
     - breaks CI's limit as benches and faults are added
     - A 2 ps step cap and a save list (1% check at tt before junction areas), faults aimed at the model
       and logic benches, CPU seconds per bench printed by CI.
     - CI prints a CPU table after sign-off (tools/bench_cpu.py). In the lane runs of the README the
       lane took 1580 to 2126 CPU s a corner, 239 to 326 s of it in the model part, on a shared
       machine. The two-worker run is not recorded yet.
   * - R16
     - A divider that lifts the CAL_DOWN pair's common mode shrinks the bridge signal below a 30 mV offset.
     - breaks leg_impedance rows at ss and ff
     - No attenuation; complementary input pairs behind the swap switch, and K = 60.
     - Built: cells/strongarm (nmos and pmos input pairs on one latch, each input device four 4-fin
       units), a leg mux and the swap gates ahead of it, no divider on the signal path (spice/zcal.sp).
       Scratch decks decide right on ±1 mV at both common modes at tt, ss and ff, with offsets of 5.0
       and 6.4 mV rms at tt. The zcal bench measures every seed's offsets at both common modes (−13.5
       to +12.5 mV on the random seeds at tt) and closes the loop on them (R4).
   * - R17
     - Run-time table near 170 CPU minutes before faults; the zcal bench at the divide-by-eight
       comparator clock would be far past its budget.
     - breaks CI's limit on two cores
     - Budgets restated; the lane's CPU cut by solver settings; the logic bench keeps divide-by-eight.
     - CI's CPU table. The lane still exceeds 1200 s a corner on this machine (R15). The new benches
       also exceed their budgets: pw 2739 s against 600 s (two decks of eight seeds each, two at a
       time), pe about 2300 s against 900 s (its two transients in parallel), and the zcal bench 1083 to
       1112 s a corner against 400 s with paced time steps (2685 s at ff, where the paced run stopped
       and the 4 ps fallback ran). The zcal bench co-simulates the offset seed only and runs all nine
       seeds on the model; ``make zcal-all`` co-simulates every seed (CMP_DIV = 2, ``make zcal-div8``
       divide-by-eight). The two-worker run is not recorded yet.
   * - R18
     - At deemph 5 the steady legs carry more than the calibration drop, so the source is above 50 Ω,
       and with the pad capacitance return loss falls near 9 dB.
     - breaks return_loss
     - rl bench about the four (D[0], D[−1]) states at the register code, with calibrated legs and at
       45 and 55 Ω.
     - ``make rl CORNER=ss``: 7.14 dB in the steady states and 8.98 dB in transitions at the
       calibrated codes (71/71), 7.69 dB at 45 Ω and 6.63 dB at 55 Ω. The steady source is 76.4 Ω a
       side, not 52.8 Ω: each post leg's rail-side resistor takes the gate drive from its pad-side
       transistor at the 0.59·vdd drop, so the post legs add almost no small-signal conductance. Fewer
       pad-side fins made it worse (design notes, return loss); reversing the leg reached 9.57 dB but
       undoes R7's order and needs its own review. Closed by R20's standard unit: 10.97 dB in the
       steady states at ss.
   * - R19
     - Gating CK2 into ser16to8 in IDLE would stop the word clock and dhape_ctrl, so wake would never
       happen; a model with a free-running word clock would hide it.
     - breaks wake and the idle state
     - lane_en gates only the branches to ser8to2, ser2to1_pe and the driver; the word clock and CK2
       into ser16to8 and dhape_ctrl run on. The model gates the same way; wake is counted from the
       register write.
     - ``signoff sim signoff/dhape.toml logic`` (cases idle_keeps_codes, wake_loop) and
       ``signoff sim signoff/dhape.toml model --corner C`` (model.wake_cycles = 9 at every corner).
       The transistor gate: ``signoff sim signoff/dhape.toml clkbuf_idle --corner C`` (tt, ss, ff).
   * - T1
     - TRAIN sets w0 while w1 and w2 are zero and never searches it again, so w0 takes part of the tail
       on cursors 3 and 4 that w1 and w2 cancel better. Together with a model whose far end put TCK[0]
       edges early, the trained weights (3, 1, 0) raised the far-end DDJ on transistors from 7.15 to
       9.32 ps at tt.
     - breaks ddj_cut
     - TRAIN searches w0, then w1 and w2, then w0 again from code 0, with the same margin, dropped first
       margin and ties to the smaller code (24 margins instead of 16). The model times each edge where
       a line crosses its complement and takes the de-emphasis levels from a transistor window at the
       register code, fitted where the far end crosses.
     - ``signoff sim signoff/dhape.toml logic``: the scripted receiver couples w0 and w2, the second
       pass moves w0 from 3 to 2, and the order of all 25 weight sets is checked (the logic as it was
       fails both). ``make pe CORNER=tt``: trained (1, 2, 1), 7.122 to 6.985 ps, a cut of 1.9% against
       20%. The model's cursor 2 was still 0.38 ps too strong, and over all 128 codes only (0, 1, 1)
       was predicted to cut 20% on transistors. With R25 and R26 training picks (0, 1, 1) and the
       cut is 28.6%.
   * - R20
     - Return loss at ss was 7.14 dB in the de-emphasised steady states. R7's order put each leg's
       resistor in its transistor's source, so at the 0.59·vdd steady drop Vgs fell from 0.55 to
       0.44 V and the pad saw 76 Ω a side. A unit's resistor and channel are far below 1/(ωC) of its
       internal node at 8 GHz, so R7's capacitance argument did not hold either.
     - breaks return_loss, driver_level
     - R7's order is withdrawn. Every unit, base legs included, is the standard SST unit: a 6-fin
       pull-up and a 4-fin pull-down at the rails sharing one 3980 Ω resistor to the pad, with
       break-before-make predrivers, so only disabled units' internal nodes load the pad.
     - ``make rl CORNER=ss``: 10.97 dB in the steady states and 11.15 dB in transitions at the
       calibrated codes (73/75), 11.57 dB at 45 Ω and 10.30 dB at 55 Ω, 51.6 fF of driver a pad.
       ``make driver-tran CORNER=C``: 0.311 pJ/bit at tt. ``make lane CORNER=C`` in CI. Design notes,
       "Standard SST unit on 150 trim units".
   * - R21
     - The post segments were one fixed row per deemph code, so the level at deemph 5 was +0.33 dB off
       at code 8 with ideal legs.
     - degrades margin, breaks driver_level
     - The rows keep the post conductance within half a unit of deemph·(K + c)/16 at every code,
       which whole units allow at best (R32). At the register code a tie of exactly half a unit
       (c = 8 mod 16) goes to the heavier post, because the real post legs run a little weak on
       steady bits.
     - ``tests/test_codes.py`` and ``tests/test_logic_rtl.py``: every row within half a unit over
       codes 0 to 150, in Python and in the RTL decoder. ``make driver-dc CORNER=C`` prints the level
       error at codes 0, 8, 56, 104 and 150 for every deemph code (design notes). Open for the codes
       11 and 24 (driver_level on signoff/pending).
   * - R22
     - The 30 mV seed's swapped pull-up search ended on code 127 at ss, and the real input-referred
       offset σ is about 10 mV on either pair, so ±40 mV is the design case, which 128 codes could
       not reach at both ss and ff with steps under 2%.
     - breaks leg_impedance_low at ss
     - 150 trim units on K = 56 base units (3.5 a segment), 8-bit codes 0 to 150, bit-reversed fill,
       code 150 enabling every unit; rail codes 0 and 150 and above.
     - ``make driver-dc CORNER=C``: steps at most 1.78%, code 1 at ff 69.9/73.0 Ω, code 150 at ss
       31.4/31.6 Ω. ``make zcal CORNER=C``: every leg_impedance and trim row met at tt and ss;
       at ss the offset seed's swapped searches end on 39 and 130 (pull-up) and keep 77, and the
       least bridge signal at code 1 or code 150 is 44.5 mV.
   * - R23
     - The search returns the code just below balance, so the geometric mean of the two codes is
       half a code low, which cost trim_range_up at ff.
     - breaks trim_range_up at ff
     - The mean takes each search's midpoint: r = isqrt((2(K + c0) + 1)(2(K + c1) + 1)) and
       c = ((r + 1) >> 1) − K.
     - ``signoff sim signoff/dhape.toml logic``: (20, 60) at K = 67 keeps 39, and every pair of codes
       0 to 150 at K = 56 is checked against the formula (``tests/test_logic_rtl.py``). The
       arithmetic-mean fault still fails the logic bench. ``make zcal CORNER=ff``: trim_range_up.
   * - R24
     - The bench read the weak-side room at code 0, which no search tests, and CAL_UP holds the
       pull-down replica at mid code, so the pull-up is searched away from vdd/4.
     - degrades margin
     - Room and bridge signal are read at code 1 and at code 150. The bench prints the pull-up's
       drop in CAL_UP and its impedance there against vdd/4; a second CAL_UP is built only if they
       differ by more than 1%.
     - ``make zcal CORNER=C``: the CAL_UP impedance differs from the vdd/4 value by at most 0.02% at
       ss over the nine seeds, so no second CAL_UP is built.
   * - R25
     - The model trains on a far end whose cursors 3 and 4 are 0.4 ps too strong and whose post lag
       comes from a stand-in load, so training picks (1, 2, 1), which cuts DDJ by 1.9% on transistors.
     - breaks ddj_cut
     - The model part takes the stage latencies by pattern and phase, post's lags, the weight steps,
       the driver step and the register code's levels from one transistor run of the clock buffer's
       gated ck8 branch, the real ser2to1_pe, the coded sst_driver, pads, channel and receiver (127
       bits with eight of warm-up). That run showed a same-phase history effect on post's mux (post
       edges 2.3 ps early at tt when D[−1] equals D[−3]), which the lane model now carries.
     - ``signoff sim signoff/dhape.toml model --corner C``: cursors 2 to 5 of the model and of the
       run, largest difference (model_cursor_error_ps) 0.046 ps at tt, 0.091 at ss and 0.072 at ff.
       ``signoff sim signoff/dhape.toml pe --corner tt`` on the final clock buffer: trained (0, 1, 1),
       5.868 to 4.187 ps, ddj_cut 28.6% (30.1% with the receiver at 2/2 and 7/6 fins), and 33.5% with
       every wire load doubled. Design notes, "Real 2:1 stage in the model part".
   * - R26
     - ck8b leads ck8 by 1.8 ps out of clkbuf, which leaves 1.0 to 1.3 ps of even/odd offset at the
       far end that no weight removes.
     - degrades margin on ddj_cut and the eye
     - Both phases of each branch follow the same gate, a 4-fin pass gate and a 5-fin crossing
       aligner match them into the stage, and the receiver is sized for the duty cycle, which sets
       the spacing of the even and odd launches.
     - ``signoff sim signoff/dhape.toml ser8to2 --corner C`` with the real 2:1 stage as the load: ck8
       pair skew −0.175, −0.183 and −0.197 ps at tt, ss and ff. ``signoff sim signoff/dhape.toml pe
       --corner tt``: far-end even/odd offset −0.235 ps at zero weights (+0.85 ps with the pair
       matched but the duty cycle not), −0.04 to +0.23 ps at the other codes. Design notes, "Clock
       buffer with the idle gate".
   * - R27
     - The pe bench settles for 32 bits, and a cursor fit over a PRBS7 period is rank-deficient
       because the cursor 6 and 8 regressors are exact negatives.
     - degrades the figures the weights are judged on
     - 64 settling bits before the measured period. The regressors stay negatives over any number of
       periods, so the cursor fit (dhape/cursors.py) refuses a rank-deficient set and the benches fit
       cursors 2 to 5 (or 2 to 7) with a direction and a parity term.
     - ``signoff sim signoff/dhape.toml pe --corner tt`` (SETTLE_BITS = 64), and
       tests/test_cursors.py (known cursors over two periods, and the rank-deficient PRBS7 case over
       one and two periods).
   * - R28
     - pe_cmux's clocked inverters share the previous bit's charge at turn-on, so at zero weights
       TCK[0] edges leave early; removing it makes the trained DDJ worse at tt.
     - note (a pattern-dependent launch that no weight controls)
     - Kept. The model carries the stage's latency by pattern at each corner from the real stage run.
     - ``signoff sim signoff/dhape.toml pe2to1_quick --corner C`` (the zero-weight deck of the full
       bench), launch with TCK[0] set less without, on main: rising −2.89, −5.32, −1.86 ps and
       falling −1.85, −3.40, −1.18 ps at tt, ss and ff. Design notes, "Phase emphasis bench at
       single weights".
   * - R29
     - The lane's eye and DDJ window opened 8 UI after the first PRBS bit at the far end, where the
       crossings still carry the start-up after the idle line (at ff ±6 ps between 6 and 7 ns), so
       the lane's eye, its DDJ and the model agreement described start-up rather than the design.
     - degrades margin figures and model agreement
     - The window opens on settled bits, half a UI after the last crossing that lies more than 0.5 ps
       outside the crossing range of the last PRBS7 period (which holds every pattern), and at least
       16.5 UI after the first data transition there. The lane prints the bits left in the window
       (row lane_window_bits, at least 127), where it opens, the crossings it left out and the eye
       of the last period alone. The error check keeps its own window from the first PRBS bit.
     - ``signoff sim signoff/dhape.toml lane --corner C --at cwire=0.15e-15``: the window opens
       38.4, 32.3 and 38.5 UI after the first transition at tt, ss and ff and holds 146, 152 and 146
       bits. The eye is 0.933, 0.927 and 0.921 UI against 0.933, 0.927 and 0.924 UI over the last
       period alone (0.827, 0.824 and 0.839 UI on the old window), and model_agreement is 0.04, 0.86
       and 0.52%. tests/test_lane_measure.py and tests/test_measure.py: start-up offsets of both
       signs, a clean stream, a start-up up to the last period, and inputs that must fail. Design
       notes, "Lane window on settled bits".
   * - R33
     - The real stage run was priced at 40 to 80 s, where about 100 bits of it cost 400 to 780 s in
       each model part of a CI run.
     - breaks the CI time target if unpriced
     - The run replaces the stage run and both driver windows and prints its CPU; the model part is
       made once a corner in a sign-off run.
     - cpu_real_stage_s 112 to 148 s at tt, 119 s at ss and 134 s at ff (``signoff sim
       signoff/dhape.toml model --corner C``), and the CPU table that CI prints.
   * - R40
     - The codes' effects do not add at the far end, and the crossings carry an even/odd offset, so
       the model's figures pick a w0 that the transistors punish.
     - breaks ddj_cut
     - R25 and R26 together. The pe bench runs (1, 0, 0), (0, 1, 0) and (0, 0, 1) beside zero and
       trained weights and prints the model's DDJ and the transistors' at each, with the even/odd
       offset.
     - ``signoff sim signoff/dhape.toml pe --corner tt``, transistor and model DDJ in ps: zero 5.87 and
       5.82, (1, 0, 0) 6.27 and 6.47, (0, 1, 0) 5.05 and 4.87, (0, 0, 1) 5.04 and 5.00, trained
       (0, 1, 1) 4.19 and 4.06. The model puts the codes in the transistors' order, except (0, 1, 0)
       and (0, 0, 1), which are 0.02 ps apart on transistors.
   * - R30
     - A clean-clone CI took 1 h 41 min on eight cores against its two-hour stop: four lanes of 2,285
       to 3,069 CPU s, pe 3,409, pw 3,461, zcal 3,055 at ff after a 4 ps fallback, and 22 minutes of
       faults, where the calibration fault reran the whole zcal bench at three corners.
     - blocks every change once CI is stopped
     - Solver studies of the lane, pe and pw, each change kept only within 1% of the bench's own
       figures at tt and ss (reltol 2e-3 and abstol 1e-10 on the lane, looser tolerances on pe and
       pw, a B-source ck8 in the model part's stage run). The ff calibration stop is removed: the
       StrongARM regenerates with a 2 ps time constant at ff, and a step of 4.9 ps through a decision
       lost Newton, so the bench paces every 5 ps through each evaluation, only after the edges where
       cmp_clk rises. The calibration fault now fails zcal_decisions, a row of our own on the 147 s
       zcal block bench at tt. The flow runs on a fixed three threads, so that its figures
       do not move with the machine (R41). The lane, the phase-emphasis bench and the model part's driver windows
       run the driver at fixed codes with its alike units and segments merged into parallel copies
       with m on every device, which leaves the circuit and its solution unchanged (pads within
       22 nV of the full netlist) and cuts those benches to about a third.
     - Clean-clone ``.ci/run`` at dc22d87: 4622 s of wall time (spec 3933 s, faults 585 s), CPU
       table printed by CI (lanes 2,389 to 2,859 s, pe 3,355, pw 3,277, zcal 954 to 2,136 with no
       fallback, zcal_block 147, flow 1,698). Under the two-hour stop, over the hour we aim at. Design notes, "Run time of the long benches" and "Calibration
       bench at every corner". Clean-clone ``.ci/run`` at add3e8a, on six of eight cores while a
       two-core run held the other two: 4239 s (spec 3523 s, faults 617 s), 17,146 CPU s of spec
       benches, lanes 883 to 1,204 s with every figure as at dc22d87, pe 1,258, zcal 1,005 to
       2,081, SIGNOFF OPEN. The landing CI of 86958bd passed in 2698 s. ``signoff run -j 2`` on a
       clone of add3e8a pinned to two cores: 9759 s with the build (spec 8448 s, faults 1304 s),
       SIGNOFF OPEN on the same items, past the two-hour stop. Design notes, "Driver
       merged by class in the coded benches". With the calibration loop, the model part's stage run
       and the zero-weight pe run each beside the runs that do not need them, the clean-clone
       ``.ci/run`` at 74713a7 on eight free cores took 2829 s (spec 2173 s, faults 537 s), 15,121
       CPU s of spec benches, SIGNOFF OPEN on the same items; design notes, "Independent runs side
       by side".
       Clean-clone ``.ci/run`` at 8a68c29 on this machine's eight idle cores, with the weight bench
       in decks of two seeds and one model part a corner: 2083 s (spec 1552 s, faults 494 s), 8,551
       CPU s of spec benches, SIGNOFF OPEN on ddj_cut and the listed layout fault. The landing CI of
       the same commit took 3559 s.
   * - R34
     - The run-time table priced pe at 900 s and pw at 600 s, where CI measured 3,409 and 3,461 s.
     - breaks the CI time target
     - pe and pw got the lane's solver study. On pw, behavioural sources and longer steps moved
       step_min by 3.4 to 12%, because the breakpoints put every clock edge on the same time grid,
       so only abstol 10 nA and vntol 1 mV were kept. On pe, looser tolerances cut 8.8% of the
       iterations with both DDJs within 0.1%.
     - ``make pw CORNER=ss``: 2764 CPU s against 3339, step_max 1.893 ps, step_min 1.027 ps, span
       16.83 ps. ``make pe``: 2853 CPU s against 3391, DDJ 7.121 and 6.991 ps, same trained codes.
       In the clean-clone CI with eight benches sharing the machine, 3,277 and 3,355 s, above the
       2,000 s targets. With the merged driver, pe took 1,258 CPU s in the clean-clone CI at
       add3e8a with both DDJs as before, and 1,156 s at 74713a7; pw, which has no driver, took 3,240
       s and then 2,853 s, and 1,594 s in decks of two seeds in the clean-clone CI at 8a68c29 on an
       idle machine, still above its target.
   * - R31
     - With K = 58 the ff pull-down code 1 gave 38.1 mV of bridge signal in CAL_DOWN, so a 38 mV
       pmos-pair offset would pin a search at code 0 at ff.
     - degrades margin
     - K = 56 and N = 150 (R22).
     - ``make zcal CORNER=C``: the bridge signal at code 1 and at code 150, both legs, every corner
       (design notes and doc/calibration.md).
   * - R32
     - No segment choice meets 0.3 dB at every code, because the post conductance is deemph·K/16
       plus whole units.
     - the plan's own check fails for any decoder
     - The rows keep the post conductance within half a unit (R21). At the register code the level
       holds within 0.3 dB from c = 9 up on linear legs.
     - As R21. On our legs the codes 11 and 24 reached +0.33 dB with the earlier register row
       (driver_level on signoff/pending).
   * - R41
     - The layout fault crowds 517 pins (605 on the 8-bit trim) onto an edge of 359 slots, so the pin
       placer stops the flow, no row gets a figure, and a crash is no catch.
     - the specification's layout fault is missing
     - A slip that still routes: flow_die_height types the die 360 µm tall with the core left as it
       was, which leaves the driver-leg pins 326 µm above the rows. The crowded-pins case stays as a
       listed miss. The flow now runs on a fixed three threads, so a fault's figure does not depend on
       the machine.
     - ``python3 flow/flow.py --rundir DIR`` on three threads in a copy patched with
       tests/faults/flow_die_height.patch: slow setup slack −257.0 ps against +58.3 ps on the clean
       tree, fast setup −60.3 ps, no route violation, so flow_setup_slow fails. In the faults check
       of the clean-clone ``.ci/run`` at 8a68c29 it was caught by flow_setup_slow at −256.963 ps,
       and flow_rvt_only at −0.318 ps. Design notes, "Logic flow".
   * - R42
     - The geometric mean of the two swapped searches cancels the comparator offset only when the
       other replica follows the searched one. With the pull-down replica at the mid code in CAL_UP
       and the pull-up at its kept code in CAL_DOWN, the bridge signal followed the loop's
       conductance and not the leg's, and the 30 mV seed's kept leg landed at 48.5 Ω at tt and
       48.6 Ω at ss.
     - degrades margin on leg_impedance_low and trim_range_down
     - In both searches both replicas take the trial code (cal_pd follows cal_pu), so the loop is
       Z(c) + R + Z(c), the signal is (vdd/3)(g − 1)/(g + 1) with g = R/2Z, and the mean is exact up
       to the pull-up to pull-down unit mismatch. The CAL_UP drop is vdd/4 at balance. The model's
       zcal solves the bridge from both codes and follows without change.
     - ``make zcal CORNER=C`` at 7231abe (schematic, offset seed co-simulated, eight seeds on the
       model): legs 49.43 to 50.41 Ω (tt), 50.01 to 50.15 Ω (ss) and 49.46 to 50.39 Ω (ff) over
       nine seeds, every kept code the offset-free code of its bridge or one below it, largest error
       +1.27% (ff). The offset seed keeps 49.43 and 49.92 Ω at tt, 50.15 and 50.01 Ω at ss, 49.76
       and 49.46 Ω at ff. The least signal at code 1 or 150 is 40.76 mV (pull-up at code 1, ff),
       against 38.0 mV of four sigma of the nmos pair, and the CAL_UP drop is 0.247 to 0.250·vdd.
       ``signoff sim signoff/dhape.toml logic``: 0 failures, and 10 with the arithmetic-mean fault.
       ``make zcal-block``: 0 wrong decisions of 8, and 8 of 8 with the swap fault. ``make flow`` at
       acab30f: setup and hold slack 54.9 and 61.2 ps slow, 392.4 and 22.8 ps fast, no route
       violation. Design notes, "Offset-exact calibration".
   * - R43
     - The model part was made once a corner and read by the lane, model and phase-emphasis benches
       through a keyed folder under a lock, so a row's figure depended on which bench ran first, a
       bench waiting on the lock held its sign-off job, and a bench run alone did not repeat the run
       that was judged.
     - breaks the project's run rules
     - dhape/shared_part.py, its lock and its tests are removed, and every bench makes the part in its
       own run folder. The phase-emphasis bench's three single-weight runs moved to ``make pe-single``.
     - tools/bench_cpu.py prints each bench's model part (cpu_model_s) beside its total in CI's CPU
       table. The clean-clone ``.ci/run`` of the tree committed as 52890df took 1841 s, with 8,575 CPU s of benches, of
       which 1,758 s are the eight model parts. Design notes, "Every bench makes its own model part".
   * - R44
     - The model part's checks stopped or skipped instead of reporting. The level check had been
       widened from 5% to 8% after ss with doubled wires reached 5.4%, the cursor check that found no
       clean crossing printed "not made" with no row reading it, and with the post tap miswired the
       level check stopped the model bench, so model_eye_width got no figure.
     - breaks the specification's fault set
     - Each check is a printed figure with rows of its own for the model bench, the lane and the
       phase-emphasis bench (cursor difference at most 0.2 ps, level within ±5%), a check that cannot
       be made gives no figure, and the part goes on to the model's eye. The drift was the transition
       level, which the run never holds, so the fit trades main's step against post's as the edges
       slow, and a DC reference taken at the mean code, 2% off the run's own codes at ss. The check
       now holds the fit's steady level against the DC bench at the run's own codes.
     - ``signoff sim signoff/dhape.toml model --corner C``: steady level −0.80%, −0.63% and −0.68% at
       tt, ss and ff and −0.48% at ss with doubled wires, cursor difference 0.054 to 0.157 ps. With
       tests/faults/driver_post_tap.patch in a copy, model_eye_width reads 0.1425 UI at ss (missed),
       and the faults check of the clean-clone ``.ci/run`` of the tree committed as 52890df caught it there. Design notes,
       "Checks of the model part".
   * - R35
     - A receiver that starts on any falling edge, never checks its start bit and takes even parity
       accepts wrong margins. A one-clock glitch 12.5 clocks before a frame of margin 102 gives
       accepted reports of 53 and 95, and an idle line with a glitch reads valid with margin 255.
       With W = 64 the 16-clock gap is shorter than the runs of ones inside a frame, so the receiver
       keeps misframing.
     - breaks the feature (a wrong code kept)
     - rtl/bc_rx.sv takes the start sample low, odd parity and a stop bit, arms its start detector
       after 40 clocks of high line (the longest run of ones in a frame is 36), and votes each bit
       from three samples one clock apart about its middle. W = 96 leaves the stop bit and 48 clocks
       of gap. The 40 clocks are counted on the voted line, because on raw samples a glitch 8 to 45
       clocks into the gap disarmed the detector and cost the frame behind it.
     - tests/cases/bc_rx_tb.sv (pytest): all 512 reports clean, a dropped start bit, each flipped
       bit and a glitch at every one of the 96 clocks of a frame and its gap. ``signoff sim
       signoff/dhape.toml logic``: the glitch (one in the frame and one in the gap of every window),
       dropped-start and flipped-bit cases keep the codes of clean frames, 0 failures. With
       tests/faults/bc_parity_even.patch in a copy, 68 failures. Design notes, "Back-channel
       receiver".
   * - R36
     - The model's driver held levels for deemph 0, the register code and its neighbours only, so a
       search reaching deemph 1 stopped the model, and code 5 stood on window-fitted levels while 4
       and 6 stood on DC levels, a bias of 0.3 to 1.1 dB by corner.
     - breaks the feature's verification
     - For a search the model part measures every deemph code on the driver DC bench at the
       calibrated trim codes and writes a parameter file of its own with all eight on DC levels. The
       model bench's parameter file is unchanged.
     - ``signoff sim signoff/dhape.toml search --corner tt`` (model): SEARCH ends in RUN with
       found_valid, the kept pair 5, 0, 1, 1 at 0.925 UI, equal to the register pair. ``make search
       CHANNEL=short`` and ``CHANNEL=long`` reach deemph 4 and 5 and keep pairs 0.046 and 0.004 UI
       above the register pair. tests/test_search.py holds a missing code as a stop.
   * - R37
     - The plan tried only the codes beside the best code at zero weights, so the register code with
       its trained weights was never a candidate. "One code either side" wraps at 0 and 7 in three
       bits, and with every report invalid, ties sent the search to deemph 0 with no flag.
     - degrades margin
     - The register code with TRAIN's weights is the incumbent, every other code is tried at those
       weights, a code that wins strictly is retrained, ties go to the register code, and a best
       margin of zero ends in ERROR. That is 31 trials, or 55 when another code is retrained.
     - ``signoff sim signoff/dhape.toml logic``: scripted tables that favour the register code,
       another code and none, a retrain that only ties, register code 7 and no valid report, each
       trial checked against the bench's own model of the search. On the model, ``make search
       CHANNEL=long`` keeps a pair 0.021 UI below TRAIN at the link budget's code, because the sweep
       holds weights that over-equalise deemph 6. The rule stands as the plan gives it.
   * - R38
     - CTRL.search and force_codes acted as live selects on a CTRL written as one word, so preparing
       the next start in RUN moved the driver to an old found code, a wake write that cleared search
       woke on an untrained pair, and a write in SEARCH changed the driver mid-trial. WEIGHT and ZCODE
       writes were held only in TRAIN and calibration.
     - breaks the feature, degrades margin
     - The mode is latched at start, found_valid is set at the end of SEARCH, the driver takes found
       only under a latched search mode with found_valid, and WEIGHT and ZCODE writes are held in
       SEARCH.
     - ``signoff sim signoff/dhape.toml logic``: CTRL, WEIGHT and ZCODE writes in RUN, in IDLE and
       during SEARCH, with the driver's code lines checked after each.
   * - R39
     - The plan counted 26 trials, but TRAIN searches w0, w1, w2 and w0 again (24), so the search
       needs 31 to 56 and costs 170 to 310 CPU s on the model, and fault cases on the model would
       take about 700 s of the logic bench's 64.
     - breaks the CI time target if unpriced
     - Back-channel faults run against a scripted far end in the logic bench, and one SEARCH closes
       around the model at tt. The search as built takes 31 or 55 trials, since a retrain repeats
       all 24 of TRAIN's.
     - ``signoff sim signoff/dhape.toml logic``: 8,923 word clocks for 31 trials and 15,835 for 55
       on clean frames, and the bench went from 30.7 to 41.6 CPU s. The search bench takes 331 to
       443 CPU s, of which the model part it makes for itself is 230 to 310 s. CI's CPU table prints
       both.
