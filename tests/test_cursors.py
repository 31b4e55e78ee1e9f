import numpy as np
import pytest

from dhape import prbs
from dhape.cursors import cursor_fit

PS = 1e-12


def crossings(bits, coefficients, direction=0.0, parity=0.0, start=8):
    indices = [j for j in range(start, len(bits)) if bits[j] != bits[j - 1]]
    offsets = []
    for j in indices:
        shift = 3 * PS + direction * (1 if bits[j] else -1) + parity * (1 if j % 2 == 0 else -1)
        shift += sum(c * (1 if bits[j - k] == bits[j] else -1) for k, c in coefficients.items())
        offsets.append(shift)
    return indices, offsets


def test_known_cursors_over_two_periods():
    bits = prbs.bits(2 * prbs.PERIOD + 8)
    coefficients = {2: -0.5 * PS, 3: 0.3 * PS, 4: -0.7 * PS, 5: 0.2 * PS, 6: 0.1 * PS, 7: -0.05 * PS}
    indices, offsets = crossings(bits, coefficients, direction=0.25 * PS, parity=-0.4 * PS)
    found = cursor_fit(bits, indices, offsets, cursors=(2, 3, 4, 5, 6, 7))
    for k, c in coefficients.items():
        assert found["cursors"][k] / PS == pytest.approx(c / PS, abs=1e-9)
    assert found["direction"] / PS == pytest.approx(0.25, abs=1e-9)
    assert found["parity"] / PS == pytest.approx(-0.4, abs=1e-9)
    assert found["rms"] / PS == pytest.approx(0.0, abs=1e-9)


def test_sign_and_size_of_one_cursor():
    bits = prbs.bits(prbs.PERIOD + 8)
    indices, offsets = crossings(bits, {3: 1.0 * PS})
    found = cursor_fit(bits, indices, offsets)
    # an edge with D[-3] equal to D[0] lies 2 ps later than one without
    equal = [o for j, o in zip(indices, offsets) if bits[j - 3] == bits[j]]
    other = [o for j, o in zip(indices, offsets) if bits[j - 3] != bits[j]]
    assert (np.mean(equal) - np.mean(other)) / PS == pytest.approx(2.0)
    assert found["cursors"][3] / PS == pytest.approx(1.0, abs=1e-9)
    assert found["cursors"][2] / PS == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("periods", [1, 2])
def test_prbs7_with_cursors_6_and_8_is_rank_deficient(periods):
    # on a transition D[-1] differs from D[0], and the PRBS7 recurrence makes D[-6] differ from D[-8]
    bits = prbs.bits(periods * prbs.PERIOD + 8)
    indices, offsets = crossings(bits, {2: PS})
    with pytest.raises(ValueError, match="rank"):
        cursor_fit(bits, indices, offsets, cursors=(2, 3, 4, 5, 6, 7, 8))


def test_garbled_or_missing_input_fails():
    bits = prbs.bits(prbs.PERIOD + 8)
    indices, offsets = crossings(bits, {2: PS})
    with pytest.raises(ValueError):
        cursor_fit(bits, indices, offsets[:-1])
    with pytest.raises(ValueError):
        cursor_fit(bits, [], [])
    with pytest.raises(ValueError):
        cursor_fit(bits, indices, [np.nan] + list(offsets[1:]))
    with pytest.raises(ValueError):
        cursor_fit([2] + list(bits[1:]), indices, offsets)
    plain = next(j for j in range(8, len(bits)) if bits[j] == bits[j - 1])
    with pytest.raises(ValueError):
        cursor_fit(bits, [plain] + indices[1:], offsets)
    with pytest.raises(ValueError):
        cursor_fit(bits, [3] + indices[1:], offsets)
