# Dhape 16 Gb/s NRZ transmitter slice

Dhape is a transmitter slice for chip-to-chip links over a board trace and a short cable. It takes a
16-bit word at 1 GHz and sends it as 16 Gb/s NRZ from a differential pad pair. It is a pre-layout
design on the ASAP7 predictive FinFET kit at 0.7 V ±5% from −40 to 125 °C. The final 2:1 stage moves
each transition edge by three weighted signals TCK[n] = D[0] XNOR D[−(n+2)], n = 0 to 2 (phase
emphasis), which cancels most of the channel's data-dependent jitter. A 16-segment source-series
terminated (SST) driver adds 2-tap de-emphasis at a register code. Its legs are trimmed to 50 Ω
against an off-chip reference by a StrongARM comparator whose inputs are swapped between two
searches, so its offset cancels. On-chip logic calibrates the legs, trains the three phase weights on
the far end's reported margin, runs a PRBS7 source and checker, and holds every code through idle.
On a channel that is not ours it can instead search the de-emphasis code and the weights on margins
that the far end reports over a one-wire back-channel.

Every figure in this datasheet is from simulation. Figures marked schematic come from transistor
netlists of the schematic with junction areas, ideal resistors and capacitors, and estimated wire
loads of 0.15 fF a net, with no layout. Figures marked model come from the real-number model, whose
parameters are measured by block benches at the same corner. The routed logic is the one block with a
layout, and its timing is from the flow's own parasitic extraction.

## Block diagram

```
 word[15:0] 1 GHz     8 x 2 Gb/s           2 x 8 Gb/s            16 Gb/s
 ser16to8 ----------> 8 x BUFx2 -> ser8to2 -> ser2to1_pe -> sst_driver -> padp/padn -> channel -> receiver
 (RTL)                            ck2, ck4    ck8, w0..w2   deemph, zp, zn  150 fF      14 dB     100 ohm, 150 fF
                                     ^            ^             ^
 CK8 CK4 CK2 -> clkbuf --------------+------------+             |
                  ^ lane_en                                     |
 dhape_ctrl ------+---- w0e, w1e, w2e, ps, pu, pd --------------+
   |  ^ cmp_out       ^ bc_in (back-channel from the far end)
   v  |                                                         
 zcal (replica legs, StrongARM) <-- rref_a, rref_b (100 ohm off chip)
```

| Block | Kind | Function |
|---|---|---|
| `ser16to8` | RTL, 2 GHz | 16:8 serialiser, divides the word clock from CK2 |
| `ser8to2` | CMOS, schematic | 8:2 serialiser on the 2 and 4 GHz clocks |
| `ser2to1_pe` | CMOS, schematic | 2:1 stage on TSPC latches with transition detection and switched-load delays for w0 (7 units), w1 and w2 (3 units each) |
| `sst_driver` | CMOS, schematic | 16 segments of standard SST units, 56 base units and 150 trim units a side, post segments selected by deemph |
| `clkbuf` | CMOS, schematic | clock buffers for both phases of CK8, CK4 and CK2, with the ser8to2 and 2:1 branches gated in IDLE |
| `zcal` | CMOS, schematic | replica legs and reference bridge, StrongARM with an nmos and a pmos input pair, input swap switch |
| `dhape_ctrl` | RTL, routed on asap7 | sequencer, calibration search and mean, weight training, back-channel receiver and tap search, PRBS7 source and checker, registers, code decoders |

## Pins

| Pin | Direction | Description |
|---|---|---|
| ck8_in, ck4_in, ck2_in | in | half-rate 8 GHz clock and its 4 and 2 GHz divisions, single-ended, from the clock source through its own impedance. Rising edges of ck8_in, ck4_in and ck2_in are aligned at their sources, each of 50 Ω with 20 ps edges, as in every bench that drives them. The tolerance of that alignment is not characterised, and ck4_in and ck2_in lagging ck8_in by less than half a ck8 period can fail at ss |
| padp, padn | out | differential output, 150 fF of pad and ESD a side, 50 Ω a leg after calibration |
| rref_a, rref_b | analog | 100 Ω precision reference resistor, off chip, used only during calibration |
| vdd, vss | supply | 0.7 V ±5% |
| clk | in | word clock, 1 GHz (ck2_word of `clkbuf`, never gated) |
| rst_n | in | asynchronous reset, released through two flops |
| psel, penable, pwrite, paddr[3:0], pwdata[15:0] | in | register write port, one write per word clock with psel and penable high |
| prdata[15:0] | out | register read data, combinational on paddr |
| rx_word[15:0], rx_valid | in | decided words from the far end's receiver, for the PRBS7 checker |
| rx_margin[7:0], margin_valid | in | the far end's eye width in 1/256 UI, once per eight-word window, read in TRAIN |
| bc_in | in | back-channel line from the far end, asynchronous, high when idle, read in SEARCH |

The lane's internal code lines (pu[149:0], pd[149:0], ps[15:0], w0e[6:0], w1e[2:0], w2e[2:0],
cal_pu, cal_pd, cal_en, cal_leg, cal_swap, cmp_clk, cmp_out and lane_en) run between `dhape_ctrl`
and the analog blocks and are not pins of the slice.

## Registers

All registers are 16 bits at word-clock addresses 0 to 5. Unused bits read 0.

| Address | Name | Bits | Access | Reset | Description |
|---|---|---|---|---|---|
| 0 | CTRL | 0 enable | RW | 0 | low holds the sequencer in RESET |
| | | 1 start | W | 0 | starts calibration, or RUN directly with force_codes |
| | | 2 idle | RW | 0 | high enters IDLE from RUN, low wakes to RUN |
| | | 3 prbs_en | RW | 0 | sends PRBS7 in RUN (zeros when low) |
| | | 4 force_codes | RW | 0 | start goes to RUN on the ZCODE and WEIGHT contents |
| | | 5 search | RW | 0 | SEARCH in place of TRAIN after calibration |
| 1 | DEEMPH | 2:0 deemph | RW | 0 | de-emphasis code, 5 from the link budget for the 14 dB channel |
| | | 6:4 found | R | 0 | de-emphasis code kept by SEARCH |
| 2 | WEIGHT | 2:0 w0, 4:3 w1, 6:5 w2 | RW | 0 | phase weights, written by TRAIN and SEARCH, writes ignored during TRAIN and SEARCH |
| 3 | ZCODE | 7:0 zp, 15:8 zn | RW | 75, 75 | pull-up and pull-down trim codes, written by calibration, writes ignored during CAL_UP, CAL_DOWN and SEARCH |
| 4 | STATUS | 2:0 state, 3 cal_done, 4 cal_error, 5 train_done, 6 timeout, 7 in_sync, 15:8 errors | R | 0 | sequencer state (0 RESET, 1 CAL_UP, 2 CAL_DOWN, 3 TRAIN, 4 RUN, 5 IDLE, 6 ERROR, 7 SEARCH), flags, PRBS7 checker lock and error count |
| 5 | BCSTAT | 0 timeout, 1 found_valid, 15:8 errors | R | 0 | a SEARCH trial ran out of time, SEARCH kept a pair, frames dropped on bc_in (saturating), all cleared at start |

## Operating modes

- **Calibration.** A write of enable and start enters CAL_UP. The logic searches the pull-up trim
  code by an 8-bit binary search against the reference bridge, once with the comparator's inputs
  straight and once swapped, and keeps the geometric mean of the two midpoints in conductance, which
  cancels the comparator's offset. Both replica legs take the trial code, so the bridge balances when
  the searched leg is 50 Ω. CAL_DOWN does the same for the pull-down. The comparator clock is the
  word clock divided by 8, and each state has a time-out of 256 word clocks. A search that ends on
  code 0 or on 150 and above sets cal_error and ends in ERROR. The replica legs are disabled once
  both codes are kept.
- **Training.** TRAIN sends PRBS7 and searches w0 over 0 to 7, then w1 and w2 over 0 to 3, then w0
  again, each at the largest margin the far end reports (ties to the smaller code, the first margin
  after each change dropped). Training takes 24 margins. It ends in RUN with train_done, or in ERROR
  with timeout when no margin arrives for 512 word clocks. De-emphasis stays at its register code.
- **Run.** The lane sends PRBS7 with prbs_en or zeros, and the checker counts errors on rx_word.
- **Idle and wake.** A write of idle in RUN enters IDLE. lane_en falls, `clkbuf` stops the clock
  branches to ser8to2 and the 2:1 stage, and every code is kept. The word clock keeps running. A
  write that clears idle returns to RUN, and the far end sees error-free words within the wake time
  given below.
- **Search.** With search set, the mode is latched at start, together with force_codes, and a CTRL
  write at any other time acts only at the next start. SEARCH follows CAL_DOWN in place of TRAIN and
  reads the far end's margin from bc_in. It runs TRAIN's weight search at the register deemph code,
  whose pair and margin are the incumbent, then tries every other deemph code at those weights. A
  code with a strictly larger margin is retrained, and the better pair is kept, ties going to the
  register code. The kept code goes to DEEMPH.found and the weights to WEIGHT, and found_valid is
  set. The driver takes found only while the latched mode is search and found_valid is set, IDLE
  keeps it, and reset returns to the register code. A best margin of zero, or a trial with no two
  counting reports within 632 word clocks (BCSTAT.timeout), ends in ERROR with the codes in use
  before SEARCH. SEARCH never changes the calibration codes.
- **Error.** ERROR holds the codes it had and leaves only by a new start or by clearing enable.

## Electrical characteristics

Every figure below is from `signoff run signoff/dhape.toml --release` on a clean clone of 2905b51
(the release run), unless its row names another run. The make target named beside a group runs the
same bench alone at a corner. Limits are those of the specification, and a limit held at one corner
is marked there.

### Lane on transistors (schematic, `make lane CORNER=C`)

The lane runs the whole data path on transistors, from the 16:8 stage's RTL (co-simulated) through
the 8:2 and 2:1 stages, the driver, pads and channel into the bench receiver, on the codes that the
logic found on the model at the same corner. It simulates 280 bits. The error check covers every
bit from the first PRBS bit at the far end, and the eye window opens once every far-end crossing
stays within the last PRBS7 period's crossing range widened by 0.5 ps, at least 16.5 UI after the
first transition. A run this short proves no low error rate: zero errors means none in the bits
checked.

| Parameter | Limit | tt | ss | ff | Unit |
|---|---|---|---|---|---|
| PRBS7 errors at 16 Gb/s | 0 | 0 | 0 | 0 | bits |
| Bits checked | ≥ 127 | 190 | 189 | 191 | bits |
| Bits in the eye window | ≥ 127 | 146 | 152 | 146 | bits |
| Far-end eye width | ≥ 0.35 at ss | 0.933 | 0.927 | 0.921 | UI |
| Far-end eye height | ≥ 50 at ss | 157.4 | 139.6 | 173.1 | mVppd |
| Far-end DDJ, peak to peak | | 4.20 | 4.56 | 4.97 | ps |
| Energy per bit, clock buffers included | ≤ 0.6 at tt | 0.381 | 0.356 | 0.422 | pJ/bit |
| Model eye width on the same codes (model) | | 0.932 | 0.919 | 0.916 | UI |
| Model eye width against the transistors | ≤ 20 | 0.04 | 0.86 | 0.52 | % |
| Trim codes found, pull-up / pull-down (model) | | 46 / 49 | 74 / 76 | 24 / 28 | |
| Weights found, w0, w1, w2 (model) | | 0, 1, 1 | 1, 0, 1 | 0, 1, 1 | |
| De-emphasis code (register) | | 5 | 5 | 5 | |
| CPU of the bench, of which the model part | | 681, 268 | 592, 201 | 747, 321 | s |

### Phase emphasis (schematic, `make pe CORNER=tt`)

The 2:1 stage, driver, pads and channel run PRBS7 after 64 settling bits at zero weights and at the
weights trained on the model, with de-emphasis at its register code.

| Parameter | Limit | tt | Unit |
|---|---|---|---|
| Far-end DDJ at zero weights | | 5.87 | ps |
| Far-end DDJ at the trained weights (0, 1, 1) | | 4.19 | ps |
| DDJ cut | ≥ 20 | 28.6 | % |

### Phase weights (schematic, `make pw CORNER=ss`, eight mismatch seeds)

| Parameter | Limit | ss | Unit |
|---|---|---|---|
| Largest step of one code of any weight | ≤ 2 | 1.894 | ps |
| Smallest step of one code of any weight | ≥ 0 | 1.028 | ps |
| Span of all three weights at full code, least over seeds | ≥ 10 | 16.84 | ps |

### Impedance calibration (schematic, `make zcal CORNER=C`, nine comparator seeds)

The real logic calibrates the transistor zcal block on the 30 mV seed by co-simulation, and the
model's zcal on all nine seeds at the offsets their transistors give. The legs are then measured on
the driver at the kept codes with the 100 Ω load.

| Parameter | Limit | tt | ss | ff | Unit |
|---|---|---|---|---|---|
| Lowest leg impedance over seeds | ≥ 45 | 49.43 | 50.01 | 49.46 | Ω |
| Highest leg impedance over seeds | ≤ 55 | 50.41 | 50.15 | 50.39 | Ω |
| Largest trim step | ≤ 2 | 1.76 | 1.78 | 1.76 | % |
| Trim reach below the kept code | ≥ 30 | 49.2 | 36.7 | 59.3 | % |
| Trim reach above the kept code | ≥ 30 | 80.7 | 130.0 | 41.2 | % |
| Wrong comparator decisions either side of balance, both legs, both swaps (`make zcal-block`) | 0 | 0 of 8 | | | |

### Return loss (schematic, `make rl CORNER=ss`)

| Parameter | Limit | ss | Unit |
|---|---|---|---|
| Differential return loss at 8 GHz with pads, worst data state | ≥ 10 | 10.97 | dB |
| Driver capacitance on each pad | | 51.6 | fF |

### Model (model, `make model CORNER=C`)

The logic calibrates, trains, runs 2560 bits and wakes from idle on the real-number model, whose
parameters come from block benches at the same corner.

| Parameter | Limit | tt | ss | ff | Unit |
|---|---|---|---|---|---|
| Far-end eye width at the trained codes | ≥ 0.35 at ss | 0.932 | 0.919 | 0.916 | UI |
| Far-end eye height | | 158.1 | 143.1 | 167.8 | mVppd |
| Errors in 2560 bits | | 0 | 0 | 0 | bits |
| Wake from IDLE to error-free words | ≤ 64 | 9 | 9 | 9 | word clocks |
| Error-rate estimate, 0.5 ps rms random jitter and 1 mV rms noise | ≤ −12 (stretch) | −1265 | −1037 | −1413 | log10 |
| Random jitter at which the estimate reaches 1e-12, noise 1 mV | | 4.38 | | | ps rms |
| Noise at which the estimate reaches 1e-12, random jitter 0.5 ps | | 12.0 | | | mV rms |
| Model far-end cursors 2 to 5 against the real stage run, largest difference | ≤ 0.2 | 0.054 | 0.093 | 0.072 | ps |
| Steady level of the real stage run against the driver DC bench | within ±5 | −0.80 | −0.63 | −0.68 | % |

The error-rate estimate assumes Gaussian random jitter and noise on the model's far end and no
other impairment, so it says how many standard deviations of margin the eye holds, not that such a
rate is proven. The random jitter and noise at 1e-12 come from the bathtub below
(`make plots`, `bench/plot_model_bathtub.py` on the release run's model folder at tt), and are the
margin a reader can use against a receiver's own jitter and noise.

### Logic (RTL in Icarus, and routed on asap7)

| Parameter | Limit | Figure | Unit |
|---|---|---|---|
| Failures of the self-checking logic bench around the model (`make logic`) | 0 | 0 | checks |
| Calibration that cannot succeed ends in ERROR | flagged | flagged | |
| Outputs unknown after reset | 0 | 0 | outputs |
| Setup and hold slack, slow corner, 5% derate (`make flow`, routed, flow's own extraction) | ≥ 0 | 54.9, 61.2 | ps |
| Setup and hold slack, fast corner, 5% derate | ≥ 0 | 392.4, 22.8 | ps |
| Detailed-route violations | 0 | 0 | |

The logic in the release run had no back-channel. With SEARCH and the frame receiver added, the
logic bench runs 13 more cases against a scripted far end (clean frames, a one-clock glitch at every
position of a frame and of the gap before it, dropped start bits, flipped bits, the line held high
and low, tables that favour another code, none or no valid report, and register writes in RUN, IDLE
and SEARCH). `signoff sim signoff/dhape.toml logic` gives 0 failures and no unknown output after
reset in 41.6 CPU s, and 68 failures with the receiver's parity made even. The grown block routes
with setup and hold slack of 18.2 and 46.4 ps at the slow corner and 381.2 and 18.1 ps at the fast
corner, with no route violation (`signoff sim signoff/dhape.toml flow`). The sign-off of the
clean-clone .ci/run of f32908e gave the same figures, caught the even-parity fault with the logic
bench, and ran SEARCH around the model on our channel at tt to RUN with found_valid on the register
pair in 8,963 word clocks (model, 429 CPU s).

### Wire loads doubled (schematic)

The stretch row holds the eye at ss with every wire load doubled (0.30 fF a net) at 0.30 UI. The
release run gives 0.872 UI there, and the eye height falls from 139.6 to 126.7 mVppd. The checks of
the lane's model part read 0.157 ps and −0.48%. Every other margin at doubled wire load comes from
`signoff sim signoff/dhape.toml BENCH --corner C --at cwire=0.30e-15` (`make wires`), tabled in
doc/wire_loads.md and plotted below.

| Parameter | Limit | Nominal | Doubled | Corner |
|---|---|---|---|---|
| Far-end eye width | ≥ 0.30 (stretch) | 0.933, 0.927, 0.921 | 0.932, 0.872, 0.920 | tt, ss, ff |
| DDJ cut by phase emphasis | ≥ 20 | 28.6 | 33.5 | tt |
| Largest weight step | ≤ 2 | 1.894 | 2.201 | ss |
| Smallest weight step | ≥ 0 | 1.028 | −0.539 | ss |
| Weight span | ≥ 10 | 16.84 | 11.20 | ss |
| Return loss at 8 GHz | ≥ 10 | 10.97 | 10.56 | ss |
| Leg impedance over seeds | 45 to 55 | 49.43 to 50.41 | 49.46 to 50.41 | tt, ss, ff |

With every wire load doubled the weight bench misses two of its rows. Its largest step reaches
2.20 ps and w0 has a step of −0.54 ps on the worst of the eight seeds (w0's smallest step is
negative on seeds 1, 2, 3 and 6), so w0 is no longer monotonic there. The specification binds the weight
rows at the corner's own wire load only, and the cause at doubled load has not been studied. Every
other margin holds.

## Back-channel tap search

The register code suits our own channel. On another channel the far end reports its margin over a
one-wire back-channel, and SEARCH chooses the de-emphasis code and the weights on those reports.

### Frame

At the end of every window of W = 96 word clocks the far end sends one frame on bc_in, least
significant margin bit first, with the line high between frames.

| Bit | Value |
|---|---|
| start | 0 |
| valid | 1 when the far end's checker stayed locked and the margin was measured |
| margin[7:0] | worst eye width of the window in 1/256 UI |
| parity | odd over valid and margin |
| stop | 1 |

Each bit lasts B = 4 word clocks (250 Mb/s), so a frame takes L = 48. bc_in passes two
synchronising flops, and each bit is the majority of three samples one clock apart about its middle,
which rejects a glitch of one word clock. The start detector is armed once the voted line has been
high for 40 word clocks, longer than the 36 clocks of the longest run of ones inside a frame. A frame
whose start sample is high, or with a bad parity or stop bit, is dropped and counted in
BCSTAT.errors. A report with valid clear counts as a margin of zero.

### Settling and time

A report counts only when it arrives at least W + L + S = 152 word clocks after the last code
change (S = 8 covers the far end's latency and the receiver's), so its whole window was sent on the
new code. A trial averages the first two reports that count and waits at most 6W + L + S = 632 word
clocks for them. SEARCH takes 31 trials when the register code stays best and 55 when another code
is retrained.

| Figure | Register code kept | Another code retrained | Unit |
|---|---|---|---|
| Trials | 31 | 55 | |
| Word clocks in SEARCH, scripted far end on clean frames (RTL, `make logic`) | 8,923 | 15,835 | word clocks |
| Word clocks in SEARCH around the model, our and short channel at tt (model, `make search`) | 8,963 | 15,875 | word clocks |

### Search on three channels (model, `make search CHANNEL=C`, tt)

The model holds all eight de-emphasis codes on the driver DC bench's levels at the calibrated trim
codes, so the search compares codes on levels of one kind. Margins are the far end's reports in UI.
The link budget's column is TRAIN run at the code that the link budget picks for the channel.

| Figure | Short | Ours | Long | Unit |
|---|---|---|---|---|
| Channel loss at 8 GHz without pads (schematic, `make channel`) | 7.98 | 14.00 | 18.05 | dB |
| Kept pair: deemph, w0, w1, w2 | 4, 0, 1, 1 | 5, 0, 1, 1 | 5, 5, 2, 2 | |
| Margin at the kept pair | 0.953 | 0.925 | 0.863 | UI |
| Register code 5 with trained weights | 0.907 | 0.925 | 0.859 | UI |
| Link budget's code, its margin with trained weights | 3, 0.949 | 5, 0.925 | 6, 0.885 | , UI |
| Dropped frames, time-outs | 0, 0 | 0, 0 | 0, 0 | |

Every search ends in RUN with found_valid and keeps a pair at least as good as the register code.
On the long channel it stays 0.021 UI below the link budget's code. The sweep holds the weights
trained at the register code (w0 = 5), which over-equalise deemph 6, so deemph 6 reports 186/256
against the incumbent's 221/256 and is never retrained. TRAIN at deemph 6 keeps zero weights and
reaches 226/256.

The lane on transistors at the pair kept on the long channel (`make lane-search CHANNEL=long`, tt,
schematic, run once) checked 184 bits with no error, with 140 bits in the eye window. Its eye is
0.857 UI wide and 86.8 mVppd high, with 8.92 ps of DDJ at 0.388 pJ/bit, and the model's eye at the
same codes is within 0.75% of it. A run this short proves no low error rate.

## Plots

All plots are made by `make plots` from a sign-off run's folders. The ones below come from the
release run (`make datasheet-plots PLOTS=doc/plots` with the lane, model and flow folders of that
run, and the doubled-load logs of `make wires`), except the channel loss, which comes from
`make channel` at tt after the short and long channels were added.

![channel loss](plots/channel_loss.png)

Our channel loses 14.00 dB at 8 GHz without pads, and the short and long channels of the same
construction (traces of 95 and 235 mm against our 180 mm) lose 7.98 and 18.05 dB (`make channel`,
tt, schematic). Each channel's transient pulse agrees with the inverse FFT of its S21 within 0.09%
of the peak. Only our channel carries the lane's figures above.

![far-end eye at tt](plots/eye_tt.png)
![far-end eye at ss](plots/eye_ss.png)
![far-end eye at ff](plots/eye_ff.png)

Far-end eyes of the lane on transistors over the settled window, at each corner's own supply
(schematic).

![bathtub at tt](plots/bathtub_tt.png)

The model's error-rate estimate against sampling phase at tt, at the stated 0.5 ps and 1 mV, and at
the random jitter (4.38 ps rms) and the noise (12.0 mV rms) at which the best phase reaches 1e-12
(model).

![training trace at tt](plots/training_tt.png)

The far end's reported margin at each trial of the weight search at tt, on the model.

![margins with wire loads doubled](plots/wires_margins.png)

Each margin as a fraction of its limit at nominal and doubled wire load (schematic).

![routed logic](plots/flow_routed.png)

`dhape_ctrl` routed by the kit's stock OpenROAD flow on asap7.

## Sign-off

`signoff run signoff/dhape.toml --release` was run once, on a clean clone of 2905b51 with the cells
built by `make all`, on this machine's eight cores with other benches running beside it (43 minutes
of wall time). Its verdict was **SIGNOFF FAIL**.

- **Spec rows.** 37 of 37 passed, every binding row at every corner it holds included.
- **Planted faults.** 5 of 6 were caught. The circuit fault on the post tap took model_eye_width
  from pass to fail, and the calibration, logic and two layout faults failed their rows.
  flow_pins_one_edge, which crowds the replica pins onto the driver's edge of the logic block, was
  not caught. The slip stops the flow at pin placement, so no flow row gets a figure, and a row with
  no figure does not count as going from pass to fail. It stands on signoff/pending as a listed miss,
  and a release run accepts nothing open, so the verdict is FAIL.
- **Stretch rows.** The eye with wire loads doubled (0.872 UI at ss, at least 0.30) and the
  error-rate estimate (−1037 at worst, at most −12) are met.

One project row stands open on signoff/pending: the de-emphasis level at the register code from
trim code 9 up misses 0.3 dB at code 11 (+0.33 dB at tt, schematic). Analysis and three recorded
attempts put it out of reach on whole trim units (design notes, "Register level, third attempt").
It is not a row of the specification and the sign-off does not judge it. Its effect on the link is
part of every lane and model figure above, because both run at the calibrated codes.
