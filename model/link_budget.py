#!/usr/bin/env python3
import argparse
import math
import os
import subprocess
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from dhape import channel, measure, prbs  # noqa: E402

UI = 62.5e-12
EDGE = 20e-12           # 12 ps 20-80% as a linear ramp
SEGMENTS = 16

# ERROR-RATE ASSUMPTIONS
# ngspice's devices are silent in transient and the bench clocks are clean, so the estimate adds
# random jitter and noise. 0.5 ps rms covers a clock source and the CMOS clock path at 16 Gb/s, and
# 1 mV rms a bench receiver's input noise, well above the 0.04 mV of 50 ohm over 16 GHz.
RJ = 0.5e-12
NOISE = 1.0e-3
JITTER_NODES = 16
PHASES = 64

# CHANNELS
# A sign-off parameter is a number in every deck's header, so a bench is told its channel by the
# channel's nominal loss at 8 GHz.
CHANNELS = {name: netlist for name, (netlist, _) in channel.OURS.items()}
DEFAULT_CHANNEL = channel.DEFAULT
CHANNEL_LOSS_DB = {int(loss): name for name, (_, loss) in channel.OURS.items()}


def channel_by_loss(text):
    """Name of the channel of ours whose nominal loss at 8 GHz is text (in dB); anything else raises."""
    try:
        loss = float(text)
    except (TypeError, ValueError):
        raise ValueError(f"channel loss {text!r} is not a number") from None
    if loss not in CHANNEL_LOSS_DB:
        raise ValueError(f"no channel of ours loses {text} dB at 8 GHz, only {sorted(CHANNEL_LOSS_DB)}")
    return CHANNEL_LOSS_DB[int(loss)]


def channel_file(name=DEFAULT_CHANNEL):
    """Netlist of a channel of ours by its name; an unknown name or a missing file raises."""
    if name not in CHANNELS:
        raise ValueError(f"channel {name!r} is none of {', '.join(CHANNELS)}")
    path = os.path.join(ROOT, "channel", CHANNELS[name])
    if not os.path.isfile(path):
        raise FileNotFoundError(f"channel {name} has no netlist {path}")
    return path


def nrz_pulse(ui=UI, edge=EDGE):
    """One-UI source pulse of unit height with linear edges."""
    return np.array([0.0, edge, ui, ui + edge, ui + 2 * edge]), np.array([0.0, 1.0, 1.0, 0.0, 0.0])


def cursors(time, pulse, ui=UI, pre=2, post=8):
    """Samples of the pulse at its peak and at whole UI around it, index 0 at the peak."""
    time, pulse = np.asarray(time, float), np.asarray(pulse, float)
    if time.size != pulse.size or time.size < 8 or np.any(np.diff(time) <= 0):
        raise ValueError("pulse needs equal-length rising time and value arrays")
    _, peak_time = channel.peak(time, pulse)
    offsets = np.arange(-pre, post + 1)
    instants = peak_time + offsets * ui
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise ValueError("pulse too short for the cursors asked for")
    return dict(zip(offsets.tolist(), np.interp(instants, time, pulse).tolist()))


def ideal_levels(code):
    """Transition and steady levels of an ideal driver, per unit of the deemph 0 level."""
    if not 0 <= code <= 7:
        raise ValueError(f"deemph code {code} outside 0..7")
    return 1.0, (SEGMENTS - 2 * code) / SEGMENTS


def with_levels(taps, transition, steady):
    """Cursors after a 2-tap driver whose level is transition after a change and steady after a repeat.

    As a FIR on +-1 symbols the main tap is (transition + steady)/2 and the post tap
    (steady - transition)/2.
    """
    if not (math.isfinite(transition) and math.isfinite(steady)) or transition <= 0:
        raise ValueError(f"levels {transition}, {steady} are not a positive transition level")
    main, post = (transition + steady) / 2, (steady - transition) / 2
    indices = range(min(taps), max(taps) + 2)
    return {k: main * taps.get(k, 0.0) + post * taps.get(k - 1, 0.0) for k in indices}


def with_deemphasis(taps, code):
    """Cursors after the ideal 2-tap driver: main weight (16 - code)/16, post weight -code/16."""
    return with_levels(taps, *ideal_levels(code))


def worst_eye(taps):
    """Peak-distortion eye height of a unit NRZ pulse: main cursor less every other cursor's size."""
    if 0 not in taps:
        raise ValueError("no main cursor")
    return taps[0] - sum(abs(value) for k, value in taps.items() if k != 0)


def choose_deemph(taps, levels=None):
    """De-emphasis code with the largest worst-case eye, and the eye of every code.

    levels maps each code to its measured (transition, steady) levels; without it the ideal levels
    are used. Ties go to the smaller code.
    """
    if levels is None:
        levels = {code: ideal_levels(code) for code in range(8)}
    if not levels:
        raise ValueError("no levels to choose from")
    eyes = {code: worst_eye(with_levels(taps, *levels[code])) for code in sorted(levels)}
    best = max(eyes.values())
    return min(code for code, eye in eyes.items() if eye == best), eyes


def read_levels(path):
    """Measured levels as rows of deemph, transition and steady volts (the model bench writes them)."""
    levels = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split("#", 1)[0].split()
            if not words:
                continue
            try:
                code, transition, steady = int(words[0]), float(words[1]), float(words[2])
            except (ValueError, IndexError):
                raise ValueError(f"{path}:{number}: expected deemph, transition and steady") from None
            if len(words) != 3 or not 0 <= code <= 7 or code in levels:
                raise ValueError(f"{path}:{number}: bad or repeated row {line.strip()!r}")
            levels[code] = (transition, steady)
    if not levels:
        raise ValueError(f"{path}: no levels")
    return levels


# ERROR RATE


def log10_q(x):
    """log10 of the Gaussian tail Q(x), without underflow for large x."""
    x = np.asarray(x, float)
    result = np.empty_like(x)
    small = x < 8
    result[small] = np.log10(0.5 * np.vectorize(math.erfc, otypes=[float])(x[small] / math.sqrt(2)))
    large = x[~small]
    result[~small] = (-large ** 2 / 2 - np.log(large * math.sqrt(2 * math.pi))
                      + np.log1p(-1 / large ** 2 + 3 / large ** 4)) / math.log(10)
    return result


def _log10_mean(logs, axis):
    top = np.max(logs, axis=axis, keepdims=True)
    return np.squeeze(top, axis=axis) + np.log10(np.mean(10 ** (logs - top), axis=axis))


def error_rate(time, value, ui, start, stop, rj=RJ, noise=NOISE, phases=PHASES, sent=None):
    """Estimated bit error rate (log10) of a far-end waveform with random jitter and noise.

    The estimate is the rate at the best phase of rate_against_phase. Returns log10 of the rate and
    that phase in seconds from t = 0 modulo the UI.
    """
    offsets, rates, centre = rate_against_phase(time, value, ui, start, stop, rj, noise, phases, sent)
    best = int(np.argmin(rates))
    return float(rates[best]), float(np.mod(centre + offsets[best], ui))


def rate_against_phase(time, value, ui, start, stop, rj=RJ, noise=NOISE, phases=PHASES, sent=None):
    """Estimated bit error rate (log10) at each sampling phase over the UI, the bathtub.

    Each bit's sign is the sent bit, given by sent(centre times) as +-1, or without it its sign at the
    eye centre. At each phase the rate is the mean over the bits in the window of Q(sign * v / noise),
    with the sampling instant spread by a Gaussian of rms rj. Returns the phases as offsets in seconds
    from the eye centre, from half a UI before it, their log10 rates, and the eye centre in seconds.
    """
    if not (rj >= 0 and noise > 0):
        raise ValueError(f"jitter {rj} and noise {noise} must be positive")
    time, value = np.asarray(time, float), np.asarray(value, float)
    opening = measure.eye(time, value, ui, start, stop)
    centres = opening.centre + ui * np.arange(np.ceil((start - opening.centre) / ui - 1e-6),
                                              np.floor((stop - opening.centre) / ui + 1e-6) + 1)
    if sent is None:
        signs = np.where(np.interp(centres, time, value) > 0, 1.0, -1.0)
    else:
        signs = np.asarray(sent(centres), float)
        if signs.shape != centres.shape or not np.all(np.abs(signs) == 1):
            raise ValueError("sent bits must be +-1, one for each bit centre")
    nodes, weights = np.polynomial.hermite_e.hermegauss(JITTER_NODES)
    weights = weights / weights.sum()
    offsets = (np.arange(phases) / phases - 0.5) * ui
    rates = []
    for offset in offsets:
        instants = centres[:, None] + offset + rj * nodes[None, :]
        if instants.min() < time[0] or instants.max() > time[-1]:
            raise ValueError("the window leaves no room for the jitter at its ends")
        margin = signs[:, None] * np.interp(instants, time, value) / noise
        logs = log10_q(margin) + np.log10(weights)[None, :]
        per_bit = np.log10(np.sum(10 ** (logs - logs.max(axis=1, keepdims=True)), axis=1)) + logs.max(axis=1)
        rates.append(_log10_mean(per_bit, axis=0))
    return offsets, np.array(rates, float), float(opening.centre)


def solve_at_rate(time, value, ui, start, stop, vary, low, high, target=-12.0, rj=RJ, noise=NOISE,
                  phases=PHASES, sent=None, tolerance=1e-3):
    """The random jitter or the noise at which the best-phase rate of error_rate reaches target (log10).

    vary is "rj" or "noise"; the other is held at its given value. Bisection on the log10 rate between
    low and high until the bracket is narrower than tolerance times its top. The rate must be below
    target at low and above it at high, else it raises.
    """
    if vary not in ("rj", "noise"):
        raise ValueError(f"vary is rj or noise, not {vary!r}")
    if not 0 <= low < high:
        raise ValueError(f"bracket {low} to {high} is empty")

    def rate(x):
        held = {"rj": rj, "noise": noise, vary: x}
        return error_rate(time, value, ui, start, stop, held["rj"], held["noise"], phases, sent)[0]

    low_rate, high_rate = rate(low), rate(high)
    if not (low_rate < target < high_rate):
        raise ValueError(f"{vary} from {low:.4g} to {high:.4g} gives log10 rates {low_rate:.2f} to "
                         f"{high_rate:.2f}, which do not bracket {target}")
    while high - low > tolerance * high:
        middle = 0.5 * (low + high)
        if rate(middle) < target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def prbs_eye(time, pulse, code, ui=UI):
    """Eye of two PRBS7 periods built from the pulse by superposition, after the 2-tap driver."""
    per_ui = 125
    step = ui / per_ui
    _, peak_time = channel.peak(time, pulse)
    grid = np.arange(0.0, min(time[-1], peak_time + 40 * ui), step)
    pulse = np.interp(grid, time, pulse)
    symbols = 2 * np.array(prbs.bits(3 * prbs.PERIOD)) - 1.0
    main, post = (SEGMENTS - code) / SEGMENTS, -code / SEGMENTS
    levels = main * symbols + post * np.concatenate([[symbols[-1]], symbols[:-1]])
    length = per_ui * len(levels) + len(pulse)
    wave = np.zeros(length)
    for k, level in enumerate(levels):
        wave[k * per_ui:k * per_ui + len(pulse)] += level * pulse
    wave_time = np.arange(length) * step
    start = prbs.PERIOD * ui + len(pulse) * step
    return measure.eye(wave_time, wave, ui, start, start + prbs.PERIOD * ui)


def channel_response(folder=None, netlist=None):
    """S21 of one line with both pads from a passive .ac run, and its one-UI pulse, on the channel
    netlist given (ours unless named)."""
    with tempfile.TemporaryDirectory(dir=folder) as run:
        os.symlink(netlist or channel_file(), os.path.join(run, "channel.sp"))
        subprocess.run(["ngspice", "-b", os.path.join(ROOT, "model", "link_ac.sp")], cwd=run, check=True,
                       stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
        frequency, s21, _ = channel.read_s_parameters(os.path.join(run, "link_dc.txt"),
                                                      os.path.join(run, "link_ac.txt"))
    source_time, source = nrz_pulse()
    time, pulse = channel.predicted_pulse(frequency, s21, source_time, source)
    return frequency, s21, time, pulse


def main():
    parser = argparse.ArgumentParser(description="Link budget: loss with pads, cursors and the de-emphasis code")
    parser.add_argument("--vdd", type=float, default=0.7)
    parser.add_argument("--levels", help="measured driver levels (deemph, transition and steady volts a row)")
    parser.add_argument("--channel", choices=sorted(CHANNELS), default=DEFAULT_CHANNEL)
    args = parser.parse_args()
    frequency, s21, time, pulse = channel_response(netlist=channel_file(args.channel))
    taps = cursors(time, pulse)
    code, eyes = choose_deemph(taps)
    measured = read_levels(args.levels) if args.levels else None

    # differential swing: each side moves between 0 and vdd, so a bit is +-vdd differential at the source
    print(f"budget.loss_db_8g = {channel.loss_db(frequency, s21, 8e9):.2f}")
    print(f"budget.pulse_peak_v = {taps[0]:.4f}")
    for k in sorted(taps):
        print(f"budget.cursor_{'m' if k < 0 else ''}{abs(k)} = {taps[k] / taps[0]:.4f}")
    for value, eye in eyes.items():
        opening = prbs_eye(time, pulse - pulse[0], value)
        print(f"budget.eye_mvppd_deemph{value} = {2 * args.vdd * eye * 1e3:.1f}")
        print(f"budget.prbs_eye_width_ui_deemph{value} = {opening.width_ui:.3f}")
        print(f"budget.prbs_eye_height_mvppd_deemph{value} = {args.vdd * opening.height * 1e3:.1f}")
    print(f"budget.deemph_code = {code}")
    if measured:
        # a differential pad level L drives each line from a source of +-L behind 50 ohm, so the
        # far end swings by 4 L per unit cursor from one to zero
        chosen, measured_eyes = choose_deemph(taps, measured)
        for value in sorted(measured):
            transition, steady = measured[value]
            print(f"budget.level_transition_mv_deemph{value} = {transition * 1e3:.1f}")
            print(f"budget.level_steady_mv_deemph{value} = {steady * 1e3:.1f}")
            print(f"budget.eye_mvppd_measured_deemph{value} = {4 * measured_eyes[value] * 1e3:.1f}")
        print(f"budget.deemph_code_measured = {chosen}")


if __name__ == "__main__":
    main()
