import math
import os
from dataclasses import dataclass
from typing import NamedTuple

import numpy as np

MIN_CROSSINGS = 4
GRID_TOLERANCE = 1e-6  # of a UI, absorbs rounding when a start time sits on the grid


@dataclass(frozen=True)
class Eye:
    """Folded eye. Times and phases are in seconds, phases counted from t = 0 modulo the UI."""

    crossing: float  # circular mean crossing phase
    centre: float  # sampling phase, half a UI from the crossing phase
    pp: float  # crossing spread, peak to peak
    width_ui: float
    height: float  # volts
    crossings: int
    ones: int
    zeros: int

    @property
    def pp_ps(self):
        return self.pp * 1e12


class Alignment(NamedTuple):
    lag: int
    errors: int
    compared: int
    first: int  # index into the received bits


# READING


def _number(token, path, line_number):
    try:
        value = float(token)
    except ValueError:
        raise ValueError(f"{path}:{line_number}: not a number: {token!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{path}:{line_number}: not a finite number: {token!r}")
    return value


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_wrdata(path, names):
    """Vectors of an ngspice wrdata file as {'time': ..., name: ...}, any wr_vecnames or wr_singlescale."""
    names = list(names)
    if not names:
        raise ValueError("no vector names given")
    if not os.path.exists(path):
        raise FileNotFoundError(path)
    with open(path) as handle:
        lines = [(number, line.split()) for number, line in enumerate(handle, 1) if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty")

    # header from wr_vecnames
    header = None
    if not all(_is_number(token) for token in lines[0][1]):
        header = lines.pop(0)[1]
    if len(lines) < 2:
        raise ValueError(f"{path}: fewer than two data rows")

    columns = len(lines[0][1])
    if columns == 2 * len(names):
        paired = True
    elif columns == len(names) + 1:
        paired = False
    else:
        raise ValueError(f"{path}: {columns} columns do not fit {len(names)} vectors")
    if header is not None:
        found = header[1::2] if paired else header[1:]
        scales = header[0::2] if paired else header[:1]
        if len(header) != columns or [name.lower() for name in found] != [name.lower() for name in names]:
            raise ValueError(f"{path}: header {' '.join(header)} does not match {' '.join(names)}")
        if len(set(scales)) != 1:
            raise ValueError(f"{path}: vectors on different scales {' '.join(scales)}")

    for number, tokens in lines:
        if len(tokens) != columns:
            raise ValueError(f"{path}:{number}: {len(tokens)} columns, expected {columns}")
    try:
        data = np.array([tokens for _, tokens in lines], dtype=float)
    except ValueError:
        data = None
    if data is None or not np.all(np.isfinite(data)):
        for number, tokens in lines:
            for token in tokens:
                _number(token, path, number)
        raise ValueError(f"{path}: data rows do not convert to numbers")

    time = data[:, 0]
    if paired:
        values = data[:, 1::2]
        if not np.array_equal(data[:, 0::2], np.repeat(time[:, None], len(names), axis=1)):
            raise ValueError(f"{path}: scale columns differ between vectors")
    else:
        values = data[:, 1:]
    if np.any(np.diff(time) <= 0):
        row = int(np.argmax(np.diff(time) <= 0)) + 1
        # Raise numdgt in the deck if a good run trips this, because steps below the printed
        # precision print as equal times.
        raise ValueError(f"{path}: time does not increase after data row {row}")

    result = {"time": time}
    for index, name in enumerate(names):
        result[name] = values[:, index].copy()
    return result


# WAVEFORM CHECKS


def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError(f"time {t.shape} and value {v.shape} arrays do not match")
    if t.size < 2:
        raise ValueError("fewer than two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not increase")
    return t, v


def _window(t, ui, t_start, t_stop):
    if not ui > 0:
        raise ValueError(f"unit interval {ui} is not positive")
    if not t_stop > t_start:
        raise ValueError(f"window {t_start:.4g} to {t_stop:.4g} s is empty")
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(f"window {t_start:.4g} to {t_stop:.4g} s lies outside the waveform "
                         f"({t[0]:.4g} to {t[-1]:.4g} s)")


def _grid(ui, phase, t_start, t_stop=None, count=None):
    first = phase + math.ceil((t_start - phase) / ui - GRID_TOLERANCE) * ui
    if count is None:
        count = int(math.floor((t_stop - first) / ui + GRID_TOLERANCE)) + 1
    return first + ui * np.arange(max(count, 0))


# CROSSINGS AND EYE


def crossings(t, v, level=0.0):
    """Times where v crosses level, linearly interpolated, and their directions (+1 rising, -1 falling)."""
    t, v = _waveform(t, v)
    above = v > level
    index = np.flatnonzero(above[1:] != above[:-1])
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    times = t[index] + fraction * (t[index + 1] - t[index])
    directions = np.where(above[index + 1], 1, -1)
    return times, directions


def _phase_spread(times, ui):
    phases = np.sort(np.mod(times, ui))
    gaps = np.diff(np.append(phases, phases[0] + ui))
    return ui - gaps.max()


def _window_crossings(t, v, ui, t_start, t_stop):
    t, v = _waveform(t, v)
    _window(t, ui, t_start, t_stop)
    times, _ = crossings(t, v)
    times = times[(times >= t_start) & (times <= t_stop)]
    if times.size < MIN_CROSSINGS:
        raise ValueError(f"{times.size} crossings in the window, fewer than {MIN_CROSSINGS}")
    return t, v, times


def eye(t, v, ui, t_start, t_stop):
    """Eye of a differential waveform folded on the UI: crossing spread, width, centre phase and height."""
    t, v, times = _window_crossings(t, v, ui, t_start, t_stop)

    angles = 2 * np.pi * times / ui
    crossing = np.mod(np.arctan2(np.sin(angles).mean(), np.cos(angles).mean()) * ui / (2 * np.pi), ui)
    centre = np.mod(crossing + ui / 2, ui)
    pp = _phase_spread(times, ui)

    # height at the centre phase, ones and zeros as a slicer at 0 V decides them
    samples = np.interp(_grid(ui, centre, t_start, t_stop), t, v)
    ones = samples[samples > 0]
    zeros = samples[samples <= 0]
    if ones.size == 0 or zeros.size == 0:
        raise ValueError(f"window holds {ones.size} ones and {zeros.size} zeros at the eye centre")

    return Eye(crossing=float(crossing), centre=float(centre), pp=float(pp), width_ui=float((ui - pp) / ui),
               height=float(ones.min() - zeros.max()), crossings=int(times.size), ones=int(ones.size),
               zeros=int(zeros.size))


def settled_start(t, v, ui, first, t_stop, tail_ui, min_ui, slack):
    """Start of a window on settled bits, the first transition at first, the window ending at t_stop.

    The reference is the crossing range of the last tail_ui UI (one pattern period holds every
    pattern), about its circular mean phase. The window opens half a UI after the last crossing that
    lies more than slack outside that range, and no earlier than min_ui + 0.5 UI after first.
    Returns the start time and the count of crossings left out after first for lying outside.
    """
    t, v = _waveform(t, v)
    for name, number in (("first transition", first), ("slack", slack)):
        if not math.isfinite(number):
            raise ValueError(f"{name} {number} is not finite")
    if not (tail_ui > 0 and min_ui >= 0 and slack >= 0):
        raise ValueError(f"tail {tail_ui} UI, least settling {min_ui} UI and slack {slack} s must not be negative")
    tail_start = t_stop - tail_ui * ui
    if not first < tail_start:
        raise ValueError(f"first transition at {first:.4g} s leaves no room before the last {tail_ui} UI")
    _, _, tail = _window_crossings(t, v, ui, tail_start, t_stop)

    angles = 2 * np.pi * tail / ui
    reference = np.arctan2(np.sin(angles).mean(), np.cos(angles).mean()) * ui / (2 * np.pi)

    def residual(times):
        return np.mod(times - reference + ui / 2, ui) - ui / 2

    low, high = residual(tail).min() - slack, residual(tail).max() + slack
    times, _ = crossings(t, v)
    before = times[(times >= first) & (times < tail_start)]
    outside = before[(residual(before) < low) | (residual(before) > high)]
    start = first + (min_ui + 0.5) * ui
    if outside.size:
        start = max(start, float(outside[-1]) + ui / 2)
    return float(start), int(outside.size)


def ddj_pp(t, v, ui, t_start, t_stop):
    """Peak-to-peak spread of the zero-crossing phases in the window, in ps."""
    _, _, times = _window_crossings(t, v, ui, t_start, t_stop)
    return float(_phase_spread(times, ui) * 1e12)


def ddj_cut_pct(pp_zero, pp_trained):
    """Reduction of peak-to-peak DDJ in percent, negative when the trained codes are worse."""
    if not (math.isfinite(pp_zero) and pp_zero > 0):
        raise ValueError(f"DDJ at zero weights {pp_zero} is not positive")
    if not (math.isfinite(pp_trained) and pp_trained >= 0):
        raise ValueError(f"DDJ at trained weights {pp_trained} is negative or not finite")
    return 100.0 * (1.0 - pp_trained / pp_zero)


def relative_error_pct(value, reference):
    """Distance of a value from a reference, in percent of the reference."""
    for name, number in (("value", value), ("reference", reference)):
        if not math.isfinite(number):
            raise ValueError(f"{name} {number} is not finite")
    if not reference > 0:
        raise ValueError(f"reference {reference} is not positive")
    return 100.0 * abs(value - reference) / reference


# DECISIONS


def sample(t, v, ui, phase, t_start, count):
    """Decisions (v > 0) at count centre times phase + k*ui, from the first one at or after t_start."""
    t, v = _waveform(t, v)
    if not ui > 0:
        raise ValueError(f"unit interval {ui} is not positive")
    if count < 1:
        raise ValueError(f"decision count {count} is below one")
    times = _grid(ui, phase, t_start, count=int(count))
    if times[0] < t[0] or times[-1] > t[-1]:
        raise ValueError(f"decisions {times[0]:.4g} to {times[-1]:.4g} s run outside the waveform "
                         f"({t[0]:.4g} to {t[-1]:.4g} s)")
    return (np.interp(times, t, v) > 0).astype(np.uint8)


def _bit_array(bits, name):
    array = np.asarray(bits)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} bits must be a non-empty sequence")
    if not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} bits hold values other than 0 and 1")
    return array.astype(np.uint8)


def align(received, sent, lags):
    """Lag of the received bits behind the sent ones, with errors, bits compared and first compared index."""
    received = _bit_array(received, "received")
    sent = _bit_array(sent, "sent")

    # Rank lags by |agreements - mismatches|, not by mismatches alone, so an inverted stream is
    # found at its true lag and reported with every bit wrong.
    best = None
    for lag in lags:
        lag = int(lag)
        first = max(0, lag)
        stop = min(received.size, sent.size + lag)
        compared = stop - first
        if compared <= 0:
            continue
        errors = int(np.count_nonzero(received[first:stop] != sent[first - lag:stop - lag]))
        key = (abs(compared - 2 * errors), compared)
        if best is None or key > best[0]:
            best = (key, Alignment(lag, errors, compared, first))
    if best is None:
        raise ValueError("no lag leaves any bit to compare")
    return best[1]


# SUPPLY


def energy_per_bit(t, current, vdd, ui, t_start, t_stop):
    """Mean supply power over the window times the UI, in joules, with current into the circuit positive."""
    t, current = _waveform(t, current)
    _window(t, ui, t_start, t_stop)
    vdd = np.broadcast_to(np.asarray(vdd, dtype=float), t.shape)
    if not np.all(np.isfinite(vdd)):
        raise ValueError("supply voltage is not finite")

    power = vdd * current
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.interp(times, t, power)
    mean = float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (t_stop - t_start))

    # ngspice gives i(Vsource) negative while the source delivers power
    if mean < 0:
        raise ValueError(f"mean supply power {mean:.4g} W is negative: pass the current into the circuit, "
                         "that is -i(V) of the supply source")
    return mean * ui
