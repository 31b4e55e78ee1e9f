import math
import os

import numpy as np

UI = 62.5e-12
CODES = 151  # trim codes 0 to 150
WEIGHT_CODES = (8, 4, 4)
STEP_GRID = 1e-12
SCALARS = ("vdd", "clkbuf_delay", "ser8to2_delay", "phase_offset", "post_rise_offset", "post_fall_offset",
           "post_hold_rise", "post_hold_fall", "post_same_shift")
PATTERNS = 8  # TCK patterns, TCK[n] in bit n


def _finite(values, name):
    array = np.asarray(values, dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise ValueError(f"{name} is empty or not finite")
    return array


def _measured(points, name):
    if not points:
        raise ValueError(f"no measured {name}")
    codes = sorted(points)
    if len(codes) < 2:
        raise ValueError(f"{name} needs two codes or more, got {codes}")
    if codes[0] < 0 or codes[-1] >= CODES or any(int(code) != code for code in codes):
        raise ValueError(f"{name} codes {codes} outside 0..{CODES - 1}")
    values = _finite([points[code] for code in codes], name)
    if np.any(values <= 0):
        raise ValueError(f"{name} holds a value that is not positive")
    return np.array(codes, dtype=float), values


def _piecewise(x_points, y_points, x):
    """Linear through the points, extended beyond the end points along the end segments."""
    y = np.interp(x, x_points, y_points)
    low, high = x < x_points[0], x > x_points[-1]
    y[low] = y_points[0] + (x[low] - x_points[0]) * (y_points[1] - y_points[0]) / (x_points[1] - x_points[0])
    y[high] = y_points[-1] + (x[high] - x_points[-1]) * (y_points[-1] - y_points[-2]) / (x_points[-1] - x_points[-2])
    return y


# CODE TABLES


def impedance_table(points):
    """Leg impedance at every trim code from a few measured codes, linear in conductance between them.

    The leg conductance is u * (K + c) by construction, so conductance is the quantity that is
    straight in the code.
    """
    codes, ohms = _measured(points, "impedance")
    conductance = _piecewise(codes, 1.0 / ohms, np.arange(CODES, dtype=float))
    if np.any(conductance <= 0):
        raise ValueError("impedance table extends to a conductance that is not positive")
    return (1.0 / conductance).tolist()


def level_table(points, base_units):
    """Pad level at every trim code from a few measured codes.

    Every leg scales as K + c, so the level of the SST divider into its load is 1/v = a + b/(K + c):
    1/v is interpolated linearly in 1/(K + c).
    """
    codes, volts = _measured(points, "level")
    if not base_units > 0:
        raise ValueError(f"base units {base_units} not positive")
    inverse = _piecewise(1.0 / (base_units + codes[::-1]), 1.0 / volts[::-1],
                         1.0 / (base_units + np.arange(CODES, dtype=float)))
    if np.any(inverse <= 0):
        raise ValueError("level table extends to a level that is not positive")
    return (1.0 / inverse).tolist()


def deemph_tables(transition, ratios):
    """Level tables of every deemph code from the transition level over the codes and each code's
    steady-to-transition ratio at one trim code.

    The post segments keep the post conductance within half a unit of deemph (K + c) / 16 at every
    trim code, so one code's ratio serves them all. Returns {deemph: (transition[CODES], steady[CODES])}.
    """
    transition = _finite(transition, "transition level")
    if transition.size != CODES or np.any(transition <= 0):
        raise ValueError(f"transition level needs {CODES} positive values")
    tables = {}
    for deemph, ratio in ratios.items():
        # a steady level above the transition level is a miswired driver, which the model must still run
        if not 0 <= deemph <= 7 or not (math.isfinite(ratio) and -1 < ratio < 4):
            raise ValueError(f"deemph {deemph} with level ratio {ratio}")
        tables[deemph] = (transition.tolist(), (transition * ratio).tolist())
    return tables


# 2:1 STAGE EDGES


def tck(bits, j):
    """TCK[0..2] of bit j: on a transition, D[0] equal to D[-2], D[-3], D[-4]; all zero otherwise."""
    if j < 4:
        raise ValueError("TCK needs four bits of history")
    if bits[j] == bits[j - 1]:
        return (0, 0, 0)
    return tuple(int(bits[j] == bits[j - n - 2]) for n in range(3))


def match_edges(launches, bits, times, directions, first=4, span=(0.0, 3 * UI), step=0.25e-12):
    """Delay of every transition bit from its launch edge to its output crossing.

    launches[j] is the clock edge that launches bit j. The latency is searched over span so that each
    transition from bit first on finds exactly one crossing of its direction within half a UI of
    launch + latency, and no crossing lands near a bit without a transition. Returns {j: delay}.
    """
    bits = [int(b) for b in bits]
    launches = _finite(launches, "launch times")
    times = np.asarray(times, dtype=float)
    directions = np.asarray(directions)
    if launches.size != len(bits):
        raise ValueError("one launch time a bit is needed")
    if times.size != directions.size:
        raise ValueError("crossing times and directions differ in length")
    wanted = [j for j in range(first, len(bits)) if bits[j] != bits[j - 1]]
    if not wanted:
        raise ValueError("no transition to measure")
    best = None
    for latency in np.arange(span[0], span[1], step):
        found, faults = {}, 0
        for j in range(first, len(bits)):
            centre = launches[j] + latency
            inside = np.flatnonzero(np.abs(times - centre) < UI / 2)
            if bits[j] == bits[j - 1]:
                faults += inside.size
            elif inside.size == 1 and directions[inside[0]] == (1 if bits[j] else -1):
                found[j] = float(times[inside[0]] - launches[j])
            else:
                faults += 1
        key = (len(found) - faults, -abs(latency - np.median(list(found.values()))) if found else 0)
        if best is None or key > best[0]:
            best = (key, found, faults)
    _, found, faults = best
    if faults or len(found) != len(wanted):
        raise ValueError(f"{len(wanted) - len(found)} transitions without a clean crossing, {faults} faults")
    return found


def tck_index(pattern):
    return sum(bit << n for n, bit in enumerate(pattern))


def stage_delays(delays, bits, survey, blocks):
    """Latency table and per-code weight delays from the edges of a 2:1 stage run.

    survey is (first bit, last bit) of a stretch at zero weights whose edges cover every TCK pattern
    in both directions; they give the latency of each (direction, pattern), the stage's own history
    dependence. blocks is a list of (first bit, last bit, (w0, w1, w2)). An edge with a single TCK bit
    n gives the delay of weight n at its block's code, as its delay less the latency table's at zero
    weights. Codes that no block sets are interpolated between their measured neighbours, and code 0
    is zero unless a block measures it. Returns the latency table {(direction, pattern index):
    seconds}, the three per-code tables, the largest error of the edges with several TCK bits set
    against the sum of their weights' delays, and the phase offset, by which even bits (launched on
    ck8 rising) leave later than odd bits after their own clock edge.
    """
    bits = [int(b) for b in bits]
    seen = {(bits[j], tck_index(tck(bits, j))) for j in delays if survey[0] <= j < survey[1]}
    missing = [(d, p) for d in (0, 1) for p in range(PATTERNS) if (d, p) not in seen]
    if missing:
        raise ValueError(f"survey has no edge of (direction, TCK) {missing}")
    zero = [(start, stop) for start, stop, weights in blocks if tuple(weights) == (0, 0, 0)]
    at_zero = lambda j: survey[0] <= j < survey[1] or any(start <= j < stop for start, stop in zero)

    # LATENCY AND PHASE
    # Every edge at zero weights is
    #   delay_j = L[direction, TCK] + phase / 2 (even j, ck8 rising) or - phase / 2 (odd j, ck8 falling),
    # fitted by least squares, so the phase needs some pattern met at both parities.
    keys = [(d, p) for d in (0, 1) for p in range(PATTERNS)]
    rows, values = [], []
    for j in sorted(delays):
        if at_zero(j):
            row = [0.0] * (len(keys) + 1)
            row[keys.index((bits[j], tck_index(tck(bits, j))))] = 1.0
            row[-1] = 0.5 if j % 2 == 0 else -0.5
            rows.append(row)
            values.append(delays[j])
    matrix = np.array(rows)
    if np.linalg.matrix_rank(matrix) < len(keys) + 1:
        raise ValueError("no TCK pattern was met at both parities, so the phase offset is not determined")
    solution = np.linalg.lstsq(matrix, np.array(values), rcond=None)[0]
    latency = {key: float(value) for key, value in zip(keys, solution)}
    phase = float(solution[-1])
    predicted = lambda j: latency[bits[j], tck_index(tck(bits, j))] + (phase / 2 if j % 2 == 0 else -phase / 2)

    # WEIGHTS
    shifts = [dict() for _ in WEIGHT_CODES]
    combined = []
    for start, stop, weights in blocks:
        edges = [j for j in range(start, stop) if bits[j] != bits[j - 1]]
        if any(j not in delays for j in edges):
            raise ValueError(f"an edge of the block at bit {start} was not measured")
        for j in edges:
            pattern = tck(bits, j)
            shift = delays[j] - predicted(j)
            if sum(pattern) == 1:
                n = pattern.index(1)
                shifts[n].setdefault(weights[n], []).append(shift)
            elif sum(pattern) > 1:
                combined.append((pattern, weights, shift))
    tables = []
    for n, count in enumerate(WEIGHT_CODES):
        measured = {code: float(np.mean(values)) for code, values in shifts[n].items()}
        measured.setdefault(0, 0.0)
        if max(measured) != count - 1:
            raise ValueError(f"weight {n} is not measured at its top code {count - 1}")
        codes = sorted(measured)
        tables.append([float(v) for v in np.interp(np.arange(count), codes, [measured[c] for c in codes])])
    additivity = 0.0
    for pattern, weights, shift in combined:
        expected = sum(tables[n][weights[n]] for n in range(3) if pattern[n])
        additivity = max(additivity, abs(shift - expected))
    return latency, tables, additivity, phase


# STEP RESPONSE


def thevenin(v_port, i_port, ohms):
    """Open-circuit voltage behind a series resistance that gives this port voltage and current."""
    v_port = _finite(v_port, "port voltage")
    i_port = _finite(i_port, "port current")
    if v_port.shape != i_port.shape:
        raise ValueError("port voltage and current differ in length")
    if not ohms > 0:
        raise ValueError(f"source resistance {ohms} not positive")
    return v_port + ohms * i_port


def crossing_time(time, value, level, direction):
    """First time value crosses level in the given direction (+1 up, -1 down), linearly interpolated."""
    time = _finite(time, "time")
    value = _finite(value, "value")
    above = value > level
    index = np.flatnonzero(above[1:] != above[:-1])
    index = index[above[index + 1] == (direction > 0)]
    if index.size == 0:
        raise ValueError(f"no {'rising' if direction > 0 else 'falling'} crossing of {level}")
    k = index[0]
    return float(time[k] + (level - value[k]) * (time[k + 1] - time[k]) / (value[k + 1] - value[k]))


def normalise_step(time, far_end, origin, level_step, length, grid=STEP_GRID):
    """Far-end response to one driver level step, per volt of step, from time zero at origin.

    far_end must start at rest (zero) and the step is level_step volts of pad level (signed, so a
    falling step of -0.5 V and its far end of -0.2 V give +0.4). The result is on a uniform grid of
    length seconds.
    """
    time = _finite(time, "time")
    far_end = _finite(far_end, "far end")
    if time.shape != far_end.shape or np.any(np.diff(time) <= 0):
        raise ValueError("far end needs rising times of its own length")
    if not (math.isfinite(level_step) and level_step != 0):
        raise ValueError(f"level step {level_step} is zero or not finite")
    if origin < time[0] or origin + length > time[-1] + grid / 2:
        raise ValueError("the record does not cover the step response asked for")
    grid_time = np.arange(0.0, length + grid / 2, grid)
    return grid_time, np.interp(origin + grid_time, time, far_end) / level_step


def common_final(rise, fall, tolerance=0.01):
    """Rising and falling responses scaled to the mean of their final values.

    A bit stream's falling steps balance its rising ones, so any difference between the two final
    values adds up over the steps within the record into an offset that the circuit does not make.
    A difference beyond tolerance (of the final value) is an error of the record, not rounding.
    """
    rise, fall = _finite(rise, "rise"), _finite(fall, "fall")
    if rise[-1] <= 0 or fall[-1] <= 0:
        raise ValueError("step responses must settle above zero")
    final = 0.5 * (rise[-1] + fall[-1])
    if abs(rise[-1] - fall[-1]) > tolerance * final:
        raise ValueError(f"rising and falling responses settle {abs(rise[-1] - fall[-1]) / final:.3g} apart")
    return rise * final / rise[-1], fall * final / fall[-1]


def write_step(path, time, rise, fall, lines=()):
    time = _finite(time, "time")
    rise, fall = _finite(rise, "rise"), _finite(fall, "fall")
    if not (time.shape == rise.shape == fall.shape) or time[0] != 0:
        raise ValueError("step response needs equal columns from time zero")
    if np.max(np.abs(np.diff(time) - (time[1] - time[0]))) > 1e-6 * (time[1] - time[0]):
        raise ValueError("step response times are not equally spaced")
    with open(path, "w") as handle:
        for line in lines:
            handle.write(f"# {line}\n")
        handle.write("# time_s rise fall, far-end volts per volt of pad level step\n")
        for t, r, f in zip(time, rise, fall):
            handle.write(f"{t:.6e} {r:.8e} {f:.8e}\n")


def read_step(path):
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.split("#", 1)[0].split()
            if not text:
                continue
            if len(text) != 3:
                raise ValueError(f"{path}:{number}: expected time, rise and fall")
            try:
                rows.append([float(word) for word in text])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value is not finite")
    step = data[1, 0] - data[0, 0]
    if data[0, 0] != 0 or step <= 0 or np.max(np.abs(np.diff(data[:, 0]) - step)) > 1e-6 * step:
        raise ValueError(f"{path}: rows must start at time zero and be equally spaced")
    return data[:, 0], data[:, 1], data[:, 2]


# PARAMETER FILE


def write_params(path, values, lines=()):
    """Parameter file of lane_model. values holds the scalars, step_file, latency {(rising, TCK
    pattern): seconds}, weights (three per-code lists), z_up and z_down (CODES ohms each) and levels
    {deemph: (transition[CODES], steady[CODES])}."""
    for name in SCALARS:
        _finite([values[name]], name)
    latency = values["latency"]
    if sorted(latency) != [(d, p) for d in (0, 1) for p in range(PATTERNS)]:
        raise ValueError("latency needs both directions at every TCK pattern")
    _finite(list(latency.values()), "latency")
    for n, count in enumerate(WEIGHT_CODES):
        if len(values["weights"][n]) != count:
            raise ValueError(f"weight {n} needs {count} codes")
        _finite(values["weights"][n], f"weight {n}")
    for name in ("z_up", "z_down"):
        if len(values[name]) != CODES or np.any(_finite(values[name], name) <= 0):
            raise ValueError(f"{name} needs {CODES} positive values")
    if not values["levels"]:
        raise ValueError("no driver levels")
    for deemph, (transition, steady) in values["levels"].items():
        if not 0 <= deemph <= 7 or len(transition) != CODES or len(steady) != CODES:
            raise ValueError(f"levels of deemph {deemph} need {CODES} codes")
        _finite(transition, "transition level")
        _finite(steady, "steady level")
    step_file = str(values["step_file"])
    if not step_file or any(ch.isspace() for ch in step_file):
        raise ValueError(f"step file name {step_file!r} is empty or holds a space")
    with open(path, "w") as handle:
        for line in lines:
            handle.write(f"# {line}\n")
        for name in SCALARS:
            handle.write(f"{name} {values[name]:.6e}\n")
        handle.write(f"step_file {step_file}\n")
        handle.write("# latency rising tck seconds (tck = TCK[0] + 2 TCK[1] + 4 TCK[2])\n")
        for (direction, pattern), delay in sorted(latency.items()):
            handle.write(f"latency {direction} {pattern} {delay:.6e}\n")
        handle.write("# weight n code seconds\n")
        for n, table in enumerate(values["weights"]):
            for code, delay in enumerate(table):
                handle.write(f"weight {n} {code} {delay:.6e}\n")
        handle.write("# z code pull-up_ohm pull-down_ohm\n")
        for code in range(CODES):
            handle.write(f"z {code} {values['z_up'][code]:.5f} {values['z_down'][code]:.5f}\n")
        handle.write("# level deemph code transition_v steady_v\n")
        for deemph in sorted(values["levels"]):
            transition, steady = values["levels"][deemph]
            for code in range(CODES):
                handle.write(f"level {deemph} {code} {transition[code]:.6f} {steady[code]:.6f}\n")


def read_params(path):
    values = {"latency": {}, "weights": [[None] * count for count in WEIGHT_CODES], "z_up": [None] * CODES,
              "z_down": [None] * CODES, "levels": {}}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split("#", 1)[0].split()
            if not words:
                continue
            key, rest = words[0], words[1:]
            try:
                if key in SCALARS and len(rest) == 1:
                    values[key] = float(rest[0])
                elif key == "step_file" and len(rest) == 1:
                    values[key] = rest[0]
                elif key == "latency" and len(rest) == 3:
                    direction, pattern = int(rest[0]), int(rest[1])
                    if direction not in (0, 1) or not 0 <= pattern < PATTERNS:
                        raise ValueError
                    values["latency"][direction, pattern] = float(rest[2])
                elif key == "weight" and len(rest) == 3:
                    values["weights"][int(rest[0])][int(rest[1])] = float(rest[2])
                elif key == "z" and len(rest) == 3:
                    code = int(rest[0])
                    values["z_up"][code], values["z_down"][code] = float(rest[1]), float(rest[2])
                elif key == "level" and len(rest) == 4:
                    deemph, code = int(rest[0]), int(rest[1])
                    table = values["levels"].setdefault(deemph, ([None] * CODES, [None] * CODES))
                    table[0][code], table[1][code] = float(rest[2]), float(rest[3])
                else:
                    raise ValueError
            except (ValueError, IndexError):
                raise ValueError(f"{path}:{number}: unreadable line {line.strip()!r}") from None
    missing = [name for name in SCALARS + ("step_file",) if name not in values]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    if len(values["latency"]) != 2 * PATTERNS:
        raise ValueError(f"{path}: latency incomplete")
    for name in ("weights", "z_up", "z_down"):
        flat = sum(values[name], []) if name == "weights" else values[name]
        if any(value is None for value in flat):
            raise ValueError(f"{path}: {name} incomplete")
    for deemph, table in values["levels"].items():
        if any(value is None for value in table[0] + table[1]):
            raise ValueError(f"{path}: levels of deemph {deemph} incomplete")
    values["step_path"] = os.path.join(os.path.dirname(path), values["step_file"])
    return values
