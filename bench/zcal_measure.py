import math
import re

TRIM_UNITS = 150             # N, the top code
K = 56                       # base units of a side
SEARCH_BITS = 8
LEGS = (0, 1)  # 0 pull-up (CAL_UP), 1 pull-down (CAL_DOWN)
STATE_TRAIN = 3

SEARCH = re.compile(r"^zcal search leg=([01]) swap=([01]) code=(\d+)$")
RAIL = re.compile(r"^zcal rail leg=([01]) swap=([01]) code=(\d+)$")
KEPT = re.compile(r"^zcal kept leg=([01]) code=(\d+)$")
END = re.compile(r"^zcal end state=(\d+) zp=(\d+) zn=(\d+) rail=([01]) timeout=([01])$")


class CalibrationError(RuntimeError):
    pass


STATE_ERROR = 6


def parse_calibration(text):
    """Searched and kept codes from the logic's report lines in an ngspice log.

    Returns {"c0": {leg: code}, "c1": {leg: code}, "kept": {leg: code}, "rail": None or
    {"leg", "swap", "code"}}. A search that ends on a rail stops the calibration in ERROR with cal_error,
    and then only the legs before it are kept. A time-out, an end state that does not fit the lines
    before it, a missing or garbled line raise CalibrationError."""
    c0, c1, kept, ends, rails = {}, {}, {}, [], []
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
            rails.append({"leg": leg, "swap": swap, "code": code})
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
    if timeout:
        raise CalibrationError(f"calibration timed out in state {state}")
    if len(rails) > 1:
        raise CalibrationError(f"{len(rails)} searches ended on a rail in one calibration")
    rail = rails[0] if rails else None
    if rail is not None:
        if not on_rail(rail["code"]) or rail["code"] >= 1 << SEARCH_BITS:
            raise CalibrationError(f"rail line with code {rail['code']}")
        if state != STATE_ERROR or not cal_error:
            raise CalibrationError(f"{leg_name(rail['leg'])} search with cal_swap = {rail['swap']} ended on rail code "
                                   f"{rail['code']} but the run ended in state {state} with cal_error {cal_error}")
        done = [leg for leg in LEGS if leg < rail["leg"]]
    else:
        if cal_error or state != STATE_TRAIN:
            raise CalibrationError(f"calibration ended in state {state} with cal_error {cal_error}, timeout {timeout}")
        done = list(LEGS)
    for leg in done:
        for name, table in (("c0", c0), ("c1", c1), ("kept", kept)):
            if leg not in table:
                raise CalibrationError(f"no {name} code for the {leg_name(leg)} leg")
            if not 0 <= table[leg] <= TRIM_UNITS:
                raise CalibrationError(f"{name} code {table[leg]} of the {leg_name(leg)} leg outside 0..{TRIM_UNITS}")
        for name, table in (("c0", c0), ("c1", c1)):
            if on_rail(table[leg]):
                raise CalibrationError(f"{leg_name(leg)} search {name} ended on rail code {table[leg]}")
        if kept[leg] != kept_code(c0[leg], c1[leg]):
            raise CalibrationError(f"kept code {kept[leg]} of the {leg_name(leg)} leg is not the midpoint mean "
                                   f"{kept_code(c0[leg], c1[leg])} of {c0[leg]} and {c1[leg]}")
    if any(leg not in done for leg in kept):
        raise CalibrationError("a kept code for a leg after the rail")
    if rail is None and (zp, zn) != (kept[0], kept[1]):
        raise CalibrationError(f"ZCODE holds {zp}, {zn} against kept codes {kept[0]}, {kept[1]}")
    return {"c0": c0, "c1": c1, "kept": kept, "rail": rail}


def on_rail(code):
    """A search that ends here sets cal_error. A search pinned high ends above N, where the legs sit at N."""
    return code == 0 or code >= TRIM_UNITS


def final_codes(result):
    """Code of each leg after a calibration: the kept code, or for the leg whose search ended on a rail,
    that rail code, with codes above N held at N as the legs are. A leg that was never searched has none."""
    codes = dict(result["kept"])
    if result["rail"] is not None:
        codes[result["rail"]["leg"]] = min(result["rail"]["code"], TRIM_UNITS)
    return codes


def leg_name(leg):
    return "pull-down" if leg else "pull-up"


def kept_code(first, second, k=K):
    """Kept code of two swapped searches: the geometric mean in conductance of their midpoints, since
    each search ends on the code just below balance."""
    root = math.isqrt((2 * (k + first) + 1) * (2 * (k + second) + 1))
    return ((root + 1) >> 1) - k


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
# A search ends on code 0 when code 1 still reads too strong, so the weak side is read at code 1.

def room_to_rails(signal_code1, signal_top, offset):
    """Bridge signal left beyond the input offset at code 1 and at the top code, in volts.

    Signals are v(inp) - v(inn) with cal_swap = 0, positive when the leg is too strong, so code 1 must
    read below -|offset| and the top code above +|offset|."""
    return -signal_code1 - abs(offset), signal_top - abs(offset)


def rail_signals(signal_code1, signal_top):
    """Bridge signal toward the side each end must read, in volts: negative where a rail code reads
    on the wrong side of balance."""
    return -signal_code1, signal_top


# SEARCH WITHOUT OFFSET

def search_end(signals):
    """Code on which a search by a comparator without offset ends, from the bridge signal at consecutive
    codes ({code: volts}, positive when the leg is too strong): the highest code that does not read too
    strong, or one below the lowest code when every code does. Signals must rise with the code."""
    if not signals:
        raise ValueError("no bridge signals")
    codes = sorted(signals)
    if codes != list(range(codes[0], codes[-1] + 1)):
        raise ValueError(f"codes {codes} are not consecutive")
    values = [signals[code] for code in codes]
    if not all(math.isfinite(value) for value in values):
        raise ValueError("bridge signal not a number")
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise ValueError(f"bridge signal does not rise with the code over {codes[0]} to {codes[-1]}")
    weak = [code for code, value in zip(codes, values) if value <= 0]
    return weak[-1] if weak else codes[0] - 1


# LEG AGAINST A REFERENCE LEG

def impedance_error_pct(z, z_reference):
    """Leg impedance against a reference leg, in percent: the pull-up at its CAL_UP drop against the same
    code at vdd/4, or a kept leg against the offset-free one."""
    if not (z > 0 and z_reference > 0):
        raise ValueError(f"leg impedances {z}, {z_reference} ohm")
    return (z / z_reference - 1) * 100


def largest_magnitude(values):
    """The value farthest from zero, with its sign."""
    if not values:
        raise ValueError("no values")
    return max(values, key=abs)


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
    """Least and greatest leg impedance over the seeds, each leg at its final code ({leg: code} a seed)."""
    if not kept_by_seed:
        raise ValueError("no seeds")
    values = []
    for kept in kept_by_seed:
        values += [(z_down if leg else z_up)[code] for leg, code in sorted(kept.items())]
    if not values:
        raise ValueError("no leg codes")
    return min(values), max(values)


# BLOCK DECISIONS

READ = re.compile(r"^(sense|ref|outp|outn)(\d+)\s*=\s*(\S+)")
READS = ("sense", "ref", "outp", "outn")


def parse_reads(text, count):
    """Reads of each step from the block bench's measures, {name: [volts of step 0, 1, ...]}.
    A missing, repeated or unreadable value raises ValueError."""
    found = {name: {} for name in READS}
    for raw in text.splitlines():
        match = READ.match(raw.strip())
        if not match:
            continue
        name, index, value = match.group(1), int(match.group(2)), match.group(3)
        try:
            volts = float(value)
        except ValueError:
            raise ValueError(f"unreadable value: {raw.strip()[:80]}") from None
        if not math.isfinite(volts):
            raise ValueError(f"unreadable value: {raw.strip()[:80]}")
        if index in found[name]:
            raise ValueError(f"second value of {name}{index}")
        found[name][index] = volts
    for name in READS:
        missing = [index for index in range(count) if index not in found[name]]
        if missing:
            raise ValueError(f"no {name} read for step {missing[0]}")
        if len(found[name]) != count:
            raise ValueError(f"{name} read for a step beyond the {count} of the run")
    return {name: [found[name][index] for index in range(count)] for name in READS}


def expected_output(too_strong, swap):
    """cmp_out that the logic must read: it takes cmp_out ^ cal_swap for a leg that is too strong."""
    return bool(too_strong) != bool(swap)


def wrong_decisions(outputs, expected, vdd):
    """Reads that are not the expected decision. outputs: (outp, outn) in volts a read, expected: True
    where outp must be high. A pair that is no clean decision counts as wrong."""
    if len(outputs) != len(expected):
        raise ValueError(f"{len(outputs)} reads for {len(expected)} expected decisions")
    if not outputs:
        raise ValueError("no decisions")
    wrong = 0
    for (outp, outn), want in zip(outputs, expected):
        if outp is None or outn is None or not (math.isfinite(outp) and math.isfinite(outn)):
            raise ValueError("missing comparator output")
        try:
            wrong += decision(outp, outn, vdd) != want
        except ValueError:
            wrong += 1
    return wrong


def least_signal(signals, too_strong):
    """Least bridge signal toward the side that each step must read, in volts. A signal is
    v(sense) - v(ref), positive when the searched leg is too strong, so a weak step counts it negated,
    and a code on the wrong side of balance gives a negative figure."""
    if len(signals) != len(too_strong):
        raise ValueError(f"{len(signals)} signals for {len(too_strong)} steps")
    return least([signal if strong else -signal for signal, strong in zip(signals, too_strong)])
