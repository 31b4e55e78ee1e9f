#!/usr/bin/env python3
"""Register codes to the static enable lines of the 2:1 stage and the driver."""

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


def post_segments(deemph):
    """Segments on the post tap for a de-emphasis code 0..7."""
    if not 0 <= deemph <= 7:
        raise ValueError(f"deemph code {deemph} outside 0..7")
    picked = []
    for rank in range(SEGMENTS):
        if int((rank + 1) * deemph / SEGMENTS + 0.5) > int(rank * deemph / SEGMENTS + 0.5):
            picked.append(bitrev4(rank))
    return [1 if segment in picked else 0 for segment in range(SEGMENTS)]
