import numpy as np
import pytest

from bench.pe2to1_measure import (EDGE_KINDS, TOPS, alternation_delta, line_shifts, seed_extremes, single_code, tck,
                                  weight_figures)

PS = 1e-12
BITS = "01011100" + "0000100001011110111101" + "00"
FIRST = 8


def edge_delays_for(shift_of_kind, base=65 * PS):
    """Delays of every edge of BITS: TCK 111 edges carry the shift of their line and direction."""
    stream = [int(b) for b in BITS]
    delays = {}
    for j in range(FIRST, len(stream)):
        if stream[j] == stream[j - 1]:
            continue
        kind = tck(stream, j)
        extra = shift_of_kind[(j % 2, stream[j])] if kind == (1, 1, 1) else 0.0
        delays[j] = base + 0.1 * PS * sum(kind) + extra
    return delays


def test_line_shifts_known_answer_per_line_and_direction():
    wanted = {(0, 1): 3.0 * PS, (0, 0): 5.0 * PS, (1, 1): 7.0 * PS, (1, 0): 11.0 * PS}
    shifts = line_shifts(edge_delays_for(wanted), BITS, FIRST)
    for kind, value in wanted.items():
        assert shifts[kind] / PS == pytest.approx(value / PS + 0.3, abs=1e-6)


def test_line_shifts_fails_without_an_edge_kind():
    delays = edge_delays_for({kind: 1.0 * PS for kind in EDGE_KINDS})
    stream = [int(b) for b in BITS]
    odd_rises = [j for j in delays if j % 2 == 1 and stream[j] == 1 and tck(stream, j) == (1, 1, 1)]
    assert odd_rises
    for j in odd_rises:
        del delays[j]
    with pytest.raises(ValueError):
        line_shifts(delays, BITS, FIRST)


def shift_tables(unit=1.0, odd_step=None, late_kind=(1, 0)):
    """Shifts of every code with a unit of `unit` ps a code; one step of w0 on late_kind may be replaced."""
    tables = {}
    for n, top in enumerate(TOPS):
        for c in range(top + 1):
            row = {}
            for kind in EDGE_KINDS:
                total = c * unit
                if odd_step is not None and n == 0 and kind == late_kind and c >= 3:
                    total += odd_step - unit
                row[kind] = (total + 0.5) * PS
            tables[single_code(n, c)] = row
    tables[TOPS] = {kind: (13 * unit + 0.5 + (odd_step - unit if odd_step is not None and kind == late_kind else 0))
                    * PS for kind in EDGE_KINDS}
    return tables


def test_weight_figures_known_answer():
    figures = weight_figures(shift_tables(unit=1.2))
    assert figures["step_max"] / PS == pytest.approx(1.2, abs=1e-6)
    assert figures["step_min"] / PS == pytest.approx(1.2, abs=1e-6)
    assert figures["span"] / PS == pytest.approx(13 * 1.2, abs=1e-6)


def test_weight_figures_picks_the_worst_step_and_the_least_span():
    high = weight_figures(shift_tables(unit=1.0, odd_step=1.9))
    assert high["step_max"] / PS == pytest.approx(1.9, abs=1e-6)
    assert high["w0_step_max"] / PS == pytest.approx(1.9, abs=1e-6)
    assert high["w1_step_max"] / PS == pytest.approx(1.0, abs=1e-6)
    low = weight_figures(shift_tables(unit=1.0, odd_step=-0.4, late_kind=(0, 1)))
    assert low["step_min"] / PS == pytest.approx(-0.4, abs=1e-6)
    assert low["span"] / PS == pytest.approx(13 - 1.4, abs=1e-6)


def test_weight_figures_fails_on_a_missing_code_or_a_gap():
    tables = shift_tables()
    del tables[(0, 2, 0)]
    with pytest.raises(ValueError):
        weight_figures(tables)
    tables = shift_tables()
    tables[(3, 0, 0)][(1, 1)] = float("nan")
    with pytest.raises(ValueError):
        weight_figures(tables)


def test_seed_extremes_in_both_orders():
    first = dict(step_max=1.1 * PS, step_min=0.2 * PS, span=14.0 * PS)
    second = dict(step_max=1.7 * PS, step_min=0.6 * PS, span=11.0 * PS)
    for order in ([first, second], [second, first]):
        high, low, span = seed_extremes(order)
        assert (high / PS, low / PS, span / PS) == pytest.approx((1.7, 0.2, 11.0), abs=1e-6)
    with pytest.raises(ValueError):
        seed_extremes([])
    with pytest.raises(ValueError):
        seed_extremes([dict(step_max=np.nan, step_min=0.0, span=1.0)])


def test_alternation_delta_known_answer_in_both_orders():
    constant = {"full": {10: 80.0 * PS, 14: 81.0 * PS}, "zero": {12: 66.0 * PS}}
    alternating = {10: 80.1 * PS, 12: 65.5 * PS, 14: 81.2 * PS}
    codes = {10: "full", 12: "zero", 14: "full"}
    assert alternation_delta(alternating, constant, codes) / PS == pytest.approx(0.5, abs=1e-6)
    reordered = {14: "full", 12: "zero", 10: "full"}
    assert alternation_delta(alternating, constant, reordered) / PS == pytest.approx(0.5, abs=1e-6)
    swapped = {10: "zero", 12: "zero", 14: "full"}
    with pytest.raises(ValueError):
        alternation_delta(alternating, constant, swapped)


def test_alternation_delta_fails_on_missing_or_garbled_input():
    with pytest.raises(ValueError):
        alternation_delta({}, {"full": {}}, {})
    with pytest.raises(ValueError):
        alternation_delta({10: np.nan}, {"full": {10: 1.0 * PS}}, {10: "full"})
