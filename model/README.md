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
  A search run holds all eight codes on the DC bench's levels, the register code's included,
  because a search that compared codes on levels of two kinds would pick the kind, not the code.
- `channel` records each change of the pad level as a step Δa_k at time t_k and evaluates v(t) at
  any instant the receiver asks for, with the rising or falling response s. Up to 1.6 ns past the
  response's 1% point every step is summed from the table. Older steps fold into eight exponential
  states (time constants 0.1 to 12.8 ns) fitted to the settling tail when the file is read.
- `rx` slices v once a UI, finds each crossing between two samples of opposite sign by a bracketing
  search, and re-centres itself on the mean crossing of every eight-word window. It reports the
  window's eye width as `rx_margin` (1/256 UI), words of decided bits (first bit in bit 0), and bit
  errors against PRBS7 once its check has locked. Its figure window gives the eye as
  dhape/measure.py defines it: width (UI − crossing spread)/UI and height at the centre phase.
  For the back-channel it also reports, on every word clock, the worst eye width of the eight-word
  windows that began within the last W = 96 word clocks (`report_margin`), valid when there are at
  least eleven of them and the check was locked at every bit of them (`report_valid`). The worst
  rather than the mean, because the far end's errors come from its narrowest eye. A window begun
  before those W word clocks may hold bits sent on the codes before a change, so it never counts.
- `bc_tx` (the far end's framer, model/bc_tx.sv) frames the receiver's report at the end of every
  window of W word clocks onto `lane_model`'s `bc_out`, which a bench connects to `dhape_ctrl`'s
  `bc_in`. Its faults are chosen by plusargs, listed in the file, and are off by default.
- `zcal` solves the bridge (pull-up replica, Rref, pull-down replica between the rails) and its
  `strongarm` compares X with (2·vdd + Z)/3 (cal_leg = 0) or X/3 with Z (cal_leg = 1). cmp_out = 1
  means the leg under search is too strong, inverted when cal_swap = 1. The decision is taken on
  cmp_clk rising and held while it is high; cmp_out is x while cmp_clk or cal_en is low.
- `lane_model` resets `ser16to8` once at power-up, so the word clock runs through any later rst_n.
  Its rst_n holds the receiver's rx_valid, margin_valid and report_valid low.
- `clkbuf` gates the branches to ser8to2 and ser2to1_pe with lane_en, retimed on each domain's own
  rising edge and passed by a latch open while that clock is low. CK2 into ser16to8 (and so the word
  clock) is never gated. The transistor clock buffer (spice/clkbuf.sp) has the same gate, and `make
  clkbuf-idle CORNER=C` runs it on transistors.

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
| Levels | `measure()` at the calibrated codes, each side at its own, for the register deemph and its neighbours, then the link budget | steady levels of those codes, the budget's code on them |
| Real stage run | one transient of 127 bits: the clock buffer's ck8 branch, ser2to1_pe with its enables stepped through the weight codes, the driver at zp, zn and the register deemph, pads, channel and receiver, beside the levels step | latency per direction and TCK pattern and the phase offset (least squares on the zero-weight survey), per-code weight delays, post's lags and post_same_shift; the driver's edge shapes fitted on the pads' Thevenin source and replayed for 40 ns (step.txt); the register code's steady-to-transition ratio fitted at the far-end crossings and the level size by least squares; the cursor and level checks |
| Logic on the model | calibration, training at the register deemph, 2560 bits of eye and error check, IDLE and wake | the figures below |

The receiver's eye is checked against the far end rebuilt in Python from the dumped steps, and the
error-rate estimate of model/link_budget.py runs on that rebuilt waveform. The lane and the
phase-emphasis bench each make the whole part in their own run folder with `part(rundir, vdd, cfac,
cwire)` from bench/model.py, in the folder model_part, and it returns the codes (zp, zn, w0, w1, w2,
deemph), the figures, the parameter file and the eye window. No bench reads another's part. The
part runs its passive channel runs, the real stage run and the link budget on the channel netlist it
is given, ours unless a bench names channel/channel_short.sp or channel/channel_long.sp.

The part has two checks, and every bench that runs it prints both, each read by a row of its own.
The cursor check rebuilds the model's far end on the real stage run's own bits and compares their
cursors 2 to 5 (at most 0.2 ps apart). The level check holds the steady level of the real run's
Thevenin source against the DC bench's at the same codes (within ±5%). The run never holds the
transition level, because post's edge follows every main edge one UI later, so that level is printed
with no limit. A check that cannot be made prints why and no figure, so its row fails, and the part
goes on to the model's eye.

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
| source_transition_mv, source_steady_mv | transition and steady level of the pads' Thevenin source into 100 Ω on the real stage run, from the edge fit |
| steady_level_error_pct | the level check: source_steady_mv against the DC bench's steady level at the same codes (rows part_level_*, within ±5%) |
| window_transition_mv, window_steady_mv, window_crossing_spread_ps | register code's levels fitted on the real stage run, and the spread of the model's crossings about the run's there |
| source_level_ratio, source_fit_rms_mv, step_final_mismatch_pct | steady-to-transition ratio of the pads' Thevenin source, the edge fit's rms error, and how far the two responses settled apart |
| replay_error_mv | largest difference of the replayed far end from the run's own |
| cursorK_real_ps, cursorK_model_ps (K = 2 to 5), cursor_direction_*, cursor_parity_* | far-end cursor coefficients on the run's zero-weight survey, of the transistors and of the model rebuilt on the same bits |
| model_cursor_error_ps | the cursor check: largest difference of the two on cursors 2 to 5 (rows part_cursor_*, at most 0.2 ps) |
| cpu_*_s, cpu_model_s, cpu_s | CPU seconds of each step, of the model part and of the whole bench |

## Results

Figures of the model from the model bench in the sign-off run of .ci/run on a clean clone of the
tree committed as 52890df (`make model CORNER=C` runs the same bench; the release run on 2905b51
gives the same eye, height, wake, error-rate estimate, codes and the two checks), with the block
benches and the real stage run on the schematic (junction areas, estimated wire loads, no layout), on the 8-bit trim (N = 150,
K = 56) and the offset-exact calibration.

| Figure | tt | ss | ff |
|---|---|---|---|
| Eye width (UI) | 0.932 | 0.919 | 0.916 |
| Eye height (mVppd) | 158.1 | 143.1 | 167.8 |
| Crossing spread, DDJ (ps) | 4.22 | 5.06 | 5.26 |
| Wake (word clocks from the write that ends IDLE) | 9 | 9 | 9 |
| Error-rate estimate (log10), 0.5 ps rms jitter and 1 mV rms noise | −1265 | −1037 | −1413 |
| Bits in the eye window, errors | 2560, 0 | 2560, 0 | 2560, 0 |
| zp, zn | 46, 49 | 74, 76 | 24, 28 |
| Legs at the kept codes, pull-up and pull-down (Ω) | 49.91, 49.92 | 49.76, 49.62 | 49.76, 49.45 |
| w0, w1, w2 (trained) | 0, 1, 1 | 1, 0, 1 | 0, 1, 1 |
| deemph (register), and the link budget's code on measured levels | 5, 5 | 5, 5 | 5, 5 |
| Levels at deemph 5 from the DC bench at zp/zn, transition and steady (mV) | 350.3, 134.5 | 333.5, 125.9 | 368.9, 135.6 |
| Levels at deemph 5 fitted on the real stage run (mV), crossing spread left (ps) | 363.4, 134.1, 0.11 | 353.7, 126.3, 0.39 | 375.5, 134.8, 0.18 |
| Level check: the run's steady source level against the DC bench | −0.80% | −0.63% | −0.68% |
| Cursor check: largest cursor 2 to 5 difference (ps) | 0.054 | 0.093 | 0.072 |
| 2:1 stage latency spread over TCK patterns at zero weights (ps) | 2.5 | 4.2 | 1.7 |
| Phase offset φ, post lag rising and falling, post_same_shift (ps) | 0.44, 2.24, 2.28, −2.28 | −0.30, 3.84, 3.92, −4.00 | 0.47, 1.45, 1.47, −1.47 |
| CPU seconds of the bench | 216 | 164 | 254 |

The error-rate estimate assumes Gaussian jitter and noise only, so its value far below 1e-12
says that the eye holds many standard deviations of margin, not that such a rate is proven; 2560
simulated bits prove none. With the driver's post tap wired to post (the fault
tests/faults/driver_post_tap.patch, applied to a copy of the tree by the faults check of the same
run), the model bench at ss runs to the end: the cursor check is not made, and the model gives an
eye of 0.1425 UI, so model_eye_width fails and the fault is caught.

## Search bench

`python3 bench/search.py` is the sign-off bench `search`, run at tt on our channel. It makes the
model part in its run folder with the driver DC bench at every deemph code, and stops before the
logic runs on the model. The part's second parameter file, params_search.txt, holds all eight codes
at the calibrated trim codes on the DC bench's levels. Three logic runs on bench/model_search_tb.sv
follow, each from reset through calibration, with `dhape_ctrl`'s bc_in on `lane_model`'s bc_out.

| Run | What runs | Gives |
|---|---|---|
| search | SEARCH from the register deemph (5) | state, BCSTAT, the kept pair, word clocks in SEARCH, the margin at the kept pair |
| train_register | TRAIN at the register deemph | its weights and the margin there |
| train_budget | TRAIN at the link budget's code on the same levels, only where it is not the register code | its weights and the margin there |

The margin of a run is the mean of four of the receiver's reports, the figure that `bc_tx` frames,
read once every W word clocks from W + S word clocks after the sequencer reaches RUN. A run that
does not reach RUN, or has a report that is not valid, gives no margin, and a search that keeps no
pair gives no word count, so their rows fail. `make search CHANNEL=short|ours|long` runs the bench
at tt on that channel through the sign-off parameter channel_db, the channel's nominal loss at
8 GHz (8, 14 or 18), since a sign-off parameter is a number.

| Figure | Meaning |
|---|---|
| search_state, found_valid, bc_timeout, bc_frame_errors | STATUS state after the search (RUN is 4) and BCSTAT |
| found_deemph, found_w0, found_w1, found_w2 | the kept pair |
| search_cycles | word clocks in SEARCH (row at most 19,300), given only when a pair was kept |
| register_deemph, register_w0, register_w1, register_w2 | register code and the weights that TRAIN finds there |
| budget_deemph, budget_w0, budget_w1, budget_w2 | link budget's code on the eight DC levels and the weights that TRAIN finds there |
| search_margin_ui, register_margin_ui, budget_margin_ui | far end's margin at each pair |
| search_gain_ui, search_gain_over_budget_ui | margin at the kept pair less that at the register pair (row at least 0) and at the budget's pair |
| budget_loss_db_8g | loss of one line of the link with both pads between 50 Ω ends, at 8 GHz |
| model_cursor_error_ps, steady_level_error_pct | the part's two checks (rows part_cursor_search and part_level_search) |
| cpu_model_s, cpu_search_s, cpu_s | CPU seconds of the part, of the three logic runs and of the whole bench |

## Search results

Figures of the model (block benches and the real stage run on the schematic) at tt, from `make
search CHANNEL=short` and `make search CHANNEL=long`, and for our channel from the bench as sign-off
runs it, `signoff sim signoff/dhape.toml search --corner tt`, which gives the same figures as `make
search CHANNEL=ours`. The margins are the far end's reports in UI, at 1/256 UI a count.

| Figure | short | ours | long |
|---|---|---|---|
| Loss at 8 GHz, one line with both pads (dB) | 8.18 | 14.22 | 18.27 |
| Kept pair: deemph, w0, w1, w2 | 4, 0, 1, 1 | 5, 0, 1, 1 | 5, 5, 2, 2 |
| Margin at the kept pair (UI) | 0.953 | 0.925 | 0.863 |
| Link budget's code, TRAIN's weights there | 3, 2, 1, 1 | 5, 0, 1, 1 | 6, 0, 0, 0 |
| Margin at the budget's code with trained weights (UI) | 0.949 | 0.925 | 0.885 |
| Register code (5), TRAIN's weights there | 5, 0, 0, 0 | 5, 0, 1, 1 | 5, 4, 1, 2 |
| Margin at the register code with trained weights (UI) | 0.907 | 0.925 | 0.859 |
| Kept pair less the register pair (UI) | +0.046 | 0 | +0.004 |
| Kept pair less the budget's pair (UI) | +0.004 | 0 | −0.021 |
| Word clocks in SEARCH, BCSTAT errors, timeout | 15,875, 0, 0 | 8,963, 0, 0 | 8,963, 0, 0 |
| Part checks: cursor difference (ps), steady level (%) | 0.043, −0.79 | 0.054, −0.80 | 0.062, −0.78 |
| CPU seconds of the bench (part, logic runs) | 436 (219, 217) | 443 (308, 134) | 407 (258, 149) |

Every search ends in RUN with found_valid set, and keeps a pair at least as good as the register
code with trained weights. On the short channel it moves to deemph 4 and retrains there (55 trials).
On the long channel it misses the link budget's code by 0.021 UI. Its sweep holds the weights
trained at the register code (w0 = 5, w1 = 2, w2 = 2), which add phase emphasis that deemph 6 no
longer needs, so deemph 6 reports 186/256 there against the incumbent's 221/256 and is never
retrained. TRAIN at deemph 6 keeps zero weights and reports 226/256 (0.885 UI). The search does what
the architecture (Back-channel tap search) asks of it. A sweep at zero weights would have seen
deemph 6 above the incumbent and retrained there.


The lane on transistors (schematic) at the codes that SEARCH keeps on the long channel, from `make
lane-search CHANNEL=long` at tt (`signoff sim signoff/dhape.toml lane --corner tt --at channel_db=18
--at search=1 --at cwire=0.15e-15`), run once. Its model part is the search bench's on the long
channel, and the lane deck includes channel/channel_long.sp. It ran before the logic's last change to
SEARCH (the trial's mean registered before its decision), which keeps the same pair there, as the
table above shows.

| Figure | Long channel, tt |
|---|---|
| Codes: zp, zn, deemph, w0, w1, w2 | 46, 49, 5, 5, 2, 2 |
| Errors, bits checked | 0, 184 |
| Bits in the eye window | 140 |
| Eye width (UI), over the last PRBS7 period alone | 0.857, 0.863 |
| Eye height (mVppd) | 86.8 |
| DDJ (ps) | 8.92 |
| Energy (pJ/bit) | 0.388 |
| Model eye width (UI) at the same codes, difference | 0.864, 0.75% |
| CPU seconds (model part and search, transistors, whole bench) | 432, 328, 760 |

The eye on the long channel is open on transistors at the searched codes, 0.07 UI narrower and
71 mVppd lower than the lane on our channel at its trained codes (0.933 UI, 157.4 mVppd), and the
model agrees with it within 1%.
