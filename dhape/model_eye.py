from collections import namedtuple

import numpy as np

from dhape import measure, model_params

GRID = 0.1e-12


def read_steps(path):
    """Pad level steps dumped by lane_model (+steps=FILE): times in seconds and sizes in volts."""
    times, sizes = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split("#", 1)[0].split()
            if not words:
                continue
            if len(words) != 2:
                raise ValueError(f"{path}:{number}: expected time and step, got {line.strip()!r}")
            try:
                time_ps, size = float(words[0]), float(words[1])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None
            times.append(time_ps * 1e-12)
            sizes.append(size)
    times, sizes = np.array(times), np.array(sizes)
    if times.size == 0:
        raise ValueError(f"{path}: no steps")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(sizes))):
        raise ValueError(f"{path}: a value is not finite")
    if np.any(np.diff(times) <= 0):
        raise ValueError(f"{path}: step times do not increase")
    return times, sizes


def far_end(step_times, step_sizes, response_time, rise, fall, start, stop, grid=GRID):
    """v(t) = sum of size_k * s(t - t_k) on a uniform grid from start to stop.

    Rising steps take the rise response and falling steps the fall response, each read by linear
    interpolation. Beyond their ends both hold the mean of their last values, as in lane_model, because
    the falling steps balance the rising ones and two final values would drift apart without bound.
    Each step is shared between its two neighbouring grid points, and the sum is one FFT convolution
    per direction.
    """
    step_times = np.asarray(step_times, float)
    step_sizes = np.asarray(step_sizes, float)
    if step_times.shape != step_sizes.shape or step_times.ndim != 1:
        raise ValueError("step times and sizes differ in shape")
    if not stop > start:
        raise ValueError("empty window")
    response_time = np.asarray(response_time, float)
    if response_time[0] != 0 or np.any(np.diff(response_time) <= 0):
        raise ValueError("step response must start at time zero and rise")
    length = response_time[-1]
    origin = start - length
    count = int(np.ceil((stop - origin) / grid)) + 2
    time = origin + grid * np.arange(count)
    kernel_time = grid * np.arange(int(np.ceil(length / grid)) + 1)
    rise, fall = np.asarray(rise, float), np.asarray(fall, float)
    final = 0.5 * (rise[-1] + fall[-1])
    total = np.zeros(count)
    settled = np.sum(step_sizes[step_times < origin]) * final
    for response, chosen in ((rise, step_sizes > 0), (fall, step_sizes < 0)):
        recent = chosen & (step_times >= origin) & (step_times <= stop)
        position = (step_times[recent] - origin) / grid
        index = np.floor(position).astype(int)
        fraction = position - index
        impulses = np.zeros(count + 1)
        np.add.at(impulses, index, step_sizes[recent] * (1 - fraction))
        np.add.at(impulses, index + 1, step_sizes[recent] * fraction)
        kernel = np.interp(kernel_time, response_time, response)
        size = 1 << int(np.ceil(np.log2(count + kernel.size)))
        convolved = np.fft.irfft(np.fft.rfft(impulses[:count], size) * np.fft.rfft(kernel, size), size)[:count]
        total += convolved + _held(np.cumsum(impulses[:count]), kernel.size, final, count)
    inside = (time >= start - grid / 2) & (time <= stop + grid / 2)
    return time[inside], total[inside] + settled


def _held(steps_so_far, length, final, count):
    """Steps older than the kernel's length hold the final value."""
    if count <= length:
        return np.zeros(count)
    return np.concatenate([np.zeros(length), steps_so_far[:count - length]]) * final


def eye(step_times, step_sizes, response_time, rise, fall, ui, start, stop, grid=GRID):
    """Eye of the rebuilt far end over the window, by the lane's own measurement."""
    time, value = far_end(step_times, step_sizes, response_time, rise, fall, start - ui, stop + ui, grid)
    return measure.eye(time, value, ui, start, stop)


def levels_at(step_times, step_sizes, times):
    """Pad level at each time, the sum of the steps at or before it."""
    step_times = np.asarray(step_times, float)
    totals = np.concatenate([[0.0], np.cumsum(step_sizes)])
    return totals[np.searchsorted(step_times, np.asarray(times, float), side="right")]


def delay_of(response_time, response):
    """Time at which a step response first reaches half its final value."""
    response = np.asarray(response, float)
    index = int(np.argmax(response >= 0.5 * response[-1]))
    if index == 0 or response[-1] <= 0:
        raise ValueError("step response does not rise to a positive final value")
    fraction = (0.5 * response[-1] - response[index - 1]) / (response[index] - response[index - 1])
    return float(response_time[index - 1] + fraction * (response_time[index] - response_time[index - 1]))


def align_delay(step_times, step_sizes, centres, decisions, guess, ui):
    """Pad-to-far-end delay that lines the sent bits up with the decisions at the bit centres.

    The far end crosses zero anywhere from about 30% to 50% of its step response, so the response's
    own delay only guesses the lag. Delays within two UI of the guess, in quarter-UI steps, are tried;
    the most agreements win, ties to the one nearest the guess.
    """
    decisions = np.asarray(decisions, float)
    best = None
    for k in range(-8, 9):
        delay = guess + k * ui / 4
        agree = int(np.sum(sent_signs(step_times, step_sizes, delay)(centres) == decisions))
        key = (agree, -abs(k))
        if best is None or key > best[0]:
            best = (key, delay)
    return best[1]


def sent_signs(step_times, step_sizes, delay):
    """The sent bit (+-1) of a far-end instant: the sign of the pad level one channel delay earlier."""
    def signs(times):
        return np.where(levels_at(step_times, step_sizes, np.asarray(times) - delay) > 0, 1.0, -1.0)
    return signs


Rebuilt = namedtuple("Rebuilt", "time value eye centres decisions sent")


def rebuild(steps_path, step_path, ui, start, stop):
    """The far end of a model run rebuilt from its dumped steps and its step response file.

    Returns the waveform from two UI ahead of the eye window to two UI after it, its eye over the
    window, the bit centres at the eye's centre, the decisions there and sent(times), the sent bits
    (+-1) lined up with those decisions.
    """
    step_times, step_sizes = read_steps(steps_path)
    response_time, rise, fall = model_params.read_step(step_path)
    time, value = far_end(step_times, step_sizes, response_time, rise, fall, start - 2 * ui, stop + 2 * ui)
    opening = eye(step_times, step_sizes, response_time, rise, fall, ui, start, stop)
    centres = opening.centre + ui * np.arange(np.ceil((start - opening.centre) / ui),
                                              np.floor((stop - opening.centre) / ui) + 1)
    decisions = np.where(np.interp(centres, time, value) > 0, 1.0, -1.0)
    delay = align_delay(step_times, step_sizes, centres, decisions, delay_of(response_time, rise), ui)
    return Rebuilt(time, value, opening, centres, decisions, sent_signs(step_times, step_sizes, delay))


def read_window(path):
    """Eye window (start, stop) in seconds that a logic run on the model prints in its log."""
    found = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if len(words) == 3 and words[1] == "=" and words[0] in ("window_start_s", "window_stop_s"):
                try:
                    found[words[0]] = float(words[2])
                except ValueError:
                    raise ValueError(f"{path}:{number}: unreadable {line.strip()!r}") from None
    if len(found) != 2:
        raise ValueError(f"{path}: no window_start_s and window_stop_s")
    start, stop = found["window_start_s"], found["window_stop_s"]
    if not (np.isfinite(start) and np.isfinite(stop) and stop > start):
        raise ValueError(f"{path}: window from {start} to {stop} is empty")
    return start, stop
