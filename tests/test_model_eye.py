import numpy as np
import pytest

from dhape import model_eye

UI = 62.5e-12
PS = 1e-12


def ramp_response(delay=1000 * PS, edge=20 * PS, length=3000 * PS, final=1.0):
    time = np.arange(0, int(round(length / PS)) + 1) * PS
    return time, final * np.clip((time - delay) / edge, 0, 1)


def direct(step_times, step_sizes, time, response_time, rise, fall, at):
    """Sum of every step's response, the mean final value beyond the responses' end."""
    total = np.zeros_like(at)
    final = 0.5 * (rise[-1] + fall[-1])
    for t, size in zip(step_times, step_sizes):
        response = rise if size > 0 else fall
        total += size * np.interp(at - t, response_time, response, left=0.0, right=final)
    return total


def test_far_end_matches_the_direct_sum():
    response_time, rise = ramp_response()
    _, fall = ramp_response(delay=1005 * PS)
    step_times = np.array([100.3, 162.8, 225.0, 300.1, 2900.0]) * PS
    step_sizes = np.array([0.4, -0.8, 0.8, -0.5, 0.2])
    time, value = model_eye.far_end(step_times, step_sizes, response_time, rise, fall, 1000 * PS, 4200 * PS)
    expected = direct(step_times, step_sizes, time, response_time, rise, fall, time)
    assert np.max(np.abs(value - expected)) < 1e-3


def test_far_end_holds_old_steps_at_their_final_value():
    response_time, rise = ramp_response(final=0.9)
    time, value = model_eye.far_end([0.0, 50 * PS], [1.0, -0.5], response_time, rise, rise, 20000 * PS, 21000 * PS)
    assert value == pytest.approx(np.full_like(value, 0.45))


def prbs_steps(shift_every=0, shift=0.0):
    """Level steps of a bit pattern at +-0.3 V from a settled start, every shift_every-th edge late."""
    bits = [int(b) for b in "0000111011001010000110101001111010000010"]
    levels = np.where(np.array(bits) > 0, 0.3, -0.3)
    sizes = np.diff(levels)
    keep = np.flatnonzero(sizes)
    step_times = np.arange(1, len(bits))[keep] * UI
    if shift_every:
        step_times[::shift_every] += shift
    return np.concatenate([[-1e-8], step_times]), np.concatenate([[levels[0]], sizes[keep]]), len(bits)


def test_eye_of_a_clean_prbs_has_the_slope_width():
    # a ramp response gives crossings exactly one UI apart, so the eye is a full UI wide and as high
    # as the level steps
    step_times, sizes, count = prbs_steps()
    response_time, rise = ramp_response()
    opening = model_eye.eye(step_times, sizes, response_time, rise, rise, UI, 1000 * PS + 8 * UI,
                            1000 * PS + (count - 2) * UI)
    assert opening.width_ui == pytest.approx(1.0, abs=1e-6)
    assert opening.height == pytest.approx(0.6, abs=1e-9)


def test_eye_sees_an_edge_delay():
    step_times, sizes, count = prbs_steps(3, 4 * PS)
    response_time, rise = ramp_response()
    opening = model_eye.eye(step_times, sizes, response_time, rise, rise, UI, 1000 * PS + 8 * UI,
                            1000 * PS + (count - 2) * UI)
    assert opening.pp / PS == pytest.approx(4.0, abs=0.01)
    assert opening.width_ui == pytest.approx((62.5 - 4) / 62.5, abs=2e-4)


def test_unequal_final_values_do_not_drift():
    # a thousand up and down steps with finals 1.0 and 0.9 end where one step up does
    response_time, rise = ramp_response()
    times = np.arange(2000) * UI
    sizes = np.where(np.arange(2000) % 2 == 0, 0.5, -0.5)
    sizes[-1] = 0.0
    stop = times[-1] + 5000 * PS
    _, value = model_eye.far_end(times, sizes, response_time, rise, 0.9 * rise, stop - 100 * PS, stop)
    assert value[-1] == pytest.approx(0.5 * 0.95, abs=1e-9)


def test_rising_and_falling_responses_are_not_swapped():
    response_time, rise = ramp_response()
    fall = rise * 0.5
    time, value = model_eye.far_end([0.0], [-1.0], response_time, rise, fall, 2000 * PS, 2100 * PS)
    assert value[0] == pytest.approx(-0.5)
    time, value = model_eye.far_end([0.0], [1.0], response_time, rise, fall, 2000 * PS, 2100 * PS)
    assert value[0] == pytest.approx(1.0)


def test_read_steps(tmp_path):
    path = tmp_path / "steps.txt"
    path.write_text("# pad level steps\n100.000000 3.0e-01\n162.500000 -6.0e-01\n")
    times, sizes = model_eye.read_steps(str(path))
    assert times / PS == pytest.approx([100, 162.5])
    assert sizes == pytest.approx([0.3, -0.6])


@pytest.mark.parametrize("text", ["", "# only a comment\n", "100 0.3\n90 0.2\n", "100 0.3 7\n", "100 x\n",
                                  "100 nan\n"])
def test_read_steps_rejects_bad_dumps(tmp_path, text):
    path = tmp_path / "steps.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        model_eye.read_steps(str(path))


def test_read_steps_needs_the_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        model_eye.read_steps(str(tmp_path / "none.txt"))


def test_levels_and_sent_signs():
    times, sizes = np.array([10.0, 20.0, 30.0]) * PS, np.array([0.3, -0.6, 0.6])
    assert model_eye.levels_at(times, sizes, np.array([5, 10, 25, 40]) * PS) == pytest.approx([0.0, 0.3, -0.3, 0.3])
    signs = model_eye.sent_signs(times, sizes, 100 * PS)
    assert list(signs(np.array([115, 125, 135]) * PS)) == [1.0, -1.0, 1.0]


def test_delay_of_a_ramp():
    response_time, rise = ramp_response(delay=1000 * PS, edge=20 * PS)
    assert model_eye.delay_of(response_time, rise) / PS == pytest.approx(1010.0)
    with pytest.raises(ValueError):
        model_eye.delay_of(response_time, -rise)


def test_align_delay_finds_the_lag_either_side_of_the_guess():
    bits = np.array([int(b) for b in "0110100111010001101100101"])
    levels = np.where(bits > 0, 0.3, -0.3)
    step_times = np.concatenate([[-1e-9], np.arange(1, bits.size) * UI])
    step_sizes = np.concatenate([[levels[0]], np.diff(levels)])
    true_delay = 1800 * PS
    centres = true_delay + (np.arange(2, bits.size - 2) + 0.5) * UI
    decisions = np.where(bits[2:-2] > 0, 1.0, -1.0)
    for guess in (true_delay + 70 * PS, true_delay - 70 * PS):
        delay = model_eye.align_delay(step_times, step_sizes, centres, decisions, guess, UI)
        assert np.all(model_eye.sent_signs(step_times, step_sizes, delay)(centres) == decisions)


# REBUILT RUN


def write_run(folder, step_times, step_sizes):
    from dhape import model_params
    with open(folder / "steps.txt", "w") as handle:
        handle.writelines(f"{t / PS:.6f} {size:.6e}\n" for t, size in zip(step_times, step_sizes))
    response_time, rise = ramp_response()
    model_params.write_step(str(folder / "step.txt"), response_time, rise, rise)


def test_rebuild_lines_the_sent_bits_up_with_the_far_end(tmp_path):
    step_times, sizes, count = prbs_steps()
    write_run(tmp_path, step_times, sizes)
    start, stop = 1000 * PS + 8 * UI, 1000 * PS + (count - 2) * UI
    far = model_eye.rebuild(str(tmp_path / "steps.txt"), str(tmp_path / "step.txt"), UI, start, stop)
    assert far.time[0] == pytest.approx(start - 2 * UI, abs=0.1 * PS)
    assert far.time[-1] == pytest.approx(stop + 2 * UI, abs=0.1 * PS)
    assert far.eye.width_ui == pytest.approx(1.0, abs=1e-6)
    assert far.centres.size == count - 10
    assert np.all(far.sent(far.centres) == far.decisions)
    assert np.interp(far.centres, far.time, far.value) == pytest.approx(0.3 * far.decisions)
    # the far end one bit late is no longer the sent bits
    assert np.any(far.sent(far.centres + UI) != far.decisions)


def test_rebuild_needs_its_files(tmp_path):
    step_times, sizes, count = prbs_steps()
    write_run(tmp_path, step_times, sizes)
    (tmp_path / "step.txt").unlink()
    with pytest.raises(FileNotFoundError):
        model_eye.rebuild(str(tmp_path / "steps.txt"), str(tmp_path / "step.txt"), UI, 1200 * PS, 3000 * PS)


def test_read_window(tmp_path):
    path = tmp_path / "model.log"
    path.write_text("calibrated zp 71 zn 71\nwindow_start_s = 7.216e-07\neye_width_ui = 0.93\n"
                    "window_stop_s = 8.815e-07\n")
    assert model_eye.read_window(str(path)) == (7.216e-07, 8.815e-07)


@pytest.mark.parametrize("text", ["", "window_start_s = 7.2e-07\n", "window_start_s = 7.2e-07\nwindow_stop_s = x\n",
                                  "window_start_s = 8e-07\nwindow_stop_s = 7e-07\n",
                                  "window_start_s = nan\nwindow_stop_s = 7e-07\n"])
def test_read_window_refuses_a_log_without_one(tmp_path, text):
    path = tmp_path / "model.log"
    path.write_text(text)
    with pytest.raises(ValueError):
        model_eye.read_window(str(path))
