import math
import os
import subprocess

import numpy as np
import pytest

from dhape import measure, prbs

UI = 62.5e-12
PS = 1e-12
FJ = 1e-15
CASES = os.path.join(os.path.dirname(__file__), "cases")


@pytest.fixture(scope="module")
def supply_case(tmp_path_factory):
    """Output of tests/cases/supply.sp, simulated afresh."""
    folder = tmp_path_factory.mktemp("supply")
    subprocess.run(["ngspice", "-b", os.path.join(CASES, "supply.sp")], cwd=folder, check=True,
                   capture_output=True)
    return str(folder / "supply.txt")


def nrz(bits, offsets=(0.0,), shift=0.0, ones=(0.1,), zeros=(0.1,), rise=10 * PS, step=0.1 * PS):
    """Piecewise-linear NRZ, edge j at shift + k*UI + offsets[j % len], levels cycling through ones, zeros."""
    levels = []
    count = {0: 0, 1: 0}
    for bit in bits:
        table = ones if bit else zeros
        levels.append((1 if bit else -1) * table[count[bit] % len(table)])
        count[bit] += 1
    points = [(0.0, levels[0])]
    edge = 0
    for k in range(1, len(bits)):
        middle = shift + k * UI
        if bits[k] != bits[k - 1]:
            middle += offsets[edge % len(offsets)]
            edge += 1
        elif levels[k] == levels[k - 1]:
            continue
        points += [(middle - rise / 2, levels[k - 1]), (middle + rise / 2, levels[k])]
    points.append((len(bits) * UI + UI, levels[-1]))
    corner_t, corner_v = np.array(points).T
    t = np.arange(0.0, len(bits) * UI, step)
    return t, np.interp(t, corner_t, corner_v)


def one_pole(bits, tau, step=0.05 * PS, amplitude=0.1):
    """NRZ with ideal edges at k*UI through a one-pole low-pass, in closed form, and its exact crossings."""
    t = np.arange(0.0, len(bits) * UI, step)
    v = np.empty_like(t)
    level = amplitude if bits[0] else -amplitude
    exact = []
    for k, bit in enumerate(bits):
        target = amplitude if bit else -amplitude
        inside = (t >= k * UI) & (t < (k + 1) * UI)
        v[inside] = target + (level - target) * np.exp(-(t[inside] - k * UI) / tau)
        if level * target < 0:
            exact.append(k * UI + tau * math.log(1 - level / target))
        level = target + (level - target) * math.exp(-UI / tau)
    return t, v, np.array(exact)


# READ_WRDATA


def write(path, text):
    path.write_text(text)
    return str(path)


def test_read_ngspice_case(supply_case):
    wave = measure.read_wrdata(supply_case, ["vdiff", "i(vdd)"])
    assert set(wave) == {"time", "vdiff", "i(vdd)"}
    assert wave["time"][0] == 0.0 and wave["time"][-1] / PS == pytest.approx(300.0)
    assert wave["vdiff"][0] == pytest.approx(-0.2)
    assert wave["i(vdd)"][0] == pytest.approx(-1.0e-3)
    assert len(wave["time"]) == len(wave["vdiff"]) == len(wave["i(vdd)"])


def test_read_names_ignore_case(supply_case):
    wave = measure.read_wrdata(supply_case, ["VDIFF", "I(Vdd)"])
    assert wave["I(Vdd)"][0] == pytest.approx(-1.0e-3)


def test_read_layouts(tmp_path):
    paired = write(tmp_path / "paired.txt", " 0 1 0 -1\n 1e-12 2 1e-12 -2\n 2e-12 3 2e-12 -3\n")
    single = write(tmp_path / "single.txt", " time a b\n 0 1 -1\n 1e-12 2 -2\n 2e-12 3 -3\n")
    bare = write(tmp_path / "bare.txt", " 0 1 -1\n 1e-12 2 -2\n 2e-12 3 -3\n")
    for path in (paired, single, bare):
        wave = measure.read_wrdata(path, ["a", "b"])
        assert wave["time"].tolist() == [0, 1e-12, 2e-12]
        assert wave["a"].tolist() == [1, 2, 3]
        assert wave["b"].tolist() == [-1, -2, -3]
    one = measure.read_wrdata(write(tmp_path / "one.txt", "time a\n0 5\n1 6\n"), ["a"])
    assert one["a"].tolist() == [5, 6]


def test_read_missing(tmp_path):
    with pytest.raises(FileNotFoundError):
        measure.read_wrdata(str(tmp_path / "absent.txt"), ["a"])


@pytest.mark.parametrize("text, names", [
    ("", ["a"]),
    ("\n  \n", ["a"]),
    (" time a time b\n", ["a", "b"]),
    (" 0 1 0 2\n", ["a", "b"]),
    (" 0 1 0 2\n 1 1 1\n 2 1 2 2\n", ["a", "b"]),
    (" 0 1 0 2\n 1 x 1 2\n", ["a", "b"]),
    (" 0 1 0 2\n 1 nan 1 2\n", ["a", "b"]),
    (" 0 1 0 2\n 2 1 2 2\n 1 1 1 2\n", ["a", "b"]),
    (" 0 1 0 2\n 1 1 1 2\n 1 1 1 2\n", ["a", "b"]),
    (" 0 1 0 2 3\n 1 1 1 2 3\n", ["a", "b"]),
    (" time b time a\n 0 1 0 2\n 1 1 1 2\n", ["a", "b"]),
    (" 0 1 0 2\n 1 1 1.5 2\n", ["a", "b"]),
    (" 0 1 0\n 1 1 1\n", ["a", "b", "c"]),
], ids=["empty", "blank", "header only", "one row", "ragged", "word", "nan", "backwards", "repeated time",
        "column count", "names swapped", "scales differ", "too few for names"])
def test_read_garbled(tmp_path, text, names):
    with pytest.raises(ValueError):
        measure.read_wrdata(write(tmp_path / "bad.txt", text), names)


# CROSSINGS


def test_crossings_triangle():
    t = np.array([0, 10, 30, 40, 60]) * PS
    v = np.array([-1.0, 1.0, -1.0, 0.0, 2.0])
    times, directions = measure.crossings(t, v)
    assert times / PS == pytest.approx([5, 20, 40])
    assert directions.tolist() == [1, -1, 1]
    times, directions = measure.crossings(t, v, level=0.5)
    assert times / PS == pytest.approx([7.5, 15, 45])
    assert directions.tolist() == [1, -1, 1]


def test_crossings_reject_bad_input():
    with pytest.raises(ValueError):
        measure.crossings([0, 1, 2], [0, 1])
    with pytest.raises(ValueError):
        measure.crossings([0, 2, 1], [0, 1, 0])
    with pytest.raises(ValueError):
        measure.crossings([0, 1, 2], [0, np.nan, 0])


# EYE


BITS = np.array(prbs.bits(254))
START, STOP = 5 * UI, 250 * UI


@pytest.mark.parametrize("offsets", [(3 * PS, -5 * PS), (-5 * PS, 3 * PS)])
def test_eye_square_jitter(offsets):
    t, v = nrz(BITS, offsets=offsets, shift=20 * PS)
    opening = measure.eye(t, v, UI, START, STOP)
    assert opening.pp_ps == pytest.approx(8.0, abs=1e-6)
    assert opening.width_ui == pytest.approx((62.5 - 8.0) / 62.5, abs=1e-8)
    assert opening.height == pytest.approx(0.2, abs=1e-9)
    assert opening.crossing / PS == pytest.approx(19.0, abs=0.3)
    assert opening.centre / PS == pytest.approx(19.0 + 31.25, abs=0.3)
    assert opening.ones + opening.zeros == 245
    assert measure.ddj_pp(t, v, UI, START, STOP) == pytest.approx(8.0, abs=1e-6)


def test_eye_crossings_across_the_phase_wrap():
    t, v = nrz(BITS, offsets=(2 * PS, -2 * PS), shift=61 * PS)
    opening = measure.eye(t, v, UI, START, STOP)
    assert opening.pp_ps == pytest.approx(4.0, abs=1e-6)
    assert opening.centre / PS == pytest.approx(61.0 + 31.25 - 62.5, abs=0.3)
    assert opening.height == pytest.approx(0.2, abs=1e-9)


@pytest.mark.parametrize("ones, zeros", [((0.30, 0.25), (0.20, 0.28)), ((0.25, 0.30), (0.28, 0.20))])
def test_eye_height_worst_levels(ones, zeros):
    t, v = nrz(BITS, ones=ones, zeros=zeros)
    opening = measure.eye(t, v, UI, START, STOP)
    assert opening.height == pytest.approx(0.25 - (-0.20), abs=1e-9)
    assert opening.ones == int(BITS[5:250].sum()) and opening.zeros == 245 - opening.ones


def test_eye_one_pole():
    tau = 30 * PS
    t, v, exact = one_pole(BITS, tau)
    opening = measure.eye(t, v, UI, START, STOP)
    exact = exact[(exact >= START) & (exact <= STOP)]
    assert opening.crossings == exact.size
    assert opening.pp_ps == pytest.approx(np.ptp(exact % UI) / PS, abs=0.01)
    assert 2.0 < opening.pp_ps < 6.0  # the one-pole DDJ is a few ps, not a UI
    angle = np.angle(np.exp(2j * np.pi * exact / UI).mean())
    assert opening.crossing / PS == pytest.approx((angle % (2 * np.pi)) * UI / (2 * np.pi) / PS, abs=0.01)

    # worst one and zero at the centre phase from the closed form
    levels, bits = [], []
    level = 0.1 if BITS[0] else -0.1
    for k, bit in enumerate(BITS):
        target = 0.1 if bit else -0.1
        if START <= k * UI + opening.centre <= STOP:
            levels.append(target + (level - target) * math.exp(-opening.centre / tau))
            bits.append(bit)
        level = target + (level - target) * math.exp(-UI / tau)
    levels, bits = np.array(levels), np.array(bits)
    assert opening.height == pytest.approx(levels[bits == 1].min() - levels[bits == 0].max(), abs=1e-6)
    assert 0.10 < opening.height < 0.15


def test_eye_needs_crossings_ones_and_zeros():
    t, v = nrz(BITS)
    with pytest.raises(ValueError):
        measure.eye(t, v, UI, 0.0, 2 * UI)
    with pytest.raises(ValueError):
        measure.ddj_pp(t, v, UI, 0.0, 2 * UI)

    # dips below 0 V at every bit boundary: plenty of crossings, no zero at the centre
    t = np.arange(0.0, 40 * UI, 0.5 * PS)
    v = 0.1 - 0.2 * (np.mod(t, UI) < 5 * PS)
    with pytest.raises(ValueError):
        measure.eye(t, v, UI, UI, 39 * UI)


def test_eye_window_outside_waveform():
    t, v = nrz(BITS)
    with pytest.raises(ValueError):
        measure.eye(t, v, UI, START, t[-1] + UI)
    with pytest.raises(ValueError):
        measure.eye(t, v, UI, STOP, START)
    with pytest.raises(ValueError):
        measure.eye(t, v, -UI, START, STOP)


def test_ddj_cut():
    assert measure.ddj_cut_pct(10.0, 7.0) == pytest.approx(30.0)
    assert measure.ddj_cut_pct(7.0, 10.0) == pytest.approx(-300.0 / 7.0)
    for zero, trained in [(0.0, 1.0), (-5.0, 1.0), (5.0, -1.0), (math.nan, 1.0), (5.0, math.inf)]:
        with pytest.raises(ValueError):
            measure.ddj_cut_pct(zero, trained)


# SAMPLE AND ALIGN


def test_sample_recovers_bits():
    t, v = nrz(BITS, shift=20 * PS)
    centre = 51.25 * PS
    assert measure.sample(t, v, UI, centre, 3 * UI, 200).tolist() == BITS[3:203].tolist()
    assert measure.sample(t, v, UI, centre, 3 * UI + 55 * PS, 200).tolist() == BITS[4:204].tolist()

    # a start on the grid itself is the first decision, despite rounding
    for k in range(200):
        assert measure.sample(t, v, UI, centre, centre + k * UI, 5).tolist() == BITS[k:k + 5].tolist()
    assert measure.sample(t, v, UI, centre + 10 * UI, centre + 7 * UI, 5).tolist() == BITS[7:12].tolist()


def test_sample_bad_input():
    t, v = nrz(BITS[:20])
    with pytest.raises(ValueError):
        measure.sample(t, v, UI, 31.25 * PS, 0.0, 25)
    with pytest.raises(ValueError):
        measure.sample(t, v, UI, 31.25 * PS, 0.0, 0)
    with pytest.raises(ValueError):
        measure.sample(t[:-1], v, UI, 31.25 * PS, 0.0, 5)


SENT = np.array(prbs.bits(300))


def delayed(lag, length=250, flips=()):
    rng = np.random.default_rng(7)
    received = np.concatenate((rng.integers(0, 2, lag), SENT[:length - lag])).astype(np.uint8)
    for index in flips:
        received[index] ^= 1
    return received


@pytest.mark.parametrize("lags", [range(0, 127), range(126, -1, -1)])
def test_align_finds_lag_and_counts_errors(lags):
    lag, errors, compared, first = measure.align(delayed(37, flips=(100, 200)), SENT, lags)
    assert (lag, errors, compared, first) == (37, 2, 213, 37)


def test_align_reports_inverted_stream():
    received = 1 - delayed(37)
    result = measure.align(received, SENT, range(0, 127))
    assert result.lag == 37
    assert result.errors == result.compared == 213


def test_align_negative_lag():
    result = measure.align(SENT[5:200], SENT, range(-10, 11))
    assert result == (-5, 0, 195, 0)


@pytest.mark.parametrize("received, sent, lags", [
    ([], SENT, range(5)),
    ([0, 1, 2], SENT, range(5)),
    ([[0, 1], [1, 0]], SENT, range(5)),
    (SENT[:10], SENT, []),
    (SENT[:10], SENT, [50]),
    (SENT[:10], SENT, [-400]),
])
def test_align_bad_input(received, sent, lags):
    with pytest.raises(ValueError):
        measure.align(received, sent, lags)


# ENERGY


def test_energy_known_mean_current():
    rng = np.random.default_rng(3)
    t = np.sort(np.concatenate(([0.0, 20 * UI], rng.uniform(0.0, 20 * UI, 20000))))
    current = 2e-3 + 1e-3 * np.sin(2 * np.pi * t / UI)
    energy = measure.energy_per_bit(t, current, 0.7, UI, 2 * UI, 18 * UI)
    assert energy / FJ == pytest.approx(0.7 * 2e-3 * UI / FJ, rel=1e-3)
    with pytest.raises(ValueError):
        measure.energy_per_bit(t, -current, 0.7, UI, 2 * UI, 18 * UI)


def test_energy_window_edges_and_supply_waveform():
    t = np.linspace(0.0, 8 * UI, 801)
    step = np.where(t < 4 * UI, 0.0, 1e-3)
    energy = measure.energy_per_bit(t, step, 0.7, UI, 3 * UI, 6 * UI)
    assert energy / FJ == pytest.approx(0.7 * 1e-3 * 2 / 3 * UI / FJ, rel=1e-2)
    vdd = np.where(t < 4 * UI, 0.8, 0.6)
    energy = measure.energy_per_bit(t, 1e-3 + step, vdd, UI, 0.0, 8 * UI)
    assert energy / FJ == pytest.approx((0.8 * 1e-3 + 0.6 * 2e-3) / 2 * UI / FJ, rel=1e-2)


def test_energy_ngspice_sign(supply_case):
    wave = measure.read_wrdata(supply_case, ["vdiff", "i(vdd)"])
    energy = measure.energy_per_bit(wave["time"], -wave["i(vdd)"], 0.7, UI, 50 * PS, 300 * PS)
    assert energy / FJ == pytest.approx(43.75, rel=1e-4)  # 0.7 V x 1 mA x 62.5 ps
    with pytest.raises(ValueError):
        measure.energy_per_bit(wave["time"], wave["i(vdd)"], 0.7, UI, 50 * PS, 300 * PS)


def test_energy_bad_input():
    t = np.linspace(0.0, 4 * UI, 101)
    current = np.full_like(t, 1e-3)
    with pytest.raises(ValueError):
        measure.energy_per_bit(t, current, 0.7, UI, 0.0, 5 * UI)
    with pytest.raises(ValueError):
        measure.energy_per_bit(t, current[:-1], 0.7, UI, 0.0, 4 * UI)
    with pytest.raises(ValueError):
        measure.energy_per_bit(t, current, np.full(5, 0.7), UI, 0.0, 4 * UI)


# EYE PLOT


def test_plot_eye_writes_small_png(tmp_path):
    from dhape import eyeplot

    t, v, _ = one_pole(BITS, 30 * PS, step=0.5 * PS)
    inside = (t >= START) & (t <= STOP)
    opening = measure.eye(t[inside], v[inside], UI, t[inside][0], t[inside][-1])
    path = tmp_path / "eye.png"
    eyeplot.plot_eye(t[inside], v[inside], UI, opening.centre, str(path), "one-pole test eye")
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert 1000 < len(data) < 100_000

    with pytest.raises(ValueError):
        eyeplot.plot_eye(t[:10], v[:10], UI, opening.centre, str(tmp_path / "short.png"), "too short")


# MODEL AGREEMENT


def test_relative_error_against_the_reference():
    assert measure.relative_error_pct(0.60, 0.50) == pytest.approx(20.0, abs=1e-9)
    assert measure.relative_error_pct(0.40, 0.50) == pytest.approx(20.0, abs=1e-9)


def test_relative_error_order_matters():
    # the transistor figure is the reference, so swapping the two changes the answer
    assert measure.relative_error_pct(0.50, 0.60) == pytest.approx(100 / 6, abs=1e-9)


@pytest.mark.parametrize("value, reference", [(0.5, 0.0), (0.5, -0.5), (float("nan"), 0.5), (0.5, float("inf"))])
def test_relative_error_refuses_bad_figures(value, reference):
    with pytest.raises(ValueError):
        measure.relative_error_pct(value, reference)


def test_settled_start_known_answer_and_rejects():
    ui, step = 62.5e-12, 0.25e-12
    bits = [k % 2 for k in range(400)]
    shifts = np.where(np.arange(400) < 100, 3e-12, 0.0)
    boundaries = ui * np.arange(400) + shifts
    time = np.arange(0.0, 400 * ui, step)
    slots = np.clip(np.searchsorted(boundaries, time, side="right") - 1, 0, 399)
    value = np.where(np.asarray(bits)[slots] > 0, 0.1, -0.1)
    stop = 398 * ui

    start, outside = measure.settled_start(time, value, ui, ui, stop, 127, 16, 0.5e-12)
    assert start == pytest.approx(99.5 * ui + 3e-12, abs=0.5e-12)
    assert outside == 99

    # a shift inside the slack is settled
    start, outside = measure.settled_start(time, value, ui, ui, stop, 127, 16, 4e-12)
    assert start == pytest.approx(17.5 * ui, abs=0.5e-12)
    assert outside == 0

    with pytest.raises(ValueError):
        measure.settled_start(time, value, ui, stop - 100 * ui, stop, 127, 16, 0.5e-12)
    with pytest.raises(ValueError):
        measure.settled_start(time, value, ui, float("nan"), stop, 127, 16, 0.5e-12)
    with pytest.raises(ValueError):
        measure.settled_start(time, np.zeros_like(value) - 0.1, ui, ui, stop, 127, 16, 0.5e-12)
