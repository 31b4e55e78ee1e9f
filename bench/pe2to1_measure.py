import numpy as np

from dhape.model_params import tck  # noqa: F401  (TCK of a bit, shared with the model)

UI = 62.5e-12


def crossings(time, volts, level):
    """Times and directions (+1 rising, -1 falling) where volts crosses level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape or time.size < 2:
        raise ValueError("time and volts must be equal 1-D arrays of two samples or more")
    if not np.all(np.isfinite(volts)) or np.any(np.diff(time) <= 0):
        raise ValueError("waveform has a non-finite value or time does not increase")
    above = volts > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - volts[index]) / (volts[index + 1] - volts[index])
    times = time[index] + fraction * (time[index + 1] - time[index])
    return times, np.where(above[index + 1], 1, -1)


def sample(time, volts, instants, level):
    return (np.interp(instants, time, volts) > level).astype(int)


def bit_errors(time, volts, bits, nominal, offset, level, first):
    """Errors of volts against bits sampled at nominal + offset, from bit index first on."""
    got = sample(time, volts, np.asarray(nominal[first:]) + offset, level)
    return int(np.sum(got != np.asarray(bits[first:])))


def best_offset(time, volts, bits, nominal, level, first, span=(0.0, 4 * UI), step=0.5e-12):
    """Sampling offset at the middle of the widest error-free range, and its error count.

    When no offset is error-free, the offset with the fewest errors is returned.
    """
    offsets = np.arange(span[0], span[1], step)
    errors = np.array([bit_errors(time, volts, bits, nominal, o, level, first) for o in offsets])
    good = errors == 0
    if not good.any():
        k = int(np.argmin(errors))
        return offsets[k], int(errors[k])
    best, run, start = (0, 0), 0, 0
    for k, flag in enumerate(good):
        if flag:
            if run == 0:
                start = k
            run += 1
            if run > best[1]:
                best = (start, run)
        else:
            run = 0
    return offsets[best[0] + best[1] // 2], 0


def edge_delays(time, volts, bits, nominal, offset, level, first):
    """Crossing time less nominal time of every bit that differs from the one before.

    The crossing of bit j must lie between the sampling instants of bits j-1 and j. Returns a dict
    j -> delay and the count of slots with a missing, extra or wrong-way crossing.
    """
    times, directions = crossings(time, volts, level)
    delays, faults = {}, 0
    for j in range(max(first, 1), len(bits)):
        lo, hi = nominal[j - 1] + offset, nominal[j] + offset
        inside = (times > lo) & (times <= hi)
        want = bits[j] - bits[j - 1]
        if want == 0:
            faults += int(inside.sum() > 0)
            continue
        if inside.sum() != 1 or directions[inside][0] != want:
            faults += 1
            continue
        delays[j] = float(times[inside][0] - nominal[j])
    return delays, faults


def steps(shifts):
    """Per-code steps of a shift list, code 0 first."""
    shifts = np.asarray(shifts, dtype=float)
    if shifts.ndim != 1 or shifts.size < 2 or not np.all(np.isfinite(shifts)):
        raise ValueError("need two finite shifts or more")
    return np.diff(shifts)


def step_extremes(rows):
    """Largest and smallest code step over a table of shifts (codes down, edge kinds across)."""
    table = np.asarray(rows, dtype=float)
    if table.ndim == 1:
        table = table[:, None]
    if table.ndim != 2 or table.shape[0] < 2 or not np.all(np.isfinite(table)):
        raise ValueError("need a finite table of two codes or more")
    step = np.diff(table, axis=0)
    return float(np.max(step)), float(np.min(step))


def tck0_split(delays, bits, first=4):
    """Mean delay of the edges with TCK[0] set less that of the edges without it, for each direction.

    Returns {"rise": seconds, "fall": seconds}. Edges before first (at least four bits of history) are
    left out."""
    stream = [int(b) for b in bits]
    groups = {}
    for j, delay in delays.items():
        if j < max(first, 4) or j >= len(stream):
            continue
        if not np.isfinite(delay):
            raise ValueError(f"delay of edge {j} is not finite")
        if stream[j] == stream[j - 1]:
            raise ValueError(f"edge {j} has no transition in the bits")
        groups.setdefault((stream[j], tck(stream, j)[0]), []).append(delay)
    split = {}
    for bit, direction in ((1, "rise"), (0, "fall")):
        marked, unmarked = groups.get((bit, 1)), groups.get((bit, 0))
        if not marked or not unmarked:
            raise ValueError(f"no {direction} edge with TCK[0] set or none without it")
        split[direction] = float(np.mean(marked) - np.mean(unmarked))
    return split


# WEIGHT STEPS OVER MISMATCH SEEDS
EDGE_KINDS = ((0, 1), (0, 0), (1, 1), (1, 0))  # (parity, bit after the edge), even and odd lines
TOPS = (7, 3, 3)


def line_shifts(delays, bits, first=4):
    """Mean delay of the TCK 111 edges less that of the TCK 000 edges, for each line and direction."""
    stream = [int(b) for b in bits]
    groups = {}
    for j, delay in delays.items():
        if j < max(first, 4):
            continue
        kind = tck(stream, j)
        if kind in ((1, 1, 1), (0, 0, 0)) and np.isfinite(delay):
            groups.setdefault((j % 2, stream[j], kind[0]), []).append(delay)
    shifts = {}
    for parity, bit in EDGE_KINDS:
        full, none = groups.get((parity, bit, 1)), groups.get((parity, bit, 0))
        if not full or not none:
            raise ValueError(f"no TCK 111 or TCK 000 edge on line {parity} with bit {bit}")
        shifts[(parity, bit)] = float(np.mean(full) - np.mean(none))
    return shifts


def single_code(weight, code):
    return tuple(code if n == weight else 0 for n in range(3))


def weight_figures(shifts):
    """Steps and span of one mismatch seed.

    shifts maps a weight code (w0, w1, w2) to the line_shifts of its run. Every code of one weight with
    the others at zero must be there, and the full code. Steps are taken on each line and direction.
    """
    needed = {single_code(n, c) for n, top in enumerate(TOPS) for c in range(top + 1)} | {TOPS}
    missing = needed - set(shifts)
    if missing or any(set(shifts[code]) != set(EDGE_KINDS) for code in needed):
        raise ValueError(f"shifts miss codes {sorted(missing)} or edge kinds")
    figures = {}
    highs, lows = [], []
    for n, top in enumerate(TOPS):
        table = [[shifts[single_code(n, c)][kind] for kind in EDGE_KINDS] for c in range(top + 1)]
        high, low = step_extremes(table)
        figures[f"w{n}_step_max"], figures[f"w{n}_step_min"] = high, low
        highs.append(high)
        lows.append(low)
    full, zero = shifts[TOPS], shifts[(0, 0, 0)]
    spans = [full[kind] - zero[kind] for kind in EDGE_KINDS]
    if not np.all(np.isfinite(spans)):
        raise ValueError("span is not finite")
    figures["step_max"], figures["step_min"], figures["span"] = max(highs), min(lows), float(min(spans))
    return figures


def seed_extremes(per_seed):
    """Worst step_max, step_min and span over a list of weight_figures."""
    if not per_seed:
        raise ValueError("no seed")
    for figures in per_seed:
        if not all(np.isfinite(figures[name]) for name in ("step_max", "step_min", "span")):
            raise ValueError("a seed has a non-finite figure")
    return (max(f["step_max"] for f in per_seed), min(f["step_min"] for f in per_seed),
            min(f["span"] for f in per_seed))


def alternation_delta(alternating, constant, edge_codes):
    """Largest gap between an edge's delay under alternating codes and under its own code held constant.

    alternating maps bit index to delay, constant maps a code to such a dict, and edge_codes maps each
    edge to be compared to the code it had in the alternating run.
    """
    if not edge_codes:
        raise ValueError("no edge to compare")
    gaps = []
    for j, code in edge_codes.items():
        if j not in alternating or j not in constant[code]:
            raise ValueError(f"edge {j} missing in the alternating or the constant run")
        gaps.append(abs(alternating[j] - constant[code][j]))
    if not np.all(np.isfinite(gaps)):
        raise ValueError("a delay is not finite")
    return float(max(gaps))
