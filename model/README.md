# Real-number model

The model is SystemVerilog with real-valued ports, written for Icarus Verilog (`iverilog -g2012`).
It has one module per analog block with the block's ports, plus the channel and the bench
receiver. `lane_model` joins them around the RTL `ser16to8` and the bench clocks, with the ports of
`dhape_ctrl`'s analog side. Compile it from the project root with
`iverilog -g2012 -c model/lane_model.f YOUR_BENCH.sv`.

## How it works

The far-end differential voltage is a sum of step responses, v(t) = Σ Δa_k·s(t − t_k).

- `ser2to1_pe` launches D[0] and D[−1] (main and post) on each ck8 edge after the stage latency of
  its direction and TCK pattern at zero weights, which holds the stage's own history dependence, plus
  half the phase offset on even bits (ck8 rising) and less half on odd bits (ck8 falling). On a
  transition it adds w_n's per-code delay for every TCK[n] = D[0] XNOR D[−(n+2)] that is set:
  t_k = t_ck8 + L[rising][TCK] ± φ/2 + Σ w_n·TCK[n]·step_n. Post leaves on the same select edge and
  follows main's edge by the lag the stage run measured for post's direction. While main holds,
  post leaves at a latency of its own, measured on those edges at zero weights. Either kind of post
  edge moves by post_same_shift when its D[−1] equals D[−3], because post's mux shares charge by
  its own same-phase previous bit as main's does on TCK[0]. Every edge is timed
  where a line and its complement cross (main and mainb, post and postb), because the driver takes
  each tap from both lines, and at tt a single line's rising and falling edges part by 3.6 ps that
  the pair does not show.
- `sst_driver` turns (main, post) into the pad level: the transition level when they differ and the
  steady level when they agree, at the deemph code (count of post segments) and the trim codes in
  use (mean of the pull-up and pull-down counts). Deemph 0 and the register code's neighbours take
  the driver DC bench's levels. The register code takes the levels fitted on the far end of the
  real stage run, because the DC bench's steady level is one the transient far end never reaches.
- `channel` records each change of the pad level as a step Δa_k at time t_k and evaluates v(t) at
  any instant the receiver asks for, with the rising or falling response s. Up to 1.6 ns past the
  response's 1% point every step is summed from the table. Older steps fold into eight exponential
  states (time constants 0.1 to 12.8 ns) fitted to the settling tail when the file is read.
- `rx` slices v once a UI, finds each crossing between two samples of opposite sign by a bracketing
  search, and re-centres itself on the mean crossing of every eight-word window. It reports the
  window's eye width as `rx_margin` (1/256 UI), words of decided bits (first bit in bit 0), and bit
  errors against PRBS7 once its check has locked. Its figure window gives the eye as
  dhape/measure.py defines it: width (UI − crossing spread)/UI and height at the centre phase.
- `zcal` solves the bridge (pull-up replica, Rref, pull-down replica between the rails) and its
  `strongarm` compares X with (2·vdd + Z)/3 (cal_leg = 0) or X/3 with Z (cal_leg = 1). cmp_out = 1
  means the leg under search is too strong, inverted when cal_swap = 1. The decision is taken on
  cmp_clk rising and held while it is high; cmp_out is x while cmp_clk or cal_en is low.
- `lane_model` resets `ser16to8` once at power-up, so the word clock runs through any later rst_n.
  Its rst_n holds the receiver's rx_valid and margin_valid low.
- `clkbuf` gates the branches to ser8to2 and ser2to1_pe with lane_en, retimed on each domain's own
  rising edge and passed by a latch open while that clock is low. CK2 into ser16to8 (and so the word
  clock) is never gated. The transistor clock buffer has no gate yet, so this gate is the planned
  one and exists only in the model.

## Bench settings

| Setting | Parameter of lane_model | Plusarg | Default |
|---|---|---|---|
| Parameter file | | `+params=FILE` | required |
| Reference resistor | `RREF_OHM` | `+rref_ohm=` | 100 |
| Comparator offset (volts, added to its positive input) | `CMP_OFFSET_V` | `+cmp_offset_v=` | 0 |
| Offset of the pmos pair (CAL_DOWN) when it differs | | `+cmp_offset_down_v=` | `+cmp_offset_v` |
| Stuck comparator (−1 working, 0 or 1 stuck) | `CMP_STUCK` | `+cmp_stuck=` | −1 |
| Dump of the pad level steps (time in ps, step in volts) | | `+steps=FILE` | none |

## Parameter file

Plain text, one item a line, `#` starts a comment. Times are in seconds, levels in volts.

| Line | Meaning |
|---|---|
| `vdd V` | supply of the corner |
| `clkbuf_delay S`, `ser8to2_delay S` | clock buffer delay, 8:2 output delay after its ck4 edge |
| `phase_offset S` | φ: how much later an even bit (ck8 rising) leaves than an odd bit (ck8 falling), each after its own edge of an ideal ck8, the stage's even-odd mismatch and ck8's duty error together |
| `post_rise_offset S`, `post_fall_offset S` | lag of a rising or falling post edge behind the main edge it leaves with |
| `post_hold_rise S`, `post_hold_fall S` | ck8 edge to a rising or falling post edge while main holds, at zero weights |
| `latency RISING TCK S` | ck8 edge to the crossing of main and mainb at zero weights, for rising (1) or falling (0) main and TCK = TCK[0] + 2·TCK[1] + 4·TCK[2] |
| `weight N CODE S` | added delay of an edge with TCK[N] set, at that code of wN against code 0 (8, 4 and 4 codes) |
| `z CODE UP DOWN` | replica leg impedance at the operating drop, codes 0 to 150 |
| `level DEEMPH CODE TRANSITION STEADY` | differential pad level into 100 Ω for D[0] = 1, codes 0 to 150 |
| `step_file NAME` | step response file, beside the parameter file |

The step response file has rows `time rise fall` from time zero in equal steps, time zero being
the crossing of main and mainb at the driver input. The values are far-end volts per volt of pad
level step. It must run until the response has settled, because its last row is taken as the final value. A
user's own channel (with driver and pads) is modelled by replacing this file.

`python3 bench/model.py --nominal DIR` writes both files from typed-in tt figures and a passive
channel run, with a 50 Ω source in place of the driver. That pair serves the logic bench and holds
no figure of the design. The model bench `python3 bench/model.py` writes them from this corner's
block benches.

## Model bench

`python3 bench/model.py` is the sign-off bench `model`, run at every corner. In its run folder it
measures the parameters on transistors, then runs `dhape_ctrl` on `lane_model` in Icarus.

| Step | What runs | Gives |
|---|---|---|
| Driver DC | `measure()` of bench/driver_dc.py at codes 0, 38, 75, 113 and 150, deemph 0 | leg impedances and the transition level, interpolated over every code |
| Calibration | dhape_ctrl on the model up to the end of CAL_DOWN | zp and zn |
| Levels | `measure()` at the calibrated code for the register deemph and its neighbours, then the link budget | steady levels of those codes, the budget's code on them |
| Real stage run | one transient of 127 bits: the clock buffer's ck8 branch, ser2to1_pe with its enables stepped through the weight codes, the driver at zp, zn and the register deemph, pads, channel and receiver, beside the levels step | latency per direction and TCK pattern and the phase offset (least squares on the zero-weight survey), per-code weight delays, post's lags and post_same_shift; the driver's edge shapes fitted on the pads' Thevenin source and replayed for 40 ns (step.txt); the register code's steady-to-transition ratio fitted at the far-end crossings and the level size by least squares; the cursor check |
| Logic on the model | calibration, training at the register deemph, 2560 bits of eye and error check, IDLE and wake | the figures below |

The receiver's eye is checked against the far end rebuilt in Python from the dumped steps, and the
error-rate estimate of model/link_budget.py runs on that rebuilt waveform. The lane bench can run
the whole part in its own run folder with `run(rundir, vdd, cfac, cwire)` from bench/model.py, which
returns the codes (zp, zn, w0, w1, w2, deemph), the figures, the parameter file and the eye window.

| Figure | Meaning |
|---|---|
| eye_width_ui, eye_height_mv, ddj_pp_ps | receiver's eye over the 2560 bits at the trained codes |
| wake_cycles | word clocks from the write that ends IDLE to the first of 64 error-free words in sync |
| ber_log10, rj_ps, noise_mv | estimated error rate and the random jitter and noise it assumes |
| zp, zn, w0, w1, w2, deemph | codes found by the logic and the register code |
| bits, errors | bits in the eye window, and those the receiver's PRBS7 check did not find right (all of them if it never locked) |
| eye_width_rebuilt_ui | eye width of the rebuilt far end |
| budget_deemph | code that the link budget picks on the measured levels (deemph 0, the register code and its neighbours) |
| z_up_ohm, z_down_ohm, level_transition_mv, level_steady_mv | legs at the calibrated codes and the register code's levels, from the DC bench |
| pe_latency_spread_ps, pe_additivity_ps, pe_post_skew_ps | 2:1 stage history spread at zero weights, the weights' miss of the sum on multi-TCK edges, post against main |
| pe_phase_offset_ps, pe_post_rise_offset_ps, pe_post_fall_offset_ps | phase offset φ and post lags of the parameter file |
| pe_post_hold_rise_ps, pe_post_hold_fall_ps | post latencies while main holds |
| pe_post_same_shift_ps | post_same_shift of the parameter file |
| source_transition_mv, level_error_pct | transition level of the pads' Thevenin source into 100 Ω on the real stage run, and its difference from the DC bench's (the bench stops beyond 5%) |
| window_transition_mv, window_steady_mv, window_crossing_spread_ps | register code's levels fitted on the real stage run, and the spread of the model's crossings about the run's there |
| source_level_ratio, source_fit_rms_mv, step_final_mismatch_pct | steady-to-transition ratio of the pads' Thevenin source, the edge fit's rms error, and how far the two responses settled apart |
| replay_error_mv | largest difference of the replayed far end from the run's own |
| cursorK_real_ps, cursorK_model_ps (K = 2 to 5), cursor_direction_*, cursor_parity_* | far-end cursor coefficients on the run's zero-weight survey, of the transistors and of the model rebuilt on the same bits |
| model_cursor_error_ps | largest difference of the two on cursors 2 to 5 (aim 0.2 ps at tt) |
| cpu_*_s, cpu_s | CPU seconds of each part and of the whole bench |

## Results

Figures of the model, from `make model CORNER=C` (that is `signoff sim signoff/dhape.toml model
--corner C`) at each corner, with the block benches on the schematic (junction areas, estimated wire
loads, no layout). The first column is the 8-bit trim (N = 150, K = 56) on the standard SST unit at
tt, before the real stage run replaced the stage run and the driver windows. The other three are
the 7-bit trim on the previous driver, each run in its own copy of the tree, and have not been run
again on the 8-bit trim. With the real stage run the part at tt trains (0, 1, 1) and gives an eye of
0.915 UI and 153.9 mVppd and 5.31 ps of DDJ in 204.5 CPU s (design notes, section "Real 2:1 stage in
the model part"). ss and ff have not been run on it.

| Figure | tt, 8-bit trim | tt, 7-bit | ss, 7-bit | ff, 7-bit |
|---|---|---|---|---|
| Eye width (UI) | 0.912 | 0.916 | 0.842 | 0.889 |
| Eye height (mVppd) | 156.9 | 158.0 | 131.4 | 180.6 |
| Crossing spread, DDJ (ps) | 5.48 | 5.24 | 9.86 | 6.94 |
| Wake (word clocks from the write that ends IDLE) | 9 | 9 | 9 | 9 |
| Error-rate estimate (log10), 0.5 ps rms jitter and 1 mV rms noise | −1231 | −1267 | −827 | −1479 |
| Bits in the eye window, errors | 2560, 0 | 2560, 0 | 2560, 0 | 2560, 0 |
| zp, zn | 46, 49 | 41, 43 | 71, 71 | 18, 21 |
| Legs at the kept codes, pull-up and pull-down (Ω) | 49.91, 49.92 | | | |
| w0, w1, w2 (trained) | 0, 2, 1 | 1, 2, 1 | 2, 2, 1 | 0, 1, 1 |
| deemph (register), and the link budget's code on measured levels | 5, 5 | 5, 5 | 5, 5 | 5, 5 |
| Levels at deemph 5 from the DC bench, transition and steady (mV) | 351.1, 132.5 | 349.0, 145.1 | 332.1, 137.7 | 368.0, 154.0 |
| Levels at deemph 5 from the de-emphasis window (mV), crossing spread left (ps) | 360.4, 134.4, 0.17 | 365.3, 143.9, 0.21 | 342.4, 137.0, 0.19 | 396.7, 146.0, 0.63 |
| 2:1 stage latency spread over TCK patterns at zero weights (ps) | 2.5 | 2.5 | 4.4 | 1.8 |
| Phase offset φ, post lag rising and falling (ps) | 1.03, 1.87, 0.33 | 1.03, 1.87, 0.33 | 2.36, 3.09, 0.41 | 0.40, 1.23, 0.23 |
| CPU seconds of the bench | 447 | 342 | 412 | 447 |

The error-rate estimate assumes Gaussian jitter and noise only, so its value far below 1e-12
says that the eye holds many standard deviations of margin, not that such a rate is proven; 2560
simulated bits prove none. With the driver's post tap wired to post (the fault
tests/faults/driver_post_tap.patch, applied to a copy of the tree, then `make model CORNER=ss`) the
de-emphasis window fits a steady level above the transition level (331.8 against 148.5 mV), and the
receiver gives an eye of 0.099 UI and 2.2 mVppd, the rebuilt far end 0.098 UI, 412 wrong decisions
in 2560 bits, and no wake within 1000 word clocks.
