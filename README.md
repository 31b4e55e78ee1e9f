# Dhape

Dhape is a 16 Gb/s NRZ transmitter slice for the ASAP7 predictive FinFET kit, at 0.7 V ±5% from
−40 to 125 °C. A 16-bit word at 1 GHz is serialised in three steps (16:8 in RTL, 8:2 in CMOS, 2:1
with phase emphasis) and leaves through a 16-segment source-series-terminated driver with 2-tap
de-emphasis and trimmed leg impedance. Phase emphasis moves each transition edge by weighted signals
TCK[n] = D[0] XNOR D[−(n+2)], n = 0 to 2, to cancel the data-dependent jitter of the channel.

```
 word[15:0] 1 GHz     8 x 2 Gb/s           2 x 8 Gb/s            16 Gb/s
 prbs7_gen -> ser16to8 -> 8 x BUFx2 -> ser8to2 -> ser2to1_pe -> sst_driver -> pad -> channel -> receiver
 (RTL)       (RTL, d_cosim)            ck2, ck4    ck8, w0..w2   deemph, zp, zn  150 fF  14 dB    100 ohm, 150 fF
                 ^                        ^            ^
 CK8 CK4 CK2 -> clkbuf -------------------+------------+
```

## Results

Figures from `make lane CORNER=C` (that is `signoff sim signoff/dhape.toml lane --corner C`), each
run in its own copy of the tree. The lane first runs the model part: short block benches on the
schematic at the corner, then `dhape_ctrl` calibrating the legs and training the weights on the
real-number model in Icarus. The transistor lane then runs on the schematic (transistors with
junction areas, ideal resistors and capacitors, estimated wire loads, no layout) with the codes the
logic found, over 280 simulated bits. A run this short proves no low error rate: zero errors means
none in the bits checked.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| PRBS7 errors on transistors (prbs_tt, prbs_all) | 0 | 0 | 0 | 0 | met |
| Bits checked after settling (prbs_bits_tt, prbs_bits_all) | ≥ 127 | 190 | 189 | 191 | met |
| Far-end eye width (eye_width, at ss) | ≥ 0.35 UI | 0.799 | 0.769 | 0.843 | met |
| Far-end eye height (eye_height, at ss) | ≥ 50 mVppd | 140.6 | 112.2 | 159.9 | met |
| Energy per bit (energy, at tt) | ≤ 0.6 pJ | 0.347 | 0.329 | 0.381 | met |
| Model eye width against the transistors (model_agreement) | ≤ 20% | 7.8 | 3.6 | 4.5 | met |
| Eye width with wire loads doubled (stretch, at ss) | ≥ 0.30 UI | | fails | | open |

| Figure | tt | ss | ff |
|---|---|---|---|
| DDJ at the far end, transistors (ps) | 12.6 | 14.4 | 9.8 |
| Model eye width (UI) and height (mVppd) | 0.861, 144.8 | 0.797, 129.1 | 0.881, 161.0 |
| Trim codes found by calibration, pull-up / pull-down | 41 / 43 | 71 / 71 | 18 / 21 |
| Weights found by training, w0, w1, w2 | 3, 1, 0 | 4, 2, 0 | 1, 2, 2 |
| De-emphasis code (register, and the link budget's on measured levels) | 5 | 5 | 5 |
| CPU seconds: model part, transistor lane, total | 239, 1480, 1719 | 283, 1297, 1580 | 326, 1800, 2126 |

The three lanes ran together with other simulations on an eight-core machine, so the CPU figures
are above those of a quiet machine; the aim of 1200 s a corner is not reached. With every wire load
doubled at ss the 2:1 stage loses bits (doc/design_notes.md, "Lane on trained codes"); the row is a
stretch row and stands on signoff/pending. The model bench, the logic bench and the model's own
figures are in model/README.md. Every other row of the specification not built yet (phase-emphasis
and weight benches, calibration block, return loss, flow) is listed with its reason on
signoff/pending, as are the blocks and faults not built yet.

![far-end eye at tt](doc/plots/eye_tt.png)
![weight training at tt](doc/plots/training_tt.png)
![channel loss](doc/plots/channel_loss.png)

The channel loses 14.0 dB at 8 GHz without pads (`make channel`), and its transient pulse agrees
with the inverse FFT of its S21 within 0.01% of the peak.

## Tools

The project needs ngspice 45 with OSDI, xschem, Icarus Verilog 13, Python 3.11 with numpy, pytest
and matplotlib, the ASAP7 kit under $PDK_ROOT, and `signoff`, the project's sign-off tool. `signoff
run signoff/dhape.toml` judges every row of the specification at the tt, ss and ff corners. Only a
last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on
signoff/pending, which lists each row not met yet and each block and fault not built yet, with its
reason.

## Commands

| Command | What it does |
|---|---|
| `make lane CORNER=tt` | the model part and then the whole lane on transistors at one corner, with its figures (`AT=cwire=0.30e-15` for doubled wires) |
| `make model CORNER=tt` | the model bench: block benches at the corner, then calibration, training, eye, error-rate estimate and wake on the model |
| `make test` | builds everything, runs the unit tests and the channel check, then `signoff run signoff/dhape.toml`, the open items, each bench's CPU seconds and the plots (the command of .ci/run) |

Other targets: `make channel` (loss and pulse against FFT), `make ser8to2`, `make pe2to1`,
`make driver-dc`, `make driver-tran` (block benches at `CORNER`), `make logic` (the logic bench),
`make link-budget`, `make plots`.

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
| signoff/ | sign-off configuration, locked limits, open items |
| doc/ | design notes, review table, calibration rules, plots |
