# Dhape

Dhape is a 16 Gb/s NRZ transmitter slice for the ASAP7 predictive FinFET kit, at 0.7 V ±5% from
−40 to 125 °C. A 16-bit word at 1 GHz is serialised in three steps (16:8 in RTL, 8:2 in CMOS, 2:1
with phase emphasis) and leaves through a 16-segment source-series-terminated driver with 2-tap
de-emphasis. Phase emphasis moves each transition edge by weighted signals
TCK[n] = D[0] XNOR D[−(n+2)], n = 0 to 2, to cancel the channel's data-dependent jitter. The legs
are trimmed to 50 Ω by a StrongARM whose inputs are swapped between two searches, and on-chip logic
calibrates the legs, trains the weights on the far end's margin and keeps every code through idle.
On a channel that is not ours, the logic can instead search de-emphasis and weights on margins that
the far end reports over a one-wire back-channel. The datasheet (doc/datasheet.md) gives the pins, registers, modes, every figure per corner and the
plots.

```
 word[15:0] 1 GHz     8 x 2 Gb/s           2 x 8 Gb/s            16 Gb/s
 ser16to8 ----------> 8 x BUFx2 -> ser8to2 -> ser2to1_pe -> sst_driver -> pad -> channel -> receiver
 (RTL, d_cosim)                   ck2, ck4    ck8, w0..w2   deemph, zp, zn  150 fF  14 dB    100 ohm, 150 fF
                                     ^            ^             ^
 CK8 CK4 CK2 -> clkbuf --------------+------------+             |
 dhape_ctrl (calibration, training, search, PRBS7, registers) -+---- zcal (replica legs, StrongARM)
   ^ bc_in (back-channel from the far end)
```

## Results

From `signoff run signoff/dhape.toml --release` on a clean clone of 2905b51 (the release run).
Lane figures are from the whole data path on transistors (schematic: junction areas, estimated wire
loads, no layout) over 280 bits; figures marked model are from the real-number model. doc/datasheet.md
gives every row with its bench and run.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| PRBS7 errors, bits checked (schematic) | 0 | 0 of 190 | 0 of 189 | 0 of 191 |
| Far-end eye width, settled window (schematic) | ≥ 0.35 UI at ss | 0.933 | 0.927 | 0.921 |
| Far-end eye height (schematic) | ≥ 50 mVppd at ss | 157.4 | 139.6 | 173.1 |
| Energy per bit, clock buffers included (schematic) | ≤ 0.6 pJ at tt | 0.381 | 0.356 | 0.422 |
| Model eye against the transistors | ≤ 20% | 0.04% | 0.86% | 0.52% |
| DDJ cut by phase emphasis (schematic) | ≥ 20% | 28.6% | | |
| Weight steps, largest and smallest, and span (schematic, 8 seeds) | ≤ 2, ≥ 0, ≥ 10 ps | | 1.89, 1.03, 16.8 | |
| Leg impedance over 9 comparator seeds (schematic) | 45 to 55 Ω | 49.43 to 50.41 | 50.01 to 50.15 | 49.46 to 50.39 |
| Return loss at 8 GHz with pads (schematic) | ≥ 10 dB | | 10.97 | |
| Wake from IDLE (model) | ≤ 64 word clocks | 9 | 9 | 9 |
| Error-rate estimate at 0.5 ps rms jitter, 1 mV rms noise (model) | ≤ 1e-12 (stretch) | 1e-1265 | 1e-1037 | 1e-1413 |
| Eye with wire loads doubled (schematic; tt and ff from `make wires`) | ≥ 0.30 UI (stretch, at ss) | 0.932 | 0.872 | 0.920 |
| Routed logic, setup and hold slack at 5% derate | ≥ 0 ps | | 54.9, 61.2 (slow) | 392.4, 22.8 (fast) |

The error-rate estimate assumes Gaussian jitter and noise on the model only; the bits simulated
prove no low rate. At tt the estimate reaches 1e-12 at 4.38 ps rms of random jitter or 12.0 mV rms
of noise. The release verdict was SIGNOFF FAIL: every specification row passed, and one planted
layout fault of six (flow_pins_one_edge) stops the flow before any figure and stands on
signoff/pending as a listed miss. signoff/pending also holds the project's own de-emphasis level
row, out of reach on whole trim units by analysis and three recorded attempts.

Since the release run the logic has gained the back-channel tap search. In the sign-off of the
clean-clone .ci/run of f32908e (and of 37984a0) every row above but the routed logic gave the same figure to the digits shown. The grown block routes with
setup and hold slack of 18.2 and 46.4 ps (slow) and 381.2 and 18.1 ps (fast), and SEARCH around the
model on our channel at tt keeps the register pair in 8,963 word clocks (model). The search on the
short and long channels is in the datasheet.

## Build and sign-off

```
make test                          # build, unit tests, channel check, sign-off, open items, CPU table, plots
signoff run signoff/dhape.toml     # the sign-off alone (--release for the release bars)
```

`make test` is the command of .ci/run. On a clean clone of 4ed4497 in a folder of the workspace with an
empty HOME, on eight otherwise idle cores, .ci/run passed (SIGNOFF OPEN, every failing item on
signoff/pending) in 1235 s of wall time. The sign-off's benches took 5,485 CPU seconds, the spec
stage 826 s of wall time and the faults stage 370 s, and the lock stage passed (2 of 2). After
4ed4497 only README text changed.

## Tools

The project needs ngspice 45 with OSDI, xschem, Icarus Verilog 13, Python 3.11 with numpy, pytest, pytest-xdist
and matplotlib, the ASAP7 kit under $PDK_ROOT, OpenROAD-flow-scripts under $FLOW_HOME with OpenROAD,
Yosys and KLayout, and `signoff`, the project's sign-off tool. `signoff run signoff/dhape.toml`
judges every row of the specification at the tt, ss and ff corners.
Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on
signoff/pending, which lists each row not met yet and each block and fault not built yet, with its
reason.

## More targets

| Command | What it does |
|---|---|
| `make lane CORNER=tt` | the model part and then the whole lane on transistors at one corner, with its figures (`AT=cwire=0.30e-15` for doubled wires) |
| `make pw CORNER=ss`, `make pe CORNER=tt`, `make rl CORNER=ss` | the weight bench over mismatch seeds, the phase-emphasis DDJ bench, the return-loss bench |
| `make pe-single` | the phase-emphasis bench with the three single-weight codes beside the zero and trained runs (about 1,630 CPU s) |
| `make zcal CORNER=tt` | the real logic calibrating the transistor zcal block on the offset seed and the model's zcal on all nine comparator seeds, then the driver's legs at the kept codes (800 to 1000 CPU s; `make zcal-all` co-simulates every seed, `make zcal-div8` uses the logic's own comparator clock) |
| `make wires`, `make wires-table`, `make plots-wires` | every row bench with doubled wire loads, the table of margins in doc/wire_loads.md, and the plot of each margin against its limit at both wire loads |
| `make zcal-block` | the transistor zcal block's comparator decisions either side of balance at tt, both legs, cal_swap 0 and 1 (about 130 CPU s) |
| `make flow`, `make plots-flow` | dhape_ctrl through the kit's stock OpenROAD flow on asap7, timed at the slow and fast corners with a 5% derate (about 1400 CPU s on one core), and the picture of the routed block |
| `make search CHANNEL=ours` | the back-channel SEARCH around the model at tt on the short, our or long channel, beside TRAIN at the register code and at the link budget's code (about 440 CPU s) |
| `make lane-search CHANNEL=long` | the model part's SEARCH on that channel, then the whole lane on transistors at the kept pair (about 760 CPU s) |
| `make model CORNER=tt` | the model bench: block benches at the corner, then calibration, training, eye, error-rate estimate and wake on the model |
| `make test` | builds everything, runs the unit tests and the channel check, then `signoff run signoff/dhape.toml`, the open items, each bench's CPU seconds and the plots (the command of .ci/run) |

Other targets: `make channel` (loss and pulse against FFT of the short, our and long channels), `make ser8to2`, `make pe2to1`,
`make driver-dc`, `make driver-tran` (block benches at `CORNER`), `make logic` (the logic bench),
`make link-budget CHANNEL=ours`, `make plots` (the channel loss, the routed logic, the lane's eyes at tt, ss and ff, its
training trace and the model's bathtub at tt, from sign-off's run folders) and `make datasheet-plots` (those
and plots-wires).

## Layout

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells and the ASAP7 device symbols |
| spice/ | hand-written levels above the leaves |
| rtl/ | SystemVerilog: PRBS7 source and checker, 16:8 serialiser, dhape_ctrl and its decoders |
| model/ | real-number model of the lane in SystemVerilog, and the link budget |
| channel/ | channel generator, model and its decks |
| bench/ | lane, model, logic and block benches |
| dhape/ | measurement code and the model's parameter files |
| tools/ | netlisting, kit cells, register codes |
| tests/ | unit tests, cases and faults |
| flow/ | the logic's OpenROAD configuration, SDC, pin constraints and timing script |
| signoff/ | sign-off configuration, locked limits, open items |
| doc/ | design notes, review table, calibration rules, plots |
