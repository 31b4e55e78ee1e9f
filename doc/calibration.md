# Impedance calibration

The logic (`dhape_ctrl` in rtl/) is built and closes the calibration loop on the real-number model's
`zcal`, in the logic bench and the model bench. The transistor calibration block (`zcal` with its
StrongARM) is not built yet. This note fixes the rules that the block must follow. Each rule came out
of a review case worked through the plan by hand, and each stays on signoff/pending until the part
that it governs is built and simulated.

## Structure

`zcal` holds three full-size replica legs, each the same segment leg and trim units as the driver
(per unit 3750 Ω with a 6-fin pmos_slvt for pull-up, 3750 Ω with a 4-fin nmos_slvt for pull-down).
The pull-up replica is compared with the off-chip 50 Ω reference resistor, which is precise and so
is not scaled by rfac. The pull-down replica is then compared with a second pull-up replica at the
code just found. A StrongARM comparator (lvt or slvt input pair) compares the divider node with a
reference from an equal resistor pair, through an input swap switch. The logic runs a 7-step binary
search with swap = 0 and again with swap = 1 (decision inverted), and keeps the geometric mean of the
two codes in conductance, c = round(√((K + c0)(K + c1))) − K. The replica legs are disabled after
calibration.

## Rules

- **Measuring point.** A leg is calibrated and judged at the drop that it carries in the driver, about
  vdd/4 (each leg carries about 3.5 mA into the 100 Ω load), not at vdd/2. At vdd/2 the transistor
  part of the leg has less gate drive, so a leg set to 50 Ω there reads about 10% low in the driver at
  ss (one trim unit: 7.3 kΩ at a vdd/2 drop, 6.6 kΩ at vdd/4). The reference divider of the comparator is therefore sized for a leg drop of vdd/4, and the leg
  impedance rows are measured on the driver's own legs at that drop.
- **Rail codes.** A search that ends on code 0 or code 127 sets cal_error and ends in ERROR. Code 112
  is a valid result: with K = 60, 50 Ω needs K + c of about 102 at tt, and a slow part with a 30 mV
  comparator offset needs about 176 on one of the two searches, which is code 112. The logic bench
  holds a case with a reference too low to reach (it must end in ERROR) and a search that ends at 112
  (it must pass).
- **Comparator timing.** The StrongARM evaluates on the rising edge of cmp_clk and holds its decision
  in an output latch while cmp_clk is high. The logic reads cmp_out, and then changes the code, on the
  word-clock edge that lowers cmp_clk, so the legs settle for half a comparator period before the next
  evaluation and the decision is read while it is held. The zcal bench is driven from the logic's own
  cmp_clk (by d_cosim), with a smaller divide ratio than eight where the run time needs it.
