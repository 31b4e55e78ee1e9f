# Design notes

Each entry is a failure met while building the lane, with its cause and the fix. Figures are from
the schematic unless a line says otherwise.

## Channel

- **Lumped loss between lossless lines.** A ladder of lossless T lines with lumped loss elements
  between them was rejected before simulation. Each lump is slightly mismatched, and with 16 lumps the
  reflections add up near 7 GHz (|S11| about 0.28 by hand). The loss is now in constant-resistance
  bridged-T stages, which are matched at every frequency, so the line reflects only at its connectors.
- **First fit off by 14 dB.** The T-line delay was taken from the phase at 10 MHz, which left tens of
  radians of phase at 40 GHz for the rational fit. The delay is now taken near 40 GHz and scanned from
  0.97 to 1.01 of that value.
- **Fit ran on six cores.** numpy's BLAS threads took 18 s of CPU in 3 s of wall time. Every channel
  target sets OPENBLAS_NUM_THREADS=1.

## Clock buffer and 8:2 serialiser

- **Bench took 9.5 minutes at tt.** The kit's BUFx2 netlist holds parasitic resistors of a few
  micro-ohms, and with the default abstol of 1 pA Newton needed about 20 iterations a step.
  `.option abstol=1e-11` brings the bench to under a minute. The lane deck carries the same option.
- **No operating point at ff.** The latch loops together with the kit buffers at −40 °C did not
  converge ("timestep too small" on ck8_in). The bench supplies now ramp from zero over 50 ps, and so
  do the lane's.
- **ck4 to ck8 skew of −4.4 ps at tt.** The chains were equal, but ck4 carried about 1.3 fF against
  8 fF on ck8. Dummy gates of about 6 fF on each ck4 and ck2 phase bring the skew to −0.4 ps at every
  corner.
- **Bench skew read −126 ps.** A power-up edge on ck8b shifted the edge count. Every skew is now
  measured from its own ck8 edge.
- **Bench check without unit tests.** The bit-order and timing-window check of `make ser8to2` is
  written in the deck's control language and has no pytest test. It was tried on two planted faults in
  scratch copies at tt (d0 and d2 swapped gave 14 wrong bits, data 30 ps late gave input-window
  misses) and caught both.

## Lane

- **No operating point.** The first whole-lane run spent 12 minutes in gmin and source stepping and
  ended with every node at NaN. The supplies now ramp from zero over 50 ps, so the operating point is
  the trivial all-zero one and the latches settle in the transient.
- **Driver dead in the lane.** The first run with every block gave 182 errors in 191 bits, with the
  driver drawing no current. Its supply was the node renamed on the long instance line (see Driver).
- **Run time.** The lane takes 1100 to 1500 s of CPU per corner against a plan of 370 s. The driver
  dominates, and KLU helped by about a fifth.

## Measurement code

- **Tolerances that passed anything.** `pytest.approx` keeps an absolute tolerance of 1e-12 even when
  a relative one is given, so checks of joules or seconds passed for any answer, half the right one
  included. Energy and time are compared in fJ and ps.
- **Sampling grid rounding.** A start time exactly on the grid sometimes moved the first sample one UI
  later (k = 15, 30, 60 for 62.5 ps). A tolerance of 1e-6 UI fixes it, and the test covers k = 0 to 199.

## 2:1 stage with phase emphasis

- **No operating point.** The set-reset latch and the TSPC loops did not converge in DC. The stage bench
  starts with `uic`, and the lane ramps its supplies from zero.
- **Bit errors at tt with the first data latch on the odd select.** The delay-line latency was about the
  flip-flop's clock-to-q, so the capture landed on the edge of the data window. That latch was dropped:
  the even data latch now takes E[k−1] in the middle of its window, and odd data passes a half-period
  latch first.
- **Mid-rail shelf and a 7 ps rise-fall offset.** The transmission-gate output mux saw sel and selb about
  6 ps apart. Clocked-inverter muxes, a cross-coupled pair on the select and balanced select buffers
  bring the offset to 1 to 2 ps.
- **Weak, noisy weight unit.** A MOS gate load with source and drain on the enable acted only past Vt on
  the launch edge and coupled the enable onto the node. It needed 6-fin slvt devices, which swallowed
  the launch pulse. Each unit is now a switch in series with an inverted gate load.
- **Code-dependent load without TCK.** With code and TCK switches in series, half of each unit's load
  followed the code whatever TCK was. One switch now takes the NAND (or NOR) of TCK and the code line.
- **Launch pulse narrowed at full reach.** The launch edge is loaded more than the reset edge. The pulse
  is now made by five inverters, about 45 ps wide.
- **ISI at zero weights.** The mux PMOS stack did not reach the rail within one UI. It was widened to
  6 fins (PMOS) and 4 fins (NMOS).
- **Unequal unit steps.** Units on the third loaded node gave about twice the step of the others. The
  gate loads are now 5, 4 and 8 fins on the three nodes.
- **Odd line used the previous TCK at ss.** Registering the odd TCK on the ck8 rising edge left the
  XNOR logic half a period to settle. The odd TCK is now computed before the history shift and held in a
  latch open while ck8 is high.
- **Slow runs.** The stage bench ran at about 50 s per simulated ns. `.option klu` and a 1 ps step bring
  it to about 13 s per ns, and the lane uses KLU too.

## Driver

- **Supply renamed on a long line.** On an instance line of about 100 nodes or more, ngspice rewrote a
  node named like a `.param` (vdd) into `{vdd}`, so the driver's supply floated and the pads sat at
  0 V, in the driver benches and in the first lane run. The benches call the supply `vdrv`, and the
  wrappers that tie the static code lines name their rails rail_hi and rail_lo.
- **De-emphasis level short of nominal (R6).** With deemph 3 the steady level came out −3.02 dB
  against −4.08 dB, and the level error grew by about 0.37 dB a deemph step. On steady bits the post
  legs carry a larger drop, so their transistors conduct less. With bit-reversed unit placement the
  best post-segment choice alone still misses 0.3 dB at deemph 5 to 7 (0.32, 0.50 and 0.92 dB).
- **Bench sampled the wrong bit at ss.** The driver delay at ss is 73 ps, over one UI. The bench finds
  the whole-UI offset from the pattern, and a test covers delays of 20, 80 and 140 ps.
- **DC runs slow.** ngspice fell back to gmin stepping at nearly every operating point of the
  3000-device driver. The DC bench uses KLU and walks the codes in one sweep from the last point.
- **Lane run time.** The first driver (2984 transistors, a NAND or NOR per unit) cost about 3.9 s of
  CPU per bit, and the whole lane took 27 minutes at tt. Each unit's leg gates are now driven by a
  two-transistor inverter whose low rail is the enable line, which brings the driver to 2216
  transistors and 2.3 s per bit.
- **Series enable transistors broke the pad budget.** With the enable on the rail side, every unit's
  data transistor switched whether enabled or not, and the pad saw the inner nets of all 144 legs
  (147 fF at ss). With the enable on the pad side the resistor did not hide the nets behind it at
  8 GHz (84 fF at ss). Both were dropped.
- **Level error reduced, not closed.** The transistor is now about a quarter of each leg (3750 Ω with
  6 fins pull-up, 4 fins pull-down) instead of a half. The level error at deemph 5 fell from 1.68 to
  1.37 dB at tt, and pad capacitance rose to 45.9 fF at ss. Doubling the fins again would cut the
  error by only about 20% and break the 60 fF budget. A compensating device in each leg is the next
  step.

## 2:1 stage bench figures

`make pe2to1 CORNER=tt` on the final 2:1 stage (schematic, 14 minutes of CPU). Delays are from the
ck8 edge to the main crossing at vdd/2 and hold a fixed latency of about 65 ps. Zero weights are
(0, 0, 0) and full weights (7, 3, 3).

| Pattern | Edge | Zero weights (ps) | Full weights (ps) |
|---|---|---|---|
| R1 000100 | rise / fall | 66.97 / 67.03 | 67.02 / 78.98 |
| R1 000101 | rise / fall | 66.97 / 66.97 | 67.02 / 78.96 |
| R1 111011 | fall / rise | 68.14 / 65.45 | 68.20 / 77.42 |
| R1 111010 | fall / rise | 68.13 / 65.38 | 68.19 / 77.39 |
| R2 000010 | rise / fall | 66.97 / 67.00 | 67.01 / 78.96 |
| R2 111010 | rise / fall | 65.38 / 67.12 | 77.39 / 72.92 |
| R2 111101 | fall / rise | 68.12 / 65.45 | 68.19 / 77.42 |
| R2 000101 | fall / rise | 66.97 / 65.55 | 78.96 / 71.39 |

- The D[1] edge of 000100 and 000101 (and complements) agrees within 0.08 ps, so R1 holds at tt. At
  ss and ff the quick run (`python3 bench/pe2to1.py ss --quick`) gave 0.19 and 0.10 ps.
- Every edge takes the delay of its own TCK (R2). The falling edge of 000010 gets the full reach
  (TCK 111) and its rising edge none, and the two parities of each edge agree within 0.1 ps.
- Weight steps at tt: largest 1.18 ps, smallest 0.70 ps, span 11.9 ps (w0 6.08 ps, w1 2.48 ps,
  w2 2.41 ps). At ss, on the netlist before the last fix to the odd TCK latch, the largest step was
  1.65 ps and the span 17.5 ps. There is no mismatch run yet.
- At zero weights the edges still spread by 1.2 to 1.7 ps with history, and rising and falling edges
  differ by 1 to 2 ps.

## Model

- **Driver step too slow on transistors.** A 10 ns step of the driver into pads, channel and receiver
  cost 345 s of CPU at ss, most of the model bench's budget, and the channel's tail still moved by
  15% between 3 and 7 ns. The driver now runs on transistors for a 1.1 ns window with one rising and
  one falling edge. Each pad becomes a Thevenin source behind the leg impedance of its new state,
  and the change of that source is replayed into the linear pads, channel and receiver for 40 ns. On
  a 4.5 ns transistor run at ss (code 71, one rising edge) the replay stayed within 0.25 mV of the
  transistor far end on a 560 mV step, whether the source resistance was 50, 56 or 62 Ω.
- **Tail too long for Icarus.** The far end settles to 0.1 mV only 20 ns after a step, and a step
  term costs about 4 µs in Icarus, so summing 320 steps at every evaluation would take over a
  millisecond. Steps older than 1.6 ns past the response's 1% point now fold into eight exponential
  states (0.1 to 12.8 ns) fitted to the settling tail when the file is read. On the passive step the
  fit is within 0.15 mV per volt, and a run of 2000 UI costs about 2 s.
- **History at zero weights.** The first extraction took each weight's code-0 delay from edges with
  one TCK bit set against the TCK 000 edges, and found −2.3 ps at code 0 of w0 and w2 at ss. That was
  the stage's own history dependence, which spans 6.5 ps over the TCK patterns at ss. The 2:1 stage
  run now starts with a survey of every TCK pattern in both directions at zero weights, which gives a
  latency table, and each weight's delay is taken against the same edge of a block at zero weights.
- **Icarus traps.** `solve` is a SystemVerilog keyword and gave a bare syntax error as a task name,
  and Icarus has no string `getc()`, so the model indexes strings instead.
- **Eye drifting through a run.** The crossing spread grew by 0.4 ps every 256 UI, in the model and
  in the rebuilt waveform alike. The rising and falling step responses settled 2e-5 apart, and
  every step older than the record took its own final value, so the sum drifted with the count of
  steps. Both now settle to the mean of the two, the bench scales the two records to it, and the
  channel refuses records that differ by more than 1%.
- **Receiver 0.4 mV off the rebuilt far end.** A reflection off the driver comes back 3.4 ns after
  the first arrival, and the exponential tail from 1.6 ns on missed it by 3.7e-4 of the final value.
  The channel now tries 1.6, 4 and 8 ns and takes the first start whose fit is within 1e-4 (4 ns for
  this channel). The onset also takes the magnitude, because a small negative precursor was cut off.
  Receiver and rebuilt waveform now agree within 0.02 mV at the crossings.
- **Stage run near the budget at ff.** With a 1 ps limit on the time step the 2:1 stage run took
  284 s of CPU at ff (12,636 time points at −40 °C) and the whole model bench 390 s. A 2 ps limit
  takes 7,070 points and 158 s. It moved every latency by 0.19 to 0.38 ps and each weight delay by at
  most 0.09 ps (ff, same deck), which the model's eye does not notice.
- **Driver window at twice the drop.** The first driver window ramped its supplies from zero, as
  the lane does, and reached 0.324 V of pad level against 0.349 V from the DC bench at tt. The
  channel's lines are referenced to ground and the receiver leaves their common mode open, so for a
  round trip the pads sat near 0 V common mode and the pull-up legs carried vdd/2. The window now
  starts from its operating point, where the common mode has settled, and reaches the DC level within
  0.3%.
