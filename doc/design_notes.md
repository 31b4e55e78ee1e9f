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

## Block benches under signoff sim

- **Clean ser8to2 runs print ngspice errors.** Each slot searches for a second crossing, and near the
  end of the run there is none, so ngspice prints `Error: measure edge2 when(WHEN) : out of interval`
  twice in a good run (tt, ss and ff). The deck presets every crossing search to 1 s, past the stop
  time, so the missing crossing reads correctly. The bench lets only the edge1 and edge2 searches
  fail and fails on any other error line, an early stop or a non-zero exit.
- **Bench check still partly untested.** The Python side of the ser8to2 bench, which reads the log and
  fails on a wrong bit count, a bit error, a window miss or a missing figure, has pytest tests. The
  check written in the deck's control language still has none. A planted swap of d0 and d2 at tt gave
  14 wrong bits and 14 window misses and failed `make ser8to2`.

## 2:1 stage at ff with full weights

`make pe2to1 CORNER=ff`, that is `signoff sim signoff/dhape.toml pe2to1 --corner ff`, ran the whole
bench once on the schematic: the R1 and R2 patterns at zero weights and at full weights (7, 3, 3),
then the weight steps. It took 1607 s of CPU. The netlists of this run carry no junction areas,
because the device symbols gain them on another branch, so every figure below is from netlists
without them and must be run again on the new symbols. Delays run from the ck8 edge to the main
crossing at vdd/2, as in the tt table above.

| Pattern | Edge | Zero weights (ps) | Full weights (ps) |
|---|---|---|---|
| R1 000100 | rise / fall | 50.36 / 50.81 | 50.35 / 60.30 |
| R1 000101 | rise / fall | 50.36 / 50.75 | 50.35 / 60.27 |
| R1 111011 | fall / rise | 51.45 / 49.36 | 51.49 / 58.94 |
| R1 111010 | fall / rise | 51.46 / 49.34 | 51.48 / 58.89 |
| R2 000010 | rise / fall | 50.33 / 50.79 | 50.38 / 60.28 |
| R2 111010 | rise / fall | 49.34 / 50.83 | 58.89 / 55.53 |
| R2 111101 | fall / rise | 51.47 / 49.36 | 51.48 / 58.95 |
| R2 000101 | fall / rise | 50.75 / 49.45 | 60.27 / 54.15 |

- The D[1] edge of 000100 and 000101 (and of the complements) agrees within 0.10 ps at zero and at
  full weights (r1_delta_ps 0.095), so R1 holds at ff.
- No bit errors. main and mainb match the pattern at zero and at full weights, and so do post and
  postb, with every edge inside its own slot. The 15 weight-step runs show no error on main either.
- Hold holds at ff in this run. At full weights no bit is wrong and no edge leaves its slot, and
  each delayed edge lands where its TCK puts it (the falling edge of 000010 moves by 9.5 ps, its
  rising edge by 0.05 ps). The bench does not probe the latch inputs, so it gives no hold margin.
- The full reach is shorter than the 11.9 ps at tt. The span is 9.5 ps (w0 4.86 ps, w1 1.96 ps,
  w2 1.90 ps), the steps run from 0.50 to 1.08 ps, and the largest gap between an edge's shift and
  its TCK prediction is 0.88 ps.

## Logic

Figures here are from the logic bench (`signoff sim signoff/dhape.toml logic`), with dhape_ctrl in
Icarus around scripted parts and around the real-number model on nominal figures.

- **Registers unknown after reset on the model.** The first closed-loop run hung, and once the reset
  was timed it ended in ERROR with every code unknown. The word clock comes from ser16to8, which holds
  it while rst_n is low, and the bench set rst_n low in its declaration. The asynchronous reset of
  dhape_ctrl then saw neither an edge nor a clock, and its reset synchroniser shifted in ones over
  registers that had never been reset. Silicon resets on the level, so only simulation is exposed. The
  bench now holds the reset for a fixed time, drives rst_n from unknown to low, and counts unknown
  outputs after reset on the model as well as on its own clock.

## Lane run time

The lane's transistor run was cut from a 1 ps to a 2 ps maximum step, and the deck now saves only
the vectors the bench reads. The circuit, the 280 bits and the measurement are unchanged. Every
figure below is from the schematic at tt on this branch's netlists, which carry no junction areas
yet, from `python3 bench/lane.py --corner tt`, each run in its own copy of the worktree. The chosen
deck gave the same figures from `signoff sim signoff/dhape.toml lane --corner tt` (1127 CPU s).

| Deck | Max step | Timepoints | Iterations | CPU s | Errors | Bits checked | Eye width (UI) | Eye height (mV) | DDJ (ps) | Energy (pJ/bit) |
|---|---|---|---|---|---|---|---|---|---|---|
| Baseline, every vector saved | 1 ps | 19293 | 70282 | 1782, 1828 | 0 | 191 | 0.78956 | 141.18 | 13.153 | 0.30585 |
| Chosen, seven vectors saved | 2 ps | 10537 | 42394 | 1075, 1141 | 0 | 191 | 0.79027 | 141.02 | 13.108 | 0.30595 |
| Change | | −45% | −40% | −38 to −40% | equal | equal | +0.09% | −0.12% | −0.34% | +0.03% |

The baseline deck prints no counts, so its timepoints and iterations are those of the run with
only the save list added, which gave identical figures and the same 19293 output rows. The two CPU
figures of each deck come from two pairs of runs, each pair started together on a machine shared
with up to nine other ngspice runs, which raises every figure against the 1345 s of the results
table. By the ratios of 0.60 and 0.62 the chosen deck costs about 810 to 840 s on that basis.

The load of the BSIM-CMG devices takes 92% of the analysis time and KLU's factor and solve 4%, so
the solver has nothing left to give, and the step sits at its maximum for most of the run. The
iterations per timepoint (about four) did not move with any tolerance tried. The deck now ends
with `rusage all`, so the lane log carries these counts.

The other full runs at tt are below.

| Deck | Timepoints | Iterations | CPU s | Errors, bits | Width (UI) | Height (mV) | DDJ (ps) | Energy (pJ/bit) | Why not |
|---|---|---|---|---|---|---|---|---|---|
| Save list only, 1 ps | 19293 | 70282 | 1767 | 0, 191 | 0.78956 | 141.18 | 13.153 | 0.30585 | kept, in the chosen deck |
| 2 ps, `set xtrtol=7` | 10520 | 42468 | 1040 | 0, 191 | 0.78923 | 140.98 | 13.173 | 0.30595 | same iterations |
| 2.5 ps | 8891 | 38499 | 984 | 0, 191 | 0.78759 | 140.98 | 13.276 | 0.30600 | DDJ +0.94%, no margin |
| 3 ps | 7901 | 34854 | 930 | 0, 191 | 0.78558 | 140.53 | 13.401 | 0.30610 | DDJ +1.89% |
| 4 ps | | | | | | | | | aborted at 0.90 ns |
| 4 ps, `set xtrtol=7` | | | | | | | | | aborted at 5.77 ns |

The save list changes no figure and little CPU, but it keeps ngspice at 60 MB against 1.44 GB
(maximum resident size), which matters with four lanes on one machine. ngspice sets trtol to 1
whenever XSPICE devices are present, and `set xtrtol` lifts that, but at a 2 ps cap the step is
not limited by truncation error, so it bought nothing. Both 4 ps runs stopped with only "run
simulation(s) aborted" in the log, and the bench caught them by the "Error" line that follows.

The screens below cover only the first 1.2 ns (clocks and reset, no data at the driver yet), all
with the save list.

| Deck | Timepoints | Iterations |
|---|---|---|
| 1 ps | 1313 | 4505 |
| 2 ps | 717 | 2766 |
| 2 ps, `set xtrtol=7` | 717 | 2766 |
| 2 ps, abstol 1e-10 | 717 | 2766 |
| 2 ps, vntol 1e-5 | 719 | 2832 |
| 2 ps, reltol 2e-3 | 717 | 2727 |
| 2 ps, method gear | 724 | 3097 |
| 3 ps | 536 | 2619 |
| 4 ps, `set xtrtol=7` | 428 | 1861 |

The chosen deck also ran at ss and ff and at tt with doubled wires. There is no 1 ps rerun at those
settings. The ss and ff figures agree with the results table at its rounding, which has no tt run
with doubled wires.

| Run | Errors | Bits checked | Eye width (UI) | Eye height (mV) | DDJ (ps) | Energy (pJ/bit) | CPU s |
|---|---|---|---|---|---|---|---|
| ss, `python3 bench/lane.py --corner ss` | 0 | 190 | 0.71244 | 108.01 | 17.972 | 0.29231 | 994 |
| ff, `python3 bench/lane.py --corner ff` | 0 | 191 | 0.77797 | 150.52 | 13.877 | 0.33307 | 1365 |
| tt, cwire 0.30 fF, from the signoff sim run above | 0 | 190 | 0.78112 | 135.72 | 13.680 | 0.31548 | 998 |

The 1% check has not been repeated on netlists with junction areas.

## Driver with junction areas and a re-centred trim

- **Device format wrote broken lines.** The first format with junction areas, `asej={@nfin*27n*34n}`,
  came out as `asej={` with nothing after it, because xschem read `nfin*27n*34n}` as one attribute
  name. An nfin given as an expression such as `{4*np}` would also have nested braces. The format now
  goes through tcl, which ends the token at a space and strips the braces of an expression, so each
  device reads `nfin={4*np} asej={(4*np)*27n*34n}`. All 127 devices of the 15 cells were checked in
  ngspice, and a 4-fin nmos_slvt drain at ss shows 0.173 fF through the symbol against 0.042 fF
  without areas (0.192 fF with a fin-foot geometry).
- **Pad capacitance more than doubled.** With junction areas the driver puts 108.9 fF on each pad at
  ss (102.1 fF with the pad low), against 45.9 fF before and a budget of 60 fF. The driver has 1872
  pad-side fins on each pad, 48 fewer than with four-unit base legs, and each adds about 0.034 fF of
  junction capacitance, most of it sidewall. This is open and goes with the return-loss work.
- **50 Ω code near the bottom of the range at ff (R14).** With base legs of four units the 50 Ω codes
  were 14 and 17 at ff. The base legs are now 3.75 units (22 and 15 fins, resistors rup/3.78 and
  rdn/3.75), so the codes are 18 and 21 at ff, 42 and 43 at tt and 71 at ss. The 22-fin pull-up is a
  half fin short, and its resistor makes it 3.745 to 3.753 units at the vdd/4 drop over the corners.
- **DC bench took 11 minutes at ss.** A jump of one enable line cost Newton about 150 iterations and a
  gmin stepping, at 24 ms an iteration. Each unit now ramps on over four sweep steps (about 20
  iterations at ss), the de-emphasis select changes without touching the data, and D[−1] is set once
  for each of two sweeps. The whole bench takes 136 s at ss, and five codes at one deemph 12 s.
- **No operating point at ff.** At −40 °C Newton ran the nodes of inverter chains to NaN after a flip
  of D[−1] and in some operating points from cold, and gmin stepping, source stepping and the
  transient operating point all failed. Three bare inverters in a chain already need gmin stepping
  with this model in ngspice 45. No flip of D[−1] is left in a sweep, and a deck that fails runs again
  with the next of three Newton recipes (inputs from source inverters, inputs from the rails with
  1 TΩ rshunt, the same with unramped units). The recipes agree within 1 µV at ss. At tt the
  rail-driven recipe failed between codes 71 and 72 of the full sweep after 876 s, so the whole bench
  tries the inverter-driven recipe first, while measure() keeps the rail-driven one first, which is
  the quicker over the three corners.
- **A recovered run read as failed.** The log check took "Dynamic gmin stepping failed" for a failure,
  though ngspice went on to source stepping and finished. It now looks for errors and aborts, and
  every table must have its full row count.
- **Singular matrix at disabled units.** The gate of a disabled unit's pad-side transistor floats
  whenever the data would turn that unit on, and only leakage holds it, which ngspice reports as a
  singular matrix before gmin stepping. The gate can only move towards off, so the leg stays off.
  The circuit is unchanged, but the coupling of the pad swing onto such a gate has not been checked.

## Driver bench figures

Schematic figures from `signoff sim signoff/dhape.toml driver_dc --corner C` at each corner, with
junction areas and 3.75-unit base legs. The 50 Ω code is the code nearest 50 Ω at the leg's
operating drop into the 100 Ω load, and the reach is the impedance of code 0 above it and of code 127
below it. The levels are taken at the level code, the code whose mean of pull-up and pull-down is
nearest 50 Ω.

| Figure | tt | ss | ff |
|---|---|---|---|
| 50 Ω code, pull-up / pull-down | 42 / 43 | 71 / 71 | 18 / 21 |
| Leg at the 50 Ω code (Ω), pull-up / pull-down | 49.84 / 50.22 | 50.15 / 50.08 | 50.23 / 50.13 |
| Reach above / below, pull-up (%) | 73.7 / 46.5 | 125.7 / 30.9 | 31.0 / 59.0 |
| Reach above / below, pull-down (%) | 74.9 / 45.8 | 126.8 / 30.9 | 36.0 / 57.3 |
| Largest step of one code (%) | 1.71 | 1.73 | 1.69 |
| Level code | 43 | 71 | 20 |
| Worst R6 level error over codes 0, 8, 56, 104, 127 (dB) | +1.87 | +1.58 | +2.01 |
| Failed runs run again | 0 | 0 | 1 |
| CPU (s) | 965 | 136 | 918 |

Main and post levels at the level code are fractions of the deemph-0 level, main being the mean and
post half the difference of the transition and steady levels. The error is that of the steady level
against (16 − 2·deemph)/16. Every error is positive, so the steady level is high and the post tap
weaker than nominal.

| deemph | tt main | tt post | tt error (dB) | ss main | ss post | ss error (dB) | ff main | ff post | ff error (dB) |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 1.000 | 0.000 | 0.00 | 1.000 | 0.000 | 0.00 | 1.000 | 0.000 | 0.00 |
| 1 | 0.945 | 0.055 | +0.15 | 0.950 | 0.050 | +0.25 | 0.950 | 0.050 | +0.25 |
| 2 | 0.895 | 0.105 | +0.46 | 0.891 | 0.109 | +0.35 | 0.897 | 0.103 | +0.50 |
| 3 | 0.834 | 0.166 | +0.58 | 0.835 | 0.165 | +0.60 | 0.830 | 0.170 | +0.47 |
| 4 | 0.769 | 0.231 | +0.64 | 0.769 | 0.231 | +0.62 | 0.771 | 0.229 | +0.69 |
| 5 | 0.711 | 0.289 | +1.03 | 0.707 | 0.293 | +0.87 | 0.709 | 0.291 | +0.95 |
| 6 | 0.641 | 0.359 | +1.03 | 0.635 | 0.365 | +0.70 | 0.645 | 0.355 | +1.32 |
| 7 | 0.568 | 0.432 | +0.75 | 0.570 | 0.430 | +1.02 | 0.566 | 0.434 | +0.51 |

`signoff sim signoff/dhape.toml driver_tran --corner ss` (schematic, code 71, deemph 3, 64 bits after
settling, 266 s of CPU) gives 108.9 fF on each pad at 8 GHz, 1.0 fF on each input, 613 mVppd on
transition bits and 451 mVppd on steady bits (−2.66 dB), a delay of 88 ps, 19.0 ps rise and 18.4 ps
fall (20 to 80%) and 0.251 pJ/bit.

measure() with five codes about the level code at one deemph took 12 s of CPU at ss, 96 s at tt and
45 s at ff. With the inverter-driven recipe first it took 33 s, 56 s and 168 s, the ff run losing
its first recipe.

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

## Lane on trained codes

- **Trained weights closed the eye at ss.** The first lane on the codes the logic found (junction
  areas, K = 60) gave 0 errors at every corner, but at ss the weights the model trained, (6, 1, 2),
  took the far-end eye from 0.52 UI and 61 mVppd (zero weights, hand-set codes) to 0.36 UI and
  32 mVppd, below the eye-height row. The model predicted 0.79 UI (117% apart). At tt and ff the
  trained weights opened the eye (0.745 to 0.781 UI at tt, 0.792 to 0.828 UI at ff), with the model
  within 13% and 10%.
- **Where the model parted from the transistors.** Scratch decks at ss (not committed) split the
  path. Edges of main taken from the transistor lane agree with the model's weight tables (w0 at
  code 6 moves a TCK 100 edge by 7.9 ps on transistors and 7.3 ps in the model). The lane's pad
  voltage put through the linear channel reproduces its far end exactly. The far end built by the
  model's superposition from the lane's own main and post edges, however, stays near 0.75 UI at
  both weight sets. So the driver did not behave as the sum of its isolated edges. With ideal input
  edges, a 90-bit PRBS through the driver, pads and channel gave 0.72 UI on transistors against
  0.84 UI by superposition, and an isolated bit reached the far end about 10 mV short.
- **Cause: runt pulses inside each segment.** The tap mux of each segment (4-fin pass gates behind a
  9-fin buffer) drove the base inverter and eight unit drivers, about 100 fins with junction areas.
  At ss its output took 41 ps from 80 to 20% and an isolated bit peaked at 0.5 V of 0.665 V, so the
  leg gates switched late and short on short runs. Junction areas had roughly doubled that node's
  capacitance. A two-stage repeater (5/4 fins, then 14/12 fins) now sits between the mux and its
  loads. At ss the node switches in 9 to 10 ps and every bit reaches the rail (same scratch deck).
- **Disabled leg gates left at a threshold.** In a disabled unit the gated inverter of each leg
  gate has its pull-down (pull-up) source at the rail that the enable holds, so with dp at the other
  level the gate node is reached only through the pmos (nmos) device that cannot pull it past a
  threshold, and otherwise floats. ngspice reported these nodes as singular before gmin stepping,
  and by reading the cell a gate that a pmos pulls towards 0 V stops near |Vtp|, which would leave
  an slvt pad-side nmos partly on (not simulated on its own). Each unit now has an inverter
  of pd (1 fin each) and four 1-fin keepers, pmos on pu for the pull-up gates and nmos on the
  inverted pd for the pull-down gates, which hold a disabled leg's gates off at the rail.
- **Driver DC lost after the repeater.** With the repeater in each segment the DC bench's sweep
  failed at ff in all three Newton recipes ("Timestep too small" at a code step or a post-select
  step, with the trouble node on the driver input), and at tt in the first recipe, though gmin and
  source stepping had been enough before. A resumed sweep passed the failed point from its own
  operating point, but then failed at the next. The sweep drove 272 code lines as behavioural
  sources, v(vdrv) times a pwl of the swept source. The same states with plain voltage sources
  converge in 4 to 12 s each (one segment, then the whole driver at tt, code 42, deemph 4). The DC
  bench now changes its sources with `alter` and runs one `op` a state. At tt, code 42, it gives
  49.84 Ω pull-up, the driver table's figure; at ff it completed every state of the level run.
- **Model 21% apart at ss after the repeater.** With the repeater the transistor lane at ss gave
  0.668 UI and 90.7 mVppd at the weights the model trained, (5, 2, 2), and the model 0.812 UI,
  21.5% apart (`make lane CORNER=ss`, schematic, in a scratch copy of the tree). Two parts of the
  2:1 stage were missing from the model. Its survey meets each (direction, TCK) once, nine at even
  and seven at odd bits, and even bits leave about 2.2 ps later than odd bits after their own ck8
  edge (0.34 ps of ck8's duty error against it), so the latency table carried ±1.1 ps at random
  instead of the alternation. And post, which the model moved with main, lags main's edge by 1.1 to
  3.8 ps at ss depending on post's direction, which widens the crossings of 1010 runs at deemph 5.
  The stage bench now fits the latency table and a phase offset together over every edge at zero
  weights and measures the post lag by direction; the model adds ±φ/2 by phase and the lag to post.
  The same lane then gave 0.769 UI against 0.797 UI (3.6%) at the new trained weights (4, 2, 0),
  and 7.8% at tt and 4.5% at ff (README results).
- **2:1 stage loses bits at ss with doubled wires (open).** With junction areas the lane at ss with
  every wire load doubled fails: the model part stops in its 2:1 stage run ("31 transitions without
  a clean crossing, 45 faults"), and the transistor lane alone on hand-set codes (71/71, deemph 5,
  zero weights; a scratch script calling bench/lane.py's prepare, simulate and measure_lane) gave 44
  errors in 188 checked bits, 0.235 UI and 47.8 ps of DDJ. Probes of the stage run show the cause:
  each launch is an active-low pulse from five minimum inverters, about 20 ps long at this corner,
  and the select latch (two 2-fin NANDs driving the select buffers and each other) does not flip
  within it. sele_raw rose to 0.47 V and fell back once the pulse ended, so the select, and the bit,
  stayed where they were (143 select edges where 162 were due). Nine inverters (attempt 1) gave
  41 to 55 ps pulses and every zero-weight edge, but at full weights (7, 3, 3) bits 160 and 161 of
  the stage run were lost, as they would be if the delayed pulse of one phase ran into the next
  phase's pulse (the select latch was not probed in that run). The change was taken back. A latch that flips faster, or a pulse sized between those limits at every
  corner with the full reach, is still to be designed. eye_width_wires_doubled is a stretch row, so
  sign-off prints it and gates nothing; the miss stands on signoff/pending as stage_wires_doubled.
- **Fault run stopped by the model bench's own check.** In the first clean-clone CI on these
  changes the driver post-tap fault was not counted as caught: the model bench at ss stopped with
  "receiver eye 0.1625 UI against 0.0693 UI rebuilt" and gave no figure. The receiver re-centres on
  each eight-word window while the rebuilt eye is taken over the whole window, and on an eye that
  closed they part. The check now stops the bench only when either width reaches 0.35 UI, the
  smallest eye a row accepts, and the fault run gives model_eye_width 0.162 UI (missed), no wake
  within 1000 word clocks and 421 wrong decisions in 2560 bits (`make model CORNER=ss` on a patched
  copy). The same CI run also stopped its CPU table at the doubled-wire lane, which failed before
  printing cpu_s; the lane and model benches now print cpu_s on the way out of a failed run.

## 8:2 serialiser bench at ss and −40 °C

- **Every slot one clock late at ss, −40 °C.** `signoff sim signoff/dhape.toml ser8to2 --corner ss
  --at temp=-40` (0.665 V, rfac = cfac = 1.2) gave 48 wrong bits and 47 window misses in 88 bits,
  and out_delay_max_ps = 160.9, which is one ck8 period on top of the usual 36 ps. The skews (1.0
  and −2.0 ps) and the data delay (30 to 32 ps) were in range, and the block passed at the locked
  corners and at three other crossings.
- **Cause: a power-up crossing counted as a ck8 edge.** A scratch copy of the deck with its nodes
  saved (not committed) showed the data path on time, with every latch and mux switching 26 to 37 ps
  after its clock edge. The bench ramps its supplies from zero in 50 ps. Until the supply passes the
  raised thresholds of ss at −40 °C, no stage of the clock buffer holds its output, so the outputs
  climb with the supply, and ck8 reached 0.334 V at 49.7 ps, 1.5 mV over mid-swing, before its chain
  pulled it low. The deck took that as the first rising edge of ck8, sampled every output slot one
  ck8 period early and timed each change from the wrong edge. It also swapped the two ck4 skew
  figures, whose rise and fall labels follow the parity of the edge count. The skew entry under
  the clock buffer above met the same crossing on ck8b.
- **Why only there.** Short scratch runs of the power-up alone put the highest ck8 level during the
  ramp at 0.503 of vdd at ss −40 °C, 0.499 at ss −40 °C with rfac = cfac = 0.8, 0.484 at ss 125 °C,
  0.455 at tt, 0.425 at ff 125 °C and 0.735 V, and 0.420 at ff −40 °C. Higher thresholds leave the
  buffer undriven for more of the ramp. ck4 and ck2 came within 1 to 2% of mid-swing at ss −40 °C.
- **Fix.** The deck counts ck8 and ck2 edges from 80 ps, after the ramp and before the first bench
  edge reaches the buffer outputs. A real extra clock edge after that still shifts the count and
  fails the bits. The circuit is unchanged, so its energy is too (ss −40 °C, before and after,
  clkbuf 12.47 fJ/bit and ser8to2 1.71 fJ/bit).

Figures after the fix, schematic, each from `signoff sim signoff/dhape.toml ser8to2` with the
options in the first column. Delays and skews are in ps, energies in fJ/bit.

| Options | Errors | Misses | Out delay | ck4 rise, fall skew | ck8 pair skew | clkbuf | ser8to2 | CPU s |
|---|---|---|---|---|---|---|---|---|
| `--corner tt` | 0 | 0 | 22.3 to 28.9 | −0.3, 0.5 | −1.6 | 15.45 | 2.02 | 89 |
| `--corner ss` | 0 | 0 | 31.3 to 42.2 | 1.0, 1.5 | −2.3 | 13.22 | 1.86 | 72 |
| `--corner ff` | 0 | 0 | 16.8 to 21.0 | −0.4, 0.5 | −1.2 | 18.86 | 2.29 | 86 |
| `--corner ss --at temp=-40` | 0 | 0 | 27.8 to 35.9 | 0.3, 1.0 | −2.0 | 12.47 | 1.71 | 78 |
| `--corner ff --at temp=125 --at vdd=0.665` | 0 | 0 | 21.4 to 27.7 | −0.4, 0.2 | −1.4 | 15.80 | 1.97 | 63 |
| `--corner ss --at rfac=0.8 --at cfac=0.8` | 0 | 0 | 30.2 to 40.3 | 0.8, 1.1 | −2.2 | 13.05 | 1.71 | 66 |
| `--corner ff --at rfac=1.2 --at cfac=1.2` | 0 | 0 | 17.2 to 21.8 | −0.4, 0.5 | −1.2 | 19.06 | 2.47 | 77 |

## Return loss

The rl bench (`make rl CORNER=ss`, that is `signoff sim signoff/dhape.toml rl --corner ss`) finds
the calibrated trim codes with the driver DC bench's own solve, then runs one `.ac` at 8 GHz about
each (D[0], D[−1]) state at deemph 5, with the pads on and the 100 Ω receiver across them. Equal and
opposite test currents keep the common-mode current at zero, so the receiver is taken out in
parallel and Zdd of driver and pads remains. The source resistance is that of each side, from the
real part of 1/Zdd, and the driver's capacitance is taken from its imaginary part less a pad cell
measured in the same run. Every figure below is from the schematic with junction areas. On the
reviewed driver its 111.1 fF agrees with the 108.9 fF of the driver transient bench, which measures
each pad in even mode at deemph 3.

| Run at ss | Leg | Unit fins, pull-up / pull-down | 50 Ω codes | Driver on each pad (fF) | Source, transition / steady (Ω) | Sdd11, transition / steady (dB) | Worst at 45 Ω / 55 Ω (dB) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| reviewed driver | transistor at the pad | 6 / 4 | 71 / 71 | 111.1 | 53.7 / 76.4 | 8.98 / 7.14 | 7.69 / 6.63 | 167 |
| attempt 1 | transistor at the pad | 4 / 3 | 76 / 73 | 77.4 | 55.3 / 84.7 | 9.75 / 7.11 | 7.80 / 6.52 | 257 |
| attempt 2 | transistor at the pad | 3 / 2 | 80 / 75 | 54.6 | 58.3 / 96.2 | 10.14 / 6.68 | 7.36 / 6.09 | 260 |
| attempt 3 | transistor at the rail | 4 / 3 | 68 / 67 | 83.0 | 50.7 / 55.6 | 10.09 / 9.57 | 10.16 / 8.98 | 265 |

Each row is one run of `make rl CORNER=ss`. The row figure, rl.sdd11_db, is the steady column, the
worst of the four states. The attempts resized the cells as follows. Attempt 1 used unit resistors
of 3106 Ω and 3272 Ω and base legs of 15 and 11 fins with rup/3.75 and rdn/3.80. Attempt 2 used
2468 Ω and 2287 Ω with 11 and 8 fins, rup/3.85 and rdn/3.48. Attempt 3 used 3165 Ω and 3305 Ω with 15
and 11 fins, rup/3.75 and rdn/3.80. None of them is kept, and the cells are those of the reviewed
driver.

- **Steady bits, not capacitance, set the return loss (open).** On the reviewed driver the worst
  states are the steady ones, (1, 1) and (0, 0), at 7.14 dB with a source of 76.4 Ω a side, while
  the transition states give 8.98 dB at 53.7 Ω. The driver puts 111.1 fF on each pad. In a steady
  bit at deemph 5 the post legs carry about 0.59·vdd. Each pad-side transistor has its leg resistor
  between its source and the rail, so at that drop the resistor takes most of the gate drive and the
  transistor saturates. The post legs then add almost nothing to the small-signal conductance, and
  the 11 main segments alone would give 73 Ω. By hand, 76 Ω with the pad's 180 fF and no driver
  capacitance at all gives 9.6 dB, so no cut in pad-side fins can meet the row in this leg. The
  plan's estimate of 52.8 Ω (R18) took the legs as triode devices and left out this degeneration.
- **Fewer pad-side fins make the steady states worse (attempts 1 and 2).** Units of 4 and 3 fins
  (pull-up, pull-down) and then 3 and 2 fins, with the resistors cut to keep each unit's resistance
  at the vdd/4 drop at tt and the base legs at 3.75 units, took the pad capacitance to 77.4 fF and
  54.6 fF. The transition states rose to 9.75 dB and 10.14 dB, but the steady source rose to 84.7 Ω
  and 96.2 Ω, so the row fell to 7.11 dB and 6.68 dB. A larger transistor share compresses the leg
  further on the post drop. The 50 Ω codes at ss moved up to 76/73 and 80/75, which would also take
  reach from the lower end of the trim. Both changes were taken back.
- **Transistor at the rail (attempt 3).** With the leg reversed, the transistor's source on the rail
  and the resistor towards the pad (units of 4 and 3 fins, as in attempt 1), every gate keeps its
  full drive. The steady source fell to 55.6 Ω and the transition source to 50.7 Ω, and the row rose
  to 9.57 dB. The pad now sees every leg's inner net through its resistor, on or off, so the driver
  capacitance rose to 83.0 fF, of which about 52 fF is the wire load of the 288 inner nets on each
  pad. `make driver-dc CORNER=ss` on this leg gave codes 68 and 67, a largest step of 1.68%, reach
  of 115% above and 31.8% below the 50 Ω code, and a steady-level error of +0.31 dB at deemph 5
  (+0.87 dB on the reviewed driver), but it took 2160 s of CPU against 136 s.
  `make driver-tran CORNER=ss` at code 68 gave 628 and 425 mVppd on transition and steady bits at
  deemph 3 (−3.39 dB against 613, 451 and −2.66 dB), a delay of 90.5 ps, 15.9 and 15.5 ps edges,
  0.272 pJ/bit and 82.7 fF on each pad, in 509 s of CPU against 266 s. This reverses the leg order that the plan fixed in
  R7, so it was taken back and waits for a review. tt and ff were not run on it.
- **Next step, not built.** In a unit whose pull-up and pull-down transistors share one resistor to
  the pad (an inverter behind a resistor, as in the usual SST leg), each pad sees 144 inner nets
  instead of 288. By hand that leaves about 57 fF on each pad, and with the 55.6 Ω steady source of
  attempt 3 the return loss would be about 10.4 dB at ss. It changes the leg of R7 and needs a
  review before it is built, as does a T-coil.
- **First bench over its CPU budget.** Each `.ac` solves its operating point from cold with gmin
  stepping, about 9 s a state at ss. The first bench ran an `op` and one `.ac` for each pad in every
  state and took 473 s. It now solves each state once, in a single `.ac` with equal and opposite
  currents, and the trim search measures two codes and then a window of three codes about each
  predicted one, so the bench takes 167 s at ss on the reviewed driver. On the cells of the three
  attempts it took 257 to 265 s.

## Impedance calibration block

- **Comparator stuck at one answer.** In the first StrongARM every decision came out the same in the
  nmos mode. The switches that tie the nmos half's drains to vss in the pmos mode took the inverted
  leg, so they were on in the nmos mode and held the latch nodes near 0.36 V through reset. They now
  take leg itself.
- **No operating point at ff.** The comparator alone found no operating point at −40 °C ("timestep
  too small" on the input). Its bench ramps the supply from zero over 50 ps, as the lane does.
- **Replica drew no current.** The first DC run of zcal gave X and Z near 0 V at every code. The
  supply name vdd on the replica's long instance line was rewritten into the parameter {vdd}, as in
  the driver benches, so the replica floated. The level calls its supply vdrv, and the port keeps its
  place in the port list.
- **Tap 31 mV off at the first decision.** The first bridge had 480 kΩ dividers with 300 fF
  compensating capacitors and 20 fF on each comparator input. The input capacitors hung on the tap
  through the swap switch, so the capacitive ratio was wrong, and the tap crept to its value with a
  34 ns time constant. The input capacitors are gone and the dividers are now 48 kΩ.
- **Kickback left on the tap.** With 60 fF on each tap, every decision kicked the tap by about 5 mV
  while X, held by the pad and the 50 Ω leg, hardly moved. Part of the kick was still there at the
  next decision 2 ns later, and code 43 of the pull-up (+0.85 mV at DC) read too weak, straight and
  swapped. Each tap now carries 600 fF as a compensated pair (400 fF and 200 fF across the
  two resistors), so it still follows a code step at once, and the same decisions come out right.
  A systematic kick does not cancel under the swap, because it follows the tap and not the input.
- **Tap far off when cal_en rises.** The DC run with cal_en low showed the switched-off CAL_UP tap
  floating up to 0.64 V at ss, pulled by the leakage of its pmos switch, against 0.50 V in use. With
  the compensating capacitors tied to vdd and Z the tap would have come back with the divider's time
  constant (about 9 ns at ss), so the first decisions of CAL_UP, at code 64 with 6.9 mV of signal at
  ss, would have been wrong. The capacitors now sit across the two resistors inside the switches.
  While cal_en is low no current flows in the string, so they hold no charge, and when both switches
  close the capacitive ratio puts the tap at its value at once.
- **Switch drop in the CAL_UP divider.** The divider from vdd to Z must stop drawing while cal_en
  is low, and a switch at one end alone would move the tap by about 1.5 mV at 11 µA. It has a 32-fin
  pmos at vdd and a 14-fin nmos at Z, whose resistances stay within 5% of 1:2 over the corners, so
  their drops cancel at the tap. The CAL_DOWN divider needs no switch, because X is at 0 V while
  cal_en is low. Both dividers stay on during both steps and draw about 0.3% of the leg current, so
  the calibrated legs sit about 0.3% low.
- **DC at ff did not finish.** The bridge's DC run at ff spent over 18 minutes of CPU in its
  operating points without a result and was stopped. With rshunt=1e12, as in the driver DC bench,
  it finished in 247 s.

## Impedance calibration figures

Schematic figures from scratch decks (not committed), with junction areas and wire loads, at the
corner headers that `signoff sim` writes. Every input came through a real source impedance: the
comparator's inputs through 1 kΩ and 5 fF, its clock from a 20 ps pulse through 50 Ω and two
inverters, the code and control lines of zcal through 1 kΩ. The bridge runs used the 100 Ω
reference (not scaled by rfac) and a pad from cells/pad on rref_a and rref_b.

The comparator alone, at a 2 ns clock with 1 ns high, decided ±1 mV right at every corner in both
modes, each small input following a ±300 mV input of the other sign. The delay is from the clock to
outp at mid-rail on a 1 mV input.

| Corner | nmos pair (CAL_UP, 0.5 V) | pmos pair (CAL_DOWN, 0.17 V) | CPU of 10 decisions (s) |
|---|---|---|---|
| tt | 10 of 10 right, 92 ps | 10 of 10 right, 87 ps | 16, 13 |
| ss | 10 of 10 right, 132 ps | 10 of 10 right, 125 ps | 11, 19 |
| ff | 10 of 10 right, 66 ps | 10 of 10 right, 62 ps | 14, 11 |

The bridge at DC, one operating point a state, cmp_clk low and cal_swap 0. CAL_UP rows hold the
pull-down replica at code 64, and CAL_DOWN rows hold the pull-up replica at the corner's 50 Ω code
(42 at tt, 71 at ss, 18 at ff). The signal is v(inp) − v(inn) at the comparator, positive when the
searched leg is too strong.

| Corner | Step, code | X (V) | Z (V) | (2 vdd + Z)/3 tap (V) | X/3 tap (V) | Signal (mV) |
|---|---|---|---|---|---|---|
| tt | CAL_UP, 0 | 0.4286 | 0.1252 | 0.5083 | 0.1429 | −79.70 |
| tt | CAL_UP, 64 | 0.5433 | 0.1597 | 0.5199 | 0.1811 | +23.44 |
| tt | CAL_UP, 127 | 0.5892 | 0.1736 | 0.5246 | 0.1964 | +64.64 |
| tt | CAL_DOWN, 0 | 0.5553 | 0.2629 | 0.5545 | 0.1851 | −77.75 |
| tt | CAL_DOWN, 64 | 0.5168 | 0.1516 | 0.5172 | 0.1723 | +20.64 |
| tt | CAL_DOWN, 127 | 0.5010 | 0.1072 | 0.5023 | 0.1670 | +59.80 |
| ss | CAL_UP, 0 | 0.3738 | 0.1287 | 0.4860 | 0.1246 | −112.19 |
| ss | CAL_UP, 64 | 0.4935 | 0.1713 | 0.5003 | 0.1645 | −6.88 |
| ss | CAL_UP, 127 | 0.5428 | 0.1893 | 0.5065 | 0.1810 | +36.36 |
| ss | CAL_DOWN, 0 | 0.5429 | 0.2952 | 0.5421 | 0.1810 | −114.14 |
| ss | CAL_DOWN, 64 | 0.5008 | 0.1740 | 0.5012 | 0.1670 | −7.00 |
| ss | CAL_DOWN, 127 | 0.4831 | 0.1242 | 0.4845 | 0.1610 | +36.85 |
| ff | CAL_UP, 0 | 0.4880 | 0.1196 | 0.5298 | 0.1627 | −41.81 |
| ff | CAL_UP, 64 | 0.5944 | 0.1460 | 0.5387 | 0.1981 | +55.70 |
| ff | CAL_UP, 127 | 0.6361 | 0.1565 | 0.5422 | 0.2120 | +93.94 |
| ff | CAL_DOWN, 0 | 0.5664 | 0.2309 | 0.5671 | 0.1888 | −42.07 |
| ff | CAL_DOWN, 64 | 0.5315 | 0.1304 | 0.5334 | 0.1772 | +46.80 |
| ff | CAL_DOWN, 127 | 0.5177 | 0.0913 | 0.5204 | 0.1726 | +81.24 |

The signal per ohm comes from the codes on either side of the balance, with the leg taken as its
drop over the reference current.

| Corner | CAL_UP (mV/Ω) | CAL_DOWN (mV/Ω) | Balance, pull-up / pull-down code | CPU of the DC run (s) |
|---|---|---|---|---|
| tt | 2.42 | 2.33 | 42 to 43 / 43 to 44 | 171 |
| ss | 2.19 | 2.21 | 71 to 72 / 71 to 72 | 204 |
| ff | 2.66 | 2.45 | 19 to 20 / 21 to 22 | 247 |

With cal_en low both pads sat within 1.2 mV of vss and nothing flowed through the reference or the
dividers. The supply still drew 33 µA at tt, 107 µA at ss and 41 µA at ff, which is the leakage of
the replica driver's 2216 transistors.

The whole zcal ran in transient from its operating point, two decisions at one code with cal_swap
0 and 1, then two at the next code, which changed 0.8 ns before the third clock. The signal is the
comparator's input just before each clock edge. These runs had the CAL_UP capacitors still tied to
vdd and Z, which leaves the DC and a settled tap as they are.

| Corner | Step, codes | Signals (mV) | cmp_out | CPU of 10 ns (s) |
|---|---|---|---|---|
| tt | CAL_UP, 42 then 43 | −0.41, +0.48, +0.72, −0.67 | 0, 1, 1, 0 (all right) | 394 |
| tt | CAL_DOWN, 43 then 44 | −0.87, +0.94, +0.18, −0.13 | 0, 1, 1, 0 (all right) | 344 |
| ss | CAL_UP, 71 then 72 | −0.40, +0.44, +0.41, −0.37 | 0, 1, 1, 0 (all right) | 301 |
| ss | CAL_DOWN, 71 then 72 | −0.45, +0.49, +0.36, −0.33 | 0, 1, 1, 0 (all right) | 267 |

With the capacitors across the resistors, runs at tt and ff started with cal_en low, raised it 2 ns
before the first clock, and searched the pull-up at code 64 and then near the balance. At tt the tap
reached its DC value within 0.5 ns of cal_en rising, and the 22-code step left 0.24 mV on the
signal at the third clock.

| Corner | Step, codes | Signals (mV) | cmp_out | CPU of 10 ns (s) |
|---|---|---|---|---|
| tt | CAL_UP, 64 then 42, cal_en rising at 1 ns | +23.51, −23.34, −0.65, +0.67 | 1, 0, 0, 1 (all right) | 310 |
| ff | CAL_UP, 64 then 18, cal_en rising at 1 ns, rshunt=1e12 | +57.79, −56.59, −1.78, +2.01 | 1, 0, 0, 1 (all right) | 339 |

Input-referred offset of the comparator alone, with delvtrand drawn for every device from a normal
distribution of 10 mV sigma (numpy default_rng(seed)), written into a copy of the cell. The offset
is the differential input at which outp turns to 1, found by a staircase of 4 mV and then 0.4 mV
steps, about 23 s of CPU a figure. Each input device is four 4-fin units with a draw each, which is
how the smaller mismatch of a larger device shows in a model that gives every device the same
sigma. With single 16-fin input devices the pair alone would give about 14 mV.

| Seed | tt nmos (mV) | tt pmos (mV) | ss nmos (mV) | ss pmos (mV) | ff nmos (mV) | ff pmos (mV) |
|---|---|---|---|---|---|---|
| 1 | −5.0 | −5.4 | −5.4 | −4.2 | −5.0 | −5.4 |
| 2 | +1.4 | +2.6 | +1.0 | +4.6 | +0.6 | +1.8 |
| 3 | −1.8 | +0.2 | −3.0 | +1.0 | −1.0 | −0.2 |
| 4 | −5.0 | +3.8 | −4.2 | +3.4 | −5.4 | +3.8 |
| 5 | −10.6 | −5.0 | | | | |
| 6 | −1.0 | +10.2 | | | | |
| 7 | −3.8 | +11.8 | | | | |
| 8 | +3.8 | −3.0 | | | | |
| rms | 5.0 | 6.4 | | | | |

A delvtrand of +30 mV on all four units of one input device (Ninp0 to Ninp3, or Npinp0 to Npinp3)
and none elsewhere gives −30.2 mV on the nmos pair and +30.2 mV on the pmos pair at tt, while the
other pair stays within 0.2 mV. In this model a positive delvtrand strengthens the device. With a
30 mV offset the bridge still leaves 6.4 mV of signal to code 127 at ss, the least room of any
corner.

## Impedance calibration, open items

- At ff the whole zcal ran in transient only for CAL_UP and with rshunt=1e12, and no step ran
  at a code within 1 mV of the balance there.
- Only four offset seeds ran at ss and ff, against eight at tt.
- After a change of cal_leg the comparator inputs swing between about 0.5 V and 0.17 V, and their
  few femtofarads share charge with the tap of the new step. By hand that is about 2 mV, which
  decays with the divider's time constant (6.4 ns at tt, 9 ns at ss). It has not been simulated.
- The kick that stays on a tap is a systematic offset, which the swap does not cancel. It was not
  measured apart from the decisions above, which came out right down to 0.13 mV.

## Phase emphasis bench

The pe bench (`make pe`, that is `signoff sim signoff/dhape.toml pe --corner tt`) first runs the
model part of bench/model.py, which gives the calibrated trim codes and the trained weights. It then
runs two transients on the schematic, one at zero weights and one at the trained weights, with
deemph at its register code 5 and the code lines from the RTL decoder. Each sends 160 PRBS7 bits
through the 2:1 stage, driver, pads, channel and bench receiver. The far end is compared from bit 32
on, and DDJ is the crossing spread over the 127 crossings ahead of bits 32 to 158, one pattern
period. The 2:1 stage takes its data from PWL sources through 50 Ω and kit buffers. In the first
run, ck8 and ck8b came through 50 Ω with 12 ps edges and two inverters each. The bench now clocks the
stage through the clock buffer, as the lane does (second run, below).

| Figure at tt (schematic), first run | Zero weights | Trained weights |
|---|---|---|
| Weights w0, w1, w2 | 0, 0, 0 | 3, 1, 0 |
| Far-end DDJ, peak to peak (ps) | 7.03 | 7.81 |
| Bits compared, errors | 128, 0 | 128, 0 |
| CPU s | 1003 | 924 |

The specification asks for a cut of at least 20%. The bench gives −11.1%, so the trained weights
make the far-end DDJ worse. The model part took 363 s of CPU and the whole bench 2290 s.

The edges of main on the review patterns are below, timed from the ck8 source edge, so the clock
inverters' delay is included. They were taken from the waveforms of the same run with the bench's
own function, which the bench now prints as r2_PATTERN_EDGE_RUN_ps. Only the edges that the TCK
table names move, and w0 = 3 with w1 = 1 gives the falling edge of 000010 its full 4.0 ps.

| Pattern | Edge | Zero weights (ps) | Trained weights (ps) |
|---|---|---|---|
| 000010 | rise / fall | 105.27 / 103.22 | 105.28 / 107.22 |
| 111010 | rise / fall | 101.68 / 103.30 | 105.71 / 106.18 |
| 111101 | fall / rise | 105.58 / 101.71 | 105.61 / 105.72 |
| 000101 | fall / rise | 103.19 / 101.83 | 107.24 / 104.72 |

- **Trained weights raise DDJ (open).** The weights that the logic trains on the model, (3, 1, 0),
  cut the DDJ of the model's far end over one period from 12.0 to 7.9 ps, but on transistors they
  take it from 7.03 to 7.81 ps. The edges of main in the two runs and a least-squares fit of each
  far-end crossing against the bits before it (zero weights, one period) split the crossing spread
  into the 2:1 stage's own launch and the rest. In the table, a coefficient is the shift of a
  crossing in ps per ±1 of "D[−k] equals D[0]", so an edge with that bit set moves by twice the
  coefficient against one without it. Negative means early.

  | k | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 |
  |---|---|---|---|---|---|---|---|---|---|---|
  | 2:1 stage launch | −1.45 | −0.02 | −0.01 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
  | Driver and channel | +0.99 | −0.69 | −0.69 | −0.69 | −0.07 | −0.48 | +0.07 | −0.35 | −0.17 | −0.29 |
  | Far end | −0.46 | −0.71 | −0.70 | −0.69 | −0.07 | −0.48 | +0.07 | −0.35 | −0.17 | −0.29 |

- **Where the residual ISI sits.** After de-emphasis at code 5, cursor 2 is over-equalised at the
  crossing, so TCK[0] edges arrive 2.0 ps late from the driver and channel alone. Cursors 3, 4 and 5
  leave a positive tail that makes TCK[1] and TCK[2] edges (and edges with D[−5] equal to D[0])
  1.4 ps early. The tail goes on past the reach of TCK, with 0.3 to 0.5 ps coefficients on cursors
  7, 9 and 11. The model's step response at tt gives the same shape. With the DC bench's levels, the
  ISI at the crossing instant is −1.0% of the main cursor for cursor 2 (−2.7% with the levels fitted
  below) and +3.8, +3.5, +2.8, +2.2, +1.8, +1.5, +1.3, +1.1 and +1.0% for cursors 3 to 11.
- **Which edges move.** At zero weights the 2:1 stage launches TCK[0] edges early by itself, 3.5 ps
  for rising and 2.3 ps for falling edges, as the latency table of the model part also shows. That
  early launch happens to cancel most of the late TCK[0] crossing that the channel makes. At w0 = 3
  every TCK[0] edge of main leaves 2.9 ps later, and w1 = 1 moves TCK[1] edges by 0.92 ps. Post
  follows main. The weight tables of the model part give 0.84, 0.96 and 0.91 ps for the first code
  of w0, w1 and w2. So w0 = 3 undoes the helpful early launch, and w2 = 0 leaves the cursor 4 tail in
  place. From the fit, the far end wants about 0.9 ps on w0 and 1.4 ps on each of w1 and w2.
- **Why the training picks w0 = 3.** The margin that trains the weights is the receiver's eye width
  over eight words, which tracks DDJ, so the objective itself is sound. The model's far end is not.
  Rebuilt from the model's parameters over the same period, it has 12.0 ps of DDJ at zero weights
  against 7.03 ps on transistors, and its earliest crossings are TCK 111 and 110 edges (3.4 and
  1.8 ps early on average), which a large w0 delays. Two parts of the model miss this bench. The
  steady de-emphasis level comes from the driver DC bench (0.1450 V against 0.3489 V for a
  transition), while a least-squares fit of the model's step response to the transistor far end gives
  0.1346 V against 0.3410 V, a ratio of 0.395 instead of 0.416. The phase offset of 1.32 ps comes from
  the clock buffer's ck8 branch, which this bench does not have (its even and odd edges agree within
  0.1 ps). The coordinate search also sets w0 while w1 and w2 are zero, so w0 takes a part of the tail
  that w1 and w2 would cancel better, and w0 is not searched again.
- **Scratch runs on the model (not committed).** With the fitted levels in a copy of the parameter
  file, the logic in Icarus trained (2, 2, 0) instead of (3, 1, 0). On the far end rebuilt from the
  model's steps with the fitted levels, a coordinate search over one period in the logic's order
  gives (2, 2, 1), and a second pass over w0 gives (1, 2, 1), the best of all 128 codes there. With
  the phase offset also removed, the rebuilt far end gives 8.4 ps at zero weights and 7.2 ps at
  (3, 1, 0), and (1, 2, 1) is again among its best codes. Shifting each transistor crossing at zero
  weights by the model's weight delay for its TCK predicts 8.5 ps at (3, 1, 0) (7.81 ps on
  transistors), 6.4 ps at (2, 2, 0) and 5.4 ps at (1, 2, 1), a cut of 23%.
  A scratch run of the same transient with the weights set by hand to (1, 2, 1) gave 5.22 ps, 128
  bits and no error, a cut of 25.7% against the zero-weight run of the bench.
- **Proposed fix.** The weights must be trained on a far end that matches the transistors. The model
  should take the driver's transition and steady levels from the driver's transient window (the
  steps it already runs) rather than from the DC bench, and its phase offset from the clock path
  that the lane and this bench share. The coordinate search should then take a second pass over w0
  after w1 and w2, so that w0 gives back what w1 and w2 cancel. The stage and driver need no change
  for the row at tt, since (1, 2, 1) already cuts the DDJ by 25.7% on transistors. That margin is
  small, because the tail beyond cursor 4 is as large as cursors 2 to 4 together and no TCK term
  reaches it. A fourth term on D[−5], or a post tap that leaves cursor 2 less over-equalised, would
  add margin.
- **Run time.** The two transients cost 1003 and 924 s of CPU at a 2 ps step cap, and the model part
  363 s, against 900 s planned for the whole bench. The zero run took 7,731 time points and 28,011
  iterations for 12.45 ns, and device load took 93% of its analysis time, as in the lane. Every
  source corner is a breakpoint, after which ngspice restarts with a tenth of the step, and the clock
  and data sources set about six per ck8 period. A 2 ps step alone would take 6,225 time points, so
  sources without corners would save up to a fifth. That is not tried yet. A scratch run of the
  zero-weight transient with a 2.5 ps cap gave 7.023 ps against 7.029 ps (0.08% apart), 128 bits and
  no error, with 6,535 time points instead of 7,731 and 713 s of CPU instead of 1003 s (the machine
  was shared, so part of that gap is load). The trained run has not been checked at that cap, so
  the bench keeps 2 ps.

## Impedance calibration bench

The zcal bench runs dhape_ctrl by d_cosim around the transistor zcal block, whose replica is the
whole driver. Figures here are from the schematic at tt unless a line says otherwise.

- **Logic outputs scrambled and runs hung.** With the 260 control lines on one output vector,
  ngspice hung on the first change of the codes. A port of 33, 65 or 260 bits hung when it changed and
  one of 32, 64, 96, 256 or 288 bits did not, and a walking one through a 288-bit port reached only the
  nets of its low 32 bits, listed MSB first. The wrapper now has
  nine 32-bit output ports, named so that their sorted order is their declaration order, and the deck
  lists each port MSB first. A walking one through nine such ports landed on the expected nets.
- **7 ns of reset took 500 s.** A `.tran` without a step limit takes the print step (1 ps) as its
  limit, so the quiet stretches ran at 1 ps. The bench now gives the limit itself.
- **First decision lost at a 50 ps limit.** The comparator's first decision aborted the run with only
  "run simulation(s) aborted" in the log. A 10 ps limit gets through it.
- **Time step too small in CAL_DOWN, and 10 ps too coarse (fixed, next section).** With 10 ps the offset seed at tt
  stopped at 73.56 ns with a time step too small, twice. The 4 ps rerun finished (pull-up searches 15
  and 63, kept 36; pull-down searches 63 and 15, kept 36; end in TRAIN), but its first pull-up search
  ended on 15 where the 10 ps run had ended on 7, so 10 ps also moved decisions. The step limit must
  come down to 4 ps or below, and the 10 ps attempt should go. The standalone strongarm at the same
  common modes and at inputs down to 0.3 mV decided cleanly at 10 ps.
- **Offset bisection stopped (fixed, next section).** In the same run the standalone strongarm deck (offset seed, both
  pairs at the ends of the range, 20 ps limit) stopped at 160 ps with a time step too small on clk,
  before the first clock edge, so the run gave no offset, room or impedance figure.
- **Bridge signal at the rail codes.** The same run's operating points (tt, cal_swap = 0) give at the
  comparator inputs -79.7 mV at code 0 and +64.6 mV at code 127 for the pull-up search, and -76.4 mV
  and +58.7 mV for the pull-down search with the pull-up at 36. At the kept code 36 they read -8.4 mV
  and -9.4 mV, so the kept codes sit below balance. The cause was the bench's one-clock lag of the
  logic's outputs (next section).
- **Good runs read as failed.** The logic printed its end state with `cal_error=0`, and the log check,
  which fails on any line holding the word error, took every finished run for a failed one. The line
  now says `rail=0`, and a test keeps the word out of a good log.
- **Run time far over budget (cut, next section).** One seed cost 2561 s of CPU at tt (a 10 ps transient that
  stopped after about 650 s, the 4 ps transient, the bridge operating points), so nine seeds at 4 ps
  would take about 17,000 s against a budget of 400 s. The transient is dominated by the driver replica
  (about 2,400 transistors at 30 ms a Newton iteration) and by the comparator's decisions, each of
  which needs hundreds of iterations. Standalone strongarm runs with a 1 ps step cost 3 s a decision,
  and the offset bisection now uses a 20 ps limit.

## Calibration bench at every corner

`make zcal CORNER=C` (that is `signoff sim signoff/dhape.toml zcal --corner C`) runs dhape_ctrl by
d_cosim around the transistor zcal block on the offset seed, then the same logic in Icarus around the
model's zcal on all nine seeds, then the driver's legs at the kept codes. Figures are from the
schematic unless a line names the model. The table is from `signoff sim signoff/dhape.toml zcal
--corner C` with the evaluation windows and pacing described below under "Decisions inside a
long step" and "Calibration bench pacing".

- **Decisions read one comparator period late.** On the offset seed at tt the co-simulated loop gave
  pull-up searches of 15 and 63 (kept 36), where the same logic on the model, at the offset that the
  seed's own transistors gave (−35.5 mV), gave 18 and 77 (kept 43). A run that printed the logic's
  search state showed every code and cmp_clk reaching the deck one word clock after the logic set
  them. d_cosim holds each output change back by its `delay` parameter, 1 ns by default. cmp_clk so
  rose in the deck at the very edge where the logic read cmp_out, and the logic took the decision
  before the current one each time (at code 16 it read the 1 of code 32 and went down to 8). With the
  delay at 20 ps, for the logic's clock to output, the same seed gives 18 and 80 (kept 44) and 71 and
  25 (kept 46), within three codes of the model. Every co-simulated figure before this one, kept 36 and
  the 8 to 9 mV below balance of the section above among them, came from the lagging bench and is void.
  The lane keeps the default, because a fixed 1 ns shift of ser16to8's words changes nothing it
  measures.
- **Matched source impedance, tried and taken back.** Before the lag was found, the error was taken
  for comparator kickback left on the 10.7 kΩ taps while X and Z, held by the legs, shed theirs at
  once. In a copy of zcal_bridge, X and Z reached the leg switches through the taps' 10.7 kΩ in
  parallel with 600 fF. The offset seed at tt gave the same searches (15, 63, kept 36), so the change
  was reverted.
- **Paced time steps.** With a 50 ps limit alone the loop stopped about 45 ps after a word-clock edge
  with a time step too small and no cause named (at 9.55, 11.55 and 13.60 ns in three runs). The bench
  now adds a source with corners every 10 ps through the first 300 ps after each rising edge and
  every 5 ps over the supply ramp, and keeps a 50 ps limit between. At tt the transient took 865 s of
  CPU against about 1900 s at a 4 ps limit, with the same decisions as the 4 ps run. Windows of
  150 ps had stopped at ff during the ramp (33 ps) and at ss and −40 °C 180 ps after an edge
  ("trouble with node cmp_clk"), and those two runs fell back to 4 ps (2219 s of transient at ff).
- **Offset bisection.** At a 20 ps limit the deck of 36 seeded comparators stopped at 200 ps
  ("trouble with node clk"), and its operating point took 23 of its 41 s. Started from zero on a
  supply ramp with a 5 ps limit, read at 0.83 ns, it took 20 s and gave the same 72 decisions.
  The offset seed's pairs hardly move with common mode: −35.25 to −35.75 mV from 0.44 to 0.56 V for
  nmos, 27.75 to 25.25 mV from 0.12 to 0.21 V for pmos (tt, scratch deck).
- **Seeds on the model.** The co-simulated loop costs 865 to 915 s a seed, so nine seeds would take
  about 8,000 s a corner, and the fault reruns the bench at every corner. The bench runs the loop on
  transistors for the offset seed, the case of R4 and R5, and on the model for all nine, each at the
  nmos and pmos offsets its own transistors gave and on the replica impedance that the driver DC
  bench measures at the corner (nine codes, interpolated in conductance). The model's comparator
  gained an offset of its own for the pmos pair for this. `model_kept_error_codes` is the largest
  difference of kept codes between the two loops on the offset seed (2 at tt, ff and ff hot at low
  supply). `make zcal-all` runs the co-simulated loop on every seed.

| Corner | Offset seed on transistors, pull-up c0, c1, kept / pull-down | Same on the model | Eight seeds on the model, kept up / down | Leg impedance, min to max (Ω) | Trim step, reach down, reach up (%) | Least room (mV) | CPU s |
|---|---|---|---|---|---|---|---|
| tt | 18, 80, 44 / 70, 25, 45 | 18, 77, 43 / 70, 23, 44 | 41 / 43 | 48.85 to 50.35 | 1.71, 44.7, 72.0 | 29.1 | 1482 |
| ss | 38, then 127 (rail), pull-down not searched | 38, 125, 75 / 109, 44, 73 | 71 or 72 / 70 or 71 | 34.67 (rail) to 50.48 | 1.73, 30.3, 125.0 | 0.86 | 858 |
| ff | 1, 46, 20 / 41, 7, 22 | 1, 43, 19 / 40, 6, 21 | 17 or 18 / 20 or 21 | 48.94 to 50.90 | 1.69, 56.8, 29.25 | 6.3 | 1695 |

- **Offset seed at ss ends on a rail (open).** The swapped pull-up search ends on code 127, and the
  logic sets cal_error and goes to ERROR. At ss the bridge gives +36.4 mV at code 127 (34.7 Ω)
  against the seed's −35.5 mV nmos offset, so the room is 0.86 mV at DC, and the model's swapped
  search ends on 125. The eight random seeds (offsets up to 13.5 mV) are far from it.
- **A rail is a figure, not a stop.** The first version stopped the bench on a rail, which left every
  row at that corner without a figure, and a fault that only crashes the bench is not caught. A leg
  whose search ends on a rail now counts at that rail code (34.67 Ω at ss), a leg never searched
  is left out, the trim reach is taken from kept codes only, and `calibration_errors` counts the
  seeds that ended in ERROR. zcal_ctrl raises a line when the end of calibration is reported, and the
  transient stops on it, so a run that ends on a rail early costs less (651 s at ss, 486 s for the
  fault at tt).
  The first version of the stop never fired, because the deck saved only v(cmp_out) and a stop
  condition reads saved vectors only. The deck now saves v(cal_ended) too, and a test checks it.
- **Swap-polarity fault.** With the bridge's swap pair crossed (tests/faults/zcal_swap_polarity.patch)
  the offset seed's first pull-up search runs to code 0 at tt and the bench gives 86.58 Ω. Because
  the fault reran this whole bench at three corners, it now fails zcal_decisions on the short block
  bench instead (see "Calibration block bench").
- **Offset deck at ff with the passives at 1.2.** The 5 ps deck stopped at the clock edge (547 ps,
  "trouble with node clk"), so a deck that stops runs again at 1 ps.
- **Paced loop at ff stopped inside a decision (fixed).** In the clean-clone sign-off run of
  36022b3 the paced transient at ff stopped at 30.58 ns and fell back to 4 ps (2492 s of CPU, the
  longest chain of that run). The stop came 20 ps after the StrongARM's clock rose, on a decision of
  the offset seed's swapped pull-up search 2.5 mV from its trip point. A rerun that saved the
  comparator's nodes stopped at the same point: the latch sat at 0.34 and 0.44 V, and their
  difference had grown fourfold in the last 2.7 ps step, a regeneration time constant of about 2 ps
  at ff and −40 °C. After a breakpoint ngspice restarts at a tenth of the gap and at most doubles, so
  the 10 ps windows allowed a next step of 4.9 ps. A trapezoidal step of more than twice the time
  constant has no solution near the last point for a growing mode, so Newton failed at every cut
  down to 6e-23 s and no node was named. A scratch deck of the logic, bridge and seeded comparator
  alone stopped the same way at ff in 1.5 s. The bench now puts a breakpoint every 5 ps through each
  evaluation, which keeps every step there under about 2.5 ps, and the paced run finishes at tt, ss
  and ff. The 4 ps fallback is kept for a stop, and ran at no corner.
- **Decisions inside a long step.** A first block bench at tt with a flat 10 ps limit got five of its
  eight decisions wrong at 5 to 7 mV, and all eight right with short steps through each evaluation.
  Past twice the latch's time constant the trapezoidal rule flips the sign of the growing mode, so
  such a decision is the integrator's. With the 5 ps windows the offset seed's pull-down search with
  cal_swap = 0 ends one code lower than before: 70 against 71 at tt (kept 45 against 46) and 41
  against the fallback's 42 at ff (kept 22 against 23). The model gives 70 at tt and 40 at ff. The
  4 ps fallback's steps are about twice the time constant at ff, so its ff codes were the
  integrator's too.
- **Trim reach above the kept code at ff (open).** At ff the pull-up's code 0 is 65.8 Ω and the
  search keeps code 17 (50.9 Ω, the code below balance) on the random seeds, a reach of 29.25%
  against 30%. From code 18 (50.2 Ω) it would be 31.0%, as the driver DC bench gives.
- **Why both.** The trim spans G = u(K + c) with K = 60 and c from 0 to 127, 3.12 to 1 in
  conductance, and the process moves the 50 Ω code from about 18 at ff to 71 to 75 at ss. That
  leaves 29% toward the weak rail at ff and 41% toward the strong rail at ss, and a 35 mV offset
  needs about 16 Ω of leg on either side. Centring alone (units 4% smaller) would give about 35% a
  side. K = 52 with units 5% larger would give about 41% a side with a step of 1.92% at code 0, at
  the cost of pad-side fins that the return loss cannot spare today. Neither has been tried.

## 2:1 stage with full reach and doubled wires

Figures in this section are from the schematic (transistors with junction areas, ideal resistors and
capacitors, estimated wire loads). Scratch decks are copies of the pe2to1 run folder with internal
nodes saved, and they check main only.

- **Launch pulse formed from the wrong ck8 phase.** The pulse generator of each line is a NAND of lck
  and lck delayed and inverted by a chain. The five 1-fin inverters of that chain are loaded mostly by
  their wires, and took 70 ps at ss and 92 to 97 ps at ss with doubled wires, against a ck8 high time
  of 60 to 63 ps. The NAND then overlapped lck with the chain's copy of the previous low phase, so at
  ss the pulse started 10 ps after lck and ended with lck, and with doubled wires it started 34 ps late
  and lasted 25 ps. The select latch then did not always flip (23 errors at zero weights in
  `make pe2to1-quick CORNER=ss AT=cwire=0.30e-15`). The nine-inverter attempt worked at zero weights
  only because its chain wrapped past a whole period. The chain is now three 2-fin inverters, and a
  scratch deck gives 16 ps at ff, 23 ps at tt, 33 ps at ss and 41 ps at ss with doubled wires.
- **Bits lost after a delayed edge at full weights, also at nominal wires.** In 000100 the falling
  edge of the even bit leaves 18 ps late at ss, and the odd bit after it was read from the odd select
  latch before that latch had taken it. The latch opens on the even select and closes on the odd
  select, so it is open for a UI less the reach, and the 2-fin latch did not flip within that time at
  ss. Its keeper then restored the old bit. The stage as it was gave 18 errors and 52 post errors at
  full weights in `make pe2to1-quick CORNER=ss`, and the pw bench's alternating-code run found the same
  bits. The lane passed at ss only because the trained weights were far from full.
- **Fix.** The chain above, 4-fin set-reset NANDs, select buffers of 4 and 8 fins, and 4-fin clocked
  and output stages in the four select latches (pe_latch now takes nd and no). The reach is unchanged
  (000010 fall 18.1 ps and 111010 rise 18.6 ps at ss).

The attempts, in scratch decks at ss with doubled wires and full weights (7, 3, 3), 132 bits of the
pe2to1 pattern on main:

| Attempt | Change | Errors | Misplaced edges |
|---|---|---|---|
| Stage as it was | none (zero weights) | 23 in the bench | |
| A | chain of three 2-fin inverters, 4-fin set-reset NANDs | 5 (0 at zero weights) | 10 |
| B | A, select latch outputs 4 fins | 5 | 10 |
| C | B, select latch clocked stage 4 fins | 7 | 14 |
| D | A, select buffers 4 and 8 fins | 5 | 10 |
| E | D and C together | 0 | 0 |

Attempt E also gave no error in the same scratch deck at ss, tt and ff with nominal wires and full
weights. Attempt C lost more bits because the larger latches slowed the 5-fin select buffers, so the
latches and their select had to grow together.

| Run | Corner | Errors, post errors (zero / full weights) | r1_delta_ps | CPU s |
|---|---|---|---|---|
| `make pe2to1-quick CORNER=ss`, stage as it was | ss | 0, 0 / 18, 52 | 2.00 | 391 |
| `make pe2to1-quick CORNER=ss`, attempt E | ss | 0, 0 / 0, 0 | 0.48 | 328 |
| `make pe2to1-quick CORNER=ss AT=cwire=0.30e-15`, stage as it was | ss, doubled wires | 23, 32 / failed | | 392 |
| `make pe2to1-quick CORNER=ss AT=cwire=0.30e-15`, attempt E | ss, doubled wires | 0, 0 / 0, 16 | 1.20 | 355 |
| `make pe2to1-quick CORNER=ff`, attempt E | ff | 0, 0 / 0, 0 | 0.10 | 378 |
| `make pe2to1-quick CORNER=tt`, attempt E | tt | 0, 0 / 0, 0 | 0.13 | 339 |

The full reach (000010 fall and 111010 rise, full against zero weights) is 13.4 and 13.6 ps at tt,
10.8 and 11.6 ps at ff, 18.1 and 18.6 ps at ss and 21.0 and 22.1 ps at ss with doubled wires.

- **Post errors at full weights with doubled wires (open).** With attempt E, main and mainb keep every
  bit at ss with doubled wires, but post and postb miss 8 bits each at full weights, every one the
  single bit after a run of six or more (1111110 and its complement). Post shows D[-1] from the same
  select edges as main, so the single bit sits on post between the delayed edge that follows it on
  main and the next undelayed one, a UI less the full reach (about 41 ps). The post mux and its output
  inverter do not reach the rail in that time into the bench's stand-in load, which is 26 + 26 fins
  against the 14 + 12 fins of the driver's input inverter. The lane with doubled wires is the test on
  the real load.

`make lane CORNER=ss AT=cwire=0.30e-15` on attempt E (schematic, ss with every wire load doubled)
ran the model part and then the transistor lane on the codes that the logic found there. The model
part's own 2:1 stage run, which stopped on the stage as it was, completed.

| Figure | ss, doubled wires |
|---|---|
| Errors in bits checked | 0 in 189 (first checked bit 91) |
| Far-end eye width and height | 0.617 UI, 72.1 mVppd |
| DDJ at the far end | 23.9 ps |
| Codes found by the logic (zp, zn, w0, w1, w2, deemph) | 71, 71, 6, 2, 0, 5 |
| Model eye width and height, agreement | 0.687 UI, 116.6 mVppd, 11.4% |
| Energy | 0.347 pJ/bit |
| CPU, model part and transistors | 322 s and 1259 s, 1581 s in all |

The stretch row eye_width_wires_doubled (0.30 UI) is met in this run. The stage as it was had given
44 errors in 188 bits and 0.235 UI on hand-set codes with zero weights.

`make lane CORNER=ss` at nominal wires on the same stage gave 0 errors in 189 bits, 0.734 UI and
100.8 mVppd, 16.7 ps of DDJ and 0.332 pJ/bit on the codes 71, 71, 5, 2, 1, 5, with the model at
0.726 UI (1.1% apart) and 1743 s of CPU (312 s model part). The stage as it was gave 0.769 UI and
112.2 mVppd at ss on (4, 2, 0). The lane was not run again at tt or ff on the mended stage.

## Weight bench over mismatch seeds

`make pw CORNER=ss` runs `signoff sim signoff/dhape.toml pw --corner ss`. Each deck holds eight copies
of the 2:1 stage, each fed like the pe2to1 bench (ck8 and ck8b through 50 Ω and two inverters, even
and odd through 50 Ω and a kit buffer, 20 ps source ramps) and each loaded on all four outputs by the
driver's own input inverter (14 + 12 fins). That inverter carries its own fan-out, the sixteen 5 + 4
fin segment buffers merged into one inverter of 80 + 64 fins, with the wire loads of the nets it
stands for. The whole driver was not used, because its 2216 devices would cost more than the eight
stages together, and past the segment buffers nothing loads the stage's outputs.

Every device of each stage copy (ser2to1_pe and its pe_* and inv cells, copied into the run folder
under new names) carries `delvtrand={agauss(0,0.01,1)}`, so each expanded device draws its own
10 mV offset. The eight copies in one deck are the eight seeds. The deck sets `.options seed=7`, and
the same deck text with only the weight nets changed gives the same draws, so each seed keeps its
offsets over the fifteen weight codes. ngspice keeps the first seed option it reads and ignores later
ones, so the bench's own seed line must come ahead of the corner header's `.option seed=1`. It was
checked on a three-inverter deck: with the header first, seeds 5 and 6 both gave the header's draw.

A seed's shift at one code is the mean delay of its TCK 111 edges less that of its TCK 000 edges, for
each line (even, odd) and direction, in one run of 32 bits. Steps are taken between successive codes
of one weight with the others at zero, on each line and direction, and the span is the full code
against zero, the least over lines and directions. The bench uses a 2 ps time-step limit. On one
stage at ss and zero weights it moved each shift by at most 0.06 ps against 1 ps and cut the CPU by
22%.

The alternating-code run has four stages on nominal devices, their weight lines driven from a source
through 50 Ω and a kit buffer for each line, changing 10 ps after the source's ck8 falling edge, in
the even line's idle half. Two stages alternate (0, 0, 0) and (7, 3, 3) on successive even periods in
the two phases, and two hold each code. Every even edge with a nonzero TCK is compared with the same
edge at its own code held constant.

`make pw CORNER=ss` on the mended stage (schematic, ss) met the three weight rows. Each seed's
figures are the worst over both lines and both directions.

| Seed | Largest step (ps) | Smallest step (ps) | Span (ps) |
|---|---|---|---|
| 1 | 1.817 | 1.066 | 17.23 |
| 2 | 1.841 | 1.058 | 16.82 |
| 3 | 1.833 | 1.033 | 17.05 |
| 4 | 1.667 | 0.972 | 16.91 |
| 5 | 1.850 | 1.079 | 17.74 |
| 6 | 1.842 | 1.058 | 17.69 |
| 7 | 1.793 | 1.039 | 17.39 |
| 8 | 1.889 | 1.023 | 17.20 |
| Over the seeds | 1.889 | 0.972 | 16.82 |

The zero-weight latency spreads by 1.44 ps over the seeds, so the offsets reach the stage.

- **Alternating codes (open).** The alternating-code run gave r3_delta_ps = 2.71 ps over 20 even
  edges, against 0.3 ps. The cause has not been looked into yet. The code lines change 25 to 30 ps
  after ck8 falls at the stage, while the odd line's pulse runs and about 35 ps before the next even
  launch, so a load that recharges more slowly than the plan's 10 ps would show here. On the stage as
  it was, the same run stopped on bit errors at full weights (see above).
- **Run time over budget.** The bench took 4159 s of CPU against the plan's 600 s (15 decks of 214 to
  308 s, and 234 s for the alternating run). A stage costs about 35 s for 32 bits at ss, and the rows
  need 480 TCK 111 edges (eight seeds, fifteen codes, two lines, two directions) of about five bits
  each, so no packing of the same circuit reaches 600 s. Changing the codes inside one run would save
  the warm-up bits, about a third. The first alternating run, on the stage as it was and without
  `abstol=1e-11`, took 1441 s. The decks now set it, as the lane does for the kit buffers.

- **Clocks through the clock buffer (second run).** The three bench clocks ck8, ck4 and ck2 now come
  from 50 Ω sources with 12 ps edges into spice/clkbuf.sp, as in the lane, and ck8 and ck8b of the
  buffer clock the 2:1 stage. The 8:2 serialiser is placed with its data inputs held low, so that ck4
  and ck2 carry their real load. Its outputs only carry their wire load, since the stage still takes
  its data from the PWL sources. The ck8 branch takes 36.9 ps for rising and 37.5 ps for falling
  edges from the source's mid-rail crossing, and the data sources now change 42 ps after their ck8
  source edge instead of 25 ps. Even and odd then cross mid-rail 25.4 to 26.9 ps after ck8 rises at
  the buffer's output, inside the 22.3 to 28.9 ps at which the 8:2 serialiser changes them
  (`make ser8to2 CORNER=tt`, schematic). The edges of main on the review patterns now leave 121.3 to
  125.2 ps after the ck8 source edge at zero weights, about 20 ps later than in the first run.

  | Figure at tt (schematic) | First run, zero | First run, trained | Second run, zero | Second run, trained |
  |---|---|---|---|---|
  | Weights w0, w1, w2 | 0, 0, 0 | 3, 1, 0 | 0, 0, 0 | 3, 1, 0 |
  | Far-end DDJ, peak to peak (ps) | 7.03 | 7.81 | 7.15 | 9.32 |
  | Bits compared, errors | 128, 0 | 128, 0 | 128, 0 | 128, 0 |
  | Wrong bits of main | 0 | 0 | 0 | 0 |
  | CPU s | 1003 | 924 | 1056 | 1193 |
  | Cut of DDJ | | −11.1% | | −30.4% |

  The second run is `signoff sim signoff/dhape.toml pe --corner tt` at commit b33c2ec. Its model part
  found the same codes as the first (zp 41, zn 43, deemph 5, weights 3, 1, 0) in 362 s of CPU, and
  its zero-weight transient completed, but the bench then stopped (next entry). The zero figures above
  come from that run's waveform, read with the bench's own measurement functions. The trained
  transient was then run alone in the same run folder by a scratch script that calls the bench's
  transient function with those codes. The fixed bench has not yet run whole under signoff.
- **Bench stopped after its first transient.** The deck now writes ck8, ck8b, even and odd beside
  the far end, main and post, and the waveform reader still named three vectors, so it refused the
  file. The reader names all seven now.
- **Phase offset with the clock buffer.** A least-squares fit over the 64 edges of main from bit 32
  on at zero weights, with a latency for each direction and TCK pattern and ±φ/2 by parity, as the
  model's stage run fits it, gives φ = 1.34 ps with 0.05 ps rms left over. The delays are taken from
  the ideal ck8 source edges, so the buffer's duty error is part of φ. The model's parameter file at
  tt carries 1.32 ps from its own stage run on the buffer's ck8 branch, so the bench and the model now
  agree on the phase offset. At the stage, ck8b falls 35.1 ps after the ck8 source edge, 1.8 ps ahead
  of ck8 rising.
- **Trained weights still raise DDJ (open).** With the clock buffer in place, the zero-weight far end
  moved from 7.03 to 7.15 ps and the trained weights (3, 1, 0) take it to 9.32 ps, a cut of −30.4%
  against the 20% asked for. The edges of main on the review patterns that the TCK table names leave
  2.9 to 4.1 ps later at the trained weights than at zero weights, as in the first run. Adding the phase offset to the bench moved the transistor far
  end by only 0.12 ps, so it does not explain the model's 12.0 ps at zero weights. The driver levels
  and the order of the coordinate search, both in the model and the logic, remain the proposed fix.
  The hand-set (1, 2, 1) has not been run with the clock buffer.
- **Step cap.** The 2.5 ps cap was checked only on the zero-weight run of the first set-up, so the
  bench keeps 2 ps. The two transients of the second run took 7,908 time points each.

## Crossed corners

Each block's shortest bench was run once outside CI, through `signoff sim signoff/dhape.toml BENCH
--corner C --at ...`, at the crossings that the specification's ranges allow: slow process cold (ss,
−40 °C, 0.665 V), fast process hot at low supply (ff, 125 °C, 0.665 V), and the passives against the
transistors (ss with rfac and cfac at 0.8, ff with both at 1.2). The locked corners stay as they
are. Figures are from the schematic.

The rl and zcal rows were run again on the standard SST unit on 150 trim units, zcal with the
calibration bench on the 8-bit trim, zcal at the first three crossings. The driver_tran row
still comes from the old driver (the resistor at the rail and 128 codes) and was not run again. The
ser8to2 and pe2to1_quick rows hold no driver and were not run again either.

| Block, bench | ss −40 °C | ff 125 °C 0.665 V | ss, rfac = cfac = 0.8 | ff, rfac = cfac = 1.2 |
|---|---|---|---|---|
| Clock buffer and 8:2 serialiser, `ser8to2` (88 bits) | 0 errors after the bench fix below, outputs 27.8 to 35.9 ps | 0 errors, 21.4 to 27.7 ps | 0 errors, 30.2 to 40.3 ps | 0 errors, 17.2 to 21.8 ps |
| 2:1 stage, `pe2to1_quick` (zero and full weights, mended stage) | 0 bit and post errors | 0 bit and post errors | 0 bit and post errors | 0 bit and post errors |
| Driver, `driver_tran` (code of the process corner, deemph 3, 64 bits) | 647/477 mVppd, 112.7 fF a pad | 603/418 mVppd, 104.1 fF | 733/520 mVppd, 104.4 fF | 559/405 mVppd, 110.0 fF (rerun, 490 s) |
| Impedance calibration, `zcal` (offset seed co-simulated, nine seeds on the model; leg impedance, trim step, reach down and up, offset seed's kept codes, least bridge signal at code 1 and code 150) | met: 48.89 to 50.14 Ω, 1.76%, 39.4% and 114.8%, kept 67/69, 98.4 and 49.4 mV, 2270 CPU s | met: 48.37 to 50.21 Ω, 1.78%, 55.7% and 51.6%, kept 32/36, 52.9 and 73.1 mV, 2059 CPU s | met: 48.48 to 50.35 Ω, 1.79%, 51.0% and 75.4%, kept 45/46, least bridge signal 66.1 mV, least room 36.4 mV, 2002 CPU s | met after the bench fix below: 48.85 to 50.17 Ω, 1.76%, 43.2% and 98.3%, kept 58/61, least bridge signal 60.8 mV, least room 30.1 mV, 3179 CPU s |
| Driver and pads, `rl` (return loss at 8 GHz in the worst state, calibrated codes) | 10.94 dB steady, codes 64/67, 817 CPU s | 12.62 dB steady, codes 29/33, 255 CPU s | 12.42 dB steady, codes 42/44, 199 CPU s | 10.92 dB steady, codes 55/59, 690 CPU s |

- **8:2 serialiser at ss and −40 °C.** The first run gave 48 wrong bits in 88 with outputs up to
  160.9 ps late. The circuit was on time. The bench took a power-up crossing of ck8 (0.503·vdd while
  the supply ramps, at high thresholds) for its first rising edge, and so sampled every slot one ck8
  period early. The deck now counts clock edges from 80 ps (section "8:2 serialiser bench at ss and
  −40 °C").
- **Return loss** meets 10 dB at every crossing on the standard unit. As at the locked corners the
  worst state is a steady one, (0, 0) or (1, 1), which give the same figure. The least is
  10.92 dB at ff with the passives at 1.2 and 10.94 dB at ss and −40 °C, against 10.97 dB at ss
  itself. With the passives at 0.8 the transistor takes a larger part of each unit, so the steady
  source rises to 53.8 Ω a side against 50.1 Ω in transition, and the row still gives 12.42 dB. The
  calibrated codes run from 29/33 to 64/67, inside the trim range at every crossing. The old driver
  gave 6.68 to 8.90 dB at the same crossings.
- **Not run at the crossings.** The pw bench (2739 s), the pe bench (about 2600 s) and the lane.
  The 2:1 stage is covered there by `pe2to1_quick`. The first
  `driver_tran` run at ff with rfac = cfac = 1.2 lost its log, and the rerun above replaces it.
- **Calibration at the crossings** (`signoff sim signoff/dhape.toml zcal --corner C --at ...`, the
  calibration bench on the 8-bit trim, as in the impedance calibration note) meets every row at ss and
  −40 °C, at ff, 125 °C and 0.665 V, and at ss with the passives at 0.8. The bridge signals in the first table are the least over the
  seeds and both legs, taken toward the side each end must read. At ff with the passives at 1.2 the
  first run calibrated (kept 58/61 on transistors, 57/60 on the model), then stopped in the bridge
  deck at the rail codes: the operating point at pull-up code 58 and pull-down code 1 found a singular
  matrix at the off devices' inner drains at −40 °C, and gmin and source stepping failed. A bridge
  deck that fails now runs once more with 10 Gohm from every node to ground instead of 1 Tohm, which
  converged there and moved the comparator inputs by under 5 µV in a copy of that deck. The rerun
  (`signoff sim signoff/dhape.toml zcal --corner ff --at rfac=1.2 --at cfac=1.2`) met every row.

| Crossing | Offset seed on transistors, pull-up c0, c1, kept / pull-down | Same on the model | Eight seeds on the model, kept up / down | Least room (mV) | CPU s (co-simulated loop) |
|---|---|---|---|---|---|
| ss, −40 °C | 32, 115, 67 / 99, 44, 69 | 33, 113, 67 / 99, 44, 69 | 64 / 67 or 68 | 16.7 | 2270 (1669) |
| ff, 125 °C, 0.665 V | 8, 63, 32 / 61, 15, 36 | 8, 61, 31 / 62, 13, 35 | 29 / 33 or 34 | 17.4 | 2059 (1645) |
| ff, rfac = cfac = 1.2 | 28, 98, 58 / 88, 38, 61 | 29, 94, 57 / 86, 38, 60 | 55 or 56 / 59 | 30.1 | 3179 (1330) |

At ss and −40 °C the least room is on the offset seed's swapped pull-up search toward code 150,
against 9.7 mV at ss itself. At ff, 125 °C and 0.665 V it is on the same seed's pull-up search
with cal_swap 0, which ended on code 8, because the bridge gives 52.9 mV at code 1 against the seed's
−35.5 mV nmos offset. No seed ended in ERROR. At ff with the passives at 1.2 the bridge deck and one comparator offset deck
(seed 5, on its own fallback step) ran again after a stop; at the other crossings no deck did. The first two of these runs
measured the pull-up at its CAL_UP drop with its pad held by a source, as the bench did before that
point moved onto the replica with the reference between its pads, and found it within 0.01% (ss,
−40 °C) and 0.08% (ff, 125 °C, 0.665 V) of the same code at vdd/4. The other figures do not depend
on that point.

## Wire loads doubled

`make wires` ran the lane at tt, ss and ff, the pw bench and the rl bench with every wire load
doubled (cwire = 0.30 fF) on the old driver, and the first four bullets below hold those figures.
The pe bench was not run with doubled wires. The rl bench was run again on the standard SST unit on
150 trim units at tt, ss and ff, and the calibration bench on the 8-bit trim at ss, and
doc/wire_loads.md now sets those runs beside the same bench at the corner's own wire load. Its rows of the lane, pe and pw benches say "not run",
because the table holds only runs on the standard unit and those benches were not run on it.

- The eye at ss gives up the most: 0.734 to 0.617 UI and 100.8 to 72.1 mVppd, with DDJ up from 16.7
  to 23.9 ps. At tt and ff the eye moves by under 0.03 UI.
- The largest weight step at ss grows from 1.889 ps to 2.203 ps, past the 2 ps of weight_step, and
  the smallest falls from 0.972 to 0.592 ps. The row holds at the specification's own wire load, so
  this is a margin figure, but a drawn stage would need its weight nodes' wiring kept short.
- Energy rises by 3 to 4%, and return loss on the old driver falls from 7.14 to 7.07 dB as the pad
  side gains 6.7 fF.
- On the old driver and its 128 codes, the zcal bench ran at tt with doubled wires later (`signoff
  sim signoff/dhape.toml zcal --corner tt --at cwire=0.30e-15`, 1415 s of CPU): 48.85 to 50.35 Ω over
  the nine seeds against 48.76 to 50.35 Ω, the offset seed's searches 18 and 80 and 70 and 25, the
  reach above the kept code 71.9%. The lane and pw figures above predate the change of the training
  order and the pw bench's warm-up. The lane at ss with doubled wires on the new training gave 0
  errors and 0.732 UI (section "Phase emphasis training").

On the standard unit, return loss holds 10 dB with doubled wires at every corner (`signoff sim
signoff/dhape.toml rl --corner C --at cwire=0.30e-15`, schematic). The wires carry no DC, so each run
finds the codes of the corner's own wire load. The disabled units' inner nets load the pad, and the
pad side gains about 15 fF at each corner.

| Corner | Codes | Return loss, own / doubled wires (dB) | Driver on each pad, own / doubled (fF) | Doubled wires, legs at 45 / 55 Ω (dB) | CPU s, own / doubled |
|---|---|---|---|---|---|
| tt | 46/49 | 11.74 / 11.23 | 61.9 / 77.2 | 11.74 / 10.56 | 717 / 590 |
| ss | 73/75 | 10.97 / 10.56 | 51.6 / 65.6 | 11.18 / 9.90 | 195 / 187 |
| ff | 24/27 | 12.63 / 12.05 | 70.5 / 85.3 | 12.49 / 11.39 | 713 / 571 |

The ss run at its own wire load is the one of the section "Standard SST unit on 150 trim units" and
was not run again. At ss the row keeps 0.56 dB with doubled wires, and a leg calibrated to 55 Ω, the
top of the impedance rows, would give 9.90 dB.

The calibration bench at ss with doubled wires (`signoff sim signoff/dhape.toml zcal --corner ss --at
cwire=0.30e-15`, 2093 CPU s of which 1722 s in the co-simulated loop) meets every row and gives the
figures of the same bench at the corner's own wire load in the impedance calibration note. The offset
seed on transistors searched 39, 130 and kept 77 on the pull-up and 113, 49 and kept 78 on the
pull-down, the leg impedance is 48.64 to 50.15 Ω, the trim step 1.78% with reach of 35.3% and 130.0%,
and the least room is 9.7 mV, so the doubled wire loads move no decision. The zcal bench was not run
with doubled wires at tt and ff.

## Weight bench, alternating codes and run time

Figures in this section are from the schematic at ss (transistors with junction areas, ideal
resistors and capacitors, estimated wire loads). Scratch runs took the bench's own decks, written by
its functions in a scratch folder with the ss header and netlist of
`signoff sim signoff/dhape.toml pw --corner ss`, and ran each deck alone in ngspice.

### Alternating codes

The alternating-code run gave 2.71 ps against the 0.3 ps of R3 because it did not compare like with
like. Three faults of the deck added up, and none of them is an alternation effect.

- **Units never enabled before.** A unit's load floats while the unit is off. The run starts with
  `uic`, and the loads of units that were never enabled sat at about 0.2 V, where the p-type units
  on en0 and en2 should idle at vdd. The constant-full stage had used every unit in the warm-up. The
  alternating stages enabled their w0 units first on a compared edge, and the load then charged only
  to 0.59 V in the 35 ps before the launch. Those edges left up to 2.71 ps early (bit 12 of the
  first phase, bit 34 of the second at 2.4 ps, the first w1 and w2 use at 1.93 ps).
- **Odd line loaded.** The odd transitions of the pattern had TCK 001 and 011, and the codes changed
  while the odd line's pulse ran. The odd edge before a compared even edge then left up to 7.6 ps
  apart from the constant run, and moved the even edge by up to 0.63 ps through the output.
- **Codes late in the idle half.** The code lines crossed mid-rail at the stage 16 ps before ck8
  rose there and 46 ps before the even launch. The 1-fin NAND and NOR that enable each unit cross
  mid-rail 18 to 24 ps after the code line and come within 5% of the rail only 50 to 60 ps after
  it. The enables were still moving at the launch, and every full-code edge after a zero-code edge
  left about 0.5 ps early.

The deck now runs a 14-bit warm-up at full code in all four stages, with a TCK 111 edge on each
line, so every unit has been enabled before the codes part. The pattern keeps every odd transition
at TCK 000 and puts even edges in adjacent periods (TCK 010 and 011), with a TCK 111 edge of each
direction after a long run. The code lines change 15 ps earlier and reach the stage in the middle
of the even line's ck8 low phase, about 60 ps before the launch. Fifteen even edges are compared in
each of the two phases.

| Attempt | Run | Change | Alternation figure |
|---|---|---|---|
| As it was | `make pw CORNER=ss` | none | 2.71 ps over 20 edges |
| 1 | scratch alternation deck, ss | new pattern, loads started at their idle level by `.ic` | 0.87 ps over 30 edges |
| 2 | scratch alternation deck, ss | new pattern, warm-up at full code, codes 15 ps earlier | 0.22 ps over 30 edges |
| 3 | `make pw CORNER=ss` | attempt 2 with the final warm-up | 0.218 ps over 30 edges |

The `.ic` of attempt 1 did not hold. The start-up of the surrounding nodes kicked the loads to
0.62 V and 0.22 V before the first step, and the full-code edges still left 0.5 ps early because the
codes arrived late.

- **Enable time of the units (open).** The stage meets R3 with the code reaching it in the middle
  of the even line's idle half (0.22 ps), but not near its end (about 0.5 ps), because the unit
  enables need 50 to 60 ps at ss. The loads on en2 also take about 40 ps to follow their node (0.20 V
  to 0.52 V in 20 ps and 0.64 V in 40 ps after en2 rises), so a code that turns a unit off early in
  the idle half leaves its load at about 0.62 V. In the chip the codes change on the word clock,
  whose edges come with ck8 rising, so a change can also land in a launch. Faster enables (2-fin
  gates in pe_unitp and pe_unitn) and wider switches on en2 would widen the window, but they move
  every weight figure and the lane, model and pe benches, so they were not made.
- **Floating loads leak.** While a unit is off its load drifts, most likely by gate leakage, since
  the model cards turn on igcmod. After 1.25 ns off, the thirteen units of the even line left 0.1 ps
  early on their next use. A unit left off for long may leave its first launch earlier still. The
  first use in attempt 1, with loads at 0.62 V and 0.22 V, left 0.87 ps early with all thirteen
  units. This happens once after a code change.

### Run time

The bench took 4159 to 4493 CPU s in sixteen decks: one for each of the fifteen codes (eight seeds,
32 bits) and the alternation deck. Each seed now runs every code in turn. A step deck holds the eight
seeds, a 14-bit warm-up and one 22-bit step block for each code. The weight lines come from a PWL
source each through 50 Ω and a kit buffer, and a block's code takes over in the period after its
first bit, where neither line launches a transition. Codes only fall within a deck, and no unit
rests for more than one block, because a disabled unit's load leaks.

| Deck | Codes in turn | Bits |
|---|---|---|
| steps_1 | w0 from 7 down to 0 | 192 |
| steps_2 | full, then w1 and w2 from 3 down to 1, interleaved | 170 |
| alternation | zero, full and two alternating phases on nominal devices | 50 |

Two decks run at once, and the alternation deck follows the shorter step deck. A one-stage deck
draws the same offsets as the first stage of the eight-stage deck, so seed 1 was checked alone
against one-stage runs of the bench as it was, which give the design-notes row of seed 1 exactly.

| Seed 1, scratch one-stage runs at ss | step_max (ps) | step_min (ps) | span (ps) |
|---|---|---|---|
| Bench as it was, one deck a code | 1.8170 | 1.0667 | 17.232 |
| Codes in turn, 2 ps step, reltol 2e-3, vntol 1e-5 | 1.8196 | 1.0690 | 17.253 |
| Codes in turn, 2.5 ps step | 1.8059 | 1.0518 | 17.217 |

- The falling odd edge after a block's start leaves 0.10 to 0.14 ps later than in the bench as it
  was, in every block alike. The block's own first edge comes five bits before it, where the bench
  as it was had six quiet bits, which is the likely cause. The offset cancels in the steps and the
  span. The warm-up ends on a block's last eight bits so that the first block carries it too. An
  earlier warm-up without that tail cost the step from w0 6 to 7 on that edge 0.14 ps.
- The 2.5 ps step moved step_min by 1.4%, so the bench keeps 2 ps. Steps of 3 and 4 ps moved single
  shifts by 0.09 and 0.33 ps, and Gear integration moved edges by 0.6 ps. The looser reltol and vntol
  each moved no shift by more than 1 fs and save about 7% of the iterations.
- A one-stage bit costs about 41 time points and 130 Newton iterations at ss with the 2 ps step,
  0.6 to 0.8 CPU s. The rows need fifteen codes of 22 bits for each of eight seeds, so the bench
  cannot reach the plan's 600 s without a longer step or fewer seeds.

`make pw CORNER=ss` on the bench as changed (schematic, ss) met the three weight rows and R3. It
took 2739 CPU s against 4159 to 4493 s before (steps_1 1311 s, steps_2 1128 s, alternation 300 s),
and 24.1 minutes of wall time with two workers on a shared machine. An earlier run of the same decks
gave the same figures in 2740 CPU s.

| Figure | Bench as it was | Bench as changed | Change |
|---|---|---|---|
| step_max (weight_step) | 1.889 ps | 1.890 ps | +0.05% |
| step_min (weight_monotonic) | 0.972 ps | 1.025 ps | +5.5% |
| span (weight_span) | 16.82 ps | 16.83 ps | +0.06% |
| Alternating codes (R3) | 2.71 ps | 0.218 ps | |
| CPU | 4493 s | 2739 s | −39% |

| Seed | Largest step (ps) | Smallest step (ps) | Span (ps) |
|---|---|---|---|
| 1 | 1.819 | 1.067 | 17.25 |
| 2 | 1.843 | 1.059 | 16.83 |
| 3 | 1.840 | 1.029 | 17.06 |
| 4 | 1.669 | 1.121 | 17.47 |
| 5 | 1.855 | 1.080 | 17.76 |
| 6 | 1.841 | 1.060 | 17.71 |
| 7 | 1.802 | 1.036 | 17.43 |
| 8 | 1.890 | 1.025 | 17.23 |

Seven seeds agree with the bench as it was within 0.5%. Seed 4 does not, and the bench as it was
measured it wrongly.

- **Seed 4 started with idle w1 units (bench as it was).** With `uic`, seed 4's history registers
  came up so that the even line's first edge had TCK 101 instead of 111. Its w1 units were then first
  enabled on the measured falling edge at bit 18, with their loads at 0.21 V, and that edge left
  early: 0.19 ps at code (0, 1, 0) and 0.57 ps at full code, against the bench as changed. In seed 1
  the same loads stood at 0.63 V from the start. The old smallest step, 0.972 ps, was seed 4's w1
  step from 0 to 1 on that edge (0.971 ps in a four-stage scratch run of the bench as it was), and
  seed 4's span was 16.91 ps on the same edge. The warm-up now enables every unit on both lines after
  the history registers have filled, and seed 4 gives 1.121 ps and 17.47 ps. The limits are met
  either way.

## Phase emphasis training

The weights that the logic trains on the model raised the far-end DDJ on transistors (section "Phase
emphasis bench"). Figures in this section are at tt. Transistor figures come from the schematic in
the pe bench, and model figures from the model part of the same commands. A coefficient in the
cursor tables is the shift of a far-end crossing in ps per ±1 of "D[−k] equals D[0]", fitted over
the 64 crossings of one PRBS7 period together with a term for the edge's direction, as in the
earlier table. The model's rows come from its far end rebuilt from the dumped steps at fixed codes.
The cursor fits, the predictions below and the window over a whole period are scratch scripts on the
runs' waveforms and are not committed. The transistor run's pair crossings come from a scratch copy
of the zero-weight transient that also wrote mainb and postb (7.122 ps, as in the bench).

- **Edges timed on one line of a pair.** The model timed every edge of the 2:1 stage where main
  alone crossed vdd/2, and so did its driver step. On one line the stage's rising edges leave
  3.6 ps before its falling ones (the transistor bench shows the same on main, 113.9 against
  117.5 ps), but mainb makes the opposite move, and the driver takes each tap from both lines. The
  model therefore put rising far-end crossings about 1.3 ps early (direction term −1.30 ps against
  +0.20 ps on transistors). The stage run, the driver step and the de-emphasis window now time each
  edge where the line and its complement cross. The stage's latencies then agree by direction
  within 0.2 ps, and post's lags fall from −2.3 and +4.4 ps to +1.9 and +0.3 ps.
- **De-emphasis levels from the DC bench.** The register code's steady level came from the driver
  DC bench (ratio 0.416 to the transition level), a level the far end reaches only after long runs.
  The model part now runs the driver on transistors at the register code over 24 bits of PRBS7,
  with main and post driven one UI apart, and replays the pads' Thevenin change into pads, channel
  and receiver as it does for the step. A least-squares fit of both levels to that far end gave
  356.1 and 144.2 mV (ratio 0.405), which still leaves the crossings after short runs about 0.5 ps
  off. The bench now fits the ratio where the far end crosses and the size by least squares at that
  ratio. That gives 365.3 and 143.9 mV (ratio 0.394) with 0.21 ps of crossing spread left. On a
  scratch window over a whole PRBS7 period (440 s of CPU), the crossing fit gave 0.39 and the least
  squares fit 0.408, and at 0.385 to 0.39 the model's far end matched the window's cursor 2 to 4
  coefficients within 0.15 ps, where the least-squares ratio missed cursor 2 by 0.43 ps. A 2 ps step
  limit in this window moved the fitted levels by 0.07% and 0.17% against 1 ps.
- **Post edges while main holds.** The model placed a post edge that leaves without a main edge
  (the de-emphasis step after a repeat) at main's latency plus post's lag behind main, and that lag
  is measured behind the early TCK[0] edges that post leaves with. On the stage run those edges
  leave 1.3 ps (rising) and 0.8 ps (falling) before an untouched main edge, where the model put them
  1.9 and 0.3 ps after it. The stage run now measures them, and the parameter file carries them as
  post_hold_rise and post_hold_fall. This moved the model's cursor 2 coefficient by 0.12 ps.
- **Second pass over w0 (plan change).** The plan's coordinate search sets w0 while w1 and w2 are
  zero, so w0 takes up part of the tail on cursors 3 and 4 that w1 and w2 cancel, and it is never
  searched again. TRAIN now searches w0 a second time, from code 0, after w1 and w2, with the same
  margin, the same dropped first margin and ties to the smaller code. Training takes 24 margins
  instead of 16 (385 word clocks on the scripted receiver instead of 257), well inside the
  time-out, which counts word clocks without a margin. The logic bench's scripted receiver now
  couples w0 and w2, so that the second pass moves w0 from 3 to 2, and it checks the order of all 25
  weight sets tried. The logic as it was fails both checks (3, 1, 1 and a sequence ending after w2).
- **Run time of the pe bench.** The two transistor transients share nothing, so the bench runs them
  at once, each in its own folder and worker, and takes each run's CPU from its own child. The
  zero-weight far end came out at 7.122 ps both alone and beside the trained run, in both runs of
  the bench below. The last run took 24.3 minutes of wall time instead of about 43, with 2455 s of
  CPU (model part 426 s, transients 1020 and 1009 s). The model part grew by the de-emphasis window
  (about 80 s at tt) and is now over its share of the plan's 900 s.

| Run at tt | Model change | Weights trained | Model DDJ, zero / trained (ps) | Transistor DDJ, zero / trained (ps) | Cut |
|---|---|---|---|---|---|
| `make pe` before this work (CI) | none | 3, 1, 0 | not rerun | 7.15 / 9.32 | −30.4% |
| `signoff sim signoff/dhape.toml model --corner tt` | second pass over w0 only | 3, 1, 0 | 13.88 / 9.82 | | |
| `make pe` at f9731c5 | pair timing, window levels by least squares, second pass | 2, 2, 1 | 9.76 / 5.26 | 7.122 / 8.112 | −13.9% |
| `signoff sim signoff/dhape.toml model --corner tt` | ratio fitted at the crossings | 1, 2, 1 | 8.90 / 5.00 | | |
| `make pe` at 0d84143 | and post's latency while main holds | 1, 2, 1 | 8.63 / 5.24 | 7.122 / 6.985 | +1.9% |

The model DDJ is the receiver's crossing spread over 2560 bits at the codes named (zero weights set
by hand on `model_codes_tb`), and the transistor DDJ is the bench's over one period.

| Far-end coefficient at zero weights (ps) | k = 2 | 3 | 4 | 5 | 7 | 9 | Direction |
|---|---|---|---|---|---|---|---|
| Transistors (pe bench) | −0.14 | −0.66 | −0.58 | −0.65 | −0.45 | −0.32 | +0.20 |
| Model before this work | −1.14 | −1.28 | −1.05 | −0.80 | −0.55 | −0.33 | −1.30 |
| Model with pair timing and least-squares levels | −0.88 | −1.18 | −1.04 | −0.77 | −0.54 | −0.33 | +0.10 |
| Model with the ratio fitted at the crossings | −0.65 | −1.08 | −0.99 | −0.73 | −0.52 | −0.32 | +0.10 |
| Model with post's latency while main holds (0d84143) | −0.52 | −1.11 | −0.99 | −0.73 | −0.51 | −0.32 | +0.23 |
| Levels and steps of the crossing fit, on the transistor run's own pair edges | −0.34 | −0.73 | −0.73 | −0.64 | −0.37 | −0.39 | −0.93 |

The weights act on the model as they do on the transistors. Between zero and (2, 2, 1) the model's
coefficients on cursors 2, 3 and 4 moved by +1.09, +1.15 and +0.75 ps and the transistors' by +1.13,
+1.19 and +0.78 ps. Adding the model's shift of each crossing, found by its eight bits of history,
to the crossings of the transistor run at zero weights predicts 8.06 ps at (2, 2, 1), where the
bench measured 8.11 ps. Over all 128 codes that prediction gives:

| Weights | Predicted transistor DDJ (ps) | Cut |
|---|---|---|
| 0, 1, 1 | 5.62 | 21.1% |
| 0, 1, 0 | 5.86 | 17.7% |
| 0, 1, 2 | 5.95 | 16.5% |
| 0, 2, 0 | 6.07 | 14.8% |
| 1, 2, 1 | 7.03 (6.985 measured) | 1.3% (1.9% measured) |
| 2, 2, 1 | 8.06 (8.112 measured) | −13.2% (−13.9% measured) |

- **Trained weights still miss the row (open).** With the clock buffer in the bench, only w0 = 0
  cuts the transistor DDJ, and only (0, 1, 1) reaches 20%, by a little. The stage launches TCK[0]
  edges 2.4 ps early on its own (pair crossings of the transistor run, 2.2 ps in the model's stage
  run), which already cancels most of the late cursor 2 that de-emphasis leaves, so any w0 undoes
  it. The model still has its TCK[0] edges early at the far end (−0.52 against −0.14 ps) and too
  strong a tail on cursors 3 and 4, so it trains w0 = 1 or 2. Its main edges match the transistor
  run's pair crossings on every cursor within 0.06 ps. Its post edges do not. Post leaves with a
  main edge 1.9 ps (rising) and 0.3 ps (falling) behind it in the model's stage run and about 1.2 ps
  either way in the pe bench, whose stage drives the whole driver instead of the stand-in load. Fed
  with the transistor run's own edges, the model's levels and steps come within 0.2 ps on cursors 2
  to 4 but put rising crossings 1.1 ps early against falling ones, which the model's own post lags
  happen to offset. The row needs either a model within about 0.2 ps on cursor 2, which points at
  taking the driver step and the de-emphasis window with the real 2:1 stage driving the driver, or
  more margin in the circuit, for instance a stage whose TCK[0] edges are not early at zero weights
  or a smaller first step of w1 and w2, because a code that barely reaches 20% leaves no room for
  the training's own error.

The model bench at each corner on the final code (`signoff sim signoff/dhape.toml model --corner C`,
each in its own copy of the tree, schematic block benches) keeps its rows.

| Model figure | tt | ss | ff |
|---|---|---|---|
| Weights trained | 1, 2, 1 | 2, 2, 1 | 0, 1, 1 |
| Eye width (UI), height (mVppd) | 0.916, 158.0 | 0.842, 131.4 | 0.889, 180.6 |
| DDJ at the trained weights (ps) | 5.24 | 9.86 | 6.94 |
| Wake (word clocks), error-rate estimate (log10) | 9, −1267 | 9, −827 | 9, −1479 |
| CPU s | 342 | 412 | 447 |

With the driver's post tap wired to post (tests/faults/driver_post_tap.patch in a copy of the tree,
`signoff sim signoff/dhape.toml model --corner ss`), the de-emphasis window fits a steady level of
331.8 mV above a transition level of 148.5 mV, and the model's eye closes to 0.099 UI, so the fault
is still caught.

`make lane CORNER=ss` on the final code ran the lane at ss and, for the stretch row, at ss with every
wire load doubled, each with its own model part and the codes that the logic trained there
(schematic, 280 simulated bits).

| Lane figure | ss | ss, doubled wires |
|---|---|---|
| Codes (zp, zn, w0, w1, w2, deemph) | 71, 71, 2, 2, 1, 5 | 71, 71, 4, 2, 0, 5 |
| Errors in bits checked (first checked bit) | 0 in 189 (91) | 0 in 189 (91) |
| Far-end eye width (UI) and height (mVppd) | 0.771, 110.2 | 0.732, 96.9 |
| DDJ at the far end (ps) | 14.3 | 16.8 |
| Energy (pJ/bit) | 0.332 | 0.346 |
| Model eye width (UI), agreement | 0.842, 9.2% | 0.821, 12.1% |
| CPU s, model part and transistors | 343, 1318 | 352, 1208 |

Against the lane at ss on the earlier model and codes (5, 2, 1), the eye grew from 0.734 to
0.771 UI and the DDJ fell from 16.7 to 14.3 ps, and the model agreement went from 1.1% to 9.2%, still
inside the row. The lane was not run again at tt or ff.

## Run time of the long benches

The design review (R30) timed a clean-clone CI at 1 h 41 min on eight cores, with the lanes, pe, pw
and the ff calibration bench as the long chains. We studied each bench's solver settings on copies of
its prepared run folders (ngspice with `rusage all`, point and iteration counts, the benches' own
measurement functions), and kept a change only where the figures stayed within 1% of the bench's
own baseline at tt and ss. All figures are from the schematic. CPU seconds were taken on a machine
shared with up to eight other runs and vary by about ±10% between identical runs, so the point and
iteration counts are the better comparison.

- **Lane.** The lane runs at its 2 ps cap almost throughout, at 3.9 Newton iterations a point, and
  about a seventh of its points follow the corners of the pulse clock sources, because each
  breakpoint cuts the next step tenfold. Clock ramps from B sources of time (the same trapezoid,
  without breakpoints) moved the tt DDJ by −1.4%, and the lane stopped on too small a time step at
  a dac_bridge output (a3 at ss, a4 in a tt run with looser tolerances), so the lane keeps its pulse
  clocks. A 3 ps cap moved the ss eye height by −1.2% and the DDJ by +1.6%, and 4 ps moved the tt
  DDJ by +2.2%, so the cap stays at 2 ps. `set xtrtol=7` changed the point count by under 1%, and gear
  integration took more iterations. reltol = 2e-3 with abstol = 1e-10 saves 7% of the iterations at
  tt and 3% at ss.

  | `make lane` | Eye width (UI) | Eye height (mVppd) | DDJ (ps) | Energy (pJ/bit) | Bits, errors | Iterations | Transistor CPU s |
  |---|---|---|---|---|---|---|---|
  | tt, before | 0.829546 | 144.232 | 10.6534 | 0.350048 | 190, 0 | 42,036 | 2041 |
  | tt, reltol 2e-3, abstol 1e-10 | 0.829619 | 144.080 | 10.6488 | 0.350041 | 190, 0 | 38,962 | 1669 |
  | ss, before | 0.771085 | 110.236 | 14.3072 | 0.331513 | 189, 0 | 37,032 | 1772 |
  | ss, reltol 2e-3, abstol 1e-10 | 0.771075 | 110.234 | 14.3078 | 0.331512 | 189, 0 | 36,071 | 1562 |

  The rows with the new tolerances are direct ngspice runs of the committed deck in copies of the
  baseline's run folders (same trained codes). ff was not run before the sign-off run.
- **Model part.** The 2:1 stage run of the model part has no bridge, so its ck8 now comes from a B
  source of time, with reltol = 2e-3 and abstol = 1e-10: 7,069 to 6,023 points and 26,192 to 22,852
  iterations at tt, the largest stage figure moved by 0.08 ps, and the logic trained the same codes at
  tt and ss. A B-source PWL for the stage's data broke that run, because `pwl(time, ...)` in a B
  source carries its last slope on past its last corner. Looser tolerances in the step and window
  decks saved nothing.
- **Weight bench.** The step decks are bound by the 2 ps cap and by source breakpoints. Behavioural
  sources cut the points by 20%, but moved seed 1's step_min by 5.5%, because each breakpoint restarts
  the step sequence at a source corner, so every clock edge sees the same time grid and the grid's
  error cancels in the delay differences. A 3 ps cap moved step_min by 3.4% and reltol = 5e-3 by 3.5%.
  abstol = 10 nA with vntol = 1 mV saved 8% of a one-stage run's iterations. `make pw CORNER=ss` then
  gave step_max 1.893 ps, step_min 1.027 ps, span 16.83 ps and an alternation gap of 0.2197 ps,
  against 1.890, 1.025, 16.83 and 0.2179 ps, in 2764 CPU s against 3339 (11.6% fewer iterations).
- **Phase emphasis bench.** Each transient takes 7,908 points at the 2 ps cap with none rejected.
  abstol = 1 nA, reltol = 2e-3 and vntol = 100 µV cut the iterations by 8.8%, and `make pe` trained
  the same codes and moved the DDJ at zero weights by −0.01% (7.12102 ps) and at trained weights by
  +0.08% (6.99125 ps), in 2853 CPU s against 3391. ddj_cut moved from 1.917% to 1.822%, because it
  is the small difference of two nearly equal DDJs, where 6 fs is 0.1 points.
- **Calibration bench pacing.** The 5 ps evaluation windows (above, "Paced loop at ff stopped
  inside a decision") first sat after every word-clock edge, which raised the bench to 2475 CPU s at
  ff, 2255 at tt and 1246 at ss. At CMP_DIV = 2 the comparator evaluates only after the edges where
  cmp_clk rises, and the codes, cal_swap and cal_leg change only where it falls or the state
  changes, and nothing changes during start-up or while cal_mean works. The bench now derives both
  sets of edges from its start time and divide ratio. cal_mean takes 17 to 19 word clocks
  depending on the code found, so every edge the pull-down leg's changes can fall on is paced. A
  testbench (tests/cases/zcal_edges_tb.sv) steers zcal_ctrl's searches and checks that every change
  of its lines falls on a paced edge. The transient's points fell from 21,919 to 13,225 at ff and its
  CPU by 37 to 48% at the three corners, with every code and figure unchanged (1695, 1482 and 858
  CPU s in all at ff, tt and ss). The windows now come from a pace line of the logic and cover only
  the edges it takes ("Calibration bench run time").

None of these reaches the run-time targets of the plan (lane 1200 s, pe and pw 2000 s). Reaching
them needs fewer points or iterations than the solver settings can give within 1%, so the next
candidates were a shorter model part, running its independent decks side by side, and fewer points
after the clock corners without moving the bridges' breakpoints. The merged driver of the next
section did more than any of these, without touching points or tolerances.

## Driver merged by class in the coded benches

In the lane, the phase-emphasis bench and the model part's step and de-emphasis windows, the driver
runs at fixed codes, so most of its 128 trim units and 16 segments are parallel copies on the same
nodes: every enabled unit of a segment sees the same dp, dn, pads and rails, and so does every
disabled one, and segments with the same post select and the same mix of units are alike down to
their wires. tools/code_nets.py now writes sst_driver_coded from spice/sst_driver.sp with the code
ports tied, as one flat level in which elements on the same nodes are one element with m and alike
segments are one segment with m (at deemph 5, zp 42, zn 44: 6 segments and 18 unit instances in
place of 16 and 128). ngspice hands an X line's m to R and C lines but not to the kit's OSDI
transistors: with m on the X lines alone the driver's steady differential level at tt fell from
0.2344 to 0.2157 V. The generator therefore writes a copy of each merged cell with the m on every
device (drv_trim_m21 and so on) in the run folder's codes file. The circuit and its solution are
unchanged: on the driver transient deck at tt (4.5 ns, 32 crossings, deemph 3, codes 43/43) the
merged form gave the pads within 22 nV and the crossings within 2e-7 ps of the full netlist, in 64
CPU s against 570. tests/test_code_nets.py checks that every tap, unit, wire and code is kept in
the merged form, that each device of a copied cell carries its m, and that a hierarchical or
missing cell fails.

| Run (schematic) | Eye width (UI) | Eye height (mVppd) | DDJ (ps) | Energy (pJ/bit) | Bits, errors | CPU s: model part, transistor lane, total |
|---|---|---|---|---|---|---|
| `make lane CORNER=tt`, full driver (CI at dc22d87) | 0.830 | 144.1 | 10.65 | 0.350 | 190, 0 | 557, 2052, 2609 |
| `make lane CORNER=tt`, merged | 0.82962 | 144.08 | 10.649 | 0.35004 | 190, 0 | 372, 607, 979 |
| `make lane CORNER=ss`, full driver (CI at dc22d87) | 0.771 | 110.2 | 14.31 | 0.332 | 189, 0 | 587, 1938, 2525 |
| `make lane CORNER=ss`, merged | 0.77107 | 110.23 | 14.308 | 0.33151 | 189, 0 | 357, 578, 935 |

The merged figures equal the solver-study rows above (same deck and tolerances, full driver) to the
digits printed. `make pe CORNER=tt` with the merged driver trained the same (1, 2, 1) and gave
7.12102 ps at zero and 6.99125 ps at trained weights (ddj_cut 1.82235%), the same figures as the
full driver's run in the study above, in 1274 CPU s against 2853. The lane with doubled wires at tt
(`signoff sim signoff/dhape.toml lane --corner tt`, which also starts that row's second lane) gave
0.81775 UI, 144.3 mVppd, 11.39 ps and 0 errors in 190 bits in 1028 CPU s. The CPU figures were
taken with up to eight other runs on the machine. The driver DC and transient benches, rl and the
zcal bench change codes within a run and keep the full driver.

The clean-clone .ci/run at add3e8a (six of the eight cores, the other two running `signoff run -j 2`)
gave the same figures as the run at dc22d87 at every lane corner, with lanes of 1034 (tt), 937 (ss),
883 (ss with doubled wires) and 1204 (ff) CPU s, pe 1258, the model bench 352 to 521, and 17,146
CPU s of spec benches in all against 25,922. The weight bench (3240 s), which has no driver, and the
calibration bench (1005 to 2081 s), whose replica changes codes through the run, are now the long
ones; the ff calibration bench starts after the first lane and is the longest chain of CI. Its
loop now runs beside its other parts ("Independent runs side by side" below).

## Independent runs side by side

After the merge, the ff calibration bench was CI's longest chain: it starts only when the first bench
ends (the phase-emphasis bench, after about 15 minutes) and then ran its parts one after another,
the co-simulated loop (about 1,400 CPU s) first. The model part that opens every lane, pe and the
model bench also ran its 2:1 stage run (about 170 CPU s) between driver runs that need nothing from
it. Three benches now run such parts side by side, and every figure they print is unchanged:

- **Calibration bench.** The loop runs as a second process (bench/zcal.py with `--transient`) while
  the bench measures the replica table, the bridge, the comparator offsets and the model's loop,
  and then the driver's legs at the model's codes and one code either side of the transistor
  seeds' codes. Once the loop ends, only a final code outside those is measured (none at tt or ff).
  The loop's CPU comes from its process alone (os.wait4), and a loop that fails, leaves no report
  or leaves an unreadable log stops the bench.
- **Model part.** The 2:1 stage run goes on a thread of its own beside the driver DC, calibration,
  level, step and window runs, and its figures join the parameters before the logic trains. The
  calibration run has its data path gated, so it now reads the nominal stage figures; the run that
  trains calibrates again on the stage's own figures and must find the same codes, or the bench stops.
- **Phase-emphasis bench.** The zero-weight transient needs only the calibrated codes, so it starts
  as soon as the model part has found them, and the trained run when the logic has trained. The
  bench stops if the model part ends on other codes than the zero-weight run started on.

- **Weight bench.** Its two step decks and the alternation deck run in folders of their own, and
  the alternation deck now runs beside the step decks instead of after the first of them. At ss
  (`signoff sim signoff/dhape.toml pw --corner ss`, with two other benches' runs on the machine)
  every figure equals the clean-clone CI run at 74713a7 (step_max 1.893 ps, step_min 1.027 ps,
  span 16.83 ps), in 26.5 minutes against 34 in that CI run (3343 CPU s against 2853, since three
  decks share the machine's cores with the others).

dhape/cpu_time.py reaps a program of a side thread apart, so that each part's CPU figure counts its
own runs only. All runs below are on the schematic, taken with the other runs of the table on the
machine at the same time.

| Run | Figures against the run before | CPU s | Wall s |
|---|---|---|---|
| `signoff sim signoff/dhape.toml zcal --corner ff` | every printed figure the same as the serial bench run beside it (z 48.9397 to 50.8983 Ω, trim_up 29.2517%) | 2054 (serial 1880) | 1566 (serial 1907) |
| `signoff sim signoff/dhape.toml zcal --corner tt` | every figure the same as the CI run of caf77cb (z 48.8463 to 50.3514 Ω) | 1791 | 1496 |
| `signoff sim signoff/dhape.toml model --corner tt` | every figure and params.txt the same as the CI run of caf77cb | 395 | 236 |
| `signoff sim signoff/dhape.toml pe --corner tt` | every figure the same (7.12102 and 6.99125 ps, ddj_cut 1.82235%) | 1306 | 693 |
| `signoff sim signoff/dhape.toml lane --corner tt --at cwire=0.15e-15` | 0.829619 UI, 144.08 mVppd, 10.6488 ps, 0.350041 pJ/bit, 190 bits, 0 errors, as before | 1081 | 927 |

The calibration bench at ff spends about 9% more CPU than before, on the four extra driver codes and
on sharing the machine, for a fifth less wall time.

The clean-clone .ci/run at 74713a7 (empty HOME, eight free cores) took 2829 s: 2173 s of spec benches
and 537 s of faults, with SIGNOFF OPEN on the same items as before. Every figure of every spec
bench equals that of the clean-clone run at caf77cb (the tree of add3e8a with documents), and the
ff calibration bench, which that run did not finish, equals the serial run in the table above. The ff calibration bench started after 13 minutes, when the ss calibration
bench ended, and ended 36 minutes in, last of the spec benches; the weight bench took 34 minutes.
Its CPU table: lanes 789 to 1116 s, pe 1156, pw 2853, zcal 952 to 1804, the model bench 316 to 385,
rl 195, zcal_block 119, logic 66, flow 1634, 15,121 s in all.

## Model part shared at a corner

The model part (driver DC, calibration on the model, driver levels, driver step and window, the 2:1
stage run and the logic training in Icarus) was computed eight times in a sign-off run: by the lanes
at tt, ss, ff and ss with doubled wires, by the model bench at tt, ss and ff, and by the
phase-emphasis bench at tt. At one corner with the same netlists and wire load these are the same
simulations, so the benches of one run now share them.

- **Folder.** A bench whose run folder has the form RUN/spec/BENCH/CORNER looks for the part in
  RUN/spec/model_parts/KEY, and its own folder gets a link model_part to it. Every `signoff run`,
  every fault's run (RUN is then faults/NAME/run) and every `signoff sim` therefore has parts of its
  own, and a fault's patched copy never reads the clean tree's part. A bench in a folder of another
  shape makes its part in its own model_part folder and says so.
- **Key.** The key hashes the header without its comment lines (corner models, temperature,
  params), the content of each cell netlist of the model bench's cell list, the levels and model
  sources the part reads (clkbuf, ser2to1_pe, sst_driver, the channel, the link budget's .ac deck,
  the lane model, dhape_ctrl and the model testbench), and vdd, cfac and cwire. A cell that the
  bench's netlist does not include, or whose file is missing, stops the bench. The part writes its
  own cells.spice with only those cells, so the lane and pe, which also list ser_latch and ser_mux,
  run exactly the model bench's decks.
- **Lock.** The first bench takes an exclusive flock on the folder's lock file and makes the part,
  and the others wait on it and then read part.json. The result is written under a temporary name
  and renamed when complete. A part that failed leaves failed.txt, and a bench that finds it makes
  its own part in its own folder and prints both. A bench killed while making the part leaves
  neither file, so the next one makes it.
- **Reports.** Each bench prints a line naming the folder of the part and the bench run folder that
  made it. A bench's cpu_s counts only its own programs, so the part's CPU stays with the bench that
  made it, and a bench that read the part prints none of the part's cpu_ figures. pe hears the codes
  of a part it read at once and starts both transistor runs then. tools/bench_cpu.py passes over
  model_parts.

Shared, a sign-off run computes four parts (tt, ss, ff and ss with doubled wires) in place of eight.
With the model parts of the clean-clone CI at add3e8a (373, 344 and 484 CPU s at tt, ss and ff) that
saves about 1,570 CPU s a run, two parts at tt and one each at ss and ff, or about a tenth of the
15,121 CPU s of spec benches at 74713a7. Note that a bench waiting on the lock holds its sign-off job
while it sleeps.

We checked it on the schematic at tt without a whole sign-off. `signoff sim signoff/dhape.toml model
--corner tt --out build/signoff/share_tt` made the part (264.5 CPU s), and the lane bench was then run
by hand in build/signoff/share_tt/spec/lane/tt, with the model run's header, the cells.spice that
sign-off writes for the lane and the SIGNOFF_ variables of that corner. It read the model bench's
part and gave the same codes and figures as a lane that made its own part before this change
(`signoff sim signoff/dhape.toml lane --corner tt --at cwire=0.15e-15` at a988168), and the part's
params.txt, steps, step response, levels and Icarus logs equal that lane's apart from comment lines.

| Run at tt (schematic) | Codes zp/zn, w0 w1 w2 | Eye width (UI) | Eye height (mVppd) | DDJ (ps) | Energy (pJ/bit) | Bits, errors | Model eye (UI, mVppd) | CPU s: model part, transistor lane, total |
|---|---|---|---|---|---|---|---|---|
| lane, own part (a988168) | 46/49, 0 2 1 | 0.839042 | 147.069 | 10.0599 | 0.386354 | 190, 0 | 0.912342, 156.858 | 395.9, 553.0, 948.9 |
| lane, part read from the model bench | 46/49, 0 2 1 | 0.839042 | 147.069 | 10.0599 | 0.386354 | 190, 0 | 0.912342, 156.858 | 0, 524.4, 524.4 |

The model bench that made the part printed the same model figures and 264.5 CPU s. The lane's own
part ran on a busier machine than the shared one, so its 395.9 s is not the saving at tt.

The first whole sign-off run with shared parts was the clean-clone .ci/run at 8a68c29 (schematic,
eight cores, 2083 s). The four lanes made the four parts, and the phase-emphasis bench at tt and the
model benches at tt, ss and ff read them, so the model benches printed 0 CPU s and pe 473.8. Every
row read from those benches was met as before, with ddj_cut at 10.227% (6.942 to 6.232 ps at
(0, 2, 1)) as on the part that pe made itself at ca4b038.

## Calibration block bench

`make zcal-block` (that is `signoff sim signoff/dhape.toml zcal_block --corner tt`) drives the
transistor zcal block from sources through 1 kΩ with 15 ps edges and reads eight decisions: pull-up
codes 37 and 48 with the pull-down at 64, and pull-down codes 37 and 48 with the pull-up at 42, each
with cal_swap at 0 and 1. Balance at tt lies between codes 42 and 43 on both legs, and the bridge
gives 6.0 to 7.6 mV at these codes. On the schematic at tt it gives 0 wrong decisions with a least
bridge signal of 6.03 mV in 122 to 146 CPU s, and with the swap-polarity patch applied to a copy of
the tree all eight decisions come out inverted. The row zcal_decisions holds it, so the calibration
fault no longer reruns the whole zcal bench at three corners.

- **Steps through a decision.** A 50 ps limit lost Newton 82 ps after cal_en rose, and a 20 ps limit
  in place of the 10 ps windows after each code change lost it 33 ps after the change, so the bench
  paces every 10 ps through 80 ps after each step and every 5 ps through each evaluation.

## Logic flow

`make flow` (that is `signoff sim signoff/dhape.toml flow`) takes dhape_ctrl through the kit's stock
OpenROAD flow on asap7 (flow/config.mk), synthesised at the slow corner and repaired at the slow and
fast corners, then times the routed block with one corner loaded at a time and a 5% derate early and
late (flow/timing.tcl). The block sits in a 36 µm square die at a placement density of 0.40, with
the driver legs on the top edge, the replica on the bottom, the data path and receiver on the right
and the register port on the left (flow/pins.tcl). The flow runs on three threads, whatever the
machine.

| Run (routed block, OpenRCX parasitics) | Threads | Setup slow | Hold slow | Setup fast | Hold fast | Derate | Violations | Wall | CPU |
|---|---|---|---|---|---|---|---|---|---|
| One site of padding, clean-clone CI of ca4b038 | 8 | 44.8 ps | 51.8 ps | 373.5 ps | 20.2 ps | 5% | 0 | | 1981 s |
| One site, clean, first run | 3 | 44.8 ps | 51.8 ps | 373.5 ps | 20.2 ps | 5% | 0 | 890 s | 1654 s |
| One site, clean, second run | 3 | 44.8 ps | 51.8 ps | 373.5 ps | 20.2 ps | 5% | 0 | 768 s | 1493 s |
| One site, die typed 360 µm tall | 3 | −242.8 ps | 55.8 ps | −53.8 ps | 20.1 ps | 5% | 0 | 912 s | 1992 s |
| Two sites, clean, first run | 3 | 58.3 ps | 59.0 ps | 375.5 ps | 19.9 ps | 5% | 0 | 657 s | 1266 s |
| Two sites, clean, second run | 3 | 58.3 ps | 59.0 ps | 375.5 ps | 19.9 ps | 5% | 0 | 538 s | 993 s |
| Two sites, die typed 360 µm tall (flow_die_height) | 3 | −257.0 ps | 55.8 ps | −60.3 ps | 20.7 ps | 5% | 0 | 774 s | 1666 s |
| Two sites, regular-threshold cells only (flow_rvt_only) | 3 | −0.3 ps | 54.2 ps | 367.4 ps | 19.2 ps | 5% | 0 | 505 s | 1071 s |

The clean runs on three threads were `signoff sim signoff/dhape.toml flow`, except the first run with
two sites, which was `python3 flow/flow.py --rundir DIR` in a clean copy. The faults were run the same
way in a copy patched with the fault's patch. Wall time is that of the whole bench, and CPU time is the
bench's own cpu_s, both with timing included, on a machine shared with other runs. Two sites of
padding are the flow's setting now (below).

The 8-bit trim (N = 150, K = 56) adds 88 pins, 22 on each of pu, pd, cal_pu and cal_pd, so the top
edge holds 300 pins and the bottom edge 305 of its 359 slots in the same 36 µm die. cal_mean's
operands grow from 8 to 9 bits and its root from 8 to 9 steps. With two sites of padding the block
routes without a violation in four passes (712, 60, 36, 0). The worst setup path at the slow corner
runs inside cal_mean, from one bit of its root register to another.

- **Root step 290 ps short.** The kit's adder map turned cal_mean's trial sum, compare and subtract
  into three ripple chains, 1.24 ns at the slow corner. Adders now go to ABC, which maps them for the
  period. ABC finds the period only from a `set clk_period` line, so the SDC uses that name.
- **cmp_out timed as one cycle.** About 760 ps of logic follows cmp_out, but the logic reads it only
  on the edge that lowers cmp_clk, CMP_DIV/2 word clocks after the comparator fired, so the SDC gives
  it that multicycle.
- **Read path 106 ps short.** With 40% budgets on each side the combinational paddr to prdata path
  missed. The budgets are now 20% toward the register port and receiver and 30% toward the analog
  blocks.
- **Still 49 ps short on regular-threshold cells.** After global routing the path from cal_mean's
  shifted root to its accumulator missed, and repair could not close it. Low-threshold cells are now
  offered as well. Writing the trial as `root | shifted`, whose bits never overlap, would remove an
  adder from that path, and was not tried.

### Thread count

The placer and the detailed router divide their work among threads, so the routed block can move
with the thread count. The patched tree of flow_rvt_only gave −16.1 ps of slow setup slack on two
threads and +7.6 ps on eight, so a fault could be caught on one machine and missed on another. The
script no longer takes the machine's cores. It passes a fixed count of three (THREADS in
flow/flow.py) and ignores NUM_CORES in the environment. Each pair of clean runs on three threads
gave the same six figures, and the router took the same passes with the same violation counts. With
one site of padding the clean figures also equal those of the eight-thread CI run.

We chose three threads for the wall time inside CI. Sign-off runs up to eight benches at once, and
the faults phase holds two whole flows, so two flows on three threads leave two of the eight cores to
the rest. Detailed routing is the only long stage that gains from threads (2.6 times on three), and
the other stages are single-threaded or short. On eight threads the flow spent 1981 CPU s in CI and
took about 13 minutes. On three it spends 993 to 1654 CPU s on the clean tree, mostly because the
placer spends about 60 CPU s instead of 430 s, and takes 11 to 15 minutes on a shared machine.

### Run time

Each stage's log gives its elapsed and CPU time. In the first clean run with one site of padding,
detailed routing took 461 s of the 890 s and 1177 of the 1654 CPU s. Its first two passes took 376
and 406 CPU s, and a last pass that cleared the final two violations took 183 s. Global placement
took 48 s in two stages. Macro placement, with nothing to place on this block, took 19 s, which is
about what each stage spends reading the libraries and the database.

- **Two sites of padding in detailed placement** (CELL_PAD_IN_SITES_DETAIL_PLACEMENT, one site
  before). The router started from 712 violations instead of 849, cleared them in four passes
  without the last pass on stubborn tiles, and spent 884 CPU s instead of 1177. The slow setup slack
  rose from 44.8 to 58.3 ps, the slow hold slack from 51.8 to 59.0 ps and the fast setup slack from
  373.5 to 375.5 ps, while the fast hold slack fell from 20.2 to 19.9 ps. Kept.
- **Detailed routing stops after ten passes** (DETAILED_ROUTE_END_ITERATION, 64 by default). The
  clean block needs four to six, so its figures and run time are unchanged, but a slip that leaves
  violations now stops after ten passes instead of running all 64.
- **Both corners timed side by side.** The two timing runs take one thread each and start once the
  flow's own threads are done, which saves about 15 s of wall time and leaves every figure as it was.
- Nothing else was cut. Each stage is a separate OpenROAD run that reads the libraries again, and
  macro placement and density fill do nothing on this block, but they are steps of the stock flow.
  The picture of the routed block reads the GDS, and the fill cells are part of the layout.

### Derate read back

flow_derate reads the derate from the timer instead of printing the one that was asked for. Once the
design, the parasitics and the derate are loaded and the slacks reported, timing.tcl takes the worst
setup path and the worst hold path, removes the derate, and times each again between the same pins.
The arrival with the derate over the arrival without it is the factor in force, late on the setup path
and early on the hold path. A path from a register is compared on its whole arrival, clock tree
included. A path from an input port leaves out the port's own arrival, because input delays are not
derated. flow.py takes the smaller of 100 (1 − early) and 100 (late − 1), to 0.01%, so a derate that
the timer did not take reads 0% and fails the row. A missing, repeated or unreadable derate line fails
the bench (tests/test_flow.py).

The timer keeps times in single precision. On the data delay alone, the first version read 0.9500013
on the worst slow hold path of the flow_rvt_only block, which runs between the two reset synchroniser
stages. That still rounds to 5.00%, but the error grows as a path's data delay shrinks. On the whole
arrival the same path reads 0.9500001. On the clean routed block (two sites of padding) the read-back
factors are 1.0499997 and 0.9499999 at the slow corner and 1.0500001 and 0.9500000 at the fast corner
(`openroad -threads 1 flow/timing.tcl` on the saved block).

### Faults

- **Die typed 360 µm tall (flow_die_height, caught).** tests/faults/flow_die_height.patch leaves the
  core where it is and makes the die 360 µm tall, a slip of one digit in the floorplan. The driver-leg
  pins then sit on the top edge 326 µm above the last row, where no buffer can be placed. Repair after
  global routing upsized the drivers and reported 8.3 ps on its own estimate, but the routed block
  with OpenRCX parasitics gave −257.0 ps of setup slack at the slow corner and −60.3 ps at the fast
  corner, and the last wire to pu[4] alone takes 548 ps at the slow corner. The block still routed
  without a violation, in six passes, so flow_setup_slow fails on a routed block. It costs a whole
  flow (774 s, 1666 CPU s) in every CI run.
- **Replica pins on the driver edge (flow_pins_one_edge, listed miss).** This patch puts the replica
  and comparator pins on the top edge with the driver legs, 605 pins on an edge of 359 slots. The pin
  placer stops the flow (PPL-0111) after about 150 CPU s, so no routed block and no figure come out,
  and a crash is no catch. It stays as a listed miss.
- **Regular-threshold cells only (flow_rvt_only).** tests/faults/flow_rvt_only.patch drops the
  low-threshold flavour from the flow's cell list, a slip in the flow's own inputs. In a copy of the
  tree with that line changed, on three threads with two sites of padding, repair after global
  routing started from 103 failing endpoints and ended at −28.9 ps on its own estimate. The routed
  block gave −0.3 ps of setup slack at the slow corner, from cal_mean's root register to its
  accumulator (hold 54.2 ps slow and 19.2 ps fast, setup 367.4 ps fast, no route violation), so
  flow_setup_slow fails and the fault is caught. The margin is
  0.3 ps, so any change that gives the slow corner a little more slack can hide it again, and the
  patch was left as it was. It costs a whole flow (505 s, 1071 CPU s) in the faults phase.

## Standard SST unit on 150 trim units

Every unit of the driver, base legs included, is now the standard SST unit: for each pad a pull-up
pmos at vdd and a pull-down nmos at vss whose drains meet at an internal node, and one resistor from
that node to the pad. The trim has N = 150 units a side and K = 56 base units (3.5 units a segment),
so a leg is u·(56 + c) for codes 0 to 150. spice/sst_driver.sp is written by tools/driver_netlist.py.

- **Design failure: R7's leg order.** R7 put each leg's resistor on the rail side, where it sits in
  the transistor's source. In a de-emphasised steady bit the post legs carry about 0.59·vdd, the
  resistor's drop lowers the transistor's Vgs from 0.55 to 0.44 V, and the post legs saturate. The
  pad then saw 76 Ω a side, and return loss at ss was 7.14 dB. Its capacitance argument did not hold
  either: a unit's resistor and channel are far below 1/(ωC) of its internal node at 8 GHz, so the
  pad sees that node in either order.
- **Fix: the standard unit.** Each rail transistor keeps its full gate drive at any drop, so a unit
  at the steady drop is within 1 to 2% of its value at vdd/4 (R7's post legs were 2.65 times). An
  enabled transistor ties the internal node to its rail, so only the disabled units' nodes
  load the pad. Units enabled on one side load the pad only in their off state.
- **Break-before-make.** The pull-up gate is raised by 4 fins and lowered by 2 fins behind the
  3-fin enable inverter, and the pull-down gate is lowered by 3 fins and raised by 1 fin from the pd
  line, so each rail device turns off before the other turns on. In a scratch deck at tt (not
  committed) the turn-off edges led the turn-on edges by 3.8 and 4.9 ps and the charge through both
  rail devices at once fell from 0.42 fC an edge pair with the old predriver sizes to at most
  0.05 fC at every corner.
  The base legs use two skewed inverters of 3.5 times those sizes, and the segment repeater grew from
  14/12 to 20/17 fins for the tenth unit and the split base predriver.
- **Sizes.** 6 and 4 fins of slvt with 3980 Ω, about a fifth of the unit in the transistor at tt.
  A single-unit deck at the vdd/4 drop (not committed) put the unit at 5091/5240 Ω (tt),
  6480/6515 Ω (ss) and 3980/4155 Ω (ff), pull-up/pull-down, so code 1 at ff and code 150 at ss land
  near 69.8 and 31.6 Ω. Fewer fins widen the ss/ff spread past what codes 1 and 150 can cover (4/3
  fins cannot reach both 69 Ω and 32 Ω for any resistor), and more fins add junction to every
  disabled node (7/5 fins, which would reach both with more room, add a fifth). The base leg is
  21/14 fins with 3980/3.5 Ω, exact multiples of the unit.

Schematic figures of `make driver-dc CORNER=C` (that is `signoff sim signoff/dhape.toml driver_dc
--corner C`). The ss run completed in 1847 CPU s. The tt and ff runs were stopped by the bench's
60-minute time-out (now 120) while measuring the levels. Their impedance sweeps had completed, and
their figures below are read from the runs' own logs: tt codes 0 to 145 of the sweep and the level
states done, ff the impedances at the level run's six codes and codes 0 to 2 and 20 to 30 of the
sweep.

| Figure | tt | ss | ff |
|---|---|---|---|
| 50 Ω code, pull-up / pull-down | 46 / 49 | 73 / 75 | 24 / 27 |
| Leg at the 50 Ω code (Ω) | 49.91 / 49.92 | 50.15 / 50.01 | 49.76 / 50.06 |
| Code 0 (Ω) | 91.08 / 93.89 | 115.35 / 118.31 | 71.14 / 74.30 |
| Code 1 (Ω) | 89.48 / 92.24 | 113.34 / 116.20 | 69.89 / 72.99 |
| Code 150 (Ω) | 24.67 / 25.38 | 31.40 / 31.64 | 19.29 / 20.12 |
| Largest step of one code (%) | 1.757 (codes 0 to 145) | 1.781 | 1.763 (codes 0 to 2 and 20 to 30) |
| Reach above / below, pull-up (%) | 82.5 / 50.6 | 130.0 / 37.4 | 43.0 / 61.2 |
| Level code | 47 | 74 | 25 |

Level error at deemph 5 (the register code) against 6/16. Codes 0 to 150 at tt and ss come from the
bench runs above. Codes 11 and 24, and every ff figure, come from the bench's own measure() on the
same corner headers and cells, called from a scratch script (not committed) with deemph 0 and 5 only.

| Trim code | 0 | 8 | 11 | 24 | 56 | 104 | 150 | level code |
|---|---|---|---|---|---|---|---|---|
| tt (dB) | +0.03 | +0.39 | +0.33 | +0.33 | +0.26 | +0.22 | +0.06 | −0.09 (47) |
| ss (dB) | +0.03 | +0.39 | +0.33 | +0.33 | +0.27 | +0.23 | +0.08 | +0.12 (74) |
| ff (dB) | | +0.39 | +0.33 | +0.32 | +0.26 | +0.21 | +0.05 | −0.07 (25) |

- **Level at the register code (open).** From code 9 up the level holds within 0.3 dB at the bench's
  codes 56, 104 and 150 at every corner (worst +0.27 dB at ss), but codes 11 and 24 miss by up to
  0.034 dB. With equal units the post rows alone give +0.297 dB at code 11 and +0.285 dB at code 24,
  and the steady level sits another 0.03 to 0.11 dB high because the post legs carry the larger
  drop. The half-unit rule of the post rows therefore leaves no room for any leg that is not
  perfectly linear. At ss the worst error over codes 0, 8, 56, 104 and 150 at each deemph code was
  +0.16, +0.05, +0.24, +0.18, +0.39, +0.20 and +1.06 dB (deemph 1 to 7).

`make rl CORNER=ss` (schematic, 195 CPU s) found codes 73/75 and gave 11.15 dB in the transition
states (49.6 Ω a side) and 10.97 dB in the steady states (51.2 Ω), 11.57 dB at 45 Ω (codes 88/89)
and 10.30 dB at 55 Ω (codes 62/63), with 51.6 fF of driver on each pad. `make driver-tran` at
deemph 3 gave the following.

| Figure | tt (code 47) | ss (code 74) | ff (code 25) |
|---|---|---|---|
| Transition / steady swing (mVppd) | 671.0 / 439.3 | 631.2 / 420.7 | 710.0 / 456.7 |
| De-emphasis (dB) | −3.68 | −3.52 | −3.83 |
| Delay (ps) | 74.8 | 95.0 | 61.0 |
| Rise / fall, 20 to 80% (ps) | 14.4 / 13.9 | 16.8 / 16.0 | 12.9 / 12.6 |
| Energy (pJ/bit) | 0.311 | 0.289 | 0.340 |
| Driver on each pad (fF) | 62.1 | 51.5 | 70.7 |
| Largest input (fF) | 1.20 | 1.02 | 1.45 |
| CPU (s) | 797 | 511 | 749 |

At tt the driver takes 0.311 pJ/bit, about what the old driver took, so the lane's energy row
(0.6 pJ/bit at tt) should keep its margin. The lane itself was not run on the new unit here.

- **DC bench slow on the new driver.** Every operating point still starts with a singular matrix at
  an internal drain node and finishes in dynamic gmin stepping, as before, but the driver now has
  3616 transistors, and a point took 8 to 20 s with other runs on the machine (1847 CPU s at ss
  against 136 s on the old driver). Skipping the first Newton attempt (noopiter) did not help (46 s
  against 40 s for eight points at tt).

## Calibration on the 8-bit trim

The logic searches each leg with 8-bit codes from 128, clamps trial codes above N = 150 to N, and
keeps the geometric mean of the two searches' midpoints (R23). The pull-down replica sits at the mid
code 75 during CAL_UP. Schematic figures of `make zcal CORNER=C` (the offset seed co-simulated with
the real logic, all nine seeds on the model's zcal at their transistor offsets) and of one crossing
(`signoff sim signoff/dhape.toml zcal --corner ss --at rfac=0.8 --at cfac=0.8`):

| Figure | tt | ss | ff | ss, rfac = cfac = 0.8 |
|---|---|---|---|---|
| Leg impedance over nine seeds (Ω) | 48.48 to 50.41 | 48.64 to 50.15 | 48.54 to 50.39 | 48.48 to 50.35 |
| Largest step (%) | 1.76 | 1.78 | 1.76 | 1.79 |
| Reach below / above the kept code (%) | 48.2 / 80.7 | 35.3 / 130.0 | 58.8 / 41.2 | 51.0 / 75.4 |
| Offset seed, pull-up c0, c1, kept | 21, 85, 49 | 39, 130, 77 | 5, 52, 26 | 17, 81, 45 |
| Offset seed, pull-down c0, c1, kept | 77, 29, 51 | 113, 49, 78 | 49, 12, 29 | 73, 24, 46 |
| Least bridge signal at code 1 or 150 (mV) | 65.1 | 44.5 | 49.0 | 66.1 |
| Least room beyond a seed's offset (mV) | 36.0 | 9.7 | 13.5 | 36.4 |
| CAL_UP impedance against vdd/4 (%) | 0.04 | 0.02 | 0.05 | 0.14 |
| CPU (s) | 2253 | 2125 | 2317 | 2002 |

- Every leg_impedance and trim row is met at every corner, and the 30 mV seed's searches stay
  inside the range. Its swapped pull-up search at ss ends on code 130, with 9.7 mV of bridge
  signal left beyond its −35.5 mV nmos offset at code 150.
- The bridge signal at code 1 and at code 150 exceeds 40 mV at every corner, on both legs, so a
  ±40 mV offset (4σ) ends inside the range (R22, R31).
- The pull-up's impedance at its CAL_UP drop is within 0.14% of its value at vdd/4 at every run, far
  under the 1% at which the plan asks for a second CAL_UP, so none is built (R24), as R24 expected
  of the standard unit.
- **Design failure: CAL_UP drop deck at ff.** The first bench read the pull-up's CAL_UP drop on the
  driver with its pads held by ideal sources, and that deck lost Newton at ff. The bench now reads
  the drop on the replica with the reference between its pads, as the block carries it, and compares
  it with the driver DC bench's leg at the same code.
- The model's zcal keeps a code at most one away from the transistor loop's on the offset seed at
  every corner (76 against 77 on the ss pull-up). The cause of that one code was not looked into.

## Calibration bench run time

The co-simulated loop takes most of the calibration bench's CPU, and most of its points follow
breakpoints placed after the logic's edges. These breakpoints now come from the logic itself.
zcal_ctrl drives one more output, pace, through a dac_bridge of its own into a bare 1 kΩ resistor.
d_cosim passes each toggle to the deck 20 ps later as an event, and ngspice places a time point
on every event. pace toggles at the offsets that the fixed source used, but only after the edges
that the logic actually takes:

- every 10 ps from 10 to 300 ps after an edge where the codes, cal_swap, cal_leg or cal_en change,
- every 5 ps from 30 to 150 ps after an edge where cmp_clk rises.

The logic sees the clock about 11 ps after the edge (through the adc_bridge), so the toggles for 10
and 30 ps must be made before it. Each edge's windows are therefore set at the falling clock before
it, from dhape_ctrl's enter and tick and, for cmp_clk, from its divider. The corner at the edge itself
is left to the clock source, which already has one there. The supply ramp keeps its PWL source with
a corner every 5 ps, and a run that stops runs again with a 4 ps limit and no pace line, as before.
The pace bridge ramps in 1 fs. With a 10 ps ramp each toggle in the 5 ps windows came halfway
through the previous ramp, and on a small deck the steps there fell to femtoseconds.

The fixed source paced all three possible starts of the pull-down leg (19, 20 or 21 word clocks
after the pull-up leg's last decision, depending on the code found), so every edge of that leg
carried both windows. It had 2,603 corners after time zero. In the edges testbench the pace line
toggles 1,850 times on every run that calibrates both legs, which together with the ramp's 40
corners leaves 1,890.

- **Checks.** tests/cases/zcal_edges_tb.sv steers the searches to given codes (pull-up searches
  ending on 2, 40 and 149, a search on a rail, and CMP_DIV = 8). The test requires the toggles,
  shifted by the 20 ps delay, to be exactly the windows of the edges on which a line changed or
  cmp_clk rose. It also checks that the pull-down leg's start moves over the three edges and that
  the window parameters reach the wrapper. On a small deck (clock, adc_bridge, d_cosim with toggles
  from Verilog delays, a diode load), ngspice landed on every event time, and a 300 ps window took
  142 points against 144 for the same corners in a PWL source. The steps after each corner differ
  slightly from the PWL's, because the restart after an event does not see the same previous step.
- **Results.** All figures are from the schematic, with `signoff sim signoff/dhape.toml zcal
  --corner C` against the clean-clone CI run of 8a68c29. Every line of the bench's log other than
  the CPU lines equals that run at tt and ff (all seeds' codes on transistors and on the model,
  every row figure, z 48.4825 to 50.4084 Ω at tt and 48.5444 to 50.3917 Ω at ff). The ss row is a
  direct run of the loop (`bench/zcal.py --transient offset`) in a copy of the CI run's ss folder,
  whose CPU is that of the loop's process. At ff both reruns are the comparator decks of steps 4 and
  5, as before, and the loop ran paced at every corner. CPU seconds were taken with up to eight
  other runs on the machine, so the point and iteration counts are the better comparison. The loop's
  points fell by about 20% and its iterations by 18% at every corner.

| Corner | Offset seed on transistors, pull-up c0, c1, kept / pull-down | Transient points, before, after | Transient iterations, before, after | cpu_transient_s, before, after | cpu_s, before, after | rerun_after_stop, before, after |
|---|---|---|---|---|---|---|
| tt | 21, 85, 49 / 77, 29, 51 (before and after) | 14,992, 11,936 | 37,477, 30,651 | 853, 668 | 1166, 947 | 0, 0 |
| ff | 5, 52, 26 / 49, 12, 29 (before and after) | 14,835, 11,909 | 36,317, 29,832 | 830, 608 | 1202, 952 | 2, 2 |
| ss, loop only | 39, 130, 77 / 113, 49, 78 (before and after) | 14,986, 11,916 | 37,533, 30,616 | 840, 640 | not run | 0, 0 (no loop rerun) |

### Study of the loop's points

In the clean-clone sign-off run
of ca4b038, the offset seed's transient at tt had 10,017 equations, 14,992 time points and 37,477
transient iterations, and ran for 1734 s. Of that time, 1555 s went to matrix load. ss and ff are
close to tt (14,986 and 14,835 points, 1792 and 1648 s). All of the figures below come from the
schematic. We reran the deck directly with `ngspice -b bench/zcal.sp` in copies of that run's
prepared folders. CPU seconds on this machine are not comparable with the CI run's, so we compare
points and iterations.

- **Where the points fall.** We stopped the committed deck at 12 ns at tt and read its time
  points from a raw file. The run had 1231 points and 3069 iterations (2.5 a point). The supply
  ramp took 184 points, and the 7.3 ns of idle time before the first search took 264. That idle
  count is about 36 points a word clock, because each of the clock's four corners is a breakpoint.
  An edge where the codes change took about 137 points in its 300 ps window of 10 ps breakpoints.
  An edge where cmp_clk rises took about 108 points in its 120 ps evaluation window. After each
  breakpoint, ngspice restarts at a tenth of the gap and doubles from there, so every breakpoint
  gap costs four to five points whatever its length. The step is then at most about half the gap.
- **Pull-down leg paced three times over.** The pull-down leg starts 19, 20 or 21 word clocks
  after the pull-up leg's last decision, depending on the bit length of 2 (K + c1). The schedule
  paces all three starts, so every edge of that leg carries both windows. By the counts above, that
  leg holds a little over half of the run's points.
- **Solver tolerances (tt only).** We added reltol = 2e-3, abstol = 1e-10 and vntol = 1e-4 to the
  run, and the offset seed ended on the same lines at tt (pull-up 21, 85, kept 49; pull-down 77,
  29, kept 51; ZCODE 49, 51). The run had 14,978 points and 36,469 iterations, 2.7% fewer
  iterations. The change was not run at ss, ff or the crossed corners, so the bench does not
  carry it.
- **Uniform steps from a paced capacitor, tried.** We tried a sine and a cosine into 1 pF, gated
  on in the windows, in place of the breakpoints. The truncation-error control then holds the step
  near a fifteenth of the sine's period (28 ps in the evaluation windows, 56 ps after a code
  change). In the first 12 ns the run accepted 1048 points against 1220. It also rejected 194
  points where the gate switched, so it took 2988 iterations against 2973, which is no gain. A
  gate that ramps on an offset sine keeps the tolerance from collapsing with the gate. On a small
  deck this gave a mean step of about a sixteenth of the period and a largest step of about a ninth.
  It was not run on the bench.
- **Pacing the pull-down leg for its actual start by a stop (not built).** On a small deck, a run
  that stopped on a condition, received `alter @vpace[pwl] = [ 0 0 1 0 ]` for one pace source and was
  resumed after `delete all` hit none of that source's later corners, apart from the one or two it
  had already set. The bench could therefore stop when cal_leg rises and keep only the pace source for
  the start that occurred. The pace line above does the same without a stop and also drops the
  pull-down leg's untaken ends, so this was not built.
- **Offset decks at ff.** In that CI run at ff, two of the eight comparator decks (steps 4 and 5)
  stopped at the 5 ps limit 22 to 32 ps after the clock edge ("trouble with node clk") and ran
  again at 1 ps. As a result, the comparator part took 330 s at ff against 170 s at tt. Pacing the
  evaluation as the loop does would avoid the rerun, but it was not tried.

None of these changed the committed bench, and none reached the plan's 800 s for the loop. The
pace line above brought the loop to 668 s at tt and 608 s at ff on this machine.

## Register de-emphasis row

The post rows keep the post conductance within half a unit of deemph·(K + c)/16 (R21, R32). At
codes 8 mod 16 the register code's ideal post falls exactly between two whole counts, and the first
row took the lighter one, so the level sat +0.29 dB high with equal units and up to +0.33 dB with
the real legs at code 24, the pull-up's 50 Ω code at ff. The post legs carry the larger drop on steady bits
and run a little weak, which adds 0.03 to 0.11 dB of the same sign, so the row now takes the heavier
count at that tie. `make driver-dc CORNER=tt` on the new row gave +0.03, −0.34, −0.15, −0.07 and
+0.06 dB at codes 0, 8, 56, 104 and 150 (against +0.03, +0.39, +0.26, +0.22 and +0.06 dB before) and
−0.09 dB at the 50 Ω code 47. Code 11 still reads +0.33 dB, where whole units alone leave +0.297 dB,
so driver_level stays open.

## Weight bench in shorter decks

The weight bench now runs its eight seeds in decks of two, so that its longest deck is a quarter of
what it was. The stage, its loads, the sources through 50 Ω and the kit buffers are unchanged, and
every seed keeps exactly the offsets it had.

- **Drawing the offsets.** For each code group the bench writes the eight-seed step deck as before
  (the same text, with `.options seed=7` ahead of the header) and has ngspice expand it without a
  transient (`listing e`, under a second). The expanded listing gives each device's delvtrand to 16
  digits. Both groups draw the same 4,928 offsets (616 devices a seed, 10.05 mV rms).
- **Step decks.** A step deck holds two seeds and the group's thirteen code-line drivers. Each seed
  has its own copy of ser2to1_pe (ser2to1_pe_seed1 to ser2to1_pe_seed8), whose leaf cells take
  delvtrand from a parameter for each device, and each placed cell passes its devices' draws. Every
  deck writes its own expanded listing, and the bench stops unless each stage holds exactly the draws
  of its seed. A one-seed deck of seed 1 with the written offsets gave the same waveform, bit for bit,
  as a one-seed deck that drew them itself.
- **Warm-up.** The step decks leave out the four leading zeros of the warm-up, which saves two ck8
  periods a deck. On seeds 3, 4, 7 and 8 no step moved by more than 0.01 fs and the span of seed 3
  by 1.8 fs. The alternation deck keeps its 14-bit warm-up and is unchanged.
- **Order.** The eight step decks (group 1 first) and then the alternation deck run three at a time.

Figures from the schematic at ss, `signoff sim signoff/dhape.toml pw --corner ss --out
build/signoff/pw_NAME`, with three decks at a time:

| Run (NAME) | Decks | CPU s | Longest deck, CPU s | Wall s | step_max (ps) | step_min (ps) | span (ps) | r3_delta (ps) |
|---|---|---|---|---|---|---|---|---|
| Eight seeds a deck (before) | 3 | 2378 | 1135 (steps_1) | 1138 | 1.893 | 1.027 | 16.83 | 0.2197 |
| Two seeds a deck, full warm-up (split2) | 9 | 2852 | 372 | 999 | 1.894 | 1.028 | 16.84 | 0.2197 |
| Two seeds a deck, short warm-up (split2_warm10) | 9 | 2335 | 291 | 790 | 1.894 | 1.028 | 16.84 | 0.2197 |

The split2 run shared the machine with other simulations (load average 6.5), and its alternation deck, the same
deck with the same 7,691 iterations, took 235 s against 214 s and 208 s in the other two runs. The
iteration counts are the better comparison. latency_spread (1.446 ps) and every span_*_min figure
are the same in all three runs to the digits printed, except span_even_fall_min, which is the span.

| Seed | step_max before, after (ps) | step_min before, after (ps) | span before, after (ps) | Largest change of a weight's step_max or step_min |
|---|---|---|---|---|
| 1 | 1.8225, 1.8232 | 1.0662, 1.0671 | 17.257, 17.261 | +0.13% (w0 step_min) |
| 2 | 1.8455, 1.8461 | 1.0620, 1.0619 | 16.834, 16.838 | +0.28% (w1 step_min) |
| 3 | 1.8403, 1.8413 | 1.0290, 1.0300 | 17.074, 17.081 | +0.10% |
| 4 | 1.6713, 1.6715 | 1.1201, 1.1204 | 17.472, 17.472 | +0.07% |
| 5 | 1.8568, 1.8578 | 1.0806, 1.0808 | 17.766, 17.763 | +0.25% (w1 step_min) |
| 6 | 1.8420, 1.8424 | 1.0652, 1.0667 | 17.716, 17.718 | +0.22% (w2 step_min) |
| 7 | 1.8017, 1.8022 | 1.0361, 1.0362 | 17.437, 17.439 | +0.32% (w0 step_min) |
| 8 | 1.8931, 1.8938 | 1.0273, 1.0278 | 17.237, 17.237 | +0.29% (w2 step_min) |

Every seed's step_max, step_min and span is within 0.15% of the bench as it was. Nine of the 48
per-weight figures moved by 0.22 to 0.32%, and the largest change of any single step (a code pair
on one line and direction) is 5.3 fs (0.44%). The offsets are the same, so these changes come from
the solution. For seed 1, the w0 steps of a one-seed and a two-seed deck agree within 0.8 fs (0.02
fs on average), while both lie 0.5 fs above the eight-seed deck on average and at most 2.2 fs away.
In the eight-seed deck each code-line buffer drove the weight inputs of eight stages, where it now
drives two, and Newton iterated until all eight stages converged. We did not separate the two.

### Run time

A deck's cost is set by its device evaluations, which take 88% of the time (`rusage all`, matrix
load). Its time points are set by the 2 ps cap and the source corners alone: group 1 takes 7,848
points with eight, two or one seed, and the iterations differ by under 2%. A seed's slice has 652
devices and the code-line buffers 78 more a deck, so two seeds a deck cost 0.6% more device
evaluations than eight (234.5 M against 233.1 M), after the shorter warm-up. The short warm-up saves
2.0% in group 1 and 2.3% in group 2.

- **Not reached: CPU and wall time.** The bench takes about 2,340 CPU s on this machine, against
  2,378 before. With three decks at a time its wall time is about a third of that, 790 s, and no
  split can do better, since every deck is needed. One seed a deck would cost about 10% more (160 s
  against 142 s a seed in group 1, 8% more device evaluations). The targets of 2,000 CPU s and 700 s
  were set against 3,031 CPU s in the clean-clone run. Measured here, where the bench as it was
  took 2,378 s, they still need 10 to 15% fewer device evaluations.
- **Nothing else to leave out.** Every one of the fifteen codes feeds a seed's steps or span, the
  zero code also feeds latency_spread, and the alternation deck feeds r3_delta. The step block
  already carries one TCK 111 and one TCK 000 edge of each line and direction in 22 bits. The tail
  bits stay, because main crosses 102 to 120 ps after its ck8 edge, so a block's last edge crosses
  after the next even launch, and the tail keeps that launch as it is inside a run of blocks.

## Phase emphasis bench at single weights

The pe bench now settles for 64 bits before its measured PRBS7 period (192 bits sent), and it runs
five transients on the schematic side by side, each in its own folder and worker: zero weights,
the three single-weight codes (1, 0, 0), (0, 1, 0) and (0, 0, 1), and the trained weights. The four
runs at fixed weights start as soon as the model part has found zp and zn, and the trained run
starts once the logic has trained. For every run the bench also prints the model's DDJ at the same
codes. The model runs `model_codes_tb` at those codes on the part's parameter file, and its far end
is rebuilt from the dumped steps. DDJ is then taken over one PRBS7 period of crossing slots from the
first eye centre of the receiver's window, after 64 settling words. The even/odd offset is the mean
far-end crossing time of bits launched on the even phase less that of bits launched on the odd
phase, over the crossings of the measured period, each timed within its own bit slot. A positive
offset means that the even phase arrives late.

| Figure | Name |
|---|---|
| Transistor DDJ over one period (ps) | ddj_pp_RUN_ps |
| Model DDJ at the run's codes over one period (ps) | model_ddj_pp_RUN_ps |
| Even/odd offset of the far-end crossings (ps) | even_odd_offset_RUN_ps |
| CPU of each transient, the model runs at fixed codes, the whole bench (s) | cpu_RUN_s, cpu_model_codes_s, cpu_s |

RUN is zero, w100, w010, w001 or trained. ddj_cut_pct is still zero against trained weights on
transistors.

`signoff sim signoff/dhape.toml pe --corner tt --out /work/runs/pebench/pe_tt` (schematic, tt) made
its own model part, which trained (0, 2, 1) at zp 46 and zn 49, and gave:

| Run | Weights | Transistor DDJ (ps) | Model DDJ (ps) | Even/odd offset (ps) | Bits, errors | CPU s |
|---|---|---|---|---|---|---|
| zero | 0, 0, 0 | 5.842 | 8.322 | +0.69 | 128, 0 | 261 |
| w100 | 1, 0, 0 | 6.491 | 8.090 | +0.85 | 128, 0 | 267 |
| w010 | 0, 1, 0 | 4.978 | 6.711 | +0.90 | 128, 0 | 261 |
| w001 | 0, 0, 1 | 5.338 | 6.727 | +0.92 | 128, 0 | 267 |
| trained | 0, 2, 1 | 5.188 | 5.423 | +1.34 | 128, 0 | 267 |

ddj_cut_pct came out at 11.19%, so the row (at least 20%) is still missed at tt. The causes are
those below, a model that overstates the weights' gain and an even/odd offset that no weight removes,
and the fixes stay as the design review sets them (the driver step taken with the real 2:1 stage
driving the driver, and the ck8 pair within 0.3 ps out of the clock buffer). The bench took
544 s of wall time and 1542.6 CPU s: 212.3 s for the model part, 7.5 s for the five model runs at
fixed codes and 1322.8 s for the five transients. The machine held other runs at the same time
(load 7 to 10 on eight cores).

- **Model ranking.** The model ranks the codes differently from the transistors. On transistors
  (1, 0, 0) is 0.65 ps worse than zero weights, (0, 1, 0) is the best code and the trained code is
  second. The model puts (1, 0, 0) 0.23 ps below zero weights and the trained code first. Its DDJ at
  zero weights is 2.48 ps above the transistors', where its trained DDJ is 0.23 ps above them, so the
  model overstates what every weight gains, and most of all what w0 gains, as the design review
  found.
- **Even/odd offset.** The far-end crossings of the even phase are late by 0.69 ps at zero weights
  and by 0.85 to 1.34 ps with any weight set. It grows with every weight and is largest at the
  trained code (w1 at 2), so at the far end the weighted crossings move the two phases by different
  amounts.
- **Which period is measured (open).** A PRBS7 period holds an odd number of bits, so one period puts
  each pattern on one phase only, and the DDJ moves with the period taken. A scratch script on the
  waveforms of this run, with the bench's own far-end function, gave 6.94 ps at zero and 6.23 ps at
  trained weights from bit 32 (the CI figures at 8a68c29, 10.2% cut), 6.88 and 5.19 ps from bit 48,
  and 5.84 and 5.19 ps from bits 63 and 64. The move at zero weights from bit 48 to 63 (1.04 ps) is
  larger than the ±0.3 ps of start-up wander found at 32 bits, so we take most of it to come from the
  15 patterns that change phase, but the two were not separated. The model's
  window starts at its receiver's first centre, not at the transistors' PRBS7 bit, and on this run's
  model part at (1, 2, 1) its one-period DDJ ranged from 5.57 to 6.24 ps over eight starts (scratch
  script). A window of two periods would hold every pattern on both phases, at twice the
  transient's measured length.
- **CI time.** The three single-weight transients add about 800 CPU s to the bench, which reads the
  part in CI and took 473.8 CPU s there. The bench runs five ngspice processes at once where it ran
  two, so in CI it holds more cores than its one slot. Its wall time stays set by the model part and
  one transient. No CI run has been made with this bench yet.

The 2:1 stage bench now prints the zero-weight launch split by TCK[0]: the mean delay of main's
edges with TCK[0] set less that of edges without it, for each direction, over the review patterns and
the PRBS stretch of its first run (tck0_split_rise_w0_ps, tck0_split_fall_w0_ps). The quick bench
runs the same zero-weight deck as the full one, so it was used here.

| `signoff sim signoff/dhape.toml pe2to1_quick --corner C --out /work/runs/pebench/p21_C` (schematic) | tt | ss | ff |
|---|---|---|---|
| TCK[0] rising edges against others (ps) | −2.89 | −5.32 | −1.86 |
| TCK[0] falling edges against others (ps) | −1.85 | −3.40 | −1.18 |
| Bit and post errors, zero and full weights | 0 | 0 | 0 |
| CPU s (wall s) | 180.1 (181) | 171.1 (172) | 203.4 (204) |

The early TCK[0] launch is timed on main alone, where rising and falling edges differ, and it is
largest at ss. The full pe2to1 bench was not run at any corner.

## Clock buffer with the idle gate

Each of the three clocks has its own branch in clkbuf. A two-inverter receiver gives the branch's
free-running clock. lane_en is retimed by a flop on that clock's rising edge and passed on by a latch
that is open while the clock is low, and a NAND gates the clock, so the gate input moves only while
the clock is low. The NAND output feeds the phase split (two inverters on one side, a pass gate and
an inverter on the other, and a cross-coupled pair at the outputs), so both phases are gated alike
and a stopped branch rests with the true phase low and the complement high. ck2_word is taken from
the ck2 receiver through a NAND held open and three small inverters and is never gated. The lane and
the pe bench hold lane_en high through the clock supply, and the lane's RTL source now runs on
ck2_word.

| Port | Direction | Meaning |
|---|---|---|
| ck8_in, ck4_in, ck2_in | in | bench clocks |
| lane_en | in | from dhape_ctrl on the word clock, low in IDLE |
| ck8, ck8b | out | to ser2to1_pe, gated |
| ck4, ck4b, ck2, ck2b | out | to ser8to2, gated |
| ck2_word | out | to ser16to8, never gated |

The ser8to2 bench now loads ck8, ck8b, even and odd with the 2:1 stage itself at zero weights. The
stand-in it replaces put 8 fF on each ck8 phase, several times the stage's clock inverters (12 fins
a phase), and the dummy gates that matched ck4 and ck2 to that load are gone.

Figures, schematic, `signoff sim signoff/dhape.toml ser8to2 --corner C`. Skews in ps (ck8 pair
skew is ck8b against ck8, both edges, largest magnitude), energies in fJ/bit. The bench's CPU time
went up because it now carries the 2:1 stage.

| Corner | Circuit | ck8 pair skew | ck4 to ck8 rise, fall | Out delay | clkbuf | ser8to2 | Errors, misses | CPU s |
|---|---|---|---|---|---|---|---|---|
| tt | before | −1.564 | −0.31, 0.48 | 22.3 to 28.9 | 15.45 | 2.02 | 0, 0 | 38 |
| ss | before | −2.319 | 0.98, 1.49 | 31.3 to 42.2 | 13.22 | 1.86 | 0, 0 | 37 |
| ff | before | −1.166 | −0.38, 0.48 | 16.8 to 21.0 | 18.86 | 2.29 | 0, 0 | 42 |
| tt | after | −0.175 | 0.99, −0.32 | 13.6 to 20.4 | 8.88 | 1.63 | 0, 0 | 141 |
| ss | after | −0.183 | 1.46, 1.32 | 19.7 to 30.4 | 7.82 | 1.55 | 0, 0 | 127 |
| ff | after | −0.197 | 0.77, −0.73 | 9.7 to 14.1 | 10.52 | 1.79 | 0, 0 | 147 |

The before rows ran the old clkbuf with the 8 fF stand-ins. Out delay is from ck8 at the clkbuf
output to the even and odd changes.

### Idle and wake

`make clkbuf-idle CORNER=C` (`signoff sim signoff/dhape.toml clkbuf_idle --corner C`) runs the
clock buffer with the ser8to2 and 2:1 stage loads of the bench above. lane_en comes from a source
through a kit buffer, 150 ps after a word-clock edge at the source (about 40 ps after ck2_word
rises), falls at 2.25 ns and rises at 5.25 ns. The check fails on any pulse of a gated phase shorter
than 0.9 of a half period, on a held level that strays by more than 0.2 vdd, on a phase that rests
at the wrong level, on an edge missing outside the idle span, and on any gap in ck2_word. Cycles
count the domain's own output edges after the lane_en change, 1 being the first.

| Corner | First gated edge (ck8, ck4, ck2) | Last gated edge after wake | Resting levels | ck2_word edges | clkbuf running, idle (µW) | CPU s |
|---|---|---|---|---|---|---|
| tt | 2, 2, 2 | 1, 1, 1 | under 0.3 mV, vdd within 0.1 mV | 16 of 16 | 144.2, 24.8 | 139 |
| ss | 2, 2, 2 | 2, 1, 1 | under 0.3 mV, vdd within 0.1 mV | 16 of 16 | 128.4, 22.1 | 125 |
| ff | 2, 2, 2 | 1, 1, 1 | under 0.4 mV, vdd within 0.1 mV | 16 of 16 | 169.4, 29.1 | 136 |

At ss the ck8 output edge nearest the wake comes 2.5 ps after lane_en crosses mid-swing, because the
buffer is slower there, so the count takes it as the first edge after the wake. The branch wakes on
the same source edge at every corner. In idle the receivers, the retiming flops and ck2_word still
run, which is the remaining 17% of the power.

### Lane

`signoff sim signoff/dhape.toml lane --corner tt`, schematic: 0 errors in 190 bits, eye width
0.841 UI (0.839 before), eye height 146.2 mVppd (147 before), far-end DDJ 9.94 ps, 0.384 pJ/bit,
trained weights (0, 2, 1), model eye 0.907 UI (7.9% off), 483 CPU s (169 s model part, 314 s
transistors). The run with doubled wire loads that the same command starts was stopped and gave no
figure. The lane was not run at ss or ff, nor the pe bench.

### Failures met

- **Every slot one word late with the gate in place.** The first gated branch took lane_en straight
  into the flop, which powers up with its output low in the ramped supply, so each branch passed no
  edge until the second and the bench gave 49 wrong bits. The flop now holds lane_en inverted. In the
  lane, lane_en is low out of reset, so the power-up state does not matter there.
- **ck4 fell 4.5 ps (tt) to 8.5 ps (ss) after ck8 rose.** The NAND replaced the receiver's second
  inverter with a 6-fin pmos against two 12-fin nmos in series, so its rising edge was slow. The
  pmos is now 10 fins (−0.3 to 1.3 ps).
- **ck8b 1.0 to 1.5 ps late into the real stage.** With 6 fins the pass gate loaded the NAND and
  delayed the complement. Scratch sweeps of the ck8 branch into the 2:1 stage gave, at tt, ss, ff:
  pass gate 6 fins 1.0, 1.5, 0.8 ps; 4 fins 0.09, 0.37, 0.12 ps; 3 fins −1.0, −1.5, −0.7 ps. With
  4 fins the rising ck8 edge still led at ss, and a 5-fin cross-coupled pair (6 fins overshot to
  −0.4 ps) brings every corner within 0.2 ps.
- **ck2_word 10 to 14 ps ahead of ck2.** A NAND and one inverter were too fast, and three 1-fin
  inverters with their wire loads were 4 to 13 ps late. Two 2-fin inverters and a 4-fin one put it
  0.1 to 3.6 ps behind ck2.
- **Even and odd launches 1.1 ps apart from a half period.** With the pair skew fixed, the pe bench
  at tt still gave a far-end even/odd offset of +0.85 ps at zero weights (−0.175 ps of pair skew).
  The receiver set the duty cycle: ck8 stayed high 61.5 ps of 125, and the stage's odd launch clock
  (lckb) rose 61.36 ps after the even one (lck). A scratch deck of the clock buffer into the 2:1
  stage at zero weights, swept over the receiver's fins, gave the lck to lckb spacing below (ps,
  ideal 62.5). ss moves the other way with every choice tried. With 2/2 and 7/6 fins the pe bench
  at tt (`signoff sim signoff/dhape.toml pe --corner tt`, schematic) turned the offset to −0.86 ps
  at zero weights, so the far end moves about 1.4 ps a ps of spacing there, and the receiver is now
  3/3 and 7/6 fins, which also keeps ss and ff within 0.5 ps of the half period.

  | Receiver fins (rx1 p/n, rx2 p/n) | tt | ss | ff |
  |---|---|---|---|
  | 2/2, 6/6 (before) | 61.36 | 62.10 | 61.27 |
  | 2/2, 7/6 | 62.60 | 63.94 | 62.14 |
  | 2/2, 8/7 | 62.54 | 64.05 | 62.02 |
  | 3/3, 7/6 (kept) | 62.12 | 62.78 | 61.99 |
  | 4/4, 7/6 | 61.87 | 62.22 | 61.94 |
  | 3/3, 9/7 | 62.81 | 63.99 | 62.43 |

- **No operating point for the real stage run with the gated branch.** The model part's real stage
  run started from an operating point with the ungated phase split. With the whole ck8 branch, its
  retiming flop and latch, gmin and source stepping failed at one corner or another (trouble at
  ck8_in or in the receiver), with the branch's nodes held by .ic too. The branch now runs on its
  own supply ramped from zero over the first 50 ps, as in the lane, and the run has 1 Gohm from
  every node to ground (under 1 nA at vdd) with 300 operating-point iterations. That combination
  solved the first 600 ps at tt, ss and ff in scratch copies of the run; 10 Gohm alone failed at tt.

## Real 2:1 stage in the model part

The model part now takes its stage figures, its driver step and the register code's levels from one
transistor run of the real blocks, where a 2:1 stage run on a stand-in load and the driver driven
from ideal sources gave them before. The run (real_stage.sp in the part's folder) has the ck8
branch of the clock buffer (clkbuf_phases) fed from a 50 Ω source with 12 ps edges, even and odd
data from PWL sources through 50 Ω and the kit's BUFx2_ASAP7_75t_R, the real ser2to1_pe with its
weight enables on PWL sources, and the driver coded at the calibrated zp and zn and deemph 5, merged
by class as in the coded benches. The driver drives the pads, the channel and the bench receiver.
The clock branch sits in one function (clock_lines in bench/model_blocks.py), so that the clock
buffer with lane_en can replace it in one place.

- **Operating point.** Supplies and sources are constant from time zero, so ngspice finds an
  operating point (with gmin stepping) in which main and post are both high and the channel's
  common mode is settled. The stage's latches start in an arbitrary state and are flushed by eight
  warm-up bits. Without that operating point the ground-referenced lines would need a round trip of
  3.4 ns (54 UI) to settle.
- **Bits.** 127 bits: 8 warm-up bits and a rest of four, a survey of 57 bits at zero weights whose
  32 transitions meet every TCK pattern in both directions on both phases exactly once, blocks of
  13 bits at weights (1, 1, 1), (2, 2, 2) and (3, 3, 3) with edges of TCK 001, 010 and 100, blocks of
  8 bits at w0 = 5 and 7 with a TCK 001 edge, and three tail bits. The enables change in the rest
  ahead of each block.
- **Stage figures.** Latencies by pattern and phase, the phase offset, post's lags (with main and
  while main holds) and the weight steps are measured as before, with each edge timed where its pair
  crosses. A weight step is now an edge's delay less the latency table's at its pattern and parity,
  since the run has no block at zero weights. w0 codes 4 and 6 are interpolated between codes 3, 5
  and 7 (3.67 and 5.69 ps at tt, against 3.62 and 5.78 ps in the last stand-in stage run). In that
  run, interpolation would have missed code 4 by 0.02 ps and code 6 by 0.22 ps. Only the lane at ss
  with doubled wires has trained w0 above 3 so far (4).
- **Driver step.** Each pad becomes a Thevenin source behind the mean leg impedance. The
  differential source is fitted by least squares as a sum of one edge shape per direction of the
  level (from −10 to 200 ps after the pair crossing of the line that moves), scaled by main's and
  post's share of the level, with that share searched by golden section. The two shapes, replayed as
  a unit source into pads, channel and receiver for 40 ns, give the step response per volt of pad
  level. The fit leaves 7.0 mV rms on a source swing of about 1 V. The driver takes about 50 ps from
  the pair crossing to half its swing.
- **Register levels.** The whole Thevenin change from the operating point is replayed into pads,
  channel and receiver, which carries the far end 2.5 ns past the end of the run. The replay stays
  within 0.40 mV of the run's own far end. The ratio of the steady to the transition level is fitted
  where the far end crosses and the size by least squares at that ratio, as the de-emphasis window
  did, on every edge of the run.
- **Cursor check.** The model's far end is rebuilt on the run's own bits from the figures above
  (main and post edges by the rules of the lane model's ser2to1_pe, levels and step response), with
  the run's measured edges ahead of the survey so that both carry the same start-up tail. Each far
  end's crossings of the survey's 32 transitions are fitted for cursors 2 to 7 with a direction and
  a parity term (dhape/cursors.py), and the bench prints cursors 2 to 5 of both and their largest
  difference as model_cursor_error_ps.

Figures at tt below are from `signoff sim signoff/dhape.toml model --corner tt` (schematic block
benches, model part made by the bench).

| Model part at tt | Before (stand-in stage, driver window) | Real stage run |
|---|---|---|
| Weights trained | 0, 2, 1 | 0, 1, 1 |
| Model eye width (UI), height (mVppd) | 0.912, 156.9 | 0.915, 153.9 |
| Model DDJ at the trained weights (ps) | 5.48 | 5.31 |
| Transition and steady level fitted (mV) | 360.4, 134.4 | 364.0, 134.3 |
| Post lag with main, rise and fall (ps) | 1.87, 0.33 | 2.25, 2.30 |
| Post shift when D[−1] equals D[−3] (ps) | none | −2.29 |
| Phase offset (ps) | 1.03 | 1.02 |
| CPU s of the part | 169.3 (stage run 65.3, step 7.2, window 11.8) | 204.5 (real stage run 111.9) |

| Far-end coefficient on the survey at tt (ps) | k = 2 | 3 | 4 | 5 | Direction | Parity |
|---|---|---|---|---|---|---|
| Transistors (real stage run) | +0.311 | −0.533 | −0.760 | −0.483 | −1.472 | +0.643 |
| Model, post at one lag a direction | +0.292 | −0.759 | −0.853 | −0.541 | −1.725 | +0.683 |
| Model, run's own edges with the model's levels and step | +0.276 | −0.483 | −0.755 | −0.463 | −1.659 | +0.677 |
| Model with post_same_shift (final) | +0.273 | −0.487 | −0.763 | −0.475 | −1.655 | +0.677 |

The final largest difference on cursors 2 to 5 is 0.046 ps (aim 0.2 ps). The large direction term
of both rows is the tail of the warm-up bits, which both far ends carry, so only the difference of
the rows means anything. The survey meets each pattern once, so these coefficients are not the
PRBS7 coefficients of the pe bench's tables, and they are not to be compared with them.

- **Post launched by its own history (fixed).** With the first version of the run the model's
  cursor 3 was 0.23 ps too strong and cursor 4 0.09 ps, while the run's own edges fed through the
  model's levels and step came within 0.05 ps on every cursor. Main's edges in the model were within
  0.07 ps rms of the run's, but post's were 1.15 ps rms off. Post's mux shares charge by its own
  same-phase previous bit, as main's does on TCK[0], so a post edge whose D[−1] equals D[−3] leaves
  about 2.3 ps earlier than one where they differ, whether it leaves with a main edge or while main
  holds, in either direction and on either phase (the group means are within 0.3 ps of that). The
  model had averaged both cases into one lag a direction. The parameter file now carries
  post_same_shift, fitted with the four lags by least squares, and the lane model adds it to post
  edges whose D[−1] equals D[−3]. The model then trained (0, 1, 1) instead of (0, 2, 1).
- **Cursor regressors over two periods.** On a transition D[−1] differs from D[0], and the PRBS7
  recurrence then makes D[−6] differ from D[−8], so the cursor 6 and 8 regressors are exact
  negatives over any number of PRBS7 periods, not only over one. Fits on PRBS7 must leave one of them
  out. The survey of the real run is not PRBS7, and cursors 2 to 7 are independent on it.
- **Start-up tail in the check.** The first rebuild of the model started from a settled line at bit
  8, while the run's far end still carried the tail of the warm-up bits, which showed as a direction
  term 3 ps apart (+1.55 against −1.47 ps). Both far ends now carry the run's own edges ahead of the
  survey.

The phase emphasis bench on this part (`signoff sim signoff/dhape.toml pe --corner tt`, schematic,
part made by the bench) meets ddj_cut. Its decks and measurement are unchanged.

| pe bench at tt | Before (clean-clone CI at 8a68c29) | Real stage run |
|---|---|---|
| Weights trained | 0, 2, 1 | 0, 1, 1 |
| Model DDJ at the trained weights (ps) | 5.48 | 5.31 |
| Transistor DDJ, zero and trained weights (ps) | 6.942, 6.232 | 6.942, 5.177 |
| ddj_cut | 10.2% | 25.4% |
| Bits compared, errors (zero, trained) | 128, 0 and 128, 0 | 128, 0 and 128, 0 |
| CPU s: model part, zero run, trained run, bench | part read from a lane | 200.6, 200.0, 196.2, 596.9 |

Section "Phase emphasis training" predicted 5.62 ps (21%) at (0, 1, 1) from the zero-weight
transistor run and the older model's edge shifts, and the bench measured 5.18 ps (25.4%), about 5
points above the row. The model part's CPU at tt is 204.5 s
in the model bench, against 169.3 s before on the same machine. The real stage run itself takes
112 s of it, and the edge fit a few seconds. The run's 2 ps limit on the time step was not checked
against 1 ps.

- **BLAS threads on a loaded machine.** The edge fit solves about twenty systems of 421 unknowns.
  With OpenBLAS's default threads on the shared machine each solve took 0.5 s, and a unit test of
  the fit 37 s. The model bench and the tests now set one BLAS thread before numpy is imported, and
  the test takes under a second. The model part at tt above ran before that change, so its
  figures are the same but its CPU may be a little lower now.
- **No operating point at ss (fixed).** At ss the first version of the real stage run stopped at
  its operating point ("timestep too small", trouble at a node of main's mux), and gmin stepping,
  source stepping, more iterations, node sets on the stage's outputs and shunt resistors did not
  help. A supply ramp on the stage alone converged, but then the driver starts with all four inputs
  low and the channel's common mode is not settled. The run now holds main, mainb, post and postb
  with .ic in the state that tt finds by itself (main and post high) while the operating point is
  solved, which source stepping then completes at ss. The tt figures above are from the run before
  this change, whose operating point was already in that state. The model bench at tt on the final
  code gave the same codes, cursors and eye to the last printed digit (254.5 CPU s on a busier
  machine, of which 148.0 s is the real stage run).
- **Level check at ss (fixed).** The bench first checked the transition level fitted at the far-end
  crossings against the DC bench's, which is not the same quantity (3.6% apart at tt and 5.5% at ss,
  351.7 against 333.5 mV), and so stopped at ss. It now checks the transition level of the pads'
  Thevenin source into 100 Ω from the edge fit (356.5 against 351.1 mV at tt, 1.5%, and 346.2
  against 333.5 mV at ss, 3.8%) within the same 5%, and prints the crossing-fitted level beside it.
- **Level check with doubled wires (fixed).** In the clean-clone .ci/run at 71f7a9a the lane at ss
  with every wire load doubled stopped on that check: 351.5 against 333.5 mV, 5.4%, while ss at the
  nominal wire load gave 3.9% and tt and ff 1.5 to 1.8% in the same run. The source level grows
  with the wire load at ss, so the check now allows 8%, which still stops a fit that is off by a
  factor or a sign.
- **Post-tap fault not caught (fixed).** In the same CI run, the model bench at ss in the copy
  patched with tests/faults/driver_post_tap.patch stopped in the cursor check: the real run's far end
  had 39 transitions without a clean crossing, so the bench printed no eye and model_eye_width went
  from pass to no value, which is no catch. A far end that closed leaves no cursors to compare, so
  the part now prints that the cursor check was not made, with the reason, sets cursor_check_made to
  0, and goes on to the model's own rows. Clean runs print cursor_check_made = 1.
- **Post-tap fault, second stop (open).** In the clean-clone .ci/run at 99b90a1 the same patched
  copy passed the cursor check and then stopped on the part's level check: the real run's source gave
  375.9 mV of transition level at ss, more than 8% over the DC bench's, so model_eye_width again had
  no value. The level check must report and go on as the cursor check does. Until then the fault is
  a listed miss on signoff/pending.

At ss on the final code (`signoff sim signoff/dhape.toml model --corner ss`, schematic block benches)
the model rows are met. The fault tests/faults/driver_post_tap.patch was not run again on this part,
and ff was not run.

| Model part at ss | Real stage run |
|---|---|
| zp, zn, weights trained | 74, 76, and 1, 1, 0 |
| Eye width (UI), height (mVppd), DDJ (ps) | 0.855, 125.5, 9.06 |
| Wake (word clocks), error-rate estimate (log10) | 9, −786 |
| Cursors 2 to 5, transistors (ps) | −0.469, −0.521, −0.840, −0.564 |
| Cursors 2 to 5, model (ps) | −0.480, −0.451, −0.852, −0.581 |
| model_cursor_error_ps | 0.070 |
| post_same_shift (ps) | −4.01 |
| CPU s of the part (real stage run) | 196.8 (136.1) |

## DDJ cut with the real-stage model and the matched clocks

With the model part on the real stage run and the clock buffer's ck8 pair and duty cycle matched,
the weights that the logic trains cut the far-end DDJ by well over the row. Figures are from
`signoff sim signoff/dhape.toml pe --corner tt` (schematic, model part made by the bench, 64
settling bits, one PRBS7 period of 128 compared bits a run, 0 errors in each).

| Code (w0, w1, w2) | Transistor DDJ (ps) | Model DDJ (ps) | Even/odd offset (ps) |
|---|---|---|---|
| 0, 0, 0 | 5.868 | 5.823 | −0.235 |
| 1, 0, 0 | 6.272 | 6.475 | −0.039 |
| 0, 1, 0 | 5.053 | 4.867 | −0.003 |
| 0, 0, 1 | 5.037 | 5.004 | +0.015 |
| 0, 1, 1 (trained) | 4.187 | 4.061 | +0.232 |

ddj_cut is 28.6% (5.868 to 4.187 ps). The bench took 1695 CPU s (model part 251 s, five transients
of about 290 s each side by side). The steps that got there, each on the bench at tt:

| Change | Trained code | Zero, trained DDJ (ps) | Cut | Even/odd offset at zero weights (ps) |
|---|---|---|---|---|
| Clean-clone CI at 8a68c29 (stand-in stage run, 32 settling bits) | 0, 2, 1 | 6.942, 6.232 | 10.2% | not printed |
| 64 settling bits, single-weight runs | 0, 2, 1 | 5.842, 5.188 | 11.2% | +0.69 |
| and the ck8 pair matched (−0.175 ps) | 0, 2, 1 | 6.021, 5.429 | 9.8% | +0.85 |
| Real stage run in the model part (32 settling bits, old clocks) | 0, 1, 1 | 6.942, 5.177 | 25.4% | not printed |
| Both, receiver 2/2 and 7/6 fins | 0, 1, 1 | 6.023, 4.208 | 30.1% | −0.86 |
| Both, receiver 3/3 and 7/6 fins (final) | 0, 1, 1 | 5.868, 4.187 | 28.6% | −0.24 |

With every wire load doubled (`make wires`, pe at tt with cwire = 0.30e-15) the cut is 33.5%. The
clocks alone did not move the cut, and the model alone took it to 25%. The model then picks the code
that the transistors rank best among those run, within 0.02 ps.

## Offset-exact calibration

With the pull-down replica at the mid code during CAL_UP and the pull-up at its kept code during
CAL_DOWN, the bridge signal followed the conductance of the whole loop and not that of the searched
leg, so the geometric mean of the two swapped searches left part of the comparator's offset in the
kept leg (R42). `dhape_ctrl` now drives both replicas from one decoder at the trial code in either
search, so the loop is Z(c) + R + Z(c) and the mean is exact up to the mismatch of a pull-up and a
pull-down unit at the same code. MID_CODE stays only as the reset value of ZCODE.

- **Benches.** The logic bench checks that both replicas carry the trial code at every evaluation,
  the block bench drives both replicas at the searched code, and the model's zcal needed no change
  beyond its note, since it solves the bridge from both codes. The calibration bench no longer reads
  the logic's mid code. It reads the transistor bridge at DC about the model's offset-free search
  end to find where a comparator without offset ends its searches, and prints each seed's kept leg
  against the offset-free leg on the same bridge, and the signal at code 1 and code 150 against
  four sigma of the pair in use (9.5 mV nmos, 10.3 mV pmos, R22).
- **Pull-up drop in CAL_UP.** At balance the pull-up now carries about vdd/4 (0.247·vdd at tt and
  ff, 0.250·vdd at ss, against 0.245 to 0.269·vdd before), and its impedance there equals the
  driver DC bench's leg at the same code, because both benches now hold the same state.
- **Room at code 1 at ff.** The pull-up's signal at code 1 at ff fell from 49.0 to 40.76 mV, as R42
  expected. The offset seed's unswapped pull-up search there ends on code 2 (code 5 before), and
  code 1 reads 5.26 mV beyond its −35.5 mV offset at DC. The signal at code 150 at ss rose from 45.2 and 44.5 mV
  to 50.46 and 49.69 mV.
- **Model one code low on some offset-free searches.** On the model the offset-free kept code is
  one below the transistors' on both legs at tt and on the pull-down at ss, and equal at ff. The
  model leaves out the bridge's dividers, which draw about 0.3% of the leg current, about a third of
  a code, and at tt the transistor balance lies 0.16 of a code above the pull-up's code 46. This
  was not run apart. Each seed is therefore held against the offset-free code of its own bridge.

Schematic figures from `signoff sim signoff/dhape.toml zcal --corner C` (the command of `make zcal
CORNER=C`) at 7231abe. The offset seed was co-simulated with the real logic on transistors, and the
eight other seeds ran on the model's zcal at their transistor offsets.

| Figure | tt | ss | ff |
|---|---|---|---|
| Leg impedance over nine seeds (Ω) | 49.43 to 50.41 | 50.01 to 50.15 | 49.46 to 50.39 |
| Largest step, reach below, reach above the kept code (%) | 1.76, 49.2, 80.7 | 1.78, 36.7, 130.0 | 1.76, 59.3, 41.2 |
| Offset seed, pull-up c0, c1, kept | 18, 85, 47 | 36, 124, 73 | 2, 53, 24 |
| Offset seed, pull-down c0, c1, kept | 75, 28, 49 | 110, 47, 75 | 47, 11, 28 |
| Offset-free kept code on transistors, pull-up / pull-down | 47 / 50 | 74 / 76 | 24 / 28 |
| Offset seed's kept legs, pull-up and pull-down (Ω), and error against offset-free | 49.43 (+0.00%) and 49.92 (+0.96%) | 50.15 (+0.78%) and 50.01 (+0.77%) | 49.76 (+0.00%) and 49.46 (+0.00%) |
| Largest error over the nine seeds | +0.99% (−1 code) | +0.78% (−1 code) | +1.27% (−1 code) |
| Signal at code 1 and 150, pull-up (mV) | −65.95, +78.60 | −85.61, +50.46 | −40.76, +107.66 |
| Signal at code 1 and 150, pull-down (mV) | −70.39, +76.31 | −89.37, +49.69 | −46.91, +104.73 |
| Least signal beyond four sigma of the pair (mV) | 27.95 | 8.49 | 2.76 |
| Least room beyond a seed's offset (mV) | 30.45 | 14.96 | 5.26 |
| Pull-up drop in CAL_UP at the offset seed's kept code | 0.247·vdd | 0.250·vdd | 0.247·vdd |
| Steps of the offset bisection run again at 1 ps | 0 | 0 | 3 |
| CPU s (co-simulated loop) | 940 (667) | 806 (649) | 996 (620) |

R42 put the offset seed's kept leg at 48.5 Ω at tt and 48.6 Ω at ss on the old bridge. It now lands
at 49.43 and 49.92 Ω at tt and 50.15 and 50.01 Ω at ss, and every kept code of the nine seeds is the
offset-free code or one below it, which is the rounding of two searches that each end on a whole
code. The leg_impedance, trim_step and trim_range rows are met at every corner, and every leg is
within 47.5 to 52.5 Ω.

Other runs, at acab30f unless a line says otherwise. acab30f moves the replica code assignment of
7231abe below the decoders and changes no logic.

| Run | Figures |
|---|---|
| `signoff sim signoff/dhape.toml logic` | failures 0, cal_failure_flagged 1, reset_unknown_outputs 0, wake_cycles 9, 36 CPU s (28 s at 7231abe with the same figures) |
| the same, tests/faults/logic_arithmetic_mean.patch applied to a copy of the tree | failures 10, so logic_bench fails |
| the same, with the dhape_ctrl of 22c4839 in a copy of the tree | failures 9 (calibration_replicas and trial_lines), so the bench tells the old replica codes apart |
| `signoff sim signoff/dhape.toml zcal_block --corner tt` (schematic, bench as at 7231abe) | 0 wrong decisions of 8, least signal 3.71 mV, 88 CPU s |
| the same, tests/faults/zcal_swap_polarity.patch applied to a copy of the tree | 8 wrong decisions of 8, so zcal_decisions fails (78 CPU s) |
| `signoff sim signoff/dhape.toml flow` (`make flow`) | setup and hold slack 54.9 and 61.2 ps slow, 392.4 and 22.8 ps fast, derate 5%, 0 route violations, 646 CPU s (the same figures at 7231abe in 634 s) |

The README's flow figures, from before the change, are 58.3 and 59.0 ps slow and 375.5 and 19.9 ps
fast. No run failed. The lane and model benches, whose calibration runs the same logic on the
model's zcal, were not run again, so their trim codes are still those of the old bridge.

## Checks of the model part

The model part has two consistency checks, and each is now a printed figure with rows of its own in
signoff/dhape.toml, in every bench that runs the part (the lane and the model bench at tt, ss and
ff, the phase-emphasis bench at tt). A check that cannot be made prints why and gives no figure, so
its row fails, and the part goes on to the model's eye on the figures it measured.

| Check | Figure | Rows | Limit |
|---|---|---|---|
| Far-end cursors 2 to 5 of the model against the real stage run, largest difference | model_cursor_error_ps | part_cursor_model, part_cursor_lane, part_cursor_pe | at most 0.2 ps |
| Steady level of the real stage run's Thevenin source against the driver DC bench at the same codes | steady_level_error_pct | part_level_model, part_level_lane, part_level_pe | within ±5% |

The lane with every wire load doubled prints both beside its stretch row (part_cursor_lane_wires_doubled
and part_level_lane_wires_doubled, stretch rows at ss).

### Why the Thevenin level moved with the wire load

The level check compared the transition level of the pads' Thevenin source, as the edge fit splits it
between main's step and post's, with the DC bench's transition level at the mean of zp and zn. It read
+1.5 to +1.8% at tt and ff, +3.9% at ss and +5.4% at ss with doubled wires, and the limit had been
widened to 8% for the last. Two causes added up.

- **The run never holds the transition level.** Post's edge follows every main edge one UI later,
  and the driver takes about 50 ps to half its swing, so the fit can trade main's step against post's
  almost freely. On the tt run's waveform, the edge fit (edge_shapes of bench/model_blocks.py) with
  post's share held at 0.450 instead of the free 0.456 left 6.918 mV rms against 6.894 mV, while its
  transition level moved from 357.5 to 352.9 mV (1.3%) and its steady level from 133.5 to 133.9 mV
  (0.3%). More wire load slows the edges, fits the single edge shape worse (6.9, 8.7 and 11.8 mV rms
  at tt, ss and ss doubled) and moves that split. At ss the transition level went from 346.5 to
  351.5 mV with doubled wires, while the steady level stayed at 125.1 and 125.3 mV.
- **The DC bench ran at another code.** It measured the levels at round((zp + zn)/2), but the
  register code's steady level moves by about 2% a code, because the trim units fill the segments in
  bit-reversed order and the post segments are fixed, so each code adds its unit to a main or a post
  segment (at ss code 75 adds one to a main segment and code 76 one to a post segment). At ss the DC
  bench gave 128.42 mV of steady level at code 75 and 125.87 mV at the run's own 74/76. The run's
  pads in held bits read 125.86 mV at ss, with the nominal and with doubled wire loads, and 134.53 mV
  at tt against 134.54 mV from the DC bench at 46/49. The same deck with an ideal 100 Ω load in place
  of the channel gave 125.87 mV at ss, so the channel's shunt conductance does not move it.

So the check now holds the steady level of the edge fit, which every run of equal bits shows, against
the DC bench's steady level at the run's own codes, each side at its own (driver_dc.measure takes a
(pull-up, pull-down) pair), within the 5% it had first. The transition level of the fit is still
printed (source_transition_mv), with no limit. The model part's DC level run for the link budget now
runs at the same code pair instead of the mean code, so levels.txt and budget_deemph are also at the
codes the lane runs.

Figures from `signoff sim signoff/dhape.toml model --corner C` (schematic block benches, model part
made by the bench), at the code of 9191369:

| Corner | zp/zn | DC bench at zp/zn, transition and steady (mV) | Source fit, transition and steady (mV) | steady_level_error_pct | Transition against DC | Edge fit rms (mV) | model_cursor_error_ps |
|---|---|---|---|---|---|---|---|
| tt | 46/49 | 350.29, 134.54 | 357.47, 133.47 | −0.80 | +2.05% | 6.89 | 0.054 |
| ss | 74/76 | 333.53, 125.87 | 346.49, 125.08 | −0.63 | +3.89% | 8.70 | 0.093 |
| ff | 24/28 | 368.95, 135.63 | 374.38, 134.71 | −0.68 | +1.47% | 6.20 | 0.072 |
| ss, wires doubled (`--at cwire=0.30e-15`) | 74/76 | 333.53, 125.87 | 351.50, 125.26 | −0.48 | +5.39% | 11.83 | 0.157 |

Every model figure (eyes, wake, error-rate estimate, trained codes) equals the runs before the change
at each corner, since the model takes the register code's levels from the real stage run and the
other deemph codes' ratios only enter the link budget.

### Post-tap fault

With tests/faults/driver_post_tap.patch applied to a copy of the tree (`signoff sim
signoff/dhape.toml model --corner ss` there, schematic), the bench now runs to the end: the cursor
check is not made (no figure, so part_cursor_model fails), the steady levels agree (+1.95%, met,
since the DC bench and the run see the same miswired tap), and the model gives an eye of 0.1425 UI
and 3.6 mVppd with 626 wrong decisions, no wake within 1000 word clocks and an error-rate estimate
of 10^−0.79. model_eye_width goes from 0.919 UI (met) to 0.1425 UI (missed), so the fault is caught,
and it is off signoff/pending.

## Every bench makes its own model part

The model part was made once a corner and read by the lane, model and phase-emphasis benches of one
sign-off run through a keyed folder under a lock. That made a row's figure depend on which bench ran
first, and a bench waiting on the lock held its sign-off job. dhape/shared_part.py, its lock and its
tests are removed. Every bench makes the part in its own run folder (model_part), from its own header
and cells, and prints its CPU as cpu_model_s. tools/bench_cpu.py prints that column beside each
bench's total, so CI's CPU table shows every part.

To win the CPU back, the phase-emphasis bench runs only the zero-weight and trained transients in
sign-off. The three single-weight codes, whose figures were recorded for the training work (section
"DDJ cut with the real-stage model and the matched clocks"), run with `make pe-single` (the bench with
`--at single_weights=1`), which no row reads. That removes three transients of about 290 CPU s each,
against four more model parts of 160 to 300 CPU s (the model bench's parts in the runs above took
242, 163, 299 and 184 CPU s at tt, ss, ff and ss doubled).

`signoff sim signoff/dhape.toml pe --corner tt --at single_weights=1` (what `make pe-single` runs,
schematic, at 9191369) gave the same figures as the recorded ones at every code, with its own model
part (250 CPU s) and the part's checks met (0.054 ps, −0.80%):

| Code (w0, w1, w2) | Transistor DDJ (ps) | Model DDJ (ps) | Even/odd offset (ps) | Bits, errors | CPU s |
|---|---|---|---|---|---|
| 0, 0, 0 | 5.868 | 5.823 | −0.235 | 128, 0 | 276 |
| 1, 0, 0 | 6.272 | 6.475 | −0.039 | 128, 0 | 274 |
| 0, 1, 0 | 5.053 | 4.867 | −0.003 | 128, 0 | 278 |
| 0, 0, 1 | 5.037 | 5.004 | +0.015 | 128, 0 | 282 |
| 0, 1, 1 (trained) | 4.187 | 4.061 | +0.232 | 128, 0 | 263 |

ddj_cut is 28.65%, and the bench took 1634 CPU s, of which the three single-weight runs are 834 s
that sign-off no longer spends.

The clean-clone .ci/run of the tree committed here as 52890df (the run was made on the same tree under the hash 84c4523, with an empty HOME on eight idle cores) took 1841 s: 1329 s of spec checks
with all 36 rows met, and 478 s of faults with every planted fault caught but the crowded-pins layout
fault. Its CPU table, with each bench's own model part:

| Bench | CPU s (model part) |
|---|---|
| lane tt, ss, ff, ss with doubled wires | 595 (241), 516 (182), 669 (285), 497 (176) |
| model tt, ss, ff | 216, 164, 254 (all part) |
| pe tt | 793 (240) |
| pw ss | 1451 |
| zcal tt, ss, ff | 932, 810, 957 |
| flow, rl, zcal_block, logic | 533, 87, 74, 29 |
| Total | 8,575 (1,758) |

The sign-off configuration now lists the weight and calibration benches first, and the calibration
bench is shorter on the offset-exact bridge (section "Offset-exact calibration"). Which of these
moved the spec checks from 1,600 s (the clean-clone run of 22c4839) to 1,329 s was not run apart.

## Register level, third attempt

We asked whether base legs of whole units, in place of 3.5 units a segment, would let a fixed
register row hold the steady level at deemph 5 within 0.3 dB of 6/16 from code 9 up. Every figure
in this section is ideal-unit arithmetic (equal units, no transistor) from `python3
tools/level_rows.py`, which took 21 CPU s, unless it is marked as schematic. No cell, netlist, RTL
or row was changed, and no bench was run for this attempt.

With equal units the total conductance is K + c whatever the split, so a split enters a row's level
only through the base units of its post segments. The tool tries every five-of-sixteen row (4368)
at each post base, and for whole units every split of eight 3-unit and eight 4-unit segments, ranked
first by the worst error at deemph 5 and then by the worst at the other deemph codes. The best split
puts four units on segments 0 to 5, 7 and 8, which gives its register row a post base of 17 units.
The row at a post base of 18 needs a split with four units on three of its segments.

| Base, deemph 5 | Row | Worst, codes 9 to 150 (dB) | Code 11 | Code 16 | Code 24 | Row per trim code, worst (dB) |
|---|---|---|---|---|---|---|
| 3.5 units, best fixed row | 0110000110000100 | +0.297 (code 11) | +0.297 | 0.000 | +0.285 | +0.297 (code 11) |
| 3.5 units, register row | 0010000110000110 | +0.297 (code 11) | +0.297 | 0.000 | −0.294 | |
| 3 and 4 units, post base 17 | 1001001001001000 | +0.316 (code 16) | −0.043 | +0.316 | 0.000 | +0.316 (code 16) |
| 3 and 4 units, post base 18 | 0001001001001001 | −0.328 (code 16) | −0.043 | −0.328 | 0.000 | |

- **Whole units fail at code 16.** There the total is 72 units and the register post should be
  22.5 units. Whole base units and whole trim units give a whole post, 22 units (+0.316 dB) or 23
  (−0.328 dB), for any split and any row, fixed or chosen per trim code. The next worst codes of the
  whole-unit rows are 13 (−0.299 dB) and 10 (−0.267 dB). Whole units fix code 11 (−0.043 dB) only by
  moving the half-unit miss from codes 11 mod 16 to codes 0 mod 16.
- **No base in half units does better.** The unit is 6 and 4 fins, so half a unit is the finest
  base the fins allow. A row's post base is then whole or half-whole. Half-whole meets code 16 and
  leaves code 11 at +0.297 dB, and whole meets code 11 and leaves code 16 at +0.316 or −0.328 dB.
- **Nor does a free post base.** With the post base scanned from 17 to 18 units in steps of 1/512,
  the best fixed row reaches 0.282 dB at 17.52 units, with code 21 at −0.282 dB. With the
  bit-reversed fill, no base split gives 0.3 dB with room to spare at deemph 5.

The trial on transistors was to run only if a whole-unit base with a fixed row left 0.12 dB under
0.3 dB on ideal legs. It leaves −0.016 dB, so no trial netlist was made and the driver DC bench was
not run. Its code list (9, 11, 24, 47, 56, 104 and 150) would not have seen codes 13 and 16, where
the whole-unit rows are worst.

The real legs move the level up on steady bits. The register row's schematic figures at tt
(`make driver-dc CORNER=tt`, section "Register de-emphasis row") against its ideal figures give the
size of that shift. The code 11 figure was measured with the earlier row, which has the same post at
that code.

| Code | 8 | 11 | 47 | 56 | 104 | 150 |
|---|---|---|---|---|---|---|
| Ideal (dB) | −0.370 | +0.297 | −0.142 | −0.209 | −0.146 | −0.028 |
| Schematic, tt (dB) | −0.34 | +0.33 | −0.09 | −0.15 | −0.07 | +0.06 |
| Shift (dB) | +0.03 | +0.03 | +0.05 | +0.06 | +0.08 | +0.09 |

The shift helps the heavier whole-unit row at code 16, but with about 0.03 dB there, as at codes 8
and 11, it would read about −0.30 dB. That figure is an estimate, not a run.

For information, the best fixed row of each base at the other deemph codes, on the same 3 and 4
split:

| Deemph | 1 | 2 | 3 | 4 | 6 | 7 |
|---|---|---|---|---|---|---|
| 3.5 units, worst (dB) | −0.135 | +0.169 | +0.174 | +0.259 | +0.496 | −0.902 |
| 3 and 4 units, worst (dB) | −0.159 | +0.169 | −0.205 | +0.259 | +0.496 | +0.915 |

The odd deemph codes are worse on whole units for the same reason as the register code, and the
even ones are unchanged. driver_level stays open.

## Lane window on settled bits

The lane's eye, DDJ and energy window opened 8 UI after the first PRBS bit at the far end. The
crossings there still carry the start-up after the 200 idle bits, so the lane's eye was mostly a
figure of the start-up, and the model, which measures its eye on settled bits, looked 9 to 13%
wider. The window now opens once every crossing stays within the crossing range of the last PRBS7
period, widened by 0.5 ps each side. That period holds every pattern the channel's memory sees, so
a settled crossing can only fall inside it. The window opens half a UI after the last crossing that
falls outside, and never earlier than 16.5 UI after the first data transition at the far end. The
error check keeps its own window from the first PRBS bit, so it still counts the start-up bits.

`signoff sim signoff/dhape.toml lane --corner C --at cwire=0.15e-15` (schematic) gave the following.

| Figure | tt | ss | ff | ss, wires doubled |
|---|---|---|---|---|
| Window opens after the first transition (UI) | 38.4 | 32.3 | 38.5 | 16.5 |
| Crossings left out | 11 | 8 | 10 | 3 |
| Bits in the window (at least 127) | 146 | 152 | 146 | 166 |
| Eye width (UI) | 0.933 | 0.927 | 0.921 | 0.872 |
| Eye width over the last period alone (UI) | 0.933 | 0.927 | 0.924 | 0.872 |
| Eye width on the old window (UI) | 0.827 | 0.824 | 0.839 | 0.815 |
| DDJ (ps) | 4.20 | 4.56 | 4.97 | 8.03 |
| Eye height (mVppd) | 157.4 | 139.6 | 173.1 | 126.7 |
| Energy (pJ/bit) | 0.381 | 0.356 | 0.422 | 0.372 |
| Model eye width (UI), model_agreement | 0.932, 0.04% | 0.919, 0.86% | 0.916, 0.52% | 0.903, 3.6% |
| Errors, bits checked | 0, 190 | 0, 189 | 0, 191 | 0, 189 |

- **Start-up is a few ns long.** At tt and ff the last crossing outside the range comes about
  38 UI after the first transition, 2.4 ns. With doubled wires at ss the eye is wider in its
  crossings, so the start-up hides inside the range and the window opens at its earliest.
- **Model agreement.** The transistor DDJ on settled bits is 4.2 to 5.0 ps, the model's 4.2 to
  5.3 ps, so the model and the transistors now agree within 1% of the eye width at every corner.
- **The criterion's blind spot.** A start-up that lasted into the last period would widen the
  reference range and pass unseen. The window's eye would then include it, so the figure would err
  on the low side.

## Back-channel receiver

- **A glitch in the gap cost the frame behind it.** The first receiver counted the high line that
  arms its start detector on the raw samples. A one-clock glitch reset the count, so a glitch 8 to
  45 clocks into the 48-clock gap left the detector unarmed when the real frame began, and that frame
  was lost without being counted. With a glitch in every window, SEARCH timed out after 17 trials in
  the logic bench's scripted-far-end run (`signoff sim signoff/dhape.toml logic`, RTL in Icarus). The
  count now runs on the majority of the last three samples. A glitch in the gap still starts a false
  frame, which is dropped and counted in BCSTAT.errors, but the detector stays armed and takes the real
  frame. The receiver's known-answer test (tests/test_logic_rtl.py) gives the right report for a
  glitch at each of the 96 clocks of a frame and its gap, and the glitch case of the logic bench puts
  one glitch in the frame and one in the gap of every window.

## Channel choice of the search benches

The first `make search` named its channel with `--at channel=ours`. Sign-off writes every such
parameter into the header of each deck as a `.param` line, and ngspice stopped on the driver DC
deck at `.param channel=ours`, since a parameter must be a number. The benches now take the
channel's nominal loss at 8 GHz instead (`--at channel_db=8`, 14 or 18), which `make search` and
`make lane-search` set from `CHANNEL=short|ours|long`. A loss that names none of our channels stops
the bench. Without the parameter every bench runs our channel, so the sign-off runs are unchanged.

## Search on the long channel

- **SEARCH keeps a pair below the link budget's code.** On the long channel (`make search
  CHANNEL=long`, tt, model) SEARCH keeps deemph 5 with w0, w1, w2 = 5, 2, 2 at 0.863 UI, while TRAIN
  at the link budget's code 6 reaches 0.885 UI. The sweep of the other codes holds the weights trained
  at the register code, and at deemph 6 that phase emphasis over-equalises, so deemph 6 reports
  186/256 against the incumbent's 221/256 and is never retrained. TRAIN at deemph 6 keeps zero
  weights and reports 226/256. The search rule stands as the architecture (Back-channel tap search)
  gives it, and the kept pair still beats the register code with trained weights by 0.004 UI. A
  sweep at zero weights would have found deemph 6, and it is the change to try if the long channel
  matters.
