import math
import os
import re

import pytest

from bench import driver_dc
from tools import codes

VDD = 0.7


# FAKE DRIVER
# Legs of u (56 + c) and a 100 ohm load; the steady level follows the ideal (16 - 2 deemph)/16 less
# 0.01 a deemph step, so a swapped transition and steady bit shows in the levels.

def pads(code, select, steady, down=None):
    leg_up = 5100.0 / (56 + code)
    leg_down = 5100.0 / (56 + (code if down is None else down))
    current = VDD / (leg_up + leg_down + 100.0)
    high, low = VDD - leg_up * current, leg_down * current
    if steady and select:
        scale = (16 - 2 * select) / 16 - 0.01 * select
        middle = VDD / 2
        high, low = middle + (high - middle) * scale, middle - (middle - low) * scale
    return high, low


def fake_ngspice(log_text="", driver=pads, fails=lambda deck: False, drop_points=0):
    """Stands in for ngspice: follows the deck's sources and alters, and prints the fake driver's pad
    voltages after each op as ngspice would."""
    def run(command, cwd, stdout, stderr):
        deck = open(os.path.join(cwd, "driver_dc.sp")).read()
        volts = {name.lower(): float(value) for name, value in
                 re.findall(r"^(V(?:pu|pd|ps)\d+|Vspost|Vspostb) \w+ 0 (\S+)$", deck, re.M)}
        inverted = "Xdmain" in deck
        control = deck[deck.index(".control"):].splitlines()
        printed = []
        for line in control:
            words = line.split()
            if words[:1] == ["alter"]:
                volts[words[1]] = float(words[3])
            elif words[:1] == ["echo"]:
                printed.append(line[5:] + "\n")
            elif words[:1] == ["print"]:
                code = sum(1 for unit in range(150) if volts[f"vpu{unit}"] > 0)
                down = sum(1 for unit in range(150) if volts[f"vpd{unit}"] > 0)
                assert all(volts[f"vpu{unit}"] > 0 for unit in range(code))
                assert all(volts[f"vpd{unit}"] > 0 for unit in range(down))
                on = [1 if volts[f"vps{segment}"] > 0 else 0 for segment in range(16)]
                select = [d for d in range(8) if codes.post_segments(d) == on]
                assert len(select) == 1
                assert volts["vspost"] + volts["vspostb"] == pytest.approx(VDD)
                steady = (volts["vspost"] > 0) != inverted
                high, low = driver(code, select[0], steady, down)
                printed.append(f"v(padp) = {high:.10e}\nv(padn) = {low:.10e}\n")
        if fails(deck):
            printed = printed[:3] + ["doAnalyses: op simulation(s) aborted\n"]
        stdout.write(log_text + "".join(printed[:len(printed) - 2 * drop_points]))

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
    monkeypatch.setattr(driver_dc.subprocess, "run", fake_ngspice())
    found = driver_dc.measure(rundir, VDD, [71, 18, 46, 150], [5, 0, 3])
    assert found["z_up"][46] == pytest.approx(50.0)
    assert found["z_down"][18] == pytest.approx(5100 / 74)
    assert found["z_up"][71] == pytest.approx(5100 / 127)
    assert found["z_down"][150] == pytest.approx(5100 / 206)
    full = found["levels"][0][46][0]
    assert found["levels"][0][46] == (full, full)
    transition, steady = found["levels"][5][46]
    assert transition == pytest.approx(full)
    assert steady / transition == pytest.approx(6 / 16 - 0.05)
    transition, steady = found["levels"][3][71]
    assert steady / transition == pytest.approx(10 / 16 - 0.03)
    assert sorted(found["levels"]) == [0, 3, 5]
    assert sorted(found["levels"][3]) == [18, 46, 71, 150]


def test_measure_takes_a_code_for_each_side(rundir, monkeypatch):
    monkeypatch.setattr(driver_dc.subprocess, "run", fake_ngspice())
    found = driver_dc.measure(rundir, VDD, [(74, 76), 46, (76, 74)], [5])
    assert found["z_up"][74, 76] == pytest.approx(5100 / 130)
    assert found["z_down"][74, 76] == pytest.approx(5100 / 132)
    assert found["z_up"][76, 74] == pytest.approx(5100 / 132)
    assert found["z_down"][76, 74] == pytest.approx(5100 / 130)
    assert found["z_up"][46] == pytest.approx(50.0)
    transition, steady = found["levels"][5][74, 76]
    assert steady / transition == pytest.approx(6 / 16 - 0.05)
    assert sorted(found["levels"][5], key=driver_dc.sides) == [46, (74, 76), (76, 74)]


@pytest.mark.parametrize("code", [[74, 76], (74, 151), (74,), (74.5, 76), (-1, 3)])
def test_a_garbled_code_pair_fails(rundir, monkeypatch, code):
    monkeypatch.setattr(driver_dc.subprocess, "run", fake_ngspice())
    with pytest.raises(ValueError):
        driver_dc.measure(rundir, VDD, [code], [5])


def test_measure_shows_a_reversed_post_tap(rundir, monkeypatch):
    # post tap on the wrong phase: transition bits are cut and steady bits are full
    def reversed_tap(code, select, steady, down):
        return pads(code, select, not steady, down)
    monkeypatch.setattr(driver_dc.subprocess, "run", fake_ngspice(driver=reversed_tap))
    found = driver_dc.measure(rundir, VDD, [46], [0, 5])
    transition, steady = found["levels"][5][46]
    assert transition / steady == pytest.approx(6 / 16 - 0.05)
    assert found["z_up"][46] == pytest.approx(50.0)


def test_measure_fails_on_a_failed_run(rundir, monkeypatch):
    monkeypatch.setattr(driver_dc.subprocess, "run", fake_ngspice("Error: no such vector\n"))
    with pytest.raises(RuntimeError):
        driver_dc.measure(rundir, VDD, [42], [5])
    monkeypatch.setattr(driver_dc.subprocess, "run", fake_ngspice(drop_points=1))
    with pytest.raises(ValueError):
        driver_dc.measure(rundir, VDD, [42], [5])


def test_measure_runs_again_with_the_next_recipe(rundir, monkeypatch):
    driver_dc.FAILED_RUNS.clear()
    monkeypatch.setattr(driver_dc.subprocess, "run", fake_ngspice(fails=lambda deck: "rshunt" in deck))
    found = driver_dc.measure(rundir, VDD, [18, 46], [5])
    assert found["z_up"][46] == pytest.approx(50.0)
    assert found["levels"][5][18][1] / found["levels"][5][18][0] == pytest.approx(6 / 16 - 0.05)
    assert len(driver_dc.FAILED_RUNS) == 1
    assert os.path.exists(os.path.join(rundir, "driver_dc.failed0.log"))

    driver_dc.FAILED_RUNS.clear()
    monkeypatch.setattr(driver_dc.subprocess, "run", fake_ngspice(fails=lambda deck: True))
    with pytest.raises(RuntimeError):
        driver_dc.measure(rundir, VDD, [42, 18], [5])
    assert len(driver_dc.FAILED_RUNS) == len(driver_dc.RECIPES)
    driver_dc.FAILED_RUNS.clear()


def test_measure_needs_its_run_folder(rundir, tmp_path):
    os.remove(os.path.join(rundir, ".spiceinit"))
    with pytest.raises(FileNotFoundError):
        driver_dc.measure(rundir, VDD, [42], [5])


@pytest.mark.parametrize("codes, deemphs", [([], [0]), ([151], [0]), ([-1], [0]), ([4.5], [0]), (["42"], [0]),
                                            ([42], [8]), ([42], [-1]), ([42], [2.0])])
def test_measure_refuses_bad_codes(rundir, codes, deemphs):
    with pytest.raises(ValueError):
        driver_dc.measure(rundir, VDD, codes, deemphs)


def test_schedule_visits_every_state_once():
    states, keys = driver_dc.schedule([8, 42, 71], [0, 2, 5])
    transition, steady = keys[False], keys[True]
    assert [k for k in transition if k[0] == "z"] == [("z", 8), ("z", 42), ("z", 71)]
    assert [k for k in steady if k] == [(d, c, True) for d, c in
                                        [(2, 71), (2, 42), (2, 8), (5, 8), (5, 42), (5, 71)]]
    for deemph in (2, 5):
        for code in (8, 42, 71):
            assert transition.count((deemph, code, False)) == 1
    # one thing changes from each state to the next
    for before, after in zip(states, states[1:]):
        assert sum(a != b for a, b in zip(before, after)) == 1


def test_passes_need_steady_bits_only_with_post_segments():
    assert driver_dc.passes([]) == [False]
    assert driver_dc.passes([0]) == [False]
    assert driver_dc.passes([0, 3]) == [False, True]


def test_deck_sets_every_code_line_and_marks_each_point():
    text = driver_dc.deck(VDD, [8, 42], [0, 5])
    assert len(re.findall(r"^Vpu\d+ pu\d+ 0 ", text, re.M)) == 150
    assert len(re.findall(r"^Vpd\d+ pd\d+ 0 ", text, re.M)) == 150
    assert re.search(r"^X1 .* pu149 pd0 .* pd149 vdrv vss sst_driver$", text, re.M)
    assert len(re.findall(r"^Vps\d+ ps\d+ 0 ", text, re.M)) == 16
    assert re.search(r"^Vpu7 pu7 0 0.7$", text, re.M)
    assert re.search(r"^Vpu8 pu8 0 0$", text, re.M)
    # code 8 to 42 turns on 34 units on each side, and the second pass walks back
    assert text.count("\nop\n") == 2 * 4
    assert re.findall(r"^echo @ pass=(\d) state=(\d)$", text, re.M) == [
        ("0", "0"), ("0", "1"), ("0", "2"), ("0", "3"), ("1", "3"), ("1", "2"), ("1", "1"), ("1", "0")]
    first = text.index("echo @ pass=0 state=0")
    second = text.index("echo @ pass=0 state=1")
    assert len(re.findall(r"^alter vp[ud]\d+ dc 0.7$", text[first:second], re.M)) == 68


def synthetic_impedance():
    up = {c: 5100.0 / (56 + c) for c in range(151)}
    down = {c: 4800.0 / (56 + c) for c in range(151)}
    return up, down


def test_impedance_figures_known_answer():
    up, down = synthetic_impedance()
    figures = driver_dc.impedance_figures(up, down)
    assert figures["code50_up"] == 46
    assert figures["code50_down"] == 40
    assert figures["step_max_pct"] == pytest.approx(100 / 57)
    assert figures["z_up_code1_ohm"] == pytest.approx(5100 / 57)
    assert figures["z_down_code150_ohm"] == pytest.approx(4800 / 206)
    assert figures["trim_up_reach_up_pct"] == pytest.approx(100 * (102 / 56 - 1))
    assert figures["trim_up_reach_down_pct"] == pytest.approx(100 * (1 - 102 / 206))
    assert figures["trim_down_reach_down_pct"] == pytest.approx(100 * (1 - 96 / 206))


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
        assert figures["level_error_d4_c8_db"] == pytest.approx(errors[1])
        assert figures["level_error_d4_c150_db"] == pytest.approx(errors[4])


def test_register_code_level_leaves_out_the_codes_below_nine():
    # codes 0 and 8 may miss 0.3 dB at deemph 5; the figure from code 9 up takes the worst of the rest
    for errors, worst in (([0.9, -0.8, 0.1, -0.25, 0.2], -0.25), ([-0.9, 0.8, 0.28, -0.1, 0.2], 0.28)):
        levels = {d: {c: (1.0, (16 - 2 * d) / 16 * 10 ** (e / 20)) for c, e in zip(driver_dc.R6_CODES, errors)}
                  for d in (0, 5)}
        figures = driver_dc.r6_figures(levels)
        assert figures["level_error_d5_from_c9_db"] == pytest.approx(worst)
        assert figures["r6_level_error_d5_db"] == pytest.approx(errors[0])


def test_r6_codes_span_the_trim():
    assert driver_dc.R6_CODES == (0, 8, 56, 104, 150)


def test_measure_takes_any_iterable_of_codes(rundir, monkeypatch):
    monkeypatch.setattr(driver_dc.subprocess, "run", fake_ngspice())
    found = driver_dc.measure(rundir, VDD, (code for code in (43, 41, 42, 42)), iter([5]))
    assert sorted(found["z_up"]) == [41, 42, 43]
    with pytest.raises(ValueError):
        driver_dc.measure(rundir, 0.0, [42], [5])
    with pytest.raises(ValueError):
        driver_dc.measure(rundir, VDD, [True], [5])


@pytest.mark.parametrize("recipe", driver_dc.RECIPES)
def test_every_recipe_sets_the_same_data(recipe):
    # D[0] = 1 and D[-1] = 0, then 1: the driver's main input high, post low, then high
    text = driver_dc.deck(VDD, [42], [5], recipe)
    sources = dict(re.findall(r"^V(smain|smainb|spost|spostb) \w+ 0 (\S+)$", text, re.M))
    alters = re.findall(r"^alter vspost dc (\S+)$", text, re.M)
    if recipe["inputs"] == "inverter":
        assert sources == {"smain": "0", "smainb": "0.7", "spost": "0.7", "spostb": "0"}
        assert alters == ["0.7", "0"]
    else:
        assert sources == {"smain": "0.7", "smainb": "0", "spost": "0", "spostb": "0.7"}
        assert alters == ["0", "0.7"]
