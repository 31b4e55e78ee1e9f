import math
import os
import re

import pytest

from bench import driver_dc

VDD = 0.7


# FAKE DRIVER
# Legs of u (60 + c) and a 100 ohm load; the steady level follows the ideal (16 - 2 deemph)/16 less
# 0.01 a deemph step, so a swapped transition and steady bit shows in the levels.

def pads(code, select, steady):
    leg = 5100.0 / (60 + code)
    current = VDD / (2 * leg + 100.0)
    high, low = VDD - leg * current, leg * current
    if steady and select:
        scale = (16 - 2 * select) / 16 - 0.01 * select
        middle = VDD / 2
        high, low = middle + (high - middle) * scale, middle - (middle - low) * scale
    return high, low


def fake_ngspice(code_list, deemph_list, log_text="No. of Data Rows : 1\n", drop_rows=0, driver=pads):
    """Stands in for ngspice: writes the pad voltages of the fake driver at every step of each sweep."""
    def run(command, cwd, stdout, stderr):
        deck = open(os.path.join(cwd, "driver_dc.sp")).read()
        steps, states, _ = driver_dc.schedule(code_list, deemph_list)
        assert deck.count(f"dc vsweep 0 {steps[-1]} 1") == len(driver_dc.sweeps(deemph_list))
        at = dict(zip(steps, states))
        for steady in driver_dc.sweeps(deemph_list):
            rows = []
            state = states[0]
            for step in range(steps[-1] + 1):
                state = at.get(step, state)
                high, low = driver(*state, steady)
                rows.append(f" {step} {high:.9f} {step} {low:.9f}\n")
            with open(os.path.join(cwd, driver_dc.OUTPUTS[steady]), "w") as handle:
                handle.writelines(rows[:len(rows) - drop_rows])
        stdout.write(log_text)

        class Done:
            returncode = 0
        return Done()
    return run


@pytest.fixture
def rundir(tmp_path):
    for name in ("header.spice", "cells.spice", ".spiceinit"):
        (tmp_path / name).write_text("* stand-in\n")
    return str(tmp_path)


def test_measure_sorts_levels_by_code_and_deemph(rundir, monkeypatch):
    monkeypatch.setattr(driver_dc.subprocess, "run", fake_ngspice([18, 42, 71], [0, 3, 5]))
    found = driver_dc.measure(rundir, VDD, [71, 18, 42], [5, 0, 3])
    assert found["z_up"][42] == pytest.approx(50.0)
    assert found["z_down"][18] == pytest.approx(5100 / 78)
    assert found["z_up"][71] == pytest.approx(5100 / 131)
    full = found["levels"][0][42][0]
    assert found["levels"][0][42] == (full, full)
    transition, steady = found["levels"][5][42]
    assert transition == pytest.approx(full)
    assert steady / transition == pytest.approx(6 / 16 - 0.05)
    transition, steady = found["levels"][3][71]
    assert steady / transition == pytest.approx(10 / 16 - 0.03)
    assert sorted(found["levels"]) == [0, 3, 5]
    assert sorted(found["levels"][3]) == [18, 42, 71]


def test_measure_shows_a_reversed_post_tap(rundir, monkeypatch):
    # post tap on the wrong phase: transition bits are cut and steady bits are full
    def reversed_tap(code, select, steady):
        return pads(code, select, not steady)
    monkeypatch.setattr(driver_dc.subprocess, "run", fake_ngspice([42], [0, 5], driver=reversed_tap))
    found = driver_dc.measure(rundir, VDD, [42], [0, 5])
    transition, steady = found["levels"][5][42]
    assert transition / steady == pytest.approx(6 / 16 - 0.05)
    assert found["z_up"][42] == pytest.approx(50.0)


def test_measure_fails_on_a_failed_run(rundir, monkeypatch):
    monkeypatch.setattr(driver_dc.subprocess, "run", fake_ngspice([42], [5], "Error: no such vector\n"))
    with pytest.raises(RuntimeError):
        driver_dc.measure(rundir, VDD, [42], [5])
    monkeypatch.setattr(driver_dc.subprocess, "run", fake_ngspice([42], [5], drop_rows=1))
    with pytest.raises(ValueError):
        driver_dc.measure(rundir, VDD, [42], [5])


def test_measure_needs_its_run_folder(rundir, tmp_path):
    os.remove(os.path.join(rundir, ".spiceinit"))
    with pytest.raises(FileNotFoundError):
        driver_dc.measure(rundir, VDD, [42], [5])


@pytest.mark.parametrize("codes, deemphs", [([], [0]), ([128], [0]), ([-1], [0]), ([4.5], [0]), (["42"], [0]),
                                            ([42], [8]), ([42], [-1]), ([42], [2.0])])
def test_measure_refuses_bad_codes(rundir, codes, deemphs):
    with pytest.raises(ValueError):
        driver_dc.measure(rundir, VDD, codes, deemphs)


def test_schedule_visits_every_state_once():
    steps, states, keys = driver_dc.schedule([8, 42, 71], [0, 2, 5])
    assert steps == sorted(set(steps))
    transition, steady = keys[False], keys[True]
    assert [k for k in transition if k[0] == "z"] == [("z", 8), ("z", 42), ("z", 71)]
    assert [k for k in steady if k] == [(d, c, True) for d, c in
                                        [(2, 71), (2, 42), (2, 8), (5, 8), (5, 42), (5, 71)]]
    for deemph in (2, 5):
        for code in (8, 42, 71):
            assert transition.count((deemph, code, False)) == 1
            assert (deemph, code) in [(select, c) for c, select in states]

    # one thing changes at a time, a code over CODE_STEPS steps
    for index in range(1, len(states)):
        before, after = states[index - 1], states[index]
        changed = [a != b for a, b in zip(before, after)]
        assert sum(changed) == 1
        width = steps[index] - steps[index - 1]
        assert width == (driver_dc.CODE_STEPS if changed[0] else driver_dc.SELECT_STEPS)


def test_sweeps_need_steady_bits_only_with_post_segments():
    assert driver_dc.sweeps([]) == [False]
    assert driver_dc.sweeps([0]) == [False]
    assert driver_dc.sweeps([0, 3]) == [False, True]


def test_pwl_keeps_only_the_turns():
    assert driver_dc.pwl([0, 4, 8, 9], [1, 1, 1, 1]) == "1"
    assert driver_dc.pwl([0, 4, 8, 9, 13], [0, 0, 1, 1, 0]) == "pwl(v(sweep), 0,0, 4,0, 8,1, 9,1, 13,0)"
    assert driver_dc.pwl([0, 4, 8, 12], [0, 0, 0, 1]) == "pwl(v(sweep), 0,0, 8,0, 12,1)"


def test_deck_ties_every_code_line():
    text = driver_dc.deck(VDD, [8, 42], [0, 5])
    assert len(re.findall(r"^Bpu\d+ ", text, re.M)) == 128
    assert len(re.findall(r"^Bpd\d+ ", text, re.M)) == 128
    assert len(re.findall(r"^Bps\d+ ", text, re.M)) == 16
    assert re.search(r"^Bpu7 pu7 vss V = v\(vdrv, vss\) \* 1$", text, re.M)
    assert re.search(r"^Bpu42 pu42 vss V = v\(vdrv, vss\) \* 0$", text, re.M)
    assert "{" not in "".join(line for line in text.splitlines() if line.startswith("B"))


def synthetic_impedance():
    up = {c: 5100.0 / (60 + c) for c in range(128)}
    down = {c: 5000.0 / (60 + c) for c in range(128)}
    return up, down


def test_impedance_figures_known_answer():
    up, down = synthetic_impedance()
    figures = driver_dc.impedance_figures(up, down)
    assert figures["code50_up"] == 42
    assert figures["code50_down"] == 40
    assert figures["step_max_pct"] == pytest.approx(100 / 61)
    assert figures["trim_up_reach_up_pct"] == pytest.approx(100 * (102 / 60 - 1))
    assert figures["trim_up_reach_down_pct"] == pytest.approx(100 * (1 - 102 / 187))


def test_level_figures_known_answer():
    levels = {0: {42: (0.35, 0.35)}, 5: {42: (0.35, 0.35 * 6 / 16)}, 3: {42: (0.35, 0.35 * 0.6)}}
    figures = driver_dc.level_figures(levels, 42)
    assert figures["main_d0"] == pytest.approx(1.0) and figures["post_d0"] == pytest.approx(0.0)
    assert figures["main_d5"] == pytest.approx(11 / 16)
    assert figures["post_d5"] == pytest.approx(5 / 16)
    assert figures["level_error_d5_db"] == pytest.approx(0.0, abs=1e-12)
    # steady 0.6 against 0.625 is a level short of ideal, so the error is negative
    assert figures["level_error_d3_db"] == pytest.approx(20 * math.log10(0.6 / 0.625))
    assert figures["level_error_d3_db"] == pytest.approx(-0.3546, abs=1e-4)


def test_r6_figures_pick_the_worst_in_both_orders():
    def table(errors):
        return {d: {c: (1.0, (16 - 2 * d) / 16 * 10 ** (e / 20)) for c, e in zip(driver_dc.R6_CODES, errors)}
                for d in (0, 4)}
    for errors, worst in (([0.1, -0.4, 0.2, 0.0, 0.3], -0.4), ([0.4, -0.3, 0.2, 0.0, 0.1], 0.4)):
        levels = table(errors)
        for code in driver_dc.R6_CODES:
            levels[0][code] = (1.0, 1.0)
        figures = driver_dc.r6_figures(levels)
        assert figures["r6_level_error_d4_db"] == pytest.approx(worst)
        assert figures["r6_level_error_worst_db"] == pytest.approx(worst)
        assert figures["r6_level_error_d0_db"] == pytest.approx(0.0, abs=1e-12)


def test_measure_takes_any_iterable_of_codes(rundir, monkeypatch):
    monkeypatch.setattr(driver_dc.subprocess, "run", fake_ngspice([41, 42, 43], [5]))
    found = driver_dc.measure(rundir, VDD, (code for code in (43, 41, 42, 42)), iter([5]))
    assert sorted(found["z_up"]) == [41, 42, 43]
    with pytest.raises(ValueError):
        driver_dc.measure(rundir, 0.0, [42], [5])
    with pytest.raises(ValueError):
        driver_dc.measure(rundir, VDD, [True], [5])
