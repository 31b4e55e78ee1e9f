import math
from typing import NamedTuple

import numpy as np

from dhape import measure, prbs
from pe2to1_measure import best_offset, edge_delays

UI = 62.5e-12


class FarEnd(NamedTuple):
    ddj_pp_ps: float
    bits: int  # decisions compared with the bits sent
    errors: int
    lag: int  # far-end bit slots from the first decision to the first bit sent
    window: tuple  # seconds, one PRBS7 period of crossings
    even_odd_offset_ps: float  # mean crossing of even bits less that of odd bits


def far_end(time, vdiff, sent, first_sample, settle, lags):
    """Decisions, errors and peak-to-peak DDJ over one PRBS7 period of a far-end waveform.

    Decisions are taken once a UI from first_sample on, at the eye centre of the waveform's last 100 UI,
    and aligned with the bits sent over the given lags. Bits from index settle on are compared, and
    the DDJ window holds the crossings ahead of bits settle to settle + 126. Even bits are those
    launched on the even phase (sent[0::2])."""
    time = np.asarray(time, dtype=float)
    vdiff = np.asarray(vdiff, dtype=float)
    sent = np.asarray(sent)
    if sent.ndim != 1 or sent.size < settle + prbs.PERIOD:
        raise ValueError(f"{sent.size} bits sent leave no PRBS7 period after {settle} settling bits")
    if time.size < 2 or time[-1] - first_sample < 110 * UI:
        raise ValueError("far-end waveform is shorter than 110 UI after the first decision")

    # sampling phase from the tail
    centre = measure.eye(time, vdiff, UI, time[-1] - 101 * UI, time[-1] - UI).centre
    count = int((time[-1] - UI / 2 - first_sample) / UI)
    received = measure.sample(time, vdiff, UI, centre, first_sample, count)
    first_centre = centre + math.ceil((first_sample - centre) / UI - measure.GRID_TOLERANCE) * UI

    # bit j sent is decision j + lag
    lag = measure.align(received, sent, lags).lag
    stop = min(sent.size, received.size - lag)
    compared = stop - settle
    if compared < prbs.PERIOD:
        raise ValueError(f"{compared} bits reach the far end after settling, fewer than {prbs.PERIOD}")
    errors = int(np.count_nonzero(received[settle + lag:stop + lag] != sent[settle:stop]))

    # one crossing slot ahead of each bit of one period
    start = first_centre + (settle + lag) * UI - UI
    window = (start, start + prbs.PERIOD * UI)
    offset = even_odd_offset(time, vdiff, start, settle, prbs.PERIOD)
    return FarEnd(measure.ddj_pp(time, vdiff, UI, *window), compared, errors, lag, window, offset * 1e12)


def even_odd_offset(time, vdiff, start, first_bit, slots):
    """Mean crossing time of even bits less that of odd bits, in seconds, over slots UI from start.

    start is an eye centre, and the crossing in slot k is the one ahead of bit first_bit + k. Each
    crossing is timed from its own slot's start, so a slot may hold one crossing at most."""
    time = np.asarray(time, dtype=float)
    times, _ = measure.crossings(time, vdiff)
    if not (time[0] <= start and start + slots * UI <= time[-1]):
        raise ValueError("the crossing slots lie outside the waveform")
    times = times[(times >= start) & (times < start + slots * UI)]
    slot = np.floor((times - start) / UI).astype(int)
    if np.any(np.diff(slot) == 0):
        raise ValueError("a bit slot holds more than one crossing")
    position = times - start - slot * UI
    even = (first_bit + slot) % 2 == 0
    if not even.any() or even.all():
        raise ValueError(f"{int(even.sum())} even and {int((~even).sum())} odd crossings in the slots")
    return float(position[even].mean() - position[~even].mean())


def period_ddj(time, value, after):
    """Peak-to-peak DDJ in ps over one PRBS7 period of crossing slots, the first starting at the
    first eye centre from after on. The centre is taken over the same period."""
    centre = measure.eye(time, value, UI, after, after + prbs.PERIOD * UI).centre
    start = centre + math.ceil((after - centre) / UI - measure.GRID_TOLERANCE) * UI
    return measure.ddj_pp(time, value, UI, start, start + prbs.PERIOD * UI)


def launch_delays(time, main, bits, first_launch, level, first):
    """Delay of every edge of main from the ck8 source edge that launches it, and the count of wrong
    bits and misplaced edges. Bit j leaves on source edge first_launch + j * UI, even bits on ck8
    rising and odd bits on ck8 falling."""
    nominal = [first_launch + j * UI for j in range(len(bits))]
    offset, errors = best_offset(time, main, list(bits), nominal, level, first)
    delays, faults = edge_delays(time, main, list(bits), nominal, offset, level, first)
    return delays, errors + faults


def pattern_delays(delays, bits, pattern):
    """Mean delays of the last two edges of every occurrence of pattern, by direction of the edge."""
    found = {}
    for end in range(len(pattern) - 1, len(bits)):
        if "".join(map(str, bits[end - len(pattern) + 1:end + 1])) != pattern:
            continue
        for j in (end - 1, end):
            if j in delays:
                found.setdefault("rise" if bits[j] else "fall", []).append(delays[j])
    if sorted(found) != ["fall", "rise"]:
        raise ValueError(f"no timed rising and falling edge of {pattern} in the compared bits")
    return {direction: float(np.mean(values)) for direction, values in found.items()}
