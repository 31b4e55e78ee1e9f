# Channel model

The channel is two equal 50 Ω single-ended lines, the odd mode of a 100 Ω pair, with ground at
node 0. Each line is a board trace, a connector step, a short cable and a second connector step.
It loses 14.0 dB at 8 GHz between 50 Ω ports, pads excluded.

```
.subckt channel inp inn outp outn
```

| Section | Length or delay | Impedance | Loss at 8 GHz |
|---|---|---|---|
| Board trace, FR4-class stripline (dk 3.8, df 0.02) | 180 mm, 1.13 ns | 50 Ω | 12.95 dB |
| Board connector | 15 ps | 42 Ω | lossless |
| Cable, thin foam twinax | 120 mm, 0.51 ns | 50 Ω | 1.05 dB |
| Cable connector | 12 ps | 45 Ω | lossless |

## Short and long channels

Two more channels of the same construction show what the back-channel tap search is for. They are
ours with the board route shortened or lengthened, on the same trace with the skin resistance solved
for ours, since a route of another length on the same stackup keeps its copper. Connectors and cable
are ours. Each file holds the same `.subckt channel inp inn outp outn`, so a bench takes whichever
file it is given.

| Channel | File | Board trace | Trace stages | Elements | Loss at 8 GHz | Loss at 16 GHz | Pulse peak (1 V source) |
|---|---|---|---|---|---|---|---|
| short | channel_short.sp | 95 mm, 0.60 ns | 2 | 180 | 7.98 dB | 12.83 dB | 0.303 V |
| ours | channel.sp | 180 mm, 1.13 ns | 3 | 232 | 14.00 dB | 23.02 dB | 0.196 V |
| long | channel_long.sp | 235 mm, 1.48 ns | 4 | 284 | 18.05 dB | 29.47 dB | 0.149 V |

The losses and pulse peaks are the channel bench's (schematic, `make channel`, tt, which runs
`signoff sim signoff/dhape.toml channel --corner tt`), and `make plots-channel` draws the three
losses from that run into channel_loss.png. The trace keeps about one stage for each 4 dB
of its loss, and its fit is within 0.12 dB of the RLGC target on the short channel and 0.28 dB on
the long one.

## Realisation

We start from the RLGC of each section. The series resistance is a DC part plus a skin part in
sqrt(f), with the internal inductance that goes with it. The conductance comes from a wideband
Debye permittivity with a flat loss tangent, so G rises with f. The trace skin resistance is
solved so that the whole line meets 14.0 dB at 8 GHz.

A lumped RLGC ladder would need hundreds of sections per line to reach 32 GHz, and a ladder of
lossless T lines with lumped loss between them reflects at every lump. We therefore split each
section into a lossless T line for its delay and a cascade of constant-resistance bridged T stages
for its loss and dispersion. The bridge holds R-L branches and the shunt arm holds their dual,
series R-C branches, so each stage is matched at every frequency. The branch values come from a
non-negative least-squares fit to the section's propagation with the T line delay taken out. The
fit is within 0.21 dB of the RLGC target from 10 MHz to 20 GHz.

The trace uses three stages and the cable one. The subcircuit has 232 elements (60 R, 26 L, 26 C
and 4 T per line). T lines use rel=10. LTRA, TXL and CPL are not used, because LTRA stalls and
TXL and CPL give no valid .ac.

Board and cable values stay nominal at every corner, so the channel is the same at tt, ss and ff.

## Files

| File | Contents |
|---|---|
| make_channel.py | section table, fit and generator of channel.sp and cost.sp, and with `--channel short` or `--channel long` of that channel's files |
| channel.sp | generated subcircuit |
| ac.sp | .op and .ac (10 MHz steps to 40 GHz) of one line between 50 Ω ports |
| pulse.sp | transient of one line, 62.5 ps pulse with 12 ps (20 to 80%) edges through 50 Ω, 1 ps step |
| cost.sp | generated transient, differential PRBS7 at 16 Gb/s on both lines for 18 ns |
| channel_short.sp, channel_long.sp | generated subcircuits of the short and long channels |
| ac_short.sp, pulse_short.sp, cost_short.sp | generated decks of the short channel, copies of ours on its subcircuit and output files |
| ac_long.sp, pulse_long.sp, cost_long.sp | the same for the long channel |
| plot_loss.py | loss plot of the three channels, channel_loss.png of `make plots` |

## Check

`make channel` runs the channel bench, `signoff sim signoff/dhape.toml channel`, which runs the three
decks of each channel in its run folder and then the check in dhape/channel.py on each. The check takes S21 from the .ac run,
multiplies it by the spectrum of the recorded source pulse and returns to time by an inverse FFT. The
result is compared with the transient far-end voltage. The bench fails when the loss at 8 GHz is off
by more than 0.5 dB, when the peak or the RMS difference over the pulse (relative to the peak)
exceeds 2%, or when the peak time differs by more than 1 ps. The short and long channels are held to
8 and 18 dB by the same check, print the same figures with _short or _long added to each name, and
have rows of their own in signoff/dhape.toml. A channel that fails does not stop the others.

| Figure (schematic, `make channel`, any corner) | Value |
|---|---|
| channel.loss_db_8g | 14.00 dB |
| channel.loss_db_16g | 23.02 dB |
| channel.return_loss_db_8g (near end) | 45.9 dB |
| channel.pulse_peak_v (1 V source) | 0.196 V |
| channel.pulse_peak_error_pct | 0.010% |
| channel.pulse_peak_time_error_ps | -0.02 ps |
| channel.pulse_rms_error_pct | 0.006% |
| channel.tran_cpu_s (18 ns, both lines) | about 1 s |
| channel.tran_cpu_s_short, channel.tran_cpu_s_long | about 0.5 and 0.7 s |
| channel.cpu_s (three decks of each channel) | about 3 s |

The pulse peaks 1.71 ns after the source pulse. Its cursors at one UI spacing are 0.08 before the
peak and 0.43, 0.21, 0.12 and 0.08 after it.

The fit has few branches below 50 MHz, so the model loses 0.56 dB at DC (gain 0.937) where the DC
resistance alone gives 0.19 dB, and 0.58 dB at 10 MHz against 0.37 dB for the RLGC. From 126 MHz,
the lowest tone of PRBS7 at 16 Gb/s, to 20 GHz the trace fit stays within 0.19 dB of its target.
