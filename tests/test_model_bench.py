import os
import sys

import numpy as np
import pytest

from dhape import model_params, prbs

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))

import model  # noqa: E402
import model_blocks  # noqa: E402

PS = 1e-12
UI = model_blocks.UI
VDD = 0.7


def test_figures_of_reads_name_value_lines():
    text = "train w0 1 margin 200\neye_width_ui = 0.65\nzp = 71\nbench failed: x\n"
    assert model.figures_of(text, "log") == {"eye_width_ui": 0.65, "zp": 71.0}
    with pytest.raises(SystemExit):
        model.figures_of("zp = seventy\n", "log")


def test_code_tables_interpolate_the_driver_bench():
    k = model.base_units()
    z = {c: 50.0 * (k + 42) / (k + c) for c in (0, 75, 150)}
    level = {c: 0.7 * 100 / (100 + 2 * z[c]) for c in z}
    dc = {"z_up": z, "z_down": {c: 1.1 * v for c, v in z.items()}, "levels": {0: {c: (level[c], level[c]) for c in z}}}
    up, down, transition = model.code_tables(dc)
    assert up[42] == pytest.approx(50.0, rel=1e-3)
    assert down[42] == pytest.approx(55.0, rel=1e-3)
    assert transition[42] == pytest.approx(0.35, rel=1e-3)


def test_nominal_files(tmp_path):
    path = model.nominal(str(tmp_path))
    values = model_params.read_params(path)
    assert values["z_up"][42] == pytest.approx(50.0)
    assert values["levels"][5][1][42] == pytest.approx(0.35 * 6 / 16)
    assert values["weights"][0][7] / PS == pytest.approx(6.08)
    time, rise, fall = model_params.read_step(values["step_path"])
    # a 50 ohm source into the channel settles at its DC gain, about 0.94
    assert rise[-1] == pytest.approx(0.937, abs=0.01)
    assert np.array_equal(rise, fall)


def test_real_bits_cover_every_pattern_on_both_phases_and_the_codes():
    bits, survey, blocks = model_blocks.real_bits()
    stream = [int(b) for b in bits]
    seen = {(stream[j], model_params.tck(stream, j), j % 2) for j in range(*survey) if stream[j] != stream[j - 1]}
    assert len(seen) == 32
    measured = [set(), set(), set()]
    for start, stop, weights in blocks:
        assert bits[start:start + 4] == model_blocks.REST
        for j in range(start, stop):
            pattern = model_params.tck(stream, j)
            if stream[j] != stream[j - 1] and sum(pattern) == 1:
                measured[pattern.index(1)].add(weights[pattern.index(1)])
    assert measured == [{1, 2, 3, 5, 7}, {1, 2, 3}, {1, 2, 3}]
    assert len(bits) == 127


def waveform(edges, levels_before, step=0.5 * PS, stop=None, ramp=10 * PS):
    """Piecewise-linear logic waveform between 0 and VDD crossing VDD/2 at each edge time."""
    points_t, points_v = [0.0], [VDD * levels_before]
    level = levels_before
    for t in edges:
        points_t += [t - ramp / 2, t + ramp / 2]
        points_v += [VDD * level, VDD * (1 - level)]
        level = 1 - level
    time = np.arange(0.0, stop, step)
    return time, np.interp(time, points_t + [stop], points_v + [points_v[-1]])


@pytest.mark.parametrize("duty, parity, post_rise, post_fall, lag_rise, lag_fall, same",
                         [(0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0), (0.4, 1.0, 3.5, 1.2, 2.0, -1.0, -2.3),
                          (-0.3, -0.8, -1.0, 2.5, -1.0, 2.0, 1.5)])
def test_stage_figures_recover_a_known_stage(duty, parity, post_rise, post_fall, lag_rise, lag_fall, same):
    # ck8 is high for UI + duty; even bits leave parity later than odd bits after their own ck8 edge;
    # a post edge that leaves with a main edge follows it by post_rise or post_fall (ps); the
    # complement of each line crosses lag_rise or lag_fall (ps, by the true line's direction) after
    # it, and the pair crosses halfway between them; a post edge whose D[-1] equals D[-3] moves by same
    bits, survey, blocks = model_blocks.real_bits()
    stream = [int(b) for b in bits]
    latency = {(d, p): (85 + 2 * d + 0.4 * p) * PS for d in (0, 1) for p in range(8)}
    weights = [[1.1 * c * PS for c in range(8)], [1.2 * c * PS for c in range(4)], [0.9 * c * PS for c in range(4)]]
    clock_delay = 20 * PS
    stop = model_blocks.CLOCK_EDGE + (len(stream) // 2 + 5) * model_blocks.PERIOD
    clock_edges = []
    for m in range(len(stream) // 2 + 5):
        rise = model_blocks.CLOCK_EDGE + clock_delay + m * model_blocks.PERIOD
        clock_edges += [rise, rise + UI + duty * PS]
    time, ck8 = waveform(clock_edges, 0, stop=stop)
    launches = [clock_edges[2 * (j // 2 + model_blocks.PIPELINE) + j % 2] for j in range(len(stream))]
    main_edges, post_edges = [], []
    for j in range(1, len(stream)):
        code = next((w for start, end, w in blocks if start <= j < end), (0, 0, 0))
        pattern = model_params.tck(stream, j) if j >= 4 else (0, 0, 0)
        main_edge = None
        if stream[j] != stream[j - 1]:
            delay = latency[stream[j], model_params.tck_index(pattern)]
            delay += sum(weights[n][code[n]] for n in range(3) if pattern[n])
            delay += (parity / 2 if j % 2 == 0 else -parity / 2) * PS
            main_edge = launches[j] + delay
            main_edges.append(main_edge)
        if j >= 2 and stream[j - 1] != stream[j - 2]:
            if main_edge is None:
                hold = 86 if stream[j - 1] else 84
                post_edges.append(launches[j] + (hold + (parity / 2 if j % 2 == 0 else -parity / 2)) * PS)
            else:
                post_edges.append(main_edge + (post_rise if stream[j - 1] else post_fall) * PS)
            if j >= 3 and stream[j - 1] == stream[j - 3]:
                post_edges[-1] += same * PS
    def pair(edges):
        true_edges = [t - (lag_rise if k % 2 == stream[0] else lag_fall) * PS / 2
                      for k, t in enumerate(edges)]
        complement_edges = [t + (lag_rise if k % 2 == stream[0] else lag_fall) * PS / 2
                            for k, t in enumerate(edges)]
        return waveform(true_edges, stream[0], stop=stop)[1], waveform(complement_edges, 1 - stream[0], stop=stop)[1]

    main, mainb = pair(main_edges)
    post, postb = pair(post_edges)
    found = model_blocks.stage_figures(time, ck8, main, mainb, post, postb, VDD, bits, survey, blocks)
    for key, value in latency.items():
        assert found["latency"][key] / PS == pytest.approx(value / PS, abs=0.01)
    for table, exact in zip(found["weights"], weights):
        assert np.array(table) / PS == pytest.approx(np.array(exact) / PS, abs=0.01)
    assert found["additivity"] / PS == pytest.approx(0.0, abs=0.01)
    assert found["phase_offset"] / PS == pytest.approx(parity - duty, abs=0.01)
    assert found["post_rise_offset"] / PS == pytest.approx(post_rise, abs=0.01)
    assert found["post_fall_offset"] / PS == pytest.approx(post_fall, abs=0.01)
    assert found["post_hold_rise"] / PS == pytest.approx(86.0, abs=0.01)
    assert found["post_hold_fall"] / PS == pytest.approx(84.0, abs=0.01)
    assert found["post_same_shift"] / PS == pytest.approx(same, abs=0.01)


def test_decimate_keeps_the_ends():
    time = np.arange(0, 11) * PS
    kept_time, kept = model_blocks.decimate(time, time * 2, step=3 * PS)
    assert list(kept_time / PS) == pytest.approx([0, 3, 6, 9, 10])
    assert list(kept / PS) == pytest.approx([0, 6, 12, 18, 20])


def test_log_problems():
    recovered = "Warning: singular matrix:  check node x\nNote: Dynamic gmin stepping completed\n"
    assert model_blocks.log_problems(recovered) == []
    assert model_blocks.log_problems("doAnalyses: TRAN:  Timestep too small\n") != []
    assert model_blocks.log_problems("Error: unknown subckt: pad\n") != []
    assert model_blocks.log_problems("simulation aborted\n") != []


@pytest.mark.parametrize("receiver, rebuilt, stops", [
    (0.800, 0.805, False), (0.80, 0.70, True), (0.70, 0.80, True),
    (0.1625, 0.0693, False), (0.0693, 0.1625, False), (0.36, 0.07, True), (0.07, 0.36, True)])
def test_receiver_eye_must_match_the_rebuilt_eye_unless_both_fail_every_row(receiver, rebuilt, stops):
    if stops:
        with pytest.raises(SystemExit):
            model.check_eye(receiver, rebuilt)
    else:
        model.check_eye(receiver, rebuilt)


# LEVEL FIT
WINDOW_BITS = [0, 0] + prbs.bits(30)[6:] + [1, 1, 1, 1]


def window_edges(bits, start=200 * PS):
    """Edge times and directions of main and of post one UI behind it."""
    main_times, main_directions, post_times, post_directions = [], [], [], []
    for j in range(1, len(bits)):
        if bits[j] != bits[j - 1]:
            direction = 1 if bits[j] else -1
            main_times.append(start + j * UI)
            main_directions.append(direction)
            post_times.append(start + (j + 1) * UI + 1.5 * PS)
            post_directions.append(direction)
    return np.array(main_times), np.array(main_directions), np.array(post_times), np.array(post_directions)


def ramp_responses():
    response_time = np.arange(0, 3001) * PS
    rise = 0.4 * np.clip((response_time - 500 * PS) / (30 * PS), 0, 1)
    fall = 0.4 * np.clip((response_time - 505 * PS) / (60 * PS), 0, 1)
    return response_time, rise, fall


def test_level_steps_of_a_known_pattern():
    times, transition, steady, rising = model_blocks.level_steps(*window_edges([0, 0, 1, 1, 1, 0, 1, 1]))
    # main up, post up, main down, main up, post down, post up
    assert transition.tolist() == [1, -1, -1, 1, 1, -1]
    assert steady.tolist() == [1, 1, -1, 1, -1, 1]
    assert rising.tolist() == [True, False, False, True, True, False]
    assert np.all(np.diff(times) > 0)


def window_far_end(transition, steady, delay=0.0):
    """Far end of the window's bits from rest, with ramp responses, and the steady start it holds."""
    steps = model_blocks.level_steps(*window_edges(WINDOW_BITS))
    response_time, rise, fall = ramp_responses()
    time = np.arange(0, 5000) * 0.5 * PS
    far = np.zeros_like(time)
    for t, a, b, up in zip(*steps):
        far += (a * transition + b * steady) * np.interp(time - t - delay, response_time, rise if up else fall,
                                                         left=0.0, right=0.4)
    return time, far, -0.4 * steady, steps, (response_time, rise, fall)


@pytest.mark.parametrize("transition, steady, delay", [(0.35, 0.14, 0.0), (0.30, 0.18, 0.0), (0.35, 0.14, 1.5 * PS),
                                                      (0.13, 0.35, 0.0)])
def test_fit_crossings_recovers_a_known_ratio(transition, steady, delay):
    time, far, start, steps, responses = window_far_end(transition, steady, delay)
    window = (600 * PS, 2400 * PS)
    ratio, spread = model_blocks.fit_crossings(time, far, start, steps, *responses, window)
    assert ratio == pytest.approx(steady / transition, abs=0.0015)
    assert spread < 0.02 * PS
    scale = model_blocks.fit_scale(time, far, steps, *responses, ratio)
    if delay == 0.0:
        assert scale == pytest.approx(transition, rel=0.01)


def test_fit_crossings_needs_crossings_the_model_can_make():
    time, far, start, steps, responses = window_far_end(0.35, 0.14)
    with pytest.raises(ValueError, match="too few"):
        model_blocks.fit_crossings(time, far, start, steps, *responses, (2400 * PS, 2410 * PS))
    # a far end that crosses on every bit cannot come from these steps
    wobble = far + 0.5 * np.sin(np.pi * time / UI)
    with pytest.raises(ValueError, match="no level ratio"):
        model_blocks.fit_crossings(time, wobble, start, steps, *responses, (600 * PS, 2400 * PS))


def test_level_steps_refuse_a_line_that_crosses_twice_the_same_way():
    main_times, main_directions, post_times, post_directions = window_edges([0, 0, 1, 0, 1, 1])
    main_directions[1] = 1
    with pytest.raises(ValueError, match="main crosses twice"):
        model_blocks.level_steps(main_times, main_directions, post_times, post_directions)


def test_window_fits_refuse_a_garbled_far_end():
    response_time, rise, fall = ramp_responses()
    time = np.arange(0, 2000) * PS
    steps = model_blocks.level_steps(*window_edges([0, 0, 1, 0, 1, 1]))
    far = np.ones_like(time)
    far[100] = np.nan
    with pytest.raises(ValueError, match="finite"):
        model_blocks.fit_crossings(time, far, -0.05, steps, response_time, rise, fall, (0.0, 2000 * PS))
    with pytest.raises(ValueError, match="finite"):
        model_blocks.fit_scale(time, far, steps, response_time, rise, fall, 0.4)


# DRIVER EDGES OF THE REAL RUN


def edge_source(ratio, size, shift=0.0):
    """Thevenin source of WINDOW_BITS with known edge shapes: a 20 ps ramp up 45 ps after the pair
    crossing, and a 30 ps ramp down 50 ps after it."""
    main_times, main_directions, post_times, post_directions = window_edges(WINDOW_BITS)
    events = [(t, 0, d) for t, d in zip(main_times, main_directions)]
    events += [(t, 1, d) for t, d in zip(post_times, post_directions)]
    time = np.arange(0, 3000) * 0.5 * PS
    source = np.full(time.size, -size * (1 - ratio))
    for t, line, direction in events:
        up = direction > 0 if line == 0 else direction < 0
        shape = np.clip((time - t - shift - (45 * PS if up else 50 * PS)) / ((20 if up else 30) * PS), 0, 1)
        source += (1 if up else -1) * (1 if line == 0 else ratio) * 2 * size * shape
    return time, source, events


@pytest.mark.parametrize("ratio, size", [(0.45, 0.5), (0.3, 0.6)])
def test_edge_shapes_recover_known_shapes(ratio, size):
    time, source, events = edge_source(ratio, size)
    grid, up, down, found_size, found_ratio, error = model_blocks.edge_shapes(time, source, events)
    assert found_ratio == pytest.approx(ratio, abs=1e-3)
    assert found_size == pytest.approx(size, rel=1e-3)
    assert error < 1e-4
    assert np.interp(55 * PS, grid, up) == pytest.approx(0.5, abs=0.01)
    assert np.interp(65 * PS, grid, down) == pytest.approx(0.5, abs=0.01)
    # a later edge shows as a later half point
    grid, up, _, _, _, _ = model_blocks.edge_shapes(time, edge_source(ratio, size, 3 * PS)[1], events)
    assert np.interp(58 * PS, grid, up) == pytest.approx(0.5, abs=0.01)


def test_edge_shapes_refuse_a_garbled_source():
    time, source, events = edge_source(0.45, 0.5)
    source[100] = np.nan
    with pytest.raises(ValueError):
        model_blocks.edge_shapes(time, source, events)
    with pytest.raises(ValueError):
        model_blocks.edge_shapes(time, source[:-1], events)
    with pytest.raises(ValueError):
        model_blocks.edge_shapes(time, edge_source(0.45, 0.5)[1], [])


# CHECKS OF THE MODEL PART


def survey_delays(bits, survey, shifts):
    """Crossing delays of every survey transition, moved by shifts[k] for each +-1 of D[-k] equal to D[0]."""
    delays = {}
    for j in range(survey[0], survey[1]):
        if bits[j] != bits[j - 1]:
            delays[j] = 1.8e-9 + sum(shift * (1.0 if bits[j - k] == bits[j] else -1.0) for k, shift in shifts.items())
    return delays


@pytest.mark.parametrize("model_shifts, error_ps", [({2: 0.5 * PS, 4: -1.5 * PS}, 1.5), ({2: -1.5 * PS, 4: 0.5 * PS}, 1.5),
                                                    ({3: 2.0 * PS}, 2.0), ({}, 0.0)])
def test_cursor_check_gives_the_largest_cursor_difference(monkeypatch, model_shifts, error_ps):
    bits, survey, _ = model_blocks.real_bits()
    stream = [int(b) for b in bits]
    far = {"real": survey_delays(stream, survey, {}), "model": survey_delays(stream, survey, model_shifts)}
    monkeypatch.setattr(model_blocks, "far_crossings", lambda time, values, bits, first: far[values])
    figures = model_blocks.cursor_figures(None, "real", "model", stream, len(model_blocks.REAL_WARM), survey)
    assert figures["model_cursor_error_ps"] == pytest.approx(error_ps, abs=1e-6)
    assert figures["cursor2_real_ps"] == pytest.approx(0.0, abs=1e-6)
    assert figures["cursor2_model_ps"] == pytest.approx(1e12 * model_shifts.get(2, 0.0), abs=1e-6)


def test_cursor_check_without_crossings_gives_no_figure(monkeypatch, capsys):
    bits, survey, _ = model_blocks.real_bits()
    stream = [int(b) for b in bits]

    def crossings(time, values, bits, first):
        if values == "model":
            raise ValueError("no crossing for bit 40")
        return survey_delays(bits, survey, {})

    monkeypatch.setattr(model_blocks, "far_crossings", crossings)
    assert model_blocks.cursor_figures(None, "real", "model", stream, 8, survey) == {}
    assert "cursor check not made: far end of the model run: no crossing for bit 40" in capsys.readouterr().out


def test_part_checks_pass_only_the_checks_that_were_made():
    figures = {"model_cursor_error_ps": 0.05, "steady_level_error_pct": -0.8, "eye_width_ui": 0.9}
    assert model.part_checks(figures) == {"model_cursor_error_ps": 0.05, "steady_level_error_pct": -0.8}
    assert model.part_checks({"steady_level_error_pct": 1.2}) == {"steady_level_error_pct": 1.2}


def test_part_is_made_in_the_bench_folder(tmp_path, monkeypatch, capsys):
    (tmp_path / "header.spice").write_text("* tt\n")
    (tmp_path / "cells.spice").write_text('.include "cells/inv.sp"\n')
    seen = []

    def run(folder, vdd, cfac, cwire, on_codes=None, channel=None, search=False):
        seen.append((folder, open(os.path.join(folder, "header.spice")).read(), os.path.exists(
            os.path.join(folder, ".spiceinit")), vdd, cfac, cwire))
        on_codes(41, 43)
        return {"codes": {"zp": 41}, "figures": {"cpu_real_stage_s": 100.0}, "window": (1e-9, 2e-9)}

    monkeypatch.setattr(model, "run", run)
    heard = []
    result = model.part(str(tmp_path), 0.7, 1.0, 0.15e-15, on_codes=lambda zp, zn: heard.append((zp, zn)))
    folder = str(tmp_path / model.PART_FOLDER)
    assert seen == [(folder, "* tt\n", True, 0.7, 1.0, 0.15e-15)]
    assert heard == [(41, 43)]
    assert result["folder"] == folder and result["cpu_s"] >= 100.0
    assert f"model part: made in {folder}" in capsys.readouterr().out


def test_part_needs_the_bench_header(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "run", lambda *args, **kwargs: pytest.fail("run without a header"))
    with pytest.raises(FileNotFoundError):
        model.part(str(tmp_path), 0.7, 1.0, 0.15e-15)
