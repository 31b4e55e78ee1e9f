# Dhape

Dhape is a 16 Gb/s NRZ transmitter slice for the ASAP7 predictive FinFET kit, at 0.7 V ±5% from
−40 to 125 °C. A 16-bit word at 1 GHz is serialised in three steps (16:8 in RTL, 8:2 in CMOS, 2:1
with phase emphasis) and leaves through a 16-segment source-series-terminated driver with 2-tap
de-emphasis. Every leg of the driver is the standard SST unit, and each side's impedance is trimmed
by an 8-bit code over 150 units on top of 56 base units. Phase emphasis moves each transition edge by weighted signals
TCK[n] = D[0] XNOR D[−(n+2)], n = 0 to 2, to cancel the data-dependent jitter of the channel.

```
 word[15:0] 1 GHz     8 x 2 Gb/s           2 x 8 Gb/s            16 Gb/s
 prbs7_gen -> ser16to8 -> 8 x BUFx2 -> ser8to2 -> ser2to1_pe -> sst_driver -> pad -> channel -> receiver
 (RTL)       (RTL, d_cosim)            ck2, ck4    ck8, w0..w2   deemph, zp, zn  150 fF  14 dB    100 ohm, 150 fF
                 ^                        ^            ^
 CK8 CK4 CK2 -> clkbuf -------------------+------------+
```

## Results

Figures from the sign-off run of .ci/run on a clean clone of commit 84c4523 (`signoff run
signoff/dhape.toml`, whose lane bench is `make lane CORNER=C`). The lane first makes its own model
part: short block benches on the schematic at the corner and one transistor run of the clock
buffer's ck8 branch, the 2:1 stage and the driver into the channel, then `dhape_ctrl` calibrating
the legs and training the weights on the real-number model in Icarus. The transistor lane then runs
on the schematic (transistors with junction areas, ideal resistors and capacitors, estimated wire
loads, no layout) with the codes the logic found, over 280 simulated bits. A run this short proves
no low error rate: zero errors means none in the bits checked.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| PRBS7 errors on transistors (prbs_tt, prbs_all) | 0 | 0 | 0 | 0 | met |
| Bits checked after settling (prbs_bits_tt, prbs_bits_all) | ≥ 127 | 190 | 189 | 191 | met |
| Far-end eye width (eye_width, at ss) | ≥ 0.35 UI | 0.827 | 0.824 | 0.839 | met |
| Far-end eye height (eye_height, at ss) | ≥ 50 mVppd | 146.8 | 132.4 | 160.8 | met |
| Energy per bit (energy, at tt) | ≤ 0.6 pJ | 0.383 | 0.357 | 0.424 | met |
| Model eye width against the transistors (model_agreement) | ≤ 20% | 12.8 | 11.5 | 9.1 | met |
| Eye width with every wire load doubled (stretch, at ss) | ≥ 0.30 UI | | 0.815 | | met |

| Figure | tt | ss | ff |
|---|---|---|---|
| DDJ at the far end, transistors (ps) | 10.8 | 11.0 | 10.1 |
| Model eye width (UI) and height (mVppd) | 0.932, 158.1 | 0.919, 143.1 | 0.916, 167.8 |
| Model far-end cursors 2 to 5 against the real stage run, largest difference (part_cursor_lane, ≤ 0.2 ps) | 0.054 | 0.093 | 0.072 |
| Steady level of the real stage run against the driver DC bench (part_level_lane, within ±5%) | −0.80% | −0.63% | −0.68% |
| Trim codes found by calibration, pull-up / pull-down | 46 / 49 | 74 / 76 | 24 / 28 |
| Weights found by training, w0, w1, w2 | 0, 1, 1 | 1, 0, 1 | 0, 1, 1 |
| De-emphasis code (register, and the link budget's on measured levels) | 5 | 5 | 5 |

The block rows come from their own benches on the schematic:

| Row | Limit | Figure | Run | Status |
|---|---|---|---|---|
| Largest weight step over eight mismatch seeds (weight_step) | ≤ 2 ps | 1.894 ps | `make pw CORNER=ss` | met |
| Smallest weight step (weight_monotonic) | ≥ 0 ps | 1.028 ps | `make pw CORNER=ss` | met |
| Weight span, least over seeds (weight_span) | ≥ 10 ps | 16.84 ps | `make pw CORNER=ss` | met |
| DDJ cut at trained weights (ddj_cut) | ≥ 20% | 28.6% (5.868 to 4.187 ps at the trained (0, 1, 1)) | `make pe CORNER=tt` | met |
| Return loss at 8 GHz, worst state (return_loss) | ≥ 10 dB | 10.97 dB | `make rl CORNER=ss` | met |
| Leg impedance after calibration over nine comparator seeds (leg_impedance_low, leg_impedance_high) | 45 to 55 Ω | 49.43 to 50.41 Ω (tt), 50.01 to 50.15 Ω (ss), 49.46 to 50.39 Ω (ff) | `make zcal CORNER=C` | met |
| Trim step, reach below and above the kept code (trim_step, trim_range_down, trim_range_up) | ≤ 2%, ≥ 30%, ≥ 30% | tt 1.76, 49.2, 80.7; ss 1.78, 36.7, 130.0; ff 1.76, 59.3, 41.2 | `make zcal CORNER=C` | met |
| Wrong comparator decisions of the zcal block either side of balance, both legs, cal_swap 0 and 1 (zcal_decisions, own row) | 0 | 0 of 8 (tt) | `make zcal-block` | met |
| Routed logic, setup and hold slack at the slow corner, 5% derate (flow_setup_slow, flow_hold_slow) | ≥ 0 ps | 54.9 ps, 61.2 ps | `make flow` | met |
| Routed logic, setup and hold slack at the fast corner, 5% derate (flow_setup_fast, flow_hold_fast) | ≥ 0 ps | 392.4 ps, 22.8 ps | `make flow` | met |
| Derate read back from the timer, detailed-route violations (flow_derate, flow_route_violations) | ≥ 5%, 0 | 5%, 0 | `make flow` | met |
| Checks of the model part in the model bench (part_cursor_model, part_level_model) and the phase-emphasis bench (part_cursor_pe, part_level_pe) | ≤ 0.2 ps, within ±5% | model bench 0.054, 0.093, 0.072 ps and −0.80, −0.63, −0.68% at tt, ss, ff; pe bench 0.054 ps and −0.80% at tt | `make model CORNER=C`, `make pe` | met |
| The same checks in the lane with every wire load doubled (stretch rows, at ss) | ≤ 0.2 ps, within ±5% | 0.157 ps, −0.48% | `make lane CORNER=ss AT=cwire=0.30e-15` | met |

The phase-emphasis bench cuts far-end DDJ at tt by 28.6% at the weights trained on the model (33.5%
with every wire load doubled, doc/wire_loads.md). Two changes got it there from 10.2%: the model
part takes its stage, driver and level figures from one transistor run of the real clock branch,
2:1 stage and driver, so its far-end cursors 2 to 5 agree with the transistors' within 0.1 ps, and
the clock buffer delivers the ck8 pair within 0.2 ps of each other with a duty cycle that leaves a
far-end even/odd offset of −0.24 ps at zero weights (design notes, "DDJ cut with the real-stage
model and the matched clocks"). `make pe-single` adds the three single-weight codes and prints the
model's DDJ beside the transistors' at each (design notes, "Every bench makes its own model part"). The clock buffer gates its branches to ser8to2 and the
2:1 stage in IDLE and keeps ck2_word running (`make clkbuf-idle CORNER=C`).

Every leg, base legs included, is the standard SST unit: a 6-fin pull-up and a 4-fin pull-down at
the rails sharing one 3980 Ω resistor to the pad, driven break-before-make, so a post leg stays
linear in a de-emphasised steady bit and return loss holds at ss. The trim of 150 units and an
8-bit code keeps every step under 1.8% and leaves the 30 mV comparator seed inside the range at
every corner: the calibration bench runs the real logic by d_cosim on the transistor zcal block for
that seed, and the same logic on the model's zcal for all nine seeds at the offsets their
transistors give (design notes, "Standard SST unit on 150 trim units" and "Calibration on the 8-bit
trim"). Both replicas take the trial code in either search, so the geometric mean of the swapped
searches cancels the comparator's offset up to the unit mismatch: every seed keeps its offset-free
code or one below it, and every leg lies within 49.43 to 50.41 Ω (design notes, "Offset-exact
calibration"). The least bridge signal at code 1 or 150 is 40.76 mV (pull-up at code 1, ff),
above four sigma of the nmos pair (38.0 mV). The de-emphasis level at the register code misses 0.3 dB at a few low trim codes
(driver_level on signoff/pending). Every margin with the wire loads doubled is in
doc/wire_loads.md (`make wires`), and the crossed corners (slow and cold, fast and hot at low
supply, passives against transistors) are in the design notes. The model bench, the logic bench and
the model's own figures are in model/README.md.

The flow rows come from the routed block with the flow's own OpenRCX parasitics, one corner loaded
at a time.

The coded benches (the lane, the phase-emphasis bench and the model part's driver windows) run the
driver with its alike units and segments merged into parallel copies with m, which leaves the circuit
and every figure unchanged and cuts their CPU to about a third (design notes, "Driver merged by class
in the coded benches"). The calibration bench runs its co-simulated loop beside its DC, comparator
and model runs, the model part runs its 2:1 stage beside its driver runs, and the phase-emphasis
bench starts its zero-weight run once the codes are found, again with every figure unchanged (design
notes, "Independent runs side by side"). The weight bench runs its eight mismatch seeds in decks of
two, each seed holding the offsets it draws in the eight-seed deck, which cuts its wall time at ss
from 1138 to 790 s at about the same CPU (design notes, "Weight bench in shorter decks"). The calibration bench paces its co-simulated loop only on the
edges the logic takes, from a pace line of its co-simulated wrapper, which cuts the loop's time
points by a fifth with every code unchanged (design notes, "Calibration bench run time").

The layout fault (replica pins crowded onto the driver's edge) is not caught, because the slip
stops the flow at pin placement and leaves no figure, so it stays as a listed miss. A second layout
fault, the die typed 360 µm tall, routes without a violation but leaves −257.0 ps of slow setup
slack, so flow_setup_slow catches it. The flow runs on three threads whatever the machine, because
its routed figures moved with the thread count: the low-threshold flavour dropped from the flow's
cell list gave −16.1 ps of slow setup slack on two threads, +7.6 ps on eight and −0.3 ps on three
(design notes, "Logic flow"). Every bench that needs the model part makes its own in its run folder,
and no bench reads another's results. The part's two checks are printed by each of them with rows
of their own: the model's far-end cursors against the real stage run, and the run's steady level
against the driver DC bench at the same codes. The level check had compared the transition level,
which the run never holds, so the fit moved it with the wire load (design notes, "Checks of the
model part").

The clean-clone run of .ci/run at 84c4523, with an empty HOME on this machine's eight cores and
nothing else running, took 1841 s of wall time: 1329 s of spec checks, all 36 rows met, and 478 s
of faults. The benches took 8,575 CPU s, of which 1,758 s are the eight model parts (CI prints each
bench's CPU and its part's). It ended in SIGNOFF OPEN: every planted fault was caught but the
crowded-pins layout fault, which stands on signoff/pending. The post-tap fault took model_eye_width
at ss to 0.1425 UI, the low-threshold flow fault gave −16.6 ps of slow setup slack and the tall die
−241.8 ps. The run at 99b90a1 took 2214 s, and the landing run of 8a68c29 3559 s on the landing
machine, which may hold two runs at once. The two-core
case was last run on add3e8a: `signoff run -j 2 signoff/dhape.toml` pinned to two cores took 9759 s
with the build, so on two cores CI would run past its two-hour stop.

![far-end eye at tt](doc/plots/eye_tt.png)
![weight training at tt](doc/plots/training_tt.png)
![channel loss](doc/plots/channel_loss.png)
![routed logic](doc/plots/flow_routed.png)

The channel loses 14.0 dB at 8 GHz without pads (`make channel`), and its transient pulse agrees
with the inverse FFT of its S21 within 0.01% of the peak.

## Tools

The project needs ngspice 45 with OSDI, xschem, Icarus Verilog 13, Python 3.11 with numpy, pytest, pytest-xdist
and matplotlib, the ASAP7 kit under $PDK_ROOT, OpenROAD-flow-scripts under $FLOW_HOME with OpenROAD,
Yosys and KLayout, and `signoff`, the project's sign-off tool. `signoff run signoff/dhape.toml`
judges every row of the specification at the tt, ss and ff corners.
Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on
signoff/pending, which lists each row not met yet and each block and fault not built yet, with its
reason.

## Commands

| Command | What it does |
|---|---|
| `make lane CORNER=tt` | the model part and then the whole lane on transistors at one corner, with its figures (`AT=cwire=0.30e-15` for doubled wires) |
| `make pw CORNER=ss`, `make pe CORNER=tt`, `make rl CORNER=ss` | the weight bench over mismatch seeds, the phase-emphasis DDJ bench, the return-loss bench |
| `make pe-single` | the phase-emphasis bench with the three single-weight codes beside the zero and trained runs (about 1,630 CPU s) |
| `make zcal CORNER=tt` | the real logic calibrating the transistor zcal block on the offset seed and the model's zcal on all nine comparator seeds, then the driver's legs at the kept codes (800 to 1000 CPU s; `make zcal-all` co-simulates every seed, `make zcal-div8` uses the logic's own comparator clock) |
| `make wires`, `make wires-table`, `make plots-wires` | every row bench with doubled wire loads, the table of margins in doc/wire_loads.md, and the plot of each margin against its limit at both wire loads |
| `make zcal-block` | the transistor zcal block's comparator decisions either side of balance at tt, both legs, cal_swap 0 and 1 (about 130 CPU s) |
| `make flow`, `make plots-flow` | dhape_ctrl through the kit's stock OpenROAD flow on asap7, timed at the slow and fast corners with a 5% derate (about 1400 CPU s on one core), and the picture of the routed block |
| `make model CORNER=tt` | the model bench: block benches at the corner, then calibration, training, eye, error-rate estimate and wake on the model |
| `make test` | builds everything, runs the unit tests and the channel check, then `signoff run signoff/dhape.toml`, the open items, each bench's CPU seconds and the plots (the command of .ci/run) |

Other targets: `make channel` (loss and pulse against FFT), `make ser8to2`, `make pe2to1`,
`make driver-dc`, `make driver-tran` (block benches at `CORNER`), `make logic` (the logic bench),
`make link-budget`, `make plots` (the channel loss, the routed logic, the lane's eyes at tt, ss and ff, its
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
