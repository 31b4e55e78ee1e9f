import numpy as np
import pytest

from bench.pe2to1_measure import (UI, best_offset, bit_errors, crossings, edge_delays, step_extremes, steps,
                                  tck0_split,
                                  tck)

VDD = 0.7
LEVEL = VDD / 2


def serial(bits, delays, rise=10e-12, step=0.25e-12):
    """A ramp-edged waveform whose edge j is centred at j * UI + delays[j]."""
    time = np.arange(-UI, (len(bits) + 2) * UI, step)
    volts = np.full(time.shape, bits[0] * VDD)
    for j in range(1, len(bits)):
        if bits[j] == bits[j - 1]:
            continue
        centre = j * UI + delays[j]
        ramp = np.clip((time - centre) / rise + 0.5, 0, 1)
        change = (bits[j] - bits[j - 1]) * VDD
        volts = np.where(time >= centre - rise / 2, bits[j - 1] * VDD + change * ramp, volts)
    return time, volts


BITS = [0, 0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 0]
NOMINAL = np.arange(len(BITS)) * UI


def test_crossings_times_and_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    volts = np.array([0.0, 0.7, 0.7, 0.0, 0.0])
    times, directions = crossings(time, volts, 0.35)
    assert times == pytest.approx([0.5, 2.5])
    assert list(directions) == [1, -1]


def test_crossings_rejects_garbled_input():
    with pytest.raises(ValueError):
        crossings([0.0, 1.0], [0.0, np.nan], 0.35)
    with pytest.raises(ValueError):
        crossings([0.0, 0.0, 1.0], [0.0, 0.7, 0.0], 0.35)
    with pytest.raises(ValueError):
        crossings([0.0, 1.0, 2.0], [0.0, 0.7], 0.35)


def test_edge_delays_known_answer():
    delays = {j: (20 + 3 * j) * 1e-12 for j in range(len(BITS))}
    time, volts = serial(BITS, delays)
    offset, errors = best_offset(time, volts, BITS, NOMINAL, LEVEL, 1)
    assert errors == 0
    found, faults = edge_delays(time, volts, BITS, NOMINAL, offset, LEVEL, 1)
    assert faults == 0
    edges = [j for j in range(1, len(BITS)) if BITS[j] != BITS[j - 1]]
    assert sorted(found) == edges
    for j in edges:
        assert found[j] == pytest.approx(delays[j], abs=0.05e-12)


def test_edge_delays_rising_and_falling_kept_apart():
    delays = {j: (30e-12 if BITS[j] else 40e-12) for j in range(len(BITS))}
    time, volts = serial(BITS, delays)
    offset, _ = best_offset(time, volts, BITS, NOMINAL, LEVEL, 1)
    found, _ = edge_delays(time, volts, BITS, NOMINAL, offset, LEVEL, 1)
    for j, value in found.items():
        assert value == pytest.approx(30e-12 if BITS[j] else 40e-12, abs=0.05e-12)


def test_wrong_bit_and_glitch_are_counted():
    delays = {j: 25e-12 for j in range(len(BITS))}
    wrong = list(BITS)
    wrong[7] = 1
    time, volts = serial(wrong, delays)
    offset, errors = best_offset(time, volts, BITS, NOMINAL, LEVEL, 1)
    assert errors == 1
    assert bit_errors(time, volts, BITS, NOMINAL, offset, LEVEL, 1) == 1
    _, faults = edge_delays(time, volts, BITS, NOMINAL, offset, LEVEL, 1)
    assert faults == 2


def test_tck_table():
    assert tck([0, 0, 0, 0, 1], 4) == (0, 0, 0)
    assert tck([1, 1, 1, 0, 1], 4) == (1, 1, 1)
    assert tck([0, 1, 0, 1, 0], 4) == (1, 0, 1)
    assert tck([1, 0, 0, 1, 0], 4) == (1, 1, 0)
    assert tck([1, 1, 1, 1, 1], 4) == (0, 0, 0)
    with pytest.raises(ValueError):
        tck([0, 1, 0], 2)


# LAUNCH BY TCK[0]
SPLIT_BITS = [int(b) for b in "0101110001000011110110100110010"]


def split_delays(rise, fall):
    """Edges of SPLIT_BITS at 100 ps, those with TCK[0] set moved by rise or fall."""
    delays = {}
    for j in range(4, len(SPLIT_BITS)):
        if SPLIT_BITS[j] != SPLIT_BITS[j - 1]:
            moved = tck(SPLIT_BITS, j)[0] * (rise if SPLIT_BITS[j] else fall)
            delays[j] = 100e-12 + moved
    return delays


@pytest.mark.parametrize("rise, fall", [(-2.2e-12, -0.6e-12), (1.0e-12, -3.0e-12)])
def test_tck0_split_known_answer_by_direction(rise, fall):
    split = tck0_split(split_delays(rise, fall), SPLIT_BITS)
    assert split["rise"] == pytest.approx(rise, abs=1e-16)
    assert split["fall"] == pytest.approx(fall, abs=1e-16)


def test_tck0_split_ignores_edges_before_first():
    delays = split_delays(-2.0e-12, -1.0e-12)
    early = min(delays)
    delays[early] += 50e-12
    split = tck0_split(delays, SPLIT_BITS, early + 1)
    assert split == pytest.approx({"rise": -2.0e-12, "fall": -1.0e-12}, abs=1e-16)


def test_tck0_split_rejects_missing_or_garbled_edges():
    delays = split_delays(-2.0e-12, -1.0e-12)
    no_marked_rise = {j: d for j, d in delays.items() if not (SPLIT_BITS[j] and tck(SPLIT_BITS, j)[0])}
    with pytest.raises(ValueError):
        tck0_split(no_marked_rise, SPLIT_BITS)
    with pytest.raises(ValueError):
        tck0_split({**delays, min(delays): np.nan}, SPLIT_BITS)
    held = next(j for j in range(4, len(SPLIT_BITS)) if SPLIT_BITS[j] == SPLIT_BITS[j - 1])
    with pytest.raises(ValueError):
        tck0_split({**delays, held: 100e-12}, SPLIT_BITS)
    with pytest.raises(ValueError):
        tck0_split({}, SPLIT_BITS)


def test_steps_sign_and_size():
    assert list(steps([0.0, 1.0e-12, 3.0e-12])) == pytest.approx([1.0e-12, 2.0e-12])
    assert list(steps([3.0e-12, 1.0e-12])) == pytest.approx([-2.0e-12])
    with pytest.raises(ValueError):
        steps([1.0e-12])


def test_step_extremes_either_order():
    rising = [[0.0, 0.0], [1.0, 1.5], [3.0, 2.5]]
    assert step_extremes(rising) == pytest.approx((2.0, 1.0))
    swapped = [[0.0, 0.0], [2.0, 1.0], [3.0, 2.5]]
    assert step_extremes(swapped) == pytest.approx((2.0, 1.0))
    assert step_extremes([[0.0, 0.0], [-0.5, 1.0]]) == pytest.approx((1.0, -0.5))
    with pytest.raises(ValueError):
        step_extremes([[0.0, 0.0], [np.nan, 1.0]])
    with pytest.raises(ValueError):
        step_extremes([[0.0, 0.0]])
