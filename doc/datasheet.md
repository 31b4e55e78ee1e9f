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
   |  ^ cmp_out                                                 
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
| `dhape_ctrl` | RTL, routed on asap7 | sequencer, calibration search and mean, weight training, PRBS7 source and checker, registers, code decoders |

## Pins

| Pin | Direction | Description |
|---|---|---|
| ck8_in, ck4_in, ck2_in | in | half-rate 8 GHz clock and its 4 and 2 GHz divisions, single-ended, from the clock source through its own impedance |
| padp, padn | out | differential output, 150 fF of pad and ESD a side, 50 Ω a leg after calibration |
| rref_a, rref_b | analog | 100 Ω precision reference resistor, off chip, used only during calibration |
| vdd, vss | supply | 0.7 V ±5% |
| clk | in | word clock, 1 GHz (ck2_word of `clkbuf`, never gated) |
| rst_n | in | asynchronous reset, released through two flops |
| psel, penable, pwrite, paddr[3:0], pwdata[15:0] | in | register write port, one write per word clock with psel and penable high |
| prdata[15:0] | out | register read data, combinational on paddr |
| rx_word[15:0], rx_valid | in | decided words from the far end's receiver, for the PRBS7 checker |
| rx_margin[7:0], margin_valid | in | the far end's eye width in 1/256 UI, once per eight-word window, read in TRAIN |

The lane's internal code lines (pu[149:0], pd[149:0], ps[15:0], w0e[6:0], w1e[2:0], w2e[2:0],
cal_pu, cal_pd, cal_en, cal_leg, cal_swap, cmp_clk, cmp_out and lane_en) run between `dhape_ctrl`
and the analog blocks and are not pins of the slice.

## Registers

All registers are 16 bits at word-clock addresses 0 to 4. Unused bits read 0.

| Address | Name | Bits | Access | Reset | Description |
|---|---|---|---|---|---|
| 0 | CTRL | 0 enable | RW | 0 | low holds the sequencer in RESET |
| | | 1 start | W | 0 | starts calibration, or RUN directly with force_codes |
| | | 2 idle | RW | 0 | high enters IDLE from RUN, low wakes to RUN |
| | | 3 prbs_en | RW | 0 | sends PRBS7 in RUN (zeros when low) |
| | | 4 force_codes | RW | 0 | start goes to RUN on the ZCODE and WEIGHT contents |
| 1 | DEEMPH | 2:0 deemph | RW | 0 | de-emphasis code, 5 from the link budget for the 14 dB channel |
| 2 | WEIGHT | 2:0 w0, 4:3 w1, 6:5 w2 | RW | 0 | phase weights, written by TRAIN, writes ignored during TRAIN |
| 3 | ZCODE | 7:0 zp, 15:8 zn | RW | 75, 75 | pull-up and pull-down trim codes, written by calibration, writes ignored during CAL_UP and CAL_DOWN |
| 4 | STATUS | 2:0 state, 3 cal_done, 4 cal_error, 5 train_done, 6 timeout, 7 in_sync, 15:8 errors | R | 0 | sequencer state (0 RESET, 1 CAL_UP, 2 CAL_DOWN, 3 TRAIN, 4 RUN, 5 IDLE, 6 ERROR), flags, PRBS7 checker lock and error count |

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
- **Error.** ERROR holds the codes it had and leaves only by a new start or by clearing enable.

## Electrical characteristics

FIGURES

## Plots

PLOTS

## Sign-off

RELEASE
