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
