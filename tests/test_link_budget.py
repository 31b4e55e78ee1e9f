import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))

import link_budget  # noqa: E402

UI = link_budget.UI


def triangle(peak_at, height, half_width=UI, step=0.5e-12, length=2e-9):
    time = np.arange(0.0, length, step)
    return time, np.clip(height * (1 - np.abs(time - peak_at) / half_width), 0.0, None)


def test_cursors_of_a_triangle():
    time, pulse = triangle(300e-12, 2.0, half_width=2 * UI)
    taps = link_budget.cursors(time, pulse, pre=2, post=2)
    assert taps[0] == pytest.approx(2.0, rel=1e-3)
    assert taps[1] == pytest.approx(1.0, rel=1e-3) and taps[-1] == pytest.approx(1.0, rel=1e-3)
    assert taps[2] == pytest.approx(0.0, abs=1e-3)


def test_cursors_follow_the_peak_not_the_start():
    early, late = triangle(200e-12, 1.0), triangle(900e-12, 1.0)
    assert link_budget.cursors(*early, pre=1, post=1) == pytest.approx(link_budget.cursors(*late, pre=1, post=1),
                                                                       abs=1e-6)


def test_deemphasis_taps():
    taps = link_budget.with_deemphasis({0: 1.0, 1: 0.5}, 4)
    assert taps == pytest.approx({0: 0.75, 1: 0.125, 2: -0.125})
    assert link_budget.with_deemphasis({0: 1.0, 1: 0.5}, 0) == pytest.approx({0: 1.0, 1: 0.5, 2: 0.0})


def test_worst_eye_counts_sizes_in_either_sign():
    assert link_budget.worst_eye({0: 1.0, 1: 0.3, 2: -0.2}) == pytest.approx(0.5)
    assert link_budget.worst_eye({0: 1.0, 1: -0.2, 2: 0.3}) == pytest.approx(0.5)


def test_choose_deemph_on_a_geometric_tail():
    # post-cursors 0.5, 0.25, 0.125: eyes 0.125, 0.5, 0.59375 and 0.46875 at codes 0, 4, 5 and 6
    code, eyes = link_budget.choose_deemph({0: 1.0, 1: 0.5, 2: 0.25, 3: 0.125})
    assert code == 5
    assert [eyes[c] for c in (0, 4, 5, 6)] == pytest.approx([0.125, 0.5, 0.59375, 0.46875])
    assert link_budget.choose_deemph({0: 1.0, 1: 0.02, 2: 0.01})[0] == 0


def test_bad_inputs_raise():
    with pytest.raises(ValueError):
        link_budget.with_deemphasis({0: 1.0}, 8)
    with pytest.raises(ValueError):
        link_budget.worst_eye({1: 0.2})
    with pytest.raises(ValueError):
        link_budget.cursors(np.arange(5) * 1e-12, np.ones(5))
    time, pulse = triangle(50e-12, 1.0, length=200e-12)
    with pytest.raises(ValueError):
        link_budget.cursors(time, pulse, pre=1, post=8)


# MEASURED LEVELS


def test_with_levels_of_the_ideal_driver_match_with_deemphasis():
    taps = {0: 1.0, 1: 0.5, 2: 0.25}
    assert link_budget.with_levels(taps, 1.0, 10 / 16) == pytest.approx(link_budget.with_deemphasis(taps, 3))


def test_measured_levels_move_the_chosen_code():
    # post-cursors 0.5, 0.25, 0.125: ideal levels pick code 5; a driver whose steady level sits 0.12
    # above the ideal one makes at code 6 nearly the taps of the ideal code 5
    taps = {0: 1.0, 1: 0.5, 2: 0.25, 3: 0.125}
    weak = {code: (1.0, min(1.0, (16 - 2 * code) / 16 + 0.12)) for code in range(8)}
    assert link_budget.choose_deemph(taps)[0] == 5
    assert link_budget.choose_deemph(taps, weak)[0] == 6


def test_choose_deemph_ties_go_to_the_smaller_code():
    taps = {0: 1.0}
    levels = {3: (1.0, 1.0), 2: (1.0, 1.0)}
    assert link_budget.choose_deemph(taps, levels)[0] == 2


def test_read_levels(tmp_path):
    path = tmp_path / "levels.txt"
    path.write_text("# deemph transition steady\n0 0.33 0.33\n5 0.33 0.16\n")
    assert link_budget.read_levels(str(path)) == {0: (0.33, 0.33), 5: (0.33, 0.16)}
    for text in ("", "0 0.33\n", "9 0.3 0.3\n", "1 0.3 0.3\n1 0.3 0.2\n", "1 a 0.3\n"):
        path.write_text(text)
        with pytest.raises(ValueError):
            link_budget.read_levels(str(path))


# ERROR RATE


def test_log10_q_known_values():
    values = link_budget.log10_q(np.array([0.0, 5.0, 8.0, 10.0, 20.0]))
    assert values == pytest.approx([-0.30103, -6.54266, -15.20613, -23.11805, -88.56006], abs=2e-4)


def square_wave(amplitude, edge=20e-12, count=254, step=0.25e-12):
    from dhape import prbs
    bits = prbs.bits(count)
    time = np.arange(0.0, count * UI, step)
    points_t, points_v = [0.0], [amplitude if bits[0] else -amplitude]
    for k in range(1, count):
        if bits[k] != bits[k - 1]:
            points_t += [k * UI - edge / 2, k * UI + edge / 2]
            points_v += [points_v[-1], amplitude if bits[k] else -amplitude]
    points_t.append(count * UI)
    points_v.append(points_v[-1])
    return time, np.interp(time, points_t, points_v)


def test_error_rate_of_a_flat_eye_is_q_of_its_level():
    time, value = square_wave(5e-3)
    rate, phase = link_budget.error_rate(time, value, UI, 4 * UI, 250 * UI, rj=0.5e-12, noise=1e-3)
    assert rate == pytest.approx(-6.5427, abs=0.01)
    assert 11 < phase / 1e-12 < 51
    rate, _ = link_budget.error_rate(time, value, UI, 4 * UI, 250 * UI, rj=0.5e-12, noise=2e-3)
    assert rate == pytest.approx(np.log10(0.5 * math.erfc(2.5 / math.sqrt(2))), abs=0.01)
    time, value = square_wave(10e-3)
    rate, _ = link_budget.error_rate(time, value, UI, 4 * UI, 250 * UI, rj=0.5e-12, noise=1e-3)
    assert rate == pytest.approx(-23.118, abs=0.02)


def test_jitter_into_the_edges_raises_the_rate():
    time, value = square_wave(10e-3)
    quiet, _ = link_budget.error_rate(time, value, UI, 4 * UI, 250 * UI, rj=0.5e-12, noise=1e-3)
    shaky, _ = link_budget.error_rate(time, value, UI, 4 * UI, 250 * UI, rj=8e-12, noise=1e-3)
    assert shaky > quiet + 3


def test_error_rate_takes_the_best_phase_either_way():
    # a triangular eye peaks at its centre only, so the best phase follows the waveform's delay
    time, value = square_wave(10e-3, edge=UI)
    late = np.interp(time - 6e-12, time, value)
    rates, phases = [], []
    for wave in (value, late):
        rate, phase = link_budget.error_rate(time, wave, UI, 4 * UI, 250 * UI, rj=0.5e-12, noise=1e-3)
        rates.append(rate)
        phases.append(phase)
    assert rates[0] == pytest.approx(rates[1], abs=0.5)
    assert rates[0] == pytest.approx(-23.118, abs=1.0)
    assert (phases[1] - phases[0]) / 1e-12 == pytest.approx(6.0, abs=1.5)


def test_error_rate_counts_wrong_sent_bits():
    # with the sent bits given, a waveform that carries their complement is wrong at its centres, and
    # at best half right where it crosses zero
    time, value = square_wave(10e-3)
    from dhape import prbs
    bits = np.array(prbs.bits(254))

    def sent(centres):
        return np.where(bits[np.floor(centres / UI).astype(int)] > 0, 1.0, -1.0)

    right, _ = link_budget.error_rate(time, value, UI, 4 * UI, 250 * UI, sent=sent)
    wrong, _ = link_budget.error_rate(time, -value, UI, 4 * UI, 250 * UI, sent=sent)
    assert right == pytest.approx(-23.118, abs=0.02)
    assert wrong > -0.5
    with pytest.raises(ValueError):
        link_budget.error_rate(time, value, UI, 4 * UI, 250 * UI, sent=lambda centres: np.zeros_like(centres))


def test_error_rate_rejects_bad_input():
    time, value = square_wave(5e-3)
    with pytest.raises(ValueError):
        link_budget.error_rate(time, value, UI, 4 * UI, 250 * UI, noise=0.0)
    with pytest.raises(ValueError):
        link_budget.error_rate(time, value, UI, 0.0, 254 * UI)
    broken = value.copy()
    broken[1000] = np.nan
    with pytest.raises(ValueError):
        link_budget.error_rate(time, broken, UI, 4 * UI, 250 * UI)


# BATHTUB AND THE SOLVE AT A TARGET RATE


def q_inverse(rate):
    low, high = 0.0, 40.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        if 0.5 * math.erfc(middle / math.sqrt(2)) > rate:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def test_error_rate_is_the_best_point_of_the_bathtub():
    time, value = square_wave(5e-3)
    late = np.interp(time - 9e-12, time, value)
    offsets, rates, centre = link_budget.rate_against_phase(time, late, UI, 4 * UI, 250 * UI, rj=0.5e-12, noise=1e-3)
    rate, phase = link_budget.error_rate(time, late, UI, 4 * UI, 250 * UI, rj=0.5e-12, noise=1e-3)
    assert offsets.size == rates.size == link_budget.PHASES
    assert offsets[0] == pytest.approx(-UI / 2) and offsets[-1] < UI / 2
    assert rate == rates.min()
    assert phase == pytest.approx(np.mod(centre + offsets[rates.argmin()], UI))
    # flat between the 20 ps edges at Q(5), up to about one in two errors at the crossing
    inside = np.abs(offsets) < 15e-12
    assert rates[inside] == pytest.approx(-6.5427, abs=0.01)
    assert rates[0] > -1.0


def test_noise_at_the_target_rate_of_a_flat_eye():
    # a clean NRZ of 10 mV reaches 1e-12 where 10 mV / noise = Q^-1(1e-12)
    time, value = square_wave(10e-3)
    noise = link_budget.solve_at_rate(time, value, UI, 4 * UI, 250 * UI, "noise", 0.1e-3, 20e-3, rj=0.5e-12)
    assert noise == pytest.approx(10e-3 / q_inverse(1e-12), rel=0.005)
    deeper = link_budget.solve_at_rate(time, value, UI, 4 * UI, 250 * UI, "noise", 0.1e-3, 20e-3, target=-6,
                                       rj=0.5e-12)
    assert deeper == pytest.approx(10e-3 / q_inverse(1e-6), rel=0.005)


def v_eye(peak, slope, step=0.25e-12, count=254):
    # every bit peaks at its centre and falls by slope either side, so jitter j leaves a margin of
    # peak - slope |j|, and the rate is 2 Q(peak / sqrt(noise^2 + (slope rj)^2)) while the noise
    # and the jitter keep away from the bit's ends
    from dhape import prbs
    signs = 2 * np.array(prbs.bits(count)) - 1.0
    time = np.arange(0.0, count * UI, step)
    index = np.minimum((time / UI).astype(int), count - 1)
    return time, signs[index] * (peak - slope * np.abs(time - (index + 0.5) * UI))


@pytest.mark.parametrize("noise", [1e-3, 0.5e-3])
def test_jitter_at_the_target_rate_of_a_v_shaped_eye(noise):
    slope = 0.25e-3 / 1e-12
    peak = 7.13 * math.hypot(1e-3, slope * 4e-12)
    time, value = v_eye(peak, slope)
    rj = link_budget.solve_at_rate(time, value, UI, 4 * UI, 250 * UI, "rj", 0.0, 8e-12, noise=noise)
    combined = peak / q_inverse(0.5e-12)
    assert rj == pytest.approx(math.sqrt(combined ** 2 - noise ** 2) / slope, rel=0.02)


def test_solve_raises_when_the_bracket_does_not_hold():
    time, value = square_wave(10e-3)
    with pytest.raises(ValueError, match="do not bracket"):
        link_budget.solve_at_rate(time, value, UI, 4 * UI, 250 * UI, "noise", 2e-3, 20e-3)
    with pytest.raises(ValueError, match="do not bracket"):
        link_budget.solve_at_rate(time, value, UI, 4 * UI, 250 * UI, "noise", 0.1e-3, 1e-3)
    with pytest.raises(ValueError, match="do not bracket"):
        link_budget.solve_at_rate(time, value, UI, 4 * UI, 250 * UI, "rj", 0.0, 1e-12)
    with pytest.raises(ValueError):
        link_budget.solve_at_rate(time, value, UI, 4 * UI, 250 * UI, "rj", 3e-12, 1e-12)
    with pytest.raises(ValueError):
        link_budget.solve_at_rate(time, value, UI, 4 * UI, 250 * UI, "swing", 0.0, 1e-12)


def test_solve_refuses_garbled_input():
    time, value = square_wave(10e-3)
    broken = value.copy()
    broken[2000] = np.nan
    with pytest.raises(ValueError):
        link_budget.solve_at_rate(time, broken, UI, 4 * UI, 250 * UI, "noise", 0.1e-3, 20e-3)
    with pytest.raises(ValueError):
        link_budget.rate_against_phase(time, value[:-5], UI, 4 * UI, 250 * UI)
    with pytest.raises(ValueError):
        link_budget.rate_against_phase(time, value, UI, 4 * UI, 250 * UI, sent=lambda centres: centres[:-1] * 0 + 1)
