import os
import subprocess
import sys

import numpy as np
import pytest

from dhape import model_eye, model_params

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))

import model  # noqa: E402

PS = 1e-12
UI = 62.5e-12
CODES = model_params.CODES
CASES = os.path.join(ROOT, "tests", "cases")
CODES_TB = ["rtl/prbs7_gen.sv", "rtl/thermometer.sv", "rtl/post_select.sv", "bench/model_codes_tb.sv"]


def build(tmp_path, top_files, name):
    binary = str(tmp_path / f"{name}.vvp")
    command = ["iverilog", "-g2012", "-o", binary, "-c", os.path.join(ROOT, "model", "lane_model.f"),
               *[os.path.join(ROOT, f) for f in top_files]]
    subprocess.run(command, cwd=ROOT, check=True, capture_output=True)
    return binary


def run(binary, folder, *plusargs):
    result = subprocess.run(["vvp", "-n", binary, *plusargs], cwd=folder, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    folder = tmp_path_factory.mktemp("nominal")
    return model.nominal(str(folder))


@pytest.fixture(scope="module")
def codes_tb(tmp_path_factory):
    return build(tmp_path_factory.mktemp("build"), CODES_TB, "codes")


def ramp_files(folder, latency_rise=70 * PS, latency_fall=70 * PS, w0_step=1 * PS, phase=0.0, post=(0.0, 0.0),
               hold=None, same=0.0):
    """Parameter and step files of a lane with a clean 20 ps ramp as its step response and 0.3 V levels."""
    time = np.arange(0, 5001) * PS
    ramp = np.clip((time - 1000 * PS) / (20 * PS), 0, 1)
    model_params.write_step(os.path.join(folder, "step.txt"), time, ramp, ramp)
    values = {"vdd": 0.7, "clkbuf_delay": 20 * PS, "ser8to2_delay": 25 * PS, "phase_offset": phase,
              "post_rise_offset": post[0], "post_fall_offset": post[1],
              "post_hold_rise": hold[0] if hold else latency_rise, "post_hold_fall": hold[1] if hold else latency_fall,
              "post_same_shift": same,
              "step_file": "step.txt",
              "latency": {(d, p): latency_rise if d else latency_fall for d in (0, 1) for p in range(8)},
              "weights": [[c * w0_step for c in range(8)], [0.0] * 4, [0.0] * 4],
              "z_up": [50.0] * CODES, "z_down": [50.0] * CODES,
              "levels": {0: ([0.3] * CODES, [0.3] * CODES), 5: ([0.3] * CODES, [0.1] * CODES)}}
    model_params.write_params(os.path.join(folder, "params.txt"), values)
    return os.path.join(folder, "params.txt")


def figures(text):
    result = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            result[words[0]] = float(words[2])
    return result


# CALIBRATION BRIDGE


def decisions(text):
    return {words[1]: (words[2], words[3]) for words in (line.split() for line in text.splitlines())
            if len(words) == 4 and words[0] == "case"}


def test_comparator_senses_and_swaps(tmp_path, nominal):
    binary = build(tmp_path, ["tests/cases/model_zcal_tb.sv"], "zcal")
    code, text = run(binary, tmp_path, f"+params={nominal}")
    assert code == 0, text
    found = decisions(text)
    # nominal legs are 50 ohm at code 42: a higher code is stronger, and cmp_out is x while cmp_clk is low
    expected = {"up_weak": "0", "up_strong": "1", "up_weak_swapped": "1", "up_strong_swapped": "0",
                "down_weak": "0", "down_strong": "1", "down_weak_swapped": "1", "down_strong_swapped": "0",
                "up_balance_minus": "0", "up_balance_plus": "1", "up_top": "1", "down_top": "1", "disabled": "x"}
    assert {name: high for name, (high, _) in found.items()} == expected
    assert {low for _, low in found.values()} == {"x"}


def test_comparator_offset_and_stuck_output(tmp_path, nominal):
    binary = build(tmp_path, ["tests/cases/model_zcal_tb.sv"], "zcal")
    # 3 mV moves the balance of CAL_UP (about 2 mV an ohm) by a code or more, and a swap undoes it
    _, text = run(binary, tmp_path, f"+params={nominal}", "+cmp_offset_v=0.003")
    found = decisions(text)
    assert found["up_balance_minus"][0] == "1" and found["up_weak_swapped"][0] == "1"
    _, text = run(binary, tmp_path, f"+params={nominal}", "+cmp_offset_v=-0.003")
    assert decisions(text)["up_balance_plus"][0] == "0"
    _, text = run(binary, tmp_path, f"+params={nominal}", "+cmp_stuck=1")
    assert {high for name, (high, _) in decisions(text).items() if name != "disabled"} == {"1"}


# RECEIVER ON A CLEAN RAMP


@pytest.mark.parametrize("rise, fall, w0, phase, spread", [
    (70, 70, 0, 0, 0.0), (70, 70, 3, 0, 3.0), (72, 70, 0, 0, 2.0), (70, 72, 0, 0, 2.0), (72, 70, 3, 0, 5.0),
    (70, 70, 0, 1.5, 1.5), (70, 70, 0, -1.5, 1.5), (72, 70, 0, 1.5, 3.5)])
def test_receiver_eye_of_known_edge_spreads(tmp_path, codes_tb, rise, fall, w0, phase, spread):
    params = ramp_files(str(tmp_path), rise * PS, fall * PS, phase=phase * PS)
    code, text = run(codes_tb, tmp_path, f"+params={params}", "+deemph=0", f"+w0={w0}", "+words=48")
    assert code == 0, text
    found = figures(text)
    width = (62.5 - spread) / 62.5
    assert found["ddj_pp_ps"] == pytest.approx(spread, abs=0.01)
    assert found["eye_width_ui"] == pytest.approx(width, abs=2e-4)
    assert found["eye_height_mv"] == pytest.approx(600.0, abs=0.01)
    assert found["margin_mean"] == pytest.approx(min(255, round(width * 256)), abs=0.01)
    assert found["errors"] == 0 and found["bits"] == 48 * 16


@pytest.mark.parametrize("zp, zn, height", [(150, 150, 800.0), (149, 150, 700.0), (150, 149, 700.0), (149, 149, 600.0)])
def test_driver_takes_the_top_code(tmp_path, codes_tb, zp, zn, height):
    # 0.3 V below the top code and 0.4 V at it; the driver takes the mean of the two codes
    params = ramp_files(str(tmp_path))
    values = model_params.read_params(params)
    for deemph in values["levels"]:
        for table in values["levels"][deemph]:
            table[CODES - 1] = 0.4
    model_params.write_params(params, values)
    code, text = run(codes_tb, tmp_path, f"+params={params}", "+deemph=0", f"+zp={zp}", f"+zn={zn}", "+words=48")
    assert code == 0, text
    assert figures(text)["eye_height_mv"] == pytest.approx(height, abs=0.01)


def test_receiver_sees_deemphasis_levels(tmp_path, codes_tb):
    # at deemph 5 the levels are 0.3 V after a change and 0.1 V after a repeat, so the eye is 0.2 V high
    params = ramp_files(str(tmp_path))
    _, text = run(codes_tb, tmp_path, f"+params={params}", "+deemph=5", "+words=48")
    assert figures(text)["eye_height_mv"] == pytest.approx(200.0, abs=0.01)


@pytest.mark.parametrize("post, spread", [((0, 0), 5.0), ((0, 3), 6.0), ((3, 0), 6.0), ((6, 3), 7.0)])
def test_post_lag_widens_the_crossing_spread(tmp_path, codes_tb, post, spread):
    # deemph 5, levels 0.3 V after a change and 0.1 V after a repeat, 20 ps ramp: after a run a step
    # of 0.4 V from -0.1 V crosses 5 ps in; in 1010 the main step of 0.4 V from -0.3 V and the post
    # step of 0.2 V X later cross at 10 + X/3 ps, X being the lag of post's edge in its direction
    params = ramp_files(str(tmp_path), post=(post[0] * PS, post[1] * PS))
    _, text = run(codes_tb, tmp_path, f"+params={params}", "+deemph=5", "+words=48")
    assert figures(text)["ddj_pp_ps"] == pytest.approx(spread, abs=0.01)


@pytest.mark.parametrize("hold", [(80, 74), (74, 80)])
def test_post_edge_while_main_holds_leaves_at_its_own_latency(tmp_path, codes_tb, hold):
    # main leaves 70 ps after its clock edge; a post step with no main step near it is a repeat's
    # de-emphasis (down after a rising post edge), and it must leave at the hold latency of its direction
    steps = str(tmp_path / "steps.txt")
    params = ramp_files(str(tmp_path), hold=(hold[0] * PS, hold[1] * PS))
    code, text = run(codes_tb, tmp_path, f"+params={params}", "+deemph=5", "+words=16", f"+steps={steps}")
    assert code == 0, text
    times, sizes = model_eye.read_steps(steps)
    settled = times > times[len(times) // 2]
    times, sizes = times[settled], sizes[settled]
    main = times[np.abs(sizes) > 0.3]
    alone = [(t, size) for t, size in zip(times, sizes) if abs(size) < 0.3 and np.min(np.abs(main - t)) > 2 * PS]
    assert len(alone) > 20
    grid = main[len(main) // 2]
    for t, size in alone:
        late = ((t - grid) / PS) % (UI / PS)
        assert late == pytest.approx((hold[0] if size < 0 else hold[1]) - 70, abs=0.01)


def test_post_edge_with_its_own_history_moves_by_the_same_shift(tmp_path, codes_tb):
    # a post edge while main holds whose D[-1] equals D[-3] leaves 2 ps earlier than one where they differ
    steps = str(tmp_path / "steps.txt")
    params = ramp_files(str(tmp_path), hold=(80 * PS, 74 * PS), same=-2 * PS)
    code, text = run(codes_tb, tmp_path, f"+params={params}", "+deemph=5", "+words=16", f"+steps={steps}")
    assert code == 0, text
    times, sizes = model_eye.read_steps(steps)
    settled = times > times[len(times) // 2]
    times, sizes = times[settled], sizes[settled]
    main = times[np.abs(sizes) > 0.3]
    grid = main[len(main) // 2]
    late = {}
    for t, size in zip(times, sizes):
        if abs(size) < 0.3 and np.min(np.abs(main - t)) > 4 * PS:
            late.setdefault(size < 0, set()).add(round(((t - grid) / PS) % (UI / PS), 2))
    assert late == {True: {10.0, 8.0}, False: {4.0, 2.0}}


# RECEIVER AGAINST THE REBUILT WAVEFORM


def test_receiver_agrees_with_the_rebuilt_far_end(tmp_path, codes_tb, nominal):
    steps = str(tmp_path / "steps.txt")
    code, text = run(codes_tb, tmp_path, f"+params={nominal}", f"+steps={steps}", "+words=64")
    assert code == 0, text
    found = figures(text)
    step_times, step_sizes = model_eye.read_steps(steps)
    response = model_params.read_step(os.path.join(os.path.dirname(nominal), "step.txt"))
    rebuilt = model_eye.eye(step_times, step_sizes, *response, UI, found["window_start_s"], found["window_stop_s"])
    assert found["eye_width_ui"] == pytest.approx(rebuilt.width_ui, abs=0.002)
    assert found["ddj_pp_ps"] == pytest.approx(rebuilt.pp * 1e12, abs=0.1)
    assert found["eye_height_mv"] == pytest.approx(rebuilt.height * 1e3, abs=1.0)
    assert found["errors"] == 0


# DAMAGED FILES


@pytest.mark.parametrize("damage", ["no_weight", "garbled_step", "uneven_step", "no_step_file", "short_step"])
def test_damaged_inputs_stop_the_model(tmp_path, codes_tb, damage):
    params = ramp_files(str(tmp_path))
    step = tmp_path / "step.txt"
    if damage == "no_weight":
        lines = open(params).read().splitlines()
        open(params, "w").write("\n".join(line for line in lines if not line.startswith("weight 0 4 ")) + "\n")
    elif damage == "garbled_step":
        lines = step.read_text().splitlines()
        lines[200] = "1.98e-10 zero 0"
        step.write_text("\n".join(lines) + "\n")
    elif damage == "uneven_step":
        lines = step.read_text().splitlines()
        del lines[300]
        step.write_text("\n".join(lines) + "\n")
    elif damage == "no_step_file":
        step.unlink()
    else:
        step.write_text("\n".join(step.read_text().splitlines()[:1500]) + "\n")
    code, text = run(codes_tb, tmp_path, f"+params={params}", "+words=8")
    assert code != 0 or "FATAL" in text
    assert "eye_width_ui" not in text


def test_missing_parameter_file_stops_the_model(tmp_path, codes_tb):
    code, text = run(codes_tb, tmp_path, "+words=8")
    assert "eye_width_ui" not in text
    assert "+params" in text
