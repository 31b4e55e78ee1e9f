import math
import re

ROW = re.compile(r"^@ (.*)$")
VALUE = re.compile(r"^(\S+)\s+=\s+(\S+)$")


def parse_points(text):
    """Rows of a deck that marks each point with a line '@ key=value ...' followed by ngspice prints."""
    points, current = [], None
    for line in text.splitlines():
        line = line.strip()
        mark = ROW.match(line)
        if mark:
            current = dict(item.split("=") for item in mark.group(1).split())
            points.append(current)
            continue
        value = VALUE.match(line)
        if value and current is not None:
            current[value.group(1)] = float(value.group(2))
    if not points:
        raise ValueError("no marked points in the simulator output")
    return points


# Warnings such as "singular matrix" or "gmin stepping failed" are left out, since ngspice goes on to
# its next method and may succeed. A run that fails in the end prints an error or an abort.
FAILURES = ("error", "aborted", "interrupted", "timestep too small", "iteration limit")


def check_log(text, returncode, name="ngspice"):
    """Raise when an ngspice run failed: a non-zero exit or a failure line, since an aborted run can exit 0."""
    if returncode != 0:
        raise RuntimeError(f"{name}: ngspice exited with {returncode}")
    for line in text.splitlines():
        lowered = line.lower()
        if any(marker in lowered for marker in FAILURES):
            raise RuntimeError(f"{name}: {line.strip()}")


def leg_impedance(vdd, v_high, v_low, load):
    """Pull-up and pull-down impedance of one side each, from the two pad voltages across the load."""
    current = (v_high - v_low) / load
    if current <= 0 or not 0 < v_low < v_high < vdd:
        raise ValueError(f"pad voltages {v_high}, {v_low} do not drive the load from a {vdd} V supply")
    return (vdd - v_high) / current, v_low / current


def max_step_pct(values):
    """Largest change between neighbouring codes, in percent of the lower code's value."""
    if len(values) < 2:
        raise ValueError("a step needs two codes")
    return max(abs(b - a) / a * 100 for a, b in zip(values, values[1:]))


def nearest_code(values, target):
    if not values:
        raise ValueError("no codes")
    return min(range(len(values)), key=lambda code: (abs(values[code] - target), code))


def trim_reach_pct(values, centre):
    """Impedance reach of the trim above and below the centre code, in percent of the centre impedance.

    values runs from code 0 (highest impedance) to the last code."""
    if not 0 <= centre < len(values) or len(values) < 2:
        raise ValueError(f"centre code {centre} outside 0..{len(values) - 1}")
    if min(values) <= 0:
        raise ValueError("impedances must be positive")
    middle = values[centre]
    return (values[0] - middle) / middle * 100, (middle - values[-1]) / middle * 100


def main_post(v_transition, v_steady, v_reference):
    """Main and post cursor levels, as fractions of the deemph-0 level."""
    if v_reference <= 0 or v_transition <= 0:
        raise ValueError("reference and transition levels must be positive differential voltages")
    return (v_transition + v_steady) / 2 / v_reference, (v_transition - v_steady) / 2 / v_reference


def level_error_db(v_steady, v_transition, deemph):
    """Non-transition level against (16 - 2*deemph)/16, in dB."""
    if not 0 <= deemph <= 7:
        raise ValueError(f"deemph {deemph} outside 0..7")
    if v_transition <= 0 or v_steady <= 0:
        raise ValueError("levels must be positive differential voltages")
    return 20 * math.log10(v_steady / v_transition / ((16 - 2 * deemph) / 16))


def worst(values):
    """The value of largest magnitude, sign kept."""
    if not values:
        raise ValueError("no values")
    return max(values, key=abs)


def sample(times, values, at):
    """Linear interpolation of a waveform at one time."""
    if not times[0] <= at <= times[-1]:
        raise ValueError(f"time {at} outside the waveform")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= at:
            low = middle
        else:
            high = middle
    if times[high] == times[low]:
        return values[low]
    return values[low] + (values[high] - values[low]) * (at - times[low]) / (times[high] - times[low])


def bit_levels(times, values, bits, first_centre, ui):
    """Mean differential level at bit centres, split by transition bits and steady bits and by value.

    Returns swing (mean of ones less mean of zeros) for transition bits and for steady bits."""
    groups = {(True, 1): [], (True, 0): [], (False, 1): [], (False, 0): []}
    for index in range(1, len(bits)):
        level = sample(times, values, first_centre + index * ui)
        groups[bits[index] != bits[index - 1], bits[index]].append(level)
    if any(not group for group in groups.values()):
        raise ValueError("pattern needs transition and steady bits of both values")
    mean = {key: sum(group) / len(group) for key, group in groups.items()}
    return mean[True, 1] - mean[True, 0], mean[False, 1] - mean[False, 0]


def crossings(times, values, level):
    """Times where the waveform crosses a level, with direction (+1 rising, -1 falling)."""
    found = []
    for index in range(1, len(times)):
        a, b = values[index - 1] - level, values[index] - level
        if a < 0 <= b or a >= 0 > b:
            t = times[index - 1] + (times[index] - times[index - 1]) * a / (a - b)
            found.append((t, 1 if b > a else -1))
    return found


def edge_times(times, values, half_swing, start=0.0):
    """Mean 20-80% rise and fall times of a differential waveform that swings about zero by +-half_swing."""
    if half_swing <= 0:
        raise ValueError("half swing must be positive")
    low = [c for c in crossings(times, values, -0.6 * half_swing) if c[0] >= start]
    high = [c for c in crossings(times, values, 0.6 * half_swing) if c[0] >= start]
    rises, falls = [], []
    for t, direction in low:
        if direction == 1:
            after = [c for c in high if c[0] > t]
            if after and after[0][1] == 1:
                rises.append(after[0][0] - t)
    for t, direction in high:
        if direction == -1:
            after = [c for c in low if c[0] > t]
            if after and after[0][1] == -1:
                falls.append(after[0][0] - t)
    if not rises or not falls:
        raise ValueError("no full rising and falling edges")
    return sum(rises) / len(rises), sum(falls) / len(falls)


def energy_per_bit(vdd, times, current, ui):
    """VDD times the mean supply current over the window, times one UI."""
    if len(times) < 2 or times[-1] <= times[0]:
        raise ValueError("empty window")
    charge = sum((times[i] - times[i - 1]) * (current[i] + current[i - 1]) / 2 for i in range(1, len(times)))
    return vdd * charge / (times[-1] - times[0]) * ui


def latency(times, values, ui, start=0.0):
    """Delay of the zero crossings after the UI grid, as a circular mean over the crossings after start."""
    phases = [(t % ui) / ui * 2 * math.pi for t, _ in crossings(times, values, 0.0) if t >= start]
    if not phases:
        raise ValueError("no zero crossings")
    x = sum(math.cos(p) for p in phases)
    y = sum(math.sin(p) for p in phases)
    if math.hypot(x, y) < 0.5 * len(phases):
        raise ValueError("crossings are not locked to the UI grid")
    return (math.atan2(y, x) % (2 * math.pi)) / (2 * math.pi) * ui


def first_centre(times, values, bits, start, delay, ui, reach=3):
    """Centre of bits[0] for a delay known only modulo one UI: the whole-UI shift that gives the largest
    transition swing wins."""
    best, best_swing = None, None
    for shift in range(reach):
        centre = start + delay + ui / 2 + shift * ui
        usable = bits[:len(bits) - reach]
        try:
            swing = bit_levels(times, values, usable, centre, ui)[0]
        except ValueError:
            continue
        if best_swing is None or swing > best_swing:
            best, best_swing = centre, swing
    if best is None or best_swing <= 0:
        raise ValueError("no bit alignment gives a positive swing")
    return best


def subcircuits(text):
    """Body lines of every .subckt in a SPICE text, by lower-case name, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    blocks, name = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1].lower()
            blocks[name] = []
        elif keyword == ".ends":
            name = None
        elif name is not None:
            blocks[name].append(words)
    return blocks


def device_count(text, top):
    """Transistors (N), resistors (R) and capacitors (C) of one subcircuit, its instances flattened."""
    blocks = subcircuits(text)
    totals = {}

    def walk(name):
        if name not in blocks:
            raise ValueError(f"subcircuit {name} not defined")
        if name not in totals:
            count = {"N": 0, "R": 0, "C": 0}
            for words in blocks[name]:
                kind = words[0][0].upper()
                if kind == "X":
                    child = [w for w in words[1:] if "=" not in w][-1].lower()
                    for key, value in walk(child).items():
                        count[key] += value
                elif kind in count:
                    count[kind] += 1
            totals[name] = count
        return totals[name]

    return dict(walk(top.lower()))
