Design review
=============

Before design work, concrete cases were worked through the plan by hand, from the specification, the
limits and the plan alone, without simulation. A second reading of the plan added three cases (S1 to
S3). The table keeps each finding, what was done about it and the run that covers it. Figures are
from the schematic. A run named "not built yet" stands on signoff/pending.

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
       (TCK 111). The pw bench is not built yet.
   * - R3
     - Loaded nodes with a 43 ps time constant at ss do not settle in the idle half, so an edge after a
       full-code edge leaves early.
     - degrades margin, can break weight_step
     - Three loaded nodes per line with time constants under 10 ps, enables changed only while the line
       rests.
     - ``make pe2to1``: within one TCK class, full-weight delays spread by at most 0.3 ps at ss whatever
       the previous edge. The alternating-code run of the pw bench is not built yet.
   * - R4
     - A trim range that puts code 0 near 56 Ω at ff pins one swapped search at a rail on most seeds.
     - breaks leg_impedance rows and prbs_all at ff
     - Eight units per segment leg (codes 0 to 127), code 0 at least 80 Ω and code 127 at most 27 Ω at
       tt, reference resistor not scaled, a rail code sets cal_error.
     - ``make driver-dc CORNER=tt``: 80.9 Ω at code 0, 26.1 Ω at code 127, 50 Ω at code 38 (pull-up)
       and 39 (pull-down), largest step 1.60%. The zcal bench and its seeds are not built yet.
   * - R5
     - The arithmetic mean of the swapped codes reads up to 5% low on the pull-down at a 30 mV offset.
     - degrades margin on leg_impedance_low
     - Geometric mean in conductance, c = round(√((K + c0)(K + c1))) − K.
     - Logic bench case (20, 60) with K = 67 giving 38: not built yet.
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
     - ``make driver-tran CORNER=ss``: 45.9 fF per pad at code 67 (48 fF at code 77) from an 8 GHz AC
       run, without junction areas. The rl bench is not built yet.
   * - R8
     - A weight unit on an ideal capacitor grows past 2 ps at ss.
     - breaks weight_step
     - Units are switched MOS gate loads.
     - ``make pe2to1 CORNER=ss``: largest step 1.65 ps, smallest 1.14 ps, span 17.5 ps, nominal devices
       only. The pw bench over mismatch seeds is not built yet.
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
     - One-unit DC sweep of the pad voltage at ss, run by hand in a scratch deck. zcal is not built
       yet; the rule is in the calibration note.
   * - S2
     - The plan's logic section ends in ERROR at code 112, while the driver section makes 0 and 127 the
       rails. A reference stuck low then passes, and a slow part with offset that needs 112 fails.
     - breaks logic_cal_failure_case and leg_impedance at ss
     - Only codes 0 and 127 are errors. Logic bench cases for a reference too low and for a search
       ending at 112.
     - Not built yet; the rule is in the calibration note.
   * - S3
     - The plan does not say when cmp_out is read. Read on the edge that raises cmp_clk, the StrongARM is
       in precharge, and the zcal bench with its own 1 GHz clock hides it.
     - breaks calibration
     - cmp_out is read, and the code changed, on the word-clock edge that lowers cmp_clk, with an output
       latch on the comparator. The zcal bench runs from the logic's own cmp_clk.
     - Not built yet; the rule is in the calibration note.
