PERIOD = 127
SEED = 0x7F


def bits(n, state=SEED):
    """First n transmitted bits (list of 0 and 1) of the PRBS7 that starts from the 7-bit state."""
    if n < 0:
        raise ValueError(f"bit count {n} is negative")
    if not 0 < state <= 0x7F:
        raise ValueError(f"PRBS7 state {state:#x} outside 0x01..0x7f")
    out = []
    for _ in range(n):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        out.append(bit)
    return out


def words16(n, state=SEED):
    """First n 16-bit words, the first transmitted bit of each in bit 0."""
    stream = bits(16 * n, state)
    return [sum(bit << k for k, bit in enumerate(stream[16 * index:16 * index + 16])) for index in range(n)]
