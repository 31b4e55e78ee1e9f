import os

import pytest

from bench import pw
from bench.pe2to1_measure import single_code

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PS = 1e-12


def test_own_seed_is_read_before_the_header():
    lines = [line.split() for line in open(os.path.join(ROOT, "bench", "pw.sp"))]
    includes = [words[1] for words in lines if words[:1] == [".include"]]
    assert includes.index("seed.spice") < includes.index("header.spice")


def test_mismatch_copies_draw_on_every_stage_device(tmp_path):
    cells = []
    for name in pw.MISMATCH_CELLS:
        path = tmp_path / f"{name}.sp"
        path.write_text(f".subckt {name} a y vdd vss np=1\nNp y a vdd vdd pmos_rvt l=20n nfin={{np}}\n"
                        f"Cw_0 y vss {{cwire*cfac}}\n.ends\n")
        cells.append(f'.include "{path}"')
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join(cells) + "\n")
    text = pw.mismatch_copies(str(netlist))
    assert text.count("delvtrand={agauss(0,0.01,1)}") == len(pw.MISMATCH_CELLS)
    assert "Cw_0 y vss {cwire*cfac} delvtrand" not in text
    stage = [line for line in text.splitlines() if line.startswith(("x", ".subckt ser2to1_pe"))]
    assert stage[0].startswith(".subckt ser2to1_pe_mismatch ")
    for line in stage[1:]:
        cell = [word for word in line.split(" $ ")[0].split() if "=" not in word][-1]
        assert cell.endswith("_mismatch"), line


def test_mismatch_copies_fail_on_a_missing_cell(tmp_path):
    path = tmp_path / "inv.sp"
    path.write_text(".subckt inv a y vdd vss\n.ends\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f'.include "{path}"\n')
    with pytest.raises(SystemExit):
        pw.mismatch_copies(str(netlist))


def transitions(bits):
    stream = [int(b) for b in bits]
    return stream, [j for j in range(1, len(stream)) if stream[j] != stream[j - 1]]


def test_code_schedule_holds_each_block_code_over_its_edges():
    count = 3
    bits = pw.WARM + pw.STEP_BLOCK * count + pw.TAIL
    schedule = pw.code_schedule(count)
    stream, edges = transitions(bits)
    assert len(schedule) == pw.periods_of(bits)
    assert schedule[0] == 0 and schedule[-1] == count - 1
    for k, start in enumerate(pw.block_starts(count)):
        for j in edges:
            if start + 4 <= j < start + len(pw.STEP_BLOCK):
                assert schedule[j // 2 + pw.LATENCY] == k, j


def test_code_schedule_changes_only_between_unloaded_launches():
    count = 4
    bits = pw.WARM + pw.STEP_BLOCK * count + pw.TAIL
    schedule = pw.code_schedule(count)
    stream, edges = transitions(bits)
    changes = [m for m in range(1, len(schedule)) if schedule[m] != schedule[m - 1]]
    assert len(changes) == count - 1
    for m in changes:
        data = m - pw.LATENCY
        # the odd bit launched while the code arrives, and both bits of the period it takes over
        for j in (2 * data - 1, 2 * data, 2 * data + 1):
            assert j not in edges or pw.tck(stream, j) == (0, 0, 0), (m, j)


def test_block_shifts_known_answer_per_code():
    codes = [(0, 0, 0), (1, 0, 0), (0, 0, 3)]
    bits = pw.WARM + pw.STEP_BLOCK * len(codes) + pw.TAIL
    stream, edges = transitions(bits)
    wanted = {code: {kind: (2.0 * k + 0.5 * n) * PS for n, kind in enumerate(pw.EDGE_KINDS)}
              for k, code in enumerate(codes)}
    delays = {}
    for k, (code, start) in enumerate(zip(codes, pw.block_starts(len(codes)))):
        for j in edges:
            if start <= j < start + len(pw.STEP_BLOCK):
                shift = wanted[code][(j % 2, stream[j])] if pw.tck(stream, j) == (1, 1, 1) else 0.0
                delays[j] = 65 * PS + shift
    shifts = pw.block_shifts(delays, bits, codes)
    for code in codes:
        for kind in pw.EDGE_KINDS:
            assert shifts[code][kind] / PS == pytest.approx(wanted[code][kind] / PS, abs=1e-9)
    reordered = pw.block_shifts(delays, bits, list(reversed(codes)))
    assert reordered[codes[0]][(0, 1)] == pytest.approx(shifts[codes[-1]][(0, 1)])


def test_block_shifts_fails_on_a_missing_block():
    codes = [(0, 0, 0), (1, 0, 0)]
    bits = pw.WARM + pw.STEP_BLOCK * len(codes) + pw.TAIL
    stream, edges = transitions(bits)
    delays = {j: 65 * PS for j in edges if j < pw.block_starts(2)[1]}
    with pytest.raises(ValueError):
        pw.block_shifts(delays, bits, codes)


def test_alternation_loads_only_the_even_line():
    bits = pw.WARM + pw.ALTERNATION + pw.ALTERNATION_TAIL
    stream, edges = transitions(bits)
    schedules = pw.alternation_schedules(bits)
    compared = pw.alternation_edges(bits, schedules)
    assert len(compared) == 15
    assert all(pw.tck(stream, j) == (0, 0, 0) for j in edges if j >= len(pw.WARM) and j % 2 == 1)
    assert {stream[j] for j in compared if pw.tck(stream, j) == (1, 1, 1)} == {0, 1}
    assert any(j + 2 in compared for j in compared)
    for j in compared:
        period = j // 2 + pw.LATENCY
        assert schedules["alternating_a"][period] != schedules["alternating_b"][period]
        assert schedules["alternating_a"][period] != schedules["alternating_a"][period + 1]


def test_warm_up_enables_every_unit_of_both_lines():
    stream, edges = transitions(pw.WARM)
    full = {j % 2 for j in edges if j >= 4 and pw.tck(stream, j) == (1, 1, 1)}
    assert full == {0, 1}
    bits = pw.WARM + pw.ALTERNATION + pw.ALTERNATION_TAIL
    schedules = pw.alternation_schedules(bits)
    change = schedules["zero"].index(0)
    assert all(all(schedule[:change]) for schedule in schedules.values())
    assert not any(schedules["zero"][change:])
    stream, edges = transitions(bits)
    data = change - pw.LATENCY
    assert 2 * data >= len(pw.WARM)
    for j in (2 * data - 1, 2 * data, 2 * data + 1):
        assert j not in edges or pw.tck(stream, j) == (0, 0, 0), j


def test_step_groups_cover_every_code_and_rest_no_unit_longer_than_a_block():
    codes = [code for group in pw.STEP_GROUPS for code in group]
    needed = {single_code(n, c) for n, top in enumerate(pw.TOPS) for c in range(top + 1)} | {pw.FULL}
    assert sorted(codes) == sorted(needed)
    for group in pw.STEP_GROUPS:
        for k in range(1, len(group)):
            for n in range(3):
                assert group[k][n] <= max(code[n] for code in group[max(k - 2, 0):k]), (group, k, n)


def alternation_delays(late_phase, late_edge, late_by):
    """Delays of the four alternation stages; one edge of one alternating phase leaves late_by later."""
    bits = pw.WARM + pw.ALTERNATION + pw.ALTERNATION_TAIL
    schedules = pw.alternation_schedules(bits)
    stream, edges = transitions(bits)
    constant = {"zero": 65 * PS, "full": 78 * PS}
    delays = {name: {} for name in schedules}
    for j in edges:
        for name in ("zero", "full"):
            delays[name][j] = constant[name] + 0.01 * PS * j
        for name in ("alternating_a", "alternating_b"):
            code = "full" if schedules[name][j // 2 + pw.LATENCY] else "zero"
            late = late_by if (name, j) == (late_phase, late_edge) else 0.0
            delays[name][j] = constant[code] + 0.01 * PS * j + late
    return delays, bits, schedules


def test_alternation_worst_known_answer_in_both_phases():
    bits = pw.WARM + pw.ALTERNATION + pw.ALTERNATION_TAIL
    compared = pw.alternation_edges(bits, pw.alternation_schedules(bits))
    for phase in ("alternating_a", "alternating_b"):
        for sign in (1, -1):
            worst, count = pw.alternation_worst(*alternation_delays(phase, compared[3], sign * 0.4 * PS))
            assert worst / PS == pytest.approx(0.4, abs=1e-9)
            assert count == 2 * len(compared)
    worst, _ = pw.alternation_worst(*alternation_delays("alternating_a", compared[0], 0.0))
    assert worst / PS == pytest.approx(0.0, abs=1e-9)


def test_alternation_worst_fails_on_a_missing_edge():
    delays, bits, schedules = alternation_delays("alternating_a", 0, 0.0)
    compared = pw.alternation_edges(bits, schedules)
    del delays["alternating_b"][compared[-1]]
    with pytest.raises(ValueError):
        pw.alternation_worst(delays, bits, schedules)
    delays, bits, schedules = alternation_delays("alternating_a", 0, 0.0)
    delays["full"] = {}
    with pytest.raises(ValueError):
        pw.alternation_worst(delays, bits, schedules)
