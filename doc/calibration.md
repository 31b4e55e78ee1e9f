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
pinned at the strong end finishes above N. During CAL_UP the pull-down replica sits at the logic's
mid code (MID_CODE of `dhape_ctrl`), and during CAL_DOWN the pull-up sits at its kept code. A search
returns the code just below balance, so the kept code is the geometric mean in conductance of the
two midpoints:

    r = isqrt((2(K + c0) + 1)(2(K + c1) + 1)),   c = ((r + 1) >> 1) − K

For example c0 = 20 and c1 = 90 give r = 211 and c = 50. The replica legs are disabled once both
codes are kept.

## Rules

- **Measuring point.** A leg is calibrated and judged at the drop that it carries in the driver,
  about vdd/4. The leg impedance rows are measured on the driver's own legs with the 100 Ω load.
- **Rail codes.** A search that ends on code 0 or on N or above sets cal_error and ends in ERROR.
  A search ends on 0 only when code 1 still reads too strong, so the room on the weak side is read at
  code 1 and the room on the strong side at code N.
- **Offset.** The comparator's input-referred offset sigma is about 10 mV on either pair, so the
  design case is ±40 mV. The bridge signal at code 1 and at code N must exceed 40 mV at every
  corner, on both legs.
- **Pull-up drop in CAL_UP.** With the pull-down replica at the mid code rather than at 50 Ω, the
  pull-up carries more than vdd/4 while it is searched. The zcal bench prints that drop and the
  pull-up's impedance there against the same code at vdd/4. A second CAL_UP after CAL_DOWN is
  needed only if the two differ by more than 1%.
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
at codes 0, 50, 100 and 150 at the corner. The driver's legs are then measured at every final
code. It prints:

| Figure | Meaning |
|---|---|
| `NAME_up_c0`, `_c1`, `_kept` (and `_down_`) | searched and kept codes of each seed, from the transistors for the offset seed and from the model otherwise |
| `offset_up_model_c0`, `_model_c1`, `_model_kept` | the same on the model for the offset seed |
| `model_kept_error_codes` | largest difference of final codes between the transistors and the model |
| `NAME_up_offset_mv` | trip point of the seed's input pair |
| `NAME_up_signal1_mv`, `_signal_top_mv` | bridge signal at code 1 and code N, cal_swap 0, positive when the leg is too strong |
| `NAME_up_room1_mv`, `_room_top_mv` | that signal beyond the seed's offset, toward the side each end must read |
| `signal_min_mv`, `room_min_mv` | least of those over seeds, legs and ends |
| `NAME_up_calup_drop_v`, `_calup_ohm`, `_quarter_ohm` | pull-up drop in CAL_UP at its kept code, and its impedance there and in the driver at about vdd/4 |
| `calup_error_pct` | difference of those two impedances farthest from zero over the seeds |
| `z_min_ohm`, `z_max_ohm` | leg impedance rows, every leg at its final code |
| `trim_step_max_pct`, `trim_down_pct`, `trim_up_pct` | step from code 0 to 1, and reach to codes 0 and N from the kept codes |
| `cpu_s` | CPU seconds of the bench with both of its processes |

The pull-up in CAL_UP is measured on a copy of the replica wired as in `zcal`, with the reference
between its pads and the pull-down at the mid code, but without the bridge's dividers (about 0.3% of
the leg current). Its impedance there is compared with the same code in the driver DC bench, which
is the leg that the impedance rows measure, at a drop of about vdd/4.

`make zcal-block` runs the transistor `zcal` alone at tt on control lines from sources through
1 kΩ. It makes eight decisions five or six codes either side of the tt balance, both legs, cal_swap
0 and 1, and counts the wrong ones (row zcal_decisions). The pull-down sits at the logic's mid code
during the CAL_UP decisions.

## Results

Schematic figures from `make zcal CORNER=C` (`signoff sim signoff/dhape.toml zcal --corner C`). The
offset seed's codes come from the co-simulated loop on transistors, the other seeds' from the model's
`zcal` at their transistor offsets. The mid code of the logic is 75.

| Figure | tt | ss |
|---|---|---|
| Offset seed, pull-up c0, c1, kept (model) | 21, 85, 49 (21, 83, 48) | 39, 130, 77 (39, 127, 76) |
| Offset seed, pull-down c0, c1, kept (model) | 77, 29, 51 (77, 28, 50) | 113, 49, 78 (114, 47, 77) |
| Offset seed's trip points, nmos / pmos pair (mV) | −35.5 / +26.5 | −35.5 / +27.5 |
| Eight seeds on the model, kept pull-up / pull-down | 45 or 46 / 48 or 49 | 73 or 74 / 75 |
| Bridge signal at code 1 and code 150, pull-up (mV) | −80.9, +71.5 | −107.4, +45.2 |
| Bridge signal at code 1 and code 150, pull-down (mV) | −82.7 to −82.0, +65.1 to +65.8 | −111.5 to −110.9, +44.5 to +44.9 |
| Least room beyond the offset (mV) | 36.0 | 9.7 |
| Pull-up drop in CAL_UP at the offset seed's kept code, and its impedance against vdd/4 | 0.258·vdd, +0.02% | 0.245·vdd, −0.02% |
| Largest CAL_UP difference over the seeds | +0.04% | −0.02% |
| Leg impedance, min to max (Ω) | 48.48 to 50.41 | 48.64 to 50.15 |
| Trim step, reach down, reach up (%) | 1.76, 48.2, 80.7 | 1.78, 35.3, 130.0 |
| Seeds ending in ERROR | 0 | 0 |
| CPU s (of which the co-simulated loop) | 2417 (1755) | 2125 (1773) |

The CAL_UP difference stays far below 1%, so CAL_UP runs once. Every bridge signal at code 1 and
code 150 exceeds 40 mV at both corners. The least room is on the offset seed's swapped pull-up
search toward code 150 at ss.

`make zcal-block` at tt gave 0 wrong decisions of 8, with at least 3.8 mV of bridge signal on the
side each step must read (171 CPU s). With the swap pair crossed (the zcal_swap_polarity fault) the
first run stopped in the first CAL_DOWN decision, and the 4 ps rerun gave 8 wrong decisions of 8.
