#!/usr/bin/env python3
"""First link budget: loss with pads, pulse cursors and the de-emphasis code."""
import argparse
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


def with_deemphasis(taps, code):
    """Cursors after the 2-tap driver: main weight (16 - code)/16, post weight -code/16."""
    if not 0 <= code <= 7:
        raise ValueError(f"deemph code {code} outside 0..7")
    main, post = (SEGMENTS - code) / SEGMENTS, -code / SEGMENTS
    indices = range(min(taps), max(taps) + 2)
    return {k: main * taps.get(k, 0.0) + post * taps.get(k - 1, 0.0) for k in indices}


def worst_eye(taps):
    """Peak-distortion eye height of a unit NRZ pulse: main cursor less every other cursor's size."""
    if 0 not in taps:
        raise ValueError("no main cursor")
    return taps[0] - sum(abs(value) for k, value in taps.items() if k != 0)


def choose_deemph(taps):
    """De-emphasis code with the largest worst-case eye, and the eye of every code."""
    eyes = {code: worst_eye(with_deemphasis(taps, code)) for code in range(8)}
    return max(eyes, key=eyes.get), eyes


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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vdd", type=float, default=0.7)
    args = parser.parse_args()
    with tempfile.TemporaryDirectory() as run:
        os.symlink(os.path.join(ROOT, "channel", "channel.sp"), os.path.join(run, "channel.sp"))
        subprocess.run(["ngspice", "-b", os.path.join(ROOT, "model", "link_ac.sp")], cwd=run, check=True,
                       stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
        frequency, s21, _ = channel.read_s_parameters(os.path.join(run, "link_dc.txt"),
                                                      os.path.join(run, "link_ac.txt"))
    source_time, source = nrz_pulse()
    time, pulse = channel.predicted_pulse(frequency, s21, source_time, source)
    taps = cursors(time, pulse)
    code, eyes = choose_deemph(taps)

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


if __name__ == "__main__":
    main()
