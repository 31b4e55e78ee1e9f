import math

import numpy as np
import pytest

import codes
import level_rows

HALF = np.full(16, 3.5)
WHOLE = np.array([3, 4] * 8)


def row(segments):
    return np.array([[1 if s in segments else 0 for s in range(16)]])


def test_code_11_on_the_half_unit_base():
    # at code 11 segments 0, 8, 4, 12, 2, 10, 6, 14, 1, 9 and 5 hold one unit each
    three = row({0, 8, 4, 3, 7})
    four = row({0, 8, 4, 12, 3})
    assert level_rows.level_errors(three, 17.5, 5, [11])[0, 0] == pytest.approx(0.297, abs=5e-4)
    assert level_rows.level_errors(four, 17.5, 5, [11])[0, 0] == pytest.approx(-0.398, abs=5e-4)


def test_register_row_matches_codes():
    register = np.array([codes.post_segments(5)])
    errors = level_rows.level_errors(register, register @ HALF, 5, range(151))[0]
    assert errors == pytest.approx([codes.level_error_db(codes.post_segments(5), c) for c in range(151)])


def test_code_16_on_whole_units():
    # K + 16 = 72, so the register post of 22.5 units lies between two whole counts
    light = 20 * math.log10((72 - 44) / 72 / 0.375)
    heavy = 20 * math.log10((72 - 46) / 72 / 0.375)
    segments = row({0, 3, 6, 9, 12})
    assert level_rows.level_errors(segments, 17, 5, [16])[0, 0] == pytest.approx(light)
    assert level_rows.level_errors(segments, 18, 5, [16])[0, 0] == pytest.approx(heavy)
    assert light == pytest.approx(0.316, abs=5e-4) and heavy == pytest.approx(-0.328, abs=5e-4)


def test_best_rows_at_the_register_code():
    segments, errors = level_rows.fixed_row(HALF, 5)
    assert segments.sum() == 5
    assert level_rows.worst(errors) == pytest.approx(0.297, abs=5e-4)
    assert level_rows.worst(level_rows.row_per_code(HALF, 5)) == pytest.approx(0.297, abs=5e-4)
    _, errors = level_rows.fixed_row(WHOLE, 5)
    assert level_rows.worst(errors) == pytest.approx(0.316, abs=5e-4)
    assert level_rows.worst(level_rows.row_per_code(WHOLE, 5)) == pytest.approx(0.316, abs=5e-4)


def test_worst_keeps_the_sign_in_either_order():
    assert level_rows.worst([0.1, -0.3]) == -0.3
    assert level_rows.worst([-0.3, 0.1]) == -0.3
    assert level_rows.worst([0.3, -0.1]) == 0.3
    assert level_rows.worst([-0.1, 0.3]) == 0.3
    assert list(level_rows.worst([[0.2, -0.1], [-0.1, -0.2]])) == [0.2, -0.2]


def test_row_count():
    assert len(level_rows.all_rows(5)) == 4368
    assert (level_rows.all_rows(5).sum(axis=1) == 5).all()


def test_level_at_or_below_zero():
    assert level_rows.level_errors(row({0, 1, 2, 3, 4, 5, 6}), 28, 7, [9])[0, 0] == -np.inf


def test_garbled_inputs():
    with pytest.raises(ValueError):
        level_rows.split_base([3.5] * 15 + [4])
    with pytest.raises(ValueError):
        level_rows.split_base([3.5] * 15)
    with pytest.raises(ValueError):
        level_rows.level_errors(row({0, 1, 2, 3}), 14, 5, [11])
    with pytest.raises(ValueError):
        level_rows.level_errors(np.array([[2] + [0] * 15]), 3.5, 1, [11])
    with pytest.raises(ValueError):
        level_rows.level_errors(row({0, 1, 2, 3, 4}), 17.5, 5, [151])
    with pytest.raises(ValueError):
        level_rows.level_errors(row({0, 1, 2, 3, 4}), 17.5, 5, [])
    with pytest.raises(ValueError):
        level_rows.worst([])


def test_free_post_base_on_half_steps():
    base, segments, errors = level_rows.best_post_base(steps=2)
    assert base == 17.5 and segments.sum() == 5
    assert level_rows.worst(errors) == pytest.approx(0.297, abs=5e-4)
