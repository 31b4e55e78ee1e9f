# Impedance calibration

The logic (`dhape_ctrl` in rtl/) trims both sides of the driver against an off-chip 100 Ω reference
through the transistor block `zcal`. Each side has N = 150 trim units on top of K = 56 base units, so
a leg's conductance is u·(K + c) for a code c from 0 to 150, and code c enables units 0 to c − 1.
Code N enables every unit. The ZCODE register holds the two 8-bit codes as {zn, zp}.

## Structure

`zcal` holds one copy of the driver at D = 1 and deemph 0. Its pull-up on padp is the pull-up
replica and its pull-down on padn the pull-down replica, with the reference resistor between the two
pads, as a leg, the 100 Ω load and the other leg sit in the lane. The reference is precise and is
not scaled by rfac. With X on the pull-up side of the reference and Z on the pull-down side:

- CAL_UP compares X with the tap of a 1:2 divider from vdd to Z. The pull-up is half of the
  reference exactly when X = (2·vdd + Z)/3, whatever the pull-down code.
- CAL_DOWN compares Z with the tap of a 2:1 divider from X to ground. The pull-down is half of the
  reference exactly when Z = X/3.

A StrongARM with an nmos input pair for CAL_UP (common mode about 0.5 V) and a pmos pair for
CAL_DOWN (about 0.17 V), chosen by cal_leg, takes both levels with no divider in between, because
the bridge gives only about 2.2 mV per ohm of leg. The swap switch sits ahead of both pairs, so the
offset of the pair in use cancels over the two searches.

## Search

Each leg is searched twice by an 8-bit binary search, with cal_swap = 0 (code c0) and with
cal_swap = 1 and the decision inverted (code c1). Trial codes above N are clamped to N, so a search
pinned at the strong end finishes above N. In both searches both replicas take the trial code, so
the loop is Z(c) + R + Z(c), with R the 100 Ω reference, and the bridge signal is

    (vdd/3)(g − 1)/(g + 1),   g = R/2Z(c),

which depends on the searched leg's conductance alone (R42). An offset moves the two swapped searches
to reciprocal values of g, so the geometric mean of their results cancels it, up to the mismatch
between a pull-up and a pull-down unit at the same code. A search returns the code just below
balance, so the kept code is the geometric mean in conductance of the two midpoints:

    r = isqrt((2(K + c0) + 1)(2(K + c1) + 1)),   c = ((r + 1) >> 1) − K

For example c0 = 20 and c1 = 90 give r = 211 and c = 50. The replica legs are disabled once both
codes are kept.

## Rules

- **Measuring point.** A leg is calibrated and judged at the drop that it carries in the driver,
  about vdd/4. The leg impedance rows are measured on the driver's own legs with the 100 Ω load.
- **Rail codes.** A search that ends on code 0 or on N or above sets cal_error and ends in ERROR.
  A search ends on 0 only when code 1 still reads too strong, so the room on the weak side is read at
  code 1 and the room on the strong side at code N.
- **Offset.** The comparator's input-referred offset sigma is 9.5 mV on the nmos pair and 10.3 mV
  on the pmos pair (R22), so the design case is four sigma, 38 mV in CAL_UP and 41.2 mV in
  CAL_DOWN, about the plan's ±40 mV. The bridge signal at code 1 and at code N must exceed four
  sigma of the pair in use at every corner, on both legs.
- **Pull-up drop in CAL_UP.** The pull-down replica takes the pull-up's trial code, so at balance
  the loop is 50 Ω, R and about 50 Ω, and the pull-up carries vdd/4, as its leg does in the driver.
  The zcal bench prints that drop and the pull-up's impedance there against the same code at vdd/4.
  A second CAL_UP after CAL_DOWN is needed only if the two differ by more than 1%.
- **Comparator timing.** The StrongARM evaluates on the rising edge of cmp_clk and holds its
  decision in an output latch while cmp_clk is high. The logic reads cmp_out, and changes the code,
  on the word-clock edge that lowers cmp_clk, so the legs settle for half a comparator period
  before the next evaluation. The zcal bench runs the logic at a comparator period of two word
  clocks, and the logic bench keeps the divide-by-eight case.

## Benches

`make zcal CORNER=C` runs the real logic by d_cosim on the transistor `zcal` with the offset seed's
comparator (about 30 mV on each input pair), and the same logic in Icarus on the model's `zcal` for
that seed and eight mismatch seeds (delvtrand from a 10 mV sigma on every StrongARM device), each
at the trip points that its transistors give. The model's replica table comes from a driver DC run
at codes 0, 50, 100 and 150 at the corner. The same logic on the model with no offset gives the
model's offset-free codes. The transistor bridge is read at DC about the model's offset-free search
end, one code below and two above (a window that holds no balance moves on by three codes), and
the highest code that does not read too strong there is where a comparator without offset ends its
searches on the transistors. The driver's legs are then measured at every final and offset-free
code. It prints:

| Figure | Meaning |
|---|---|
| `NAME_up_c0`, `_c1`, `_kept` (and `_down_`) | searched and kept codes of each seed, from the transistors for the offset seed and from the model otherwise |
| `offset_up_model_c0`, `_model_c1`, `_model_kept` | the same on the model for the offset seed |
| `model_kept_error_codes` | largest difference of final codes between the transistors and the model |
| `free_up`, `free_up_ohm`, `free_up_model`, `free_up_model_ohm` (and `_down`) | offset-free kept code and its leg, on the transistor bridge and on the model |
| `free_model_error_codes` | offset-free code of the model less that of the transistors, farthest from zero over the legs |
| `NAME_up_kept_ohm`, `_free`, `_error_pct`, `_error_codes` (and `_down_`, `offset_up_model_`) | kept leg, the offset-free code on the same bridge, and the kept leg against the offset-free leg in percent and codes |
| `kept_error_pct`, `kept_error_codes` | the error farthest from zero over seeds and legs, each seed on its own bridge |
| `NAME_up_offset_mv` | trip point of the seed's input pair |
| `up_signal1_mv`, `up_signal_top_mv` (and `down_`) | bridge signal at code 1 and code N with both replicas there, cal_swap 0, positive when the leg is too strong |
| `up_four_sigma_mv`, `down_four_sigma_mv` | four sigma of the nmos and the pmos pair |
| `NAME_up_room1_mv`, `_room_top_mv` | the signal at code 1 and code N beyond the seed's offset, toward the side each end must read |
| `signal_min_mv`, `room_four_sigma_mv`, `room_min_mv` | least signal toward the side each end must read, least signal beyond four sigma of the pair in use, and least room beyond a seed's offset, over legs, ends and seeds |
| `NAME_up_calup_drop_v`, `_calup_drop_vdd`, `_calup_ohm`, `_quarter_ohm` | pull-up drop in CAL_UP at its kept code, in volts and as a fraction of vdd, and its impedance there and in the driver at about vdd/4 |
| `calup_error_pct` | difference of those two impedances farthest from zero over the seeds |
| `z_min_ohm`, `z_max_ohm` | leg impedance rows, every leg at its final code |
| `trim_step_max_pct`, `trim_down_pct`, `trim_up_pct` | step from code 0 to 1, and reach to codes 0 and N from the kept codes |
| `cpu_s` | CPU seconds of the bench with both of its processes |

The pull-up in CAL_UP is measured on a copy of the replica wired as in `zcal`, with the reference
between its pads and the pull-down at the pull-up's code, but without the bridge's dividers (about 0.3% of
the leg current). Its impedance there is compared with the same code in the driver DC bench, which
is the leg that the impedance rows measure, at a drop of about vdd/4.

`make zcal-block` runs the transistor `zcal` alone at tt on control lines from sources through
1 kΩ. It makes eight decisions five or six codes either side of the tt balance, both legs, cal_swap
0 and 1, and counts the wrong ones (row zcal_decisions). Both replicas take the searched code in
every decision, as the logic drives them.

## Results

Schematic figures from `make zcal CORNER=C` (`signoff sim signoff/dhape.toml zcal --corner C`) at
commit 7231abe. The offset seed's codes come from the co-simulated loop on transistors, the other
seeds' from the model's `zcal` at their transistor offsets. The offset-free codes on transistors
come from the bridge's operating points about balance, and those on the model from the logic on the
model's `zcal` with no offset.

| Figure | tt | ss | ff |
|---|---|---|---|
| Offset seed, pull-up c0, c1, kept (model) | 18, 85, 47 (18, 82, 46) | 36, 124, 73 (37, 122, 73) | 2, 53, 24 (3, 50, 24) |
| Offset seed, pull-down c0, c1, kept (model) | 75, 28, 49 (75, 27, 49) | 110, 47, 75 (111, 46, 75) | 47, 11, 28 (46, 11, 27) |
| Offset seed's trip points, nmos / pmos pair (mV) | −35.5 / +26.5 | −35.5 / +27.5 | −35.5 / +25.5 |
| Offset-free kept code, pull-up / pull-down, transistors (model) | 47 / 50 (46 / 49) | 74 / 76 (74 / 75) | 24 / 28 (24 / 28) |
| Offset seed's kept legs, pull-up / pull-down (Ω) | 49.43 / 49.92 | 50.15 / 50.01 | 49.76 / 49.46 |
| Offset seed's kept legs against the offset-free legs | +0.00% (0) / +0.96% (−1) | +0.78% (−1) / +0.77% (−1) | +0.00% (0) / +0.00% (0) |
| Eight seeds on the model, kept pull-up / pull-down | 45 or 46 / 48 or 49 | 73 / 75 | 23 or 24 / 27 |
| Largest kept leg error over the nine seeds (codes) | +0.99% (−1) | +0.78% (−1) | +1.27% (−1) |
| Bridge signal at code 1 and code 150, pull-up (mV) | −65.95, +78.60 | −85.61, +50.46 | −40.76, +107.66 |
| Bridge signal at code 1 and code 150, pull-down (mV) | −70.39, +76.31 | −89.37, +49.69 | −46.91, +104.73 |
| Least signal beyond four sigma of the pair in use (mV) | 27.95 | 8.49 | 2.76 |
| Least room beyond a seed's offset (mV) | 30.45 | 14.96 | 5.26 |
| Pull-up drop in CAL_UP at the offset seed's kept code | 0.247·vdd | 0.250·vdd | 0.247·vdd |
| Largest CAL_UP difference from the leg at vdd/4, over the seeds | 0.00% | 0.00% | 0.00% |
| Leg impedance, min to max (Ω) | 49.43 to 50.41 | 50.01 to 50.15 | 49.46 to 50.39 |
| Trim step, reach down, reach up (%) | 1.76, 49.2, 80.7 | 1.78, 36.7, 130.0 | 1.76, 59.3, 41.2 |
| Seeds ending in ERROR | 0 | 0 | 0 |
| CPU s (of which the co-simulated loop) | 940 (667) | 806 (649) | 996 (620) |

Every leg lands within 1.3% of the leg that a comparator without offset keeps on the same bridge,
and no kept code is more than one code from it. The one-code differences come from rounding. Each
search ends on a whole code, and the offset-free code is always the code just above balance, so a
kept code on the code just below balance reads one code off. The offset seed's legs stay within
0.96% of the offset-free legs at every corner.

In CAL_UP both replicas sit at the same code, which is the state in which the driver DC bench
measures the leg, so the pull-up's impedance at its CAL_UP drop equals its leg at vdd/4 and CAL_UP
runs once. Every bridge signal at code 1 and code 150 exceeds four sigma of the pair in use. The
least is the pull-up at code 1 at ff, 40.76 mV against 38.0 mV, so the offset seed's unswapped
pull-up search at ff ends on code 2, with 5.26 mV of room beyond its −35.5 mV offset at DC. At ff
three steps of the offset bisection stopped at 5 ps and ran again at 1 ps.

`make zcal-block` (`signoff sim signoff/dhape.toml zcal_block --corner tt`) at tt gave 0 wrong
decisions of 8, with at least 3.71 mV of bridge signal on the side each step must read (88 CPU s).
With the swap pair crossed (the zcal_swap_polarity fault, applied to a copy of the tree) it gave 8
wrong decisions of 8.
