#!/usr/bin/env python3
import functools
import itertools
import math

SEGMENTS = 16
UNITS_PER_SEGMENT = 8
TRIM_UNITS = SEGMENTS * UNITS_PER_SEGMENT


def bitrev4(value):
    return int(f"{value & 15:04b}"[::-1], 2)


def unit_place(unit):
    """Segment and slot of trim unit 0..127: units fill the segments in bit-reversed order."""
    return bitrev4(unit % SEGMENTS), unit // SEGMENTS


def trim_enables(code):
    """Code c enables units 0..c-1."""
    if not 0 <= code < TRIM_UNITS:
        raise ValueError(f"trim code {code} outside 0..{TRIM_UNITS - 1}")
    return [1 if unit < code else 0 for unit in range(TRIM_UNITS)]


def thermometer(code, units):
    if not 0 <= code <= units:
        raise ValueError(f"weight code {code} outside 0..{units}")
    return [1 if unit < code else 0 for unit in range(units)]


def weight_enables(w0, w1, w2):
    """w0 has seven units (3-bit code), w1 and w2 three units each (2-bit codes)."""
    return thermometer(w0, 7), thermometer(w1, 3), thermometer(w2, 3)


BASE_UNITS = 3.75  # base leg of one segment, in trim units


def segment_units(segment, code):
    """Trim units enabled in one segment at trim code c."""
    if not 0 <= segment < SEGMENTS:
        raise ValueError(f"segment {segment} outside 0..{SEGMENTS - 1}")
    enables = trim_enables(code)
    return sum(enables[unit] for unit in range(TRIM_UNITS) if unit_place(unit)[0] == segment)


def deemph_level(deemph):
    if not 0 <= deemph <= 7:
        raise ValueError(f"deemph code {deemph} outside 0..7")
    return (SEGMENTS - 2 * deemph) / SEGMENTS


def level_error_db(post, code):
    """Non-transition level of the post segment list against (16 - 2*deemph)/16, with equal unit conductances."""
    if len(post) != SEGMENTS or any(bit not in (0, 1) for bit in post):
        raise ValueError("post select needs 16 bits")
    conductance = [BASE_UNITS + segment_units(segment, code) for segment in range(SEGMENTS)]
    total = sum(conductance)
    tap = sum(g for g, bit in zip(conductance, post) if bit)
    return 20 * math.log10((total - 2 * tap) / total / deemph_level(sum(post)))


@functools.lru_cache(maxsize=None)
def _post_ranks(deemph):
    # Segment conductance depends only on the fill rank bitrev4(segment), so the search runs over ranks.
    # For one fill remainder m = c mod 16 the error is largest at the lowest code c = m.
    ideal = deemph_level(deemph)
    worst = {}
    for remainder in range(1, SEGMENTS):
        for below in range(deemph + 1):
            errors = []
            for code in range(remainder, TRIM_UNITS, SEGMENTS):
                total = SEGMENTS * BASE_UNITS + code
                tap = deemph * (BASE_UNITS + code // SEGMENTS) + below
                ratio = (total - 2 * tap) / total / ideal
                errors.append(abs(20 * math.log10(ratio)) if ratio > 0 else math.inf)
            worst[remainder, below] = max(errors)
    best, best_key = (), None
    for ranks in itertools.combinations(range(SEGMENTS), deemph):
        counts = [sum(1 for rank in ranks if rank < remainder) for remainder in range(SEGMENTS)]
        costs = [worst[remainder, counts[remainder]] for remainder in range(1, SEGMENTS)]
        key = (round(max(costs), 9), round(sum(costs), 9))
        if best_key is None or key < best_key:
            best, best_key = ranks, key
    return best


def post_segments(deemph):
    """Segments on the post tap for a de-emphasis code 0..7, chosen for the least level error over all trim codes."""
    deemph_level(deemph)
    segments = {bitrev4(rank) for rank in _post_ranks(deemph)}
    return [1 if segment in segments else 0 for segment in range(SEGMENTS)]
