import numpy as np
import pytest

from bench.pe2to1_measure import (UI, best_offset, bit_errors, crossings, edge_delays, step_extremes, steps,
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
