import numpy as np

FULL_PULSE = 0.9            # shortest pulse, as a share of the half period
QUIET = 0.2                 # largest excursion from a held level, as a share of the supply
EDGE_GUARD = 15e-12         # ramp time left out of each held level


def crossings(time, volts, level, rising):
    above = volts >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = volts[index], volts[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def held_levels(time, volts, supply):
    """Every level held between two mid-swing crossings, as (start, stop, high)."""
    half = supply / 2
    edges = sorted([(t, True) for t in crossings(time, volts, half, True)]
                   + [(t, False) for t in crossings(time, volts, half, False)])
    return [(start, stop, rising) for (start, rising), (stop, _) in zip(edges, edges[1:])]


def check_phase(time, volts, supply, period, start, stop, high_when_stopped):
    """Pulse widths and held levels of one phase between start and stop.

    Returns the failures: a pulse narrower than FULL_PULSE of a half period, a held level that
    strays more than QUIET of the supply, or a phase that does not rest at its stopped level
    through its longest span."""
    failures = []
    window = (time >= start) & (time <= stop)
    time, volts = time[window], volts[window]
    if len(time) < 2:
        return [f"no samples between {start:.3g} and {stop:.3g} s"]
    spans = held_levels(time, volts, supply)
    if not spans:
        return ["no edge"]
    for begin, end, high in spans:
        if end - begin < FULL_PULSE * period / 2:
            failures.append(f"{'high' if high else 'low'} pulse of {(end - begin) * 1e12:.1f} ps at {begin * 1e9:.3f} ns")
        inside = (time > begin + EDGE_GUARD) & (time < end - EDGE_GUARD)
        if inside.any():
            held = volts[inside]
            if high and held.min() < (1 - QUIET) * supply:
                failures.append(f"runt to {held.min():.3f} V in a high level at {begin * 1e9:.3f} ns")
            if not high and held.max() > QUIET * supply:
                failures.append(f"runt to {held.max():.3f} V in a low level at {begin * 1e9:.3f} ns")
    longest = max(spans, key=lambda span: span[1] - span[0])
    if longest[1] - longest[0] > 2 * period and longest[2] != high_when_stopped:
        failures.append(f"stopped {'high' if longest[2] else 'low'}")
    return failures


def gated_cycles(rising_edges, period, first_edge, drop, wake, stop):
    """Cycles of the domain's own clock from each lane_en change to the first and last missing edge.

    The expected edges lie on the grid first_edge + k*period. Returns (first_missing, last_missing)
    counted from drop and from wake (1 is the first grid edge after the change), and the grid edges
    that are missing outside the idle span."""
    grid = first_edge + period * np.arange(int((stop - first_edge) / period) + 1)
    present = np.array([np.any(np.abs(rising_edges - t) < period / 4) for t in grid])
    missing = grid[~present]
    if len(missing) == 0:
        raise ValueError("no edge was gated")
    after_drop = np.nonzero(grid > drop)[0][0]
    after_wake = np.nonzero(grid > wake)[0][0]
    first = int(np.searchsorted(grid, missing[0]) - after_drop + 1)
    last = int(np.searchsorted(grid, missing[-1]) - after_wake + 1)
    stray = [t for t in missing if t < drop or t > wake + 4 * period]
    return first, last, stray


def check_free(rising_edges, period, start, stop):
    """Failures of an ungated clock: every rising edge a period after the one before."""
    edges = rising_edges[(rising_edges >= start) & (rising_edges <= stop)]
    expected = int(round((stop - start) / period))
    failures = []
    if abs(len(edges) - expected) > 1:
        failures.append(f"{len(edges)} edges where {expected} were due")
    gaps = np.diff(edges)
    bad = gaps[np.abs(gaps - period) > 0.1 * period]
    if len(bad):
        failures.append(f"gap of {bad[0] * 1e12:.1f} ps")
    return failures
