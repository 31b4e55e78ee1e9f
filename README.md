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

All figures are from the schematic (transistors, ideal resistors and capacitors, estimated wire
loads, no layout), from `make lane CORNER=...` on 280 simulated bits; `signoff run
signoff/dhape.toml` gave the same figures, and the doubled-wire eye. A run this short proves no low
error rate: zero errors means none in the bits checked.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| PRBS7 errors on transistors (prbs_tt, prbs_all) | 0 | 0 | 0 | 0 | met |
| Bits checked after settling (prbs_bits_tt, prbs_bits_all) | ≥ 127 | 191 | 190 | 191 | met |
| First checked bit (UI from the first clock edge) | | 89 | 90 | 89 | |
| Far-end eye width (eye_width, at ss) | ≥ 0.35 UI | 0.79 | 0.71 | 0.78 | met |
| Far-end eye height (eye_height, at ss) | ≥ 50 mVppd | 141 | 108 | 151 | met |
| Energy per bit (energy, at tt) | ≤ 0.6 pJ | 0.31 | 0.29 | 0.33 | met |
| Eye width with wire loads doubled (stretch, at ss) | ≥ 0.30 UI | | 0.61 | | met |
| CPU seconds of the lane run | | 1345 | 1302 | 1522 | |

The lane ran with de-emphasis code 5 (from `make link-budget`), phase-emphasis weights at zero, and
the trim codes nearest 50 Ω from `make driver-dc` at each corner (pull-up/pull-down 38/39 at tt,
67/67 at ss, 14/17 at ff). Trained weights and calibrated codes need the logic and the model, which
are not built yet. Every other row of the specification (phase emphasis, weight steps, calibration,
return loss, model, logic and flow) is open and listed with its reason on signoff/pending, as are the
blocks and faults not built yet.

![far-end eye at tt](doc/plots/eye_tt.png)
![channel loss](doc/plots/channel_loss.png)

The channel loses 14.0 dB at 8 GHz without pads (`make channel`), and its transient pulse agrees
with the inverse FFT of its S21 within 0.01% of the peak.

## Tools

The project needs ngspice 45 with OSDI, xschem, Icarus Verilog 13, Python 3.11 with numpy and pytest,
the ASAP7 kit under $PDK_ROOT, and `signoff`, the project's sign-off tool. `signoff run
signoff/dhape.toml` judges every row of the specification at the tt, ss and ff corners. Only a last
line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on
signoff/pending, which lists each row not met yet and each block and fault not built yet, with its
reason.

## Commands

| Command | What it does |
|---|---|
| `make lane CORNER=tt` | runs the whole lane on transistors at one corner and prints its figures |
| `make test` | builds everything, runs the unit tests and the channel check, then `signoff run signoff/dhape.toml` (the command of .ci/run) |

Other targets: `make channel` (loss and pulse against FFT), `make ser8to2`, `make pe2to1`,
`make driver-dc`, `make driver-tran` (block benches at `CORNER`), `make link-budget`, `make plots`.

## Layout

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells and the ASAP7 device symbols |
| spice/ | hand-written levels above the leaves |
| rtl/ | SystemVerilog: PRBS7 source, 16:8 serialiser |
| channel/ | channel generator, model and its decks |
| bench/ | lane and block benches |
| model/ | link budget |
| dhape/ | measurement code |
| tools/ | netlisting, corner set-up, register codes |
| tests/ | unit tests, cases and faults |
| signoff/ | sign-off configuration, locked limits, open items |
| doc/ | design notes, review table, calibration rules, plots |
