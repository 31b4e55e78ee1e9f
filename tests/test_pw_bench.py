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
    text = pw.mismatch_copies(fake_cells(tmp_path))
    assert text.count("delvtrand={agauss(0,0.01,1)}") == 2 * len(pw.MISMATCH_CELLS)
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
    bits = pw.STEP_WARM + pw.STEP_BLOCK * count + pw.TAIL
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
    bits = pw.STEP_WARM + pw.STEP_BLOCK * count + pw.TAIL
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
    bits = pw.STEP_WARM + pw.STEP_BLOCK * len(codes) + pw.TAIL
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
    bits = pw.STEP_WARM + pw.STEP_BLOCK * len(codes) + pw.TAIL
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
    for warm in (pw.WARM, pw.STEP_WARM):
        stream, edges = transitions(warm)
        full = {j % 2 for j in edges if j >= 4 and pw.tck(stream, j) == (1, 1, 1)}
        assert full == {0, 1}
        assert len(warm) % 2 == 0 and warm[-8:] == pw.STEP_BLOCK[-8:]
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


# FIXED DRAWS

def fake_cells(tmp_path):
    cells = []
    for name in pw.MISMATCH_CELLS:
        path = tmp_path / f"{name}.sp"
        path.write_text(f".subckt {name} a y vdd vss np=1\nNp y a vdd vdd pmos_rvt l=20n nfin={{np}}\n"
                        f"Nn y a vss vss nmos_rvt l=20n nfin={{np}}\nCw_0 y vss {{cwire*cfac}}\n.ends\n")
        cells.append(f'.include "{path}"')
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join(cells) + "\n")
    return str(netlist)


def stage_instances():
    """(instance, cell) of every mismatch cell placed in ser2to1_pe."""
    placed = []
    for line in open(os.path.join(ROOT, "spice", "ser2to1_pe.sp")):
        words = line.split(" $ ")[0].split()
        if words and words[0][0] in "xX":
            cell = [word for word in words if "=" not in word][-1]
            if cell in pw.MISMATCH_CELLS:
                placed.append((words[0].lower(), cell))
    return placed


def fake_draws(offset=0.0):
    return {(instance, device): f"{(k + offset) * 1e-4:.15e}"
            for k, (instance, device) in enumerate((i, d) for i, _ in stage_instances() for d in ("np", "nn"))}


def test_fixed_copies_take_each_device_offset_from_its_own_parameter(tmp_path):
    text = pw.fixed_copies(fake_cells(tmp_path))
    assert text.count(".subckt ") == len(pw.MISMATCH_CELLS)
    assert text.count(" dv_np=0 dv_nn=0\n") == len(pw.MISMATCH_CELLS)
    assert text.count("delvtrand={dv_np}") == text.count("delvtrand={dv_nn}") == len(pw.MISMATCH_CELLS)
    assert "agauss" not in text and "Cw_0 y vss {cwire*cfac} delvtrand" not in text
    assert all(line.split()[1].endswith("_fixed") for line in text.splitlines() if line.startswith(".subckt"))


def test_seed_stage_gives_every_device_its_own_draw():
    devices = {name: ["np", "nn"] for name in pw.MISMATCH_CELLS}
    draws = fake_draws()
    text = pw.seed_stage(3, draws, devices)
    assert text.startswith(".subckt ser2to1_pe_seed3 ")
    lines = {line.split()[0].lower(): line for line in text.splitlines() if line.startswith(("x", "X"))}
    for instance, cell in stage_instances():
        words = lines[instance].split()
        assert f"{cell}_fixed" in words
        assert f"dv_np={draws[instance, 'np']}" in words and f"dv_nn={draws[instance, 'nn']}" in words


def test_seed_stage_fails_on_a_missing_or_a_stray_draw():
    devices = {name: ["np", "nn"] for name in pw.MISMATCH_CELLS}
    draws = fake_draws()
    del draws[stage_instances()[5][0], "nn"]
    with pytest.raises(SystemExit):
        pw.seed_stage(1, draws, devices)
    draws = fake_draws()
    draws["xnowhere", "np"] = "1e-3"
    with pytest.raises(SystemExit):
        pw.seed_stage(1, draws, devices)


def listing(instances):
    lines = ["   12 : vdd vdd 0 0.665",
             "  618 : n.xs0.xbeven.mn1 a b vss vss nmos_rvt l=20n nfin=    2.000000000000000e+00"]
    for instance, draws in instances.items():
        for (cell, device), value in draws.items():
            lines.append(f"  618 : n.xs{instance}.xdut.{cell}.{device} a b vdd vdd pmos_rvt l=20n "
                         f"nfin=    4.000000000000000e+00     delvtrand=   {value}   ")
    return "\n".join(lines) + "\n"


def test_read_draws_known_listing():
    first, second = {("xckin", "np"): "-9.317204147435205e-03"}, {("xckin", "np"): "7.136465578207552e-03"}
    assert pw.read_draws(listing({0: first, 1: second})) == {0: first, 1: second}
    assert pw.read_draws(listing({})) == {}
    with pytest.raises((SystemExit, ValueError)):
        pw.read_draws(listing({0: {("xckin", "np"): "nan"}}))


def test_check_draws_wants_each_stage_to_hold_its_own_seed():
    draws = {3: fake_draws(), 4: fake_draws(0.5)}
    pw.check_draws(listing({0: draws[3], 1: draws[4]}), [3, 4], draws)
    for held in ({0: draws[4], 1: draws[3]}, {0: draws[3]}, {0: draws[3], 1: {**draws[4], ("xckin", "np"): "0"}}):
        with pytest.raises(SystemExit):
            pw.check_draws(listing(held), [3, 4], draws)


def test_deck_seeds_cover_every_seed_once():
    decks = pw.deck_seeds()
    assert sorted(seed for seeds in decks for seed in seeds) == list(range(1, pw.SEEDS + 1))
    assert max(len(seeds) for seeds in decks) == pw.SEEDS_PER_DECK


def test_drawing_deck_holds_eight_drawing_copies_and_only_expands(tmp_path):
    group = pw.STEP_GROUPS[0]
    levels = {code: [0] * len(pw.WEIGHT_LINES) for code in group}
    pw.write_steps(str(tmp_path), group, levels, 2e-12)
    body = (tmp_path / "instances.spice").read_text()
    control = (tmp_path / "stop.spice").read_text()
    assert body.count("pw_slice_ser2to1_pe_mismatch") == pw.SEEDS
    assert "listing e > expanded.txt\nquit\n" in control and "\nrun\n" not in control
    pw.write_steps(str(tmp_path), group, levels, 2e-12, [3, 4])
    body = (tmp_path / "instances.spice").read_text()
    control = (tmp_path / "stop.spice").read_text()
    stages = [line.split()[-1] for line in body.splitlines() if line.startswith("xs")]
    assert stages == ["pw_slice_ser2to1_pe_seed3", "pw_slice_ser2to1_pe_seed4"]
    assert "\nrun\n" in control and "wrdata waves.txt v(ck8_0) v(main_0) v(ck8_1) v(main_1)\n" in control
