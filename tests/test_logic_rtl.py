import math
import os
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TRIM_UNITS = 150
TRIM_BASE = 56


def simulate(tmp_path, sources, top, parameters=()):
    binary = str(tmp_path / f"{top}.vvp")
    command = ["iverilog", "-g2012", "-s", top, "-o", binary, *[f"-P{top}.{p}" for p in parameters]]
    subprocess.run(command + [os.path.join(ROOT, s) for s in sources], check=True)
    return subprocess.run(["vvp", "-n", binary], check=True, capture_output=True, text=True).stdout


def midpoint_mean(first, second, base):
    root = math.isqrt((2 * (base + first) + 1) * (2 * (base + second) + 1))
    return ((root + 1) >> 1) - base


# KEPT CODE
def means(tmp_path, base):
    text = simulate(tmp_path, ["rtl/cal_mean.sv", "tests/cases/cal_mean_tb.sv"], "cal_mean_tb", [f"K={base}"])
    assert "end of pairs" in text
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "mean":
            first, second, code, clocks = map(int, words[1:])
            found[first, second] = (code, clocks)
    assert len(found) == (TRIM_UNITS + 1) ** 2
    return found


def test_midpoint_mean_by_hand():
    assert midpoint_mean(20, 60, 67) == 39      # isqrt(175 * 255) = 211
    assert midpoint_mean(20, 60, 56) == 38      # the arithmetic mean is 40
    assert midpoint_mean(40, 40, 56) == 41      # balance lies between 40 and 41, halves round up


def test_cal_mean_every_pair_at_the_trim_base(tmp_path):
    found = means(tmp_path, TRIM_BASE)
    wrong = [(pair, code) for pair, (code, _) in found.items() if code != midpoint_mean(*pair, TRIM_BASE)]
    assert not wrong, wrong[:5]
    assert {clocks for _, clocks in found.values()} == {18, 19, 20}
    assert found[20, 60][0] == found[60, 20][0] == 38


def test_cal_mean_other_base(tmp_path):
    found = means(tmp_path, 67)
    assert found[20, 60][0] == found[60, 20][0] == 39
    assert found[0, 149][0] == midpoint_mean(0, 149, 67)
    assert all(code == midpoint_mean(*pair, 67) for pair, (code, _) in found.items())


# DECODERS
def bitrev4(value):
    return int(f"{value & 15:04b}"[::-1], 2)


@pytest.fixture(scope="module")
def lines(tmp_path_factory):
    text = simulate(tmp_path_factory.mktemp("decoders"), ["rtl/post_select.sv", "rtl/thermometer.sv",
                                                         "tests/cases/decoders_tb.sv"], "decoders_tb")
    post, trim = {}, {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "post":
            post[int(words[1])] = [int(bit) for bit in reversed(words[2])]   # segment 0 first
        elif words and words[0] == "trim":
            trim[int(words[1])] = [int(bit) for bit in reversed(words[2])]   # unit 0 first
    assert sorted(post) == list(range(8)) and sorted(trim) == list(range(256))
    return post, trim


def test_thermometer_enables_units_below_the_code_and_clamps_at_the_top(lines):
    _, trim = lines
    for code, units in trim.items():
        assert len(units) == TRIM_UNITS
        assert units == [1 if unit < min(code, TRIM_UNITS) else 0 for unit in range(TRIM_UNITS)]
    assert sum(trim[149]) == 149 and sum(trim[150]) == sum(trim[151]) == sum(trim[255]) == TRIM_UNITS


def test_post_conductance_within_half_a_unit_at_every_code(lines):
    post, _ = lines
    worst = 0.0
    for deemph, selects in post.items():
        assert sum(selects) == deemph
        for code in range(TRIM_UNITS + 1):
            units = [0] * 16
            for unit in range(code):
                units[bitrev4(unit % 16)] += 1
            conductance = sum(TRIM_BASE / 16 + units[segment] for segment in range(16) if selects[segment])
            error = abs(conductance - deemph * (TRIM_BASE + code) / 16)
            assert error <= 0.5 + 1e-12, (deemph, code, error)
            worst = max(worst, error)
    assert worst == pytest.approx(0.5)


# BACK-CHANNEL RECEIVER
@pytest.fixture(scope="module")
def frames(tmp_path_factory):
    text = simulate(tmp_path_factory.mktemp("bc_rx"), ["rtl/bc_rx.sv", "tests/cases/bc_rx_tb.sv"], "bc_rx_tb")
    assert "end of frames" in text
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "frame":
            valid, value, fault, where = int(words[1]), int(words[2]), words[3], int(words[4])
            found[valid, value, fault, where] = (int(words[6]), int(words[8]), int(words[10]))
    return found


def test_clean_frames_give_their_report(frames):
    clean = {key: result for key, result in frames.items() if key[2] == "clean"}
    assert len(clean) == 512
    for (valid, value, _, _), result in clean.items():
        assert result == (1, value if valid else 0, 0), (valid, value, result)


def test_dropped_start_bit_is_rejected_by_odd_parity(frames):
    misframed = {key: result for key, result in frames.items() if key[2] == "drop_start"}
    assert len(misframed) == 512
    assert all(result == (0, -1, 1) for result in misframed.values())


def test_flipped_bit_drops_the_frame(frames):
    flipped = {key: result for key, result in frames.items() if key[2] == "flip"}
    assert sorted({key[3] for key in flipped}) == list(range(1, 12))
    assert all(result == (0, -1, 1) for result in flipped.values())


def test_one_clock_glitch_at_every_position(frames):
    glitched = {key: result for key, result in frames.items() if key[2] == "glitch"}
    assert sorted({key[3] for key in glitched}) == list(range(96))
    for (_, value, _, clock), result in glitched.items():
        if clock >= 46:
            assert result == (1, value, 0), (value, clock, result)      # outvoted, or a start one or two clocks early
        else:
            assert result == (1, value, 1), (value, clock, result)      # a false start dropped, the detector still armed
