import os

import numpy as np
import pytest

from dhape import model_params

UI = model_params.UI
PS = 1e-12


# CODE TABLES


def test_impedance_table_is_straight_in_conductance():
    # u * (56 + c) with 50 ohm at code 46
    exact = {c: 50.0 * 102 / (56 + c) for c in range(151)}
    table = model_params.impedance_table({c: exact[c] for c in (0, 38, 75, 113, 150)})
    assert len(table) == 151
    assert table[46] == pytest.approx(50.0, rel=1e-9)
    assert table[0] == pytest.approx(50.0 * 102 / 56, rel=1e-9)
    assert table[150] == pytest.approx(50.0 * 102 / 206, rel=1e-9)


def test_impedance_table_extends_beyond_the_measured_codes():
    table = model_params.impedance_table({20: 1 / 0.02, 40: 1 / 0.03})
    assert table[0] == pytest.approx(1 / 0.01)
    assert table[60] == pytest.approx(1 / 0.04)


def test_level_table_follows_the_sst_divider():
    # v = vdd * 100 / (100 + 2 z) with z = 5100 / (60 + c)
    def level(c):
        return 0.7 * 100 / (100 + 2 * 5100 / (60 + c))
    table = model_params.level_table({c: level(c) for c in (0, 64, 150)}, 60)
    for code in (10, 42, 71, 100, 149):
        assert table[code] == pytest.approx(level(code), rel=1e-9)


def test_level_table_needs_the_right_base():
    def level(c):
        return 0.7 * 100 / (100 + 2 * 5100 / (60 + c))
    table = model_params.level_table({c: level(c) for c in (0, 150)}, 30)
    assert abs(table[42] / level(42) - 1) > 1e-3


@pytest.mark.parametrize("points", [{}, {5: 50.0}, {5: 50.0, 9: -1.0}, {5: 50.0, 151: 40.0},
                                    {5: 50.0, 9: float("nan")}])
def test_bad_tables_raise(points):
    with pytest.raises(ValueError):
        model_params.impedance_table(points)
    with pytest.raises(ValueError):
        model_params.level_table(points, 60)


def test_deemph_tables_scale_the_transition_level():
    transition = np.linspace(0.25, 0.45, 151)
    tables = model_params.deemph_tables(transition, {0: 1.0, 5: 0.41, 7: 0.15})
    assert sorted(tables) == [0, 5, 7]
    assert tables[5][0][64] == pytest.approx(transition[64])
    assert tables[5][1][64] == pytest.approx(0.41 * transition[64])
    assert tables[7][1][0] == pytest.approx(0.15 * 0.25)
    with pytest.raises(ValueError):
        model_params.deemph_tables(transition[:100], {5: 0.4})
    with pytest.raises(ValueError):
        model_params.deemph_tables(transition, {9: 0.4})
    with pytest.raises(ValueError):
        model_params.deemph_tables(transition, {5: float("nan")})
    with pytest.raises(ValueError):
        model_params.deemph_tables(transition, {5: 40.0})
    assert model_params.deemph_tables(transition, {5: 2.4})[5][1][0] == pytest.approx(0.6)


# 2:1 STAGE EDGES


def test_tck_of_known_windows():
    assert model_params.tck([1, 1, 1, 1, 0], 4) == (0, 0, 0)
    assert model_params.tck([1, 1, 0, 1, 0], 4) == (1, 0, 0)
    assert model_params.tck([1, 0, 1, 1, 0], 4) == (0, 1, 0)
    assert model_params.tck([0, 1, 1, 1, 0], 4) == (0, 0, 1)
    assert model_params.tck([0, 0, 0, 1, 0], 4) == (1, 1, 1)
    assert model_params.tck([0, 0, 0, 0, 0], 4) == (0, 0, 0)
    assert model_params.tck_index((1, 0, 1)) == 5
    with pytest.raises(ValueError):
        model_params.tck([0, 1, 0], 2)


def synthetic_run(bits, delay_of):
    launches = [100 * PS + j * UI for j in range(len(bits))]
    times, directions = [], []
    for j in range(4, len(bits)):
        if bits[j] != bits[j - 1]:
            times.append(launches[j] + delay_of(j))
            directions.append(1 if bits[j] else -1)
    return launches, np.array(times), np.array(directions)


def test_match_edges_recovers_each_delay():
    bits = [int(b) for b in "0101110010001111010"]
    launches, times, directions = synthetic_run(bits, lambda j: 80 * PS + (j % 3) * PS)
    delays = model_params.match_edges(launches, bits, times, directions)
    assert sorted(delays) == [j for j in range(4, len(bits)) if bits[j] != bits[j - 1]]
    for j, delay in delays.items():
        assert delay / PS == pytest.approx(80 + j % 3, abs=1e-6)


def test_match_edges_rejects_a_wrong_way_or_missing_crossing():
    bits = [int(b) for b in "0101110010001111010"]
    launches, times, directions = synthetic_run(bits, lambda j: 80 * PS)
    flipped = directions.copy()
    flipped[3] = -flipped[3]
    with pytest.raises(ValueError):
        model_params.match_edges(launches, bits, times, flipped)
    with pytest.raises(ValueError):
        model_params.match_edges(launches, bits, np.delete(times, 2), np.delete(directions, 2))


def stage_case(latency, weights, extra=0.0, phase=0.0):
    """Bits and edge delays of a survey and blocks from a known latency table and weight tables, with
    extra added to the edges with several TCK bits wherever a weight is on, and phase / 2 added to even
    bits and taken from odd ones."""
    survey = "1111" + "011100110101100010100100001"
    body = "1111" + "000010110001"
    codes = [(k, k % 4, k % 4) for k in range(8)]
    bits = "01011100" + survey
    spans = [(12, 12 + 27)]
    blocks = []
    for code in codes:
        blocks.append((len(bits), len(bits) + len(body), code))
        bits += body
    stream = [int(b) for b in bits]
    delays = {}
    for j in range(4, len(stream)):
        if stream[j] != stream[j - 1]:
            pattern = model_params.tck(stream, j)
            code = next((w for start, stop, w in blocks if start <= j < stop), (0, 0, 0))
            delay = latency[stream[j], model_params.tck_index(pattern)]
            delay += sum(weights[n][code[n]] for n in range(3) if pattern[n])
            if sum(pattern) > 1 and any(code):
                delay += extra
            delay += phase / 2 if j % 2 == 0 else -phase / 2
            delays[j] = delay
    return delays, stream, spans[0], blocks


@pytest.mark.parametrize("phase", [0.0, 2.2, -1.3])
def test_stage_delays_recover_the_tables(phase):
    latency = {(d, p): (70 + 3 * d + 0.5 * p) * PS for d in (0, 1) for p in range(8)}
    weights = [[c * 0.9 * PS for c in range(8)], [c * 0.8 * PS for c in range(4)], [c * 1.1 * PS for c in range(4)]]
    delays, stream, survey, blocks = stage_case(latency, weights, phase=phase * PS)
    found, tables, additivity, found_phase = model_params.stage_delays(delays, stream, survey, blocks)
    assert {k: v / PS for k, v in found.items()} == pytest.approx({k: v / PS for k, v in latency.items()})
    assert found_phase / PS == pytest.approx(phase, abs=1e-9)
    for table, exact in zip(tables, weights):
        assert np.array(table) / PS == pytest.approx(np.array(exact) / PS, abs=1e-9)
    assert additivity / PS == pytest.approx(0.0, abs=1e-9)


def test_stage_delays_report_a_missing_sum():
    latency = {(d, p): 70 * PS for d in (0, 1) for p in range(8)}
    weights = [[c * PS for c in range(8)], [c * PS for c in range(4)], [c * PS for c in range(4)]]
    delays, stream, survey, blocks = stage_case(latency, weights, extra=0.7 * PS)
    _, _, additivity, _ = model_params.stage_delays(delays, stream, survey, blocks)
    assert additivity / PS == pytest.approx(0.7, abs=1e-9)


def test_stage_delays_need_every_pattern_and_code():
    latency = {(d, p): 70 * PS for d in (0, 1) for p in range(8)}
    weights = [[0.0] * 8, [0.0] * 4, [0.0] * 4]
    delays, stream, survey, blocks = stage_case(latency, weights)
    with pytest.raises(ValueError):
        model_params.stage_delays(delays, stream, (survey[0], survey[0] + 10), blocks)
    with pytest.raises(ValueError):
        model_params.stage_delays(delays, stream, survey, blocks[:7])


def test_stage_delays_interpolate_a_code_no_block_sets():
    latency = {(d, p): 70 * PS for d in (0, 1) for p in range(8)}
    weights = [[c * 0.9 * PS for c in range(8)], [c * 0.8 * PS for c in range(4)], [c * 1.1 * PS for c in range(4)]]
    delays, stream, survey, blocks = stage_case(latency, weights)
    kept = [block for block in blocks if block[2][0] not in (4, 6)]
    _, tables, _, _ = model_params.stage_delays(delays, stream, survey, kept)
    assert np.array(tables[0]) / PS == pytest.approx(np.array(weights[0]) / PS, abs=1e-9)


# STEP RESPONSE


def test_thevenin_adds_the_drop_of_the_source_resistance():
    source = model_params.thevenin([0.2, 0.3], [0.004, -0.002], 50.0)
    assert source == pytest.approx([0.4, 0.2])
    with pytest.raises(ValueError):
        model_params.thevenin([0.2], [0.004, 0.0], 50.0)
    with pytest.raises(ValueError):
        model_params.thevenin([0.2], [0.004], 0.0)


def test_crossing_time_by_direction():
    time = np.arange(0, 100) * PS
    value = np.concatenate([np.linspace(0, 1, 50), np.linspace(1, 0, 50)])
    assert model_params.crossing_time(time, value, 0.5, +1) / PS == pytest.approx(24.5)
    assert model_params.crossing_time(time, value, 0.5, -1) / PS == pytest.approx(74.5)
    with pytest.raises(ValueError):
        model_params.crossing_time(time, value, 2.0, +1)


def test_normalise_step_scales_and_shifts():
    time = np.arange(0, 2001) * PS
    far = np.clip((time - 500 * PS) / (100 * PS), 0, 1) * -0.3
    grid, step = model_params.normalise_step(time, far, 400 * PS, -0.6, 1000 * PS)
    assert grid[0] == 0 and grid[-1] / PS == pytest.approx(1000)
    assert step[np.searchsorted(grid, 100 * PS)] == pytest.approx(0.0)
    assert step[np.searchsorted(grid, 150 * PS)] == pytest.approx(0.25)
    assert step[-1] == pytest.approx(0.5)


@pytest.mark.parametrize("origin, level, length", [(400 * PS, 0.0, 1000 * PS), (1500 * PS, 0.6, 1000 * PS),
                                                   (-1 * PS, 0.6, 10 * PS)])
def test_normalise_step_rejects_bad_requests(origin, level, length):
    time = np.arange(0, 2001) * PS
    with pytest.raises(ValueError):
        model_params.normalise_step(time, np.zeros_like(time), origin, level, length)


def test_common_final_meets_in_the_middle():
    rise, fall = model_params.common_final(np.array([0.0, 0.5, 1.0002]), np.array([0.0, 0.4, 0.9998]))
    assert rise[-1] == pytest.approx(1.0) and fall[-1] == pytest.approx(1.0)
    assert rise[1] == pytest.approx(0.5 / 1.0002) and fall[1] == pytest.approx(0.4 / 0.9998)
    with pytest.raises(ValueError):
        model_params.common_final(np.array([0.0, 1.0]), np.array([0.0, 0.98]))
    assert model_params.common_final(np.array([0.0, 1.0]), np.array([0.0, 0.992]))[0][-1] == pytest.approx(0.996)
    with pytest.raises(ValueError):
        model_params.common_final(np.array([0.0, 1.0]), np.array([0.0, -1.0]))


# FILES


def values():
    return {"vdd": 0.665, "clkbuf_delay": 2e-11, "ser8to2_delay": 2.5e-11, "phase_offset": 1.9e-12, "post_rise_offset": 3.1e-12, "post_fall_offset": 1.2e-12,
            "post_hold_rise": 8.1e-11, "post_hold_fall": 8.2e-11,
            "post_same_shift": -2.3e-12, "step_file": "step.txt",
            "latency": {(d, p): (80 + d + p) * PS for d in (0, 1) for p in range(8)},
            "weights": [[c * PS for c in range(8)], [0.5 * c * PS for c in range(4)], [0.7 * c * PS for c in range(4)]],
            "z_up": [90 - 0.4 * c for c in range(151)], "z_down": [88 - 0.4 * c for c in range(151)],
            "levels": {0: ([0.3] * 151, [0.3] * 151), 5: ([0.3] * 151, [0.12] * 151)}}


def test_parameter_file_round_trip(tmp_path):
    path = str(tmp_path / "params.txt")
    model_params.write_params(path, values(), ["made by a test"])
    read = model_params.read_params(path)
    assert read["vdd"] == pytest.approx(0.665)
    assert read["latency"][1, 7] / PS == pytest.approx(88)
    assert read["weights"][2][3] / PS == pytest.approx(2.1)
    assert read["z_down"][150] == pytest.approx(88 - 0.4 * 150)
    assert read["levels"][5][1][64] == pytest.approx(0.12)
    assert read["step_path"] == os.path.join(str(tmp_path), "step.txt")


@pytest.mark.parametrize("change", ["drop_weight", "garble", "drop_latency", "short_levels", "missing_vdd"])
def test_damaged_parameter_files_fail(tmp_path, change):
    path = tmp_path / "params.txt"
    model_params.write_params(str(path), values())
    lines = path.read_text().splitlines()
    if change == "drop_weight":
        lines = [line for line in lines if not line.startswith("weight 1 2 ")]
    elif change == "garble":
        lines = [line.replace("z 7 ", "z 7 x") for line in lines]
    elif change == "drop_latency":
        lines = [line for line in lines if not line.startswith("latency 0 3 ")]
    elif change == "short_levels":
        lines = [line for line in lines if not line.startswith("level 5 100 ")]
    else:
        lines = [line for line in lines if not line.startswith("vdd ")]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        model_params.read_params(str(path))


def test_write_params_rejects_incomplete_values(tmp_path):
    broken = values()
    broken["weights"][0] = broken["weights"][0][:7]
    with pytest.raises(ValueError):
        model_params.write_params(str(tmp_path / "p.txt"), broken)
    broken = values()
    del broken["latency"][0, 0]
    with pytest.raises(ValueError):
        model_params.write_params(str(tmp_path / "p.txt"), broken)


def test_step_file_round_trip_and_damage(tmp_path):
    path = str(tmp_path / "step.txt")
    time = np.arange(0, 10) * PS
    model_params.write_step(path, time, time / (10 * PS), time / (20 * PS), ["test"])
    read_time, rise, fall = model_params.read_step(path)
    assert rise[5] == pytest.approx(0.5) and fall[5] == pytest.approx(0.25)
    lines = open(path).read().splitlines()
    open(path, "w").write("\n".join(lines[:6] + ["4e-12 0.4"] + lines[7:]) + "\n")
    with pytest.raises(ValueError):
        model_params.read_step(path)
    open(path, "w").write("\n".join(lines[:6] + lines[7:]) + "\n")
    with pytest.raises(ValueError):
        model_params.read_step(path)
    with pytest.raises(FileNotFoundError):
        model_params.read_step(str(tmp_path / "none.txt"))
