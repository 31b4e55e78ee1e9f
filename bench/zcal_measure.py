import math
import re

K = 60
RAIL_CODES = (0, 127)
LEGS = (0, 1)  # 0 pull-up (CAL_UP), 1 pull-down (CAL_DOWN)
STATE_TRAIN = 3

SEARCH = re.compile(r"^zcal search leg=([01]) swap=([01]) code=(\d+)$")
RAIL = re.compile(r"^zcal rail leg=([01]) swap=([01]) code=(\d+)$")
KEPT = re.compile(r"^zcal kept leg=([01]) code=(\d+)$")
END = re.compile(r"^zcal end state=(\d+) zp=(\d+) zn=(\d+) rail=([01]) timeout=([01])$")


class CalibrationError(RuntimeError):
    pass


def parse_calibration(text):
    """Searched and kept codes from the logic's report lines in an ngspice log.

    Returns {"c0": {leg: code}, "c1": {leg: code}, "kept": {leg: code}}. A search on a rail, cal_error,
    a time-out, an end state other than TRAIN, a missing or garbled line raise CalibrationError."""
    c0, c1, kept, ends = {}, {}, {}, []
    for raw in text.splitlines():
        line = raw.strip()
        if not line.startswith("zcal "):
            continue
        if match := SEARCH.match(line):
            leg, swap, code = map(int, match.groups())
            found = c1 if swap else c0
            if leg in found:
                raise CalibrationError(f"second search result for leg {leg}, swap {swap}: {line}")
            found[leg] = code
        elif match := RAIL.match(line):
            leg, swap, code = map(int, match.groups())
            raise CalibrationError(f"{leg_name(leg)} search with cal_swap = {swap} ended on rail code {code}")
        elif match := KEPT.match(line):
            leg, code = map(int, match.groups())
            kept[leg] = code
        elif match := END.match(line):
            ends.append(tuple(map(int, match.groups())))
        else:
            raise CalibrationError(f"unreadable logic line: {line[:80]}")

    if not ends:
        raise CalibrationError("calibration did not end within the run")
    state, zp, zn, cal_error, timeout = ends[-1]
    if cal_error or timeout or state != STATE_TRAIN:
        raise CalibrationError(f"calibration ended in state {state} with cal_error {cal_error}, timeout {timeout}")
    for leg in LEGS:
        for name, table in (("c0", c0), ("c1", c1), ("kept", kept)):
            if leg not in table:
                raise CalibrationError(f"no {name} code for the {leg_name(leg)} leg")
            if not 0 <= table[leg] <= 127:
                raise CalibrationError(f"{name} code {table[leg]} of the {leg_name(leg)} leg outside 0..127")
        for name, table in (("c0", c0), ("c1", c1)):
            if table[leg] in RAIL_CODES:
                raise CalibrationError(f"{leg_name(leg)} search {name} ended on rail code {table[leg]}")
    if (zp, zn) != (kept[0], kept[1]):
        raise CalibrationError(f"ZCODE holds {zp}, {zn} against kept codes {kept[0]}, {kept[1]}")
    return {"c0": c0, "c1": c1, "kept": kept}


def leg_name(leg):
    return "pull-down" if leg else "pull-up"


def geometric_code(first, second, k=K):
    """Kept code of two swapped searches: the geometric mean in conductance, rounded."""
    return round(math.sqrt((k + first) * (k + second))) - k


# OFFSET BISECTION

def bisect(intervals, decisions):
    """Halve each (low, high) interval of input voltage by the decision taken at its middle.

    A decision is True when the comparator said inp > inn. The trip point stays inside its interval."""
    if len(intervals) != len(decisions):
        raise ValueError(f"{len(decisions)} decisions for {len(intervals)} intervals")
    narrowed = []
    for (low, high), decision in zip(intervals, decisions):
        if not low < high:
            raise ValueError(f"empty interval {low}, {high}")
        if decision is None:
            raise ValueError("missing decision")
        middle = (low + high) / 2
        narrowed.append((low, middle) if decision else (middle, high))
    return narrowed


def decision(outp, outn, vdd):
    """Comparator decision from its two outputs: True for outp high. Outputs that do not sit on
    opposite sides of vdd/2 by a tenth of vdd are no decision, and raise."""
    if abs(outp - outn) < 0.1 * vdd or (outp > vdd / 2) == (outn > vdd / 2):
        raise ValueError(f"no clean decision: outp {outp:.4f} V, outn {outn:.4f} V")
    return outp > outn


def check_ends(low_decisions, high_decisions):
    """The comparator must say inn wins at the low end of the range and inp wins at the high end."""
    for index, (low, high) in enumerate(zip(low_decisions, high_decisions)):
        if low or not high:
            raise ValueError(f"comparator {index} gives {int(low)} at the low end and {int(high)} at the high end")


# ROOM TO THE RAIL CODES

def room_to_rails(signal_code0, signal_code127, offset):
    """Bridge signal left beyond the input offset at each rail code, in volts.

    Signals are v(inp) - v(inn) with cal_swap = 0, positive when the leg is too strong, so code 0 must
    read below -|offset| and code 127 above +|offset|."""
    return -signal_code0 - abs(offset), signal_code127 - abs(offset)


def least(values):
    if not values:
        raise ValueError("no values")
    return min(values)


def greatest(values):
    if not values:
        raise ValueError("no values")
    return max(values)


# LEG IMPEDANCE AT THE KEPT CODES

def impedance_extremes(kept_by_seed, z_up, z_down):
    """Least and greatest leg impedance over the seeds, pull-up at its kept code and pull-down at its."""
    if not kept_by_seed:
        raise ValueError("no seeds")
    values = []
    for kept in kept_by_seed:
        values += [z_up[kept[0]], z_down[kept[1]]]
    return min(values), max(values)
