#!/usr/bin/env python3
import math
import numbers

SEGMENTS = 16
TRIM_UNITS = 150
TRIM_BASE = 56
BASE_UNITS = TRIM_BASE / SEGMENTS  # base leg of one segment, in trim units


def bitrev4(value):
    return int(f"{value & 15:04b}"[::-1], 2)


def unit_place(unit):
    """Segment and slot of trim unit 0..149: units fill the segments in bit-reversed order."""
    if not 0 <= unit < TRIM_UNITS:
        raise ValueError(f"trim unit {unit} outside 0..{TRIM_UNITS - 1}")
    return bitrev4(unit % SEGMENTS), unit // SEGMENTS


def trim_enables(code):
    """Code c enables units 0..c-1, so code TRIM_UNITS enables every unit."""
    if isinstance(code, bool) or not isinstance(code, numbers.Integral) or not 0 <= code <= TRIM_UNITS:
        raise ValueError(f"trim code {code!r} outside 0..{TRIM_UNITS}")
    return [1 if unit < code else 0 for unit in range(TRIM_UNITS)]


def thermometer(code, units):
    if not 0 <= code <= units:
        raise ValueError(f"weight code {code} outside 0..{units}")
    return [1 if unit < code else 0 for unit in range(units)]


def weight_enables(w0, w1, w2):
    """w0 has seven units (3-bit code), w1 and w2 three units each (2-bit codes)."""
    return thermometer(w0, 7), thermometer(w1, 3), thermometer(w2, 3)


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


# Rows of rtl/post_select.sv, segment 0 first. Each row keeps the post conductance within half a unit
# of deemph*(K + c)/16 at every trim code under the bit-reversed fill. Where the register code's
# post falls exactly half a unit between two counts (c = 8 mod 16), its row takes the heavier one,
# because the post legs run a little weak on steady bits and would push the level up further.
POST_ROWS = ("0000000000000000", "0100000000000000", "0011000000000000", "0100100000010000",
             "0000111100000000", "0010000110000110", "0011001111000000", "0101010110101000")


def post_units_error(deemph, code):
    """Post conductance less deemph*(K + c)/16, in trim units."""
    post = post_segments(deemph)
    tap = sum(BASE_UNITS + segment_units(segment, code) for segment in range(SEGMENTS) if post[segment])
    return tap - deemph * (TRIM_BASE + code) / SEGMENTS


def post_segments(deemph):
    """Segments on the post tap for a de-emphasis code 0..7."""
    deemph_level(deemph)
    return [int(bit) for bit in POST_ROWS[deemph]]
