import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))

import pe_measure  # noqa: E402
from dhape import prbs  # noqa: E402

UI = pe_measure.UI
PS = 1e-12
FIRST_SAMPLE = 1.5e-9
ARRIVAL = FIRST_SAMPLE + 20.3 * UI  # boundary ahead of the first bit sent
SETTLE = 20                         # bits 18 to 20 alternate, so crossings sit on both window edges
SENT = prbs.bits(SETTLE + prbs.PERIOD + 3)
LAGS = range(prbs.PERIOD)


def far_end(bits, shifts=None, flips=(), step=0.5 * PS, edge=10 * PS, swing=0.15):
    """Far-end NRZ with linear edges, the crossing ahead of bit j at ARRIVAL + j*UI + shifts[j]."""
    bits = list(bits)
    for j in flips:
        bits[j] = 1 - bits[j]
    shifts = shifts or {}
    time = np.arange(0.0, ARRIVAL + (len(bits) + 2) * UI, step)
    vdiff = np.full_like(time, swing if bits[0] else -swing)
    for j in range(1, len(bits)):
        if bits[j] != bits[j - 1]:
            crossing = ARRIVAL + j * UI + shifts.get(j, 0.0)
            ramp = np.clip((time - crossing) / edge + 0.5, 0.0, 1.0)
            vdiff += (2 * swing if bits[j] else -2 * swing) * ramp
    return time, vdiff


def measure(time, vdiff, sent=SENT):
    return pe_measure.far_end(time, vdiff, sent, FIRST_SAMPLE, SETTLE, LAGS)


def transitions(bits, first, stop):
    return [j for j in range(first, stop) if bits[j] != bits[j - 1]]


# KNOWN ANSWERS


def test_clean_waveform_has_no_jitter_and_no_errors():
    result = measure(*far_end(SENT))
    assert result.ddj_pp_ps == pytest.approx(0.0, abs=0.05)
    assert result.errors == 0
    assert result.bits == len(SENT) - SETTLE
    assert result.window[1] - result.window[0] == pytest.approx(prbs.PERIOD * UI)


@pytest.mark.parametrize("rise, fall", [(3 * PS, -2 * PS), (-2 * PS, 3 * PS)])
def test_rising_and_falling_offsets_give_their_spread(rise, fall):
    shifts = {j: rise if SENT[j] else fall for j in range(1, len(SENT))}
    result = measure(*far_end(SENT, shifts))
    assert result.ddj_pp_ps == pytest.approx(5.0, abs=0.05)


@pytest.mark.parametrize("shift", [4 * PS, -4 * PS])
def test_one_late_or_early_crossing_inside_the_period(shift):
    edge = transitions(SENT, SETTLE + 40, SETTLE + 60)[0]
    result = measure(*far_end(SENT, {edge: shift}))
    assert result.ddj_pp_ps == pytest.approx(4.0, abs=0.05)


def test_window_holds_exactly_the_crossings_of_one_period():
    ahead, behind = SETTLE - 1, SETTLE + prbs.PERIOD
    inside = [SETTLE, SETTLE + prbs.PERIOD - 1]
    assert all(SENT[j] != SENT[j - 1] for j in (ahead, behind, *inside))
    assert measure(*far_end(SENT, {ahead: 9 * PS})).ddj_pp_ps == pytest.approx(0.0, abs=0.05)
    assert measure(*far_end(SENT, {behind: 9 * PS})).ddj_pp_ps == pytest.approx(0.0, abs=0.05)
    assert measure(*far_end(SENT, {inside[0]: 7 * PS})).ddj_pp_ps == pytest.approx(7.0, abs=0.05)
    assert measure(*far_end(SENT, {inside[-1]: 6 * PS})).ddj_pp_ps == pytest.approx(6.0, abs=0.05)


def test_wrong_bits_after_settling_are_counted():
    result = measure(*far_end(SENT, flips=(SETTLE + 10, SETTLE + 90)))
    assert result.errors == 2
    assert result.bits == len(SENT) - SETTLE


def test_wrong_bits_while_settling_are_not_counted():
    assert measure(*far_end(SENT, flips=(SETTLE - 3,))).errors == 0


def test_inverted_stream_is_all_wrong():
    time, vdiff = far_end(SENT)
    result = measure(time, -vdiff)
    assert result.errors == result.bits


# EVEN AND ODD PHASES


@pytest.mark.parametrize("even, odd", [(1.5 * PS, -0.5 * PS), (-0.5 * PS, 1.5 * PS), (0.0, 0.0)])
def test_even_odd_offset_known_answer(even, odd):
    shifts = {j: even if j % 2 == 0 else odd for j in range(1, len(SENT))}
    result = measure(*far_end(SENT, shifts))
    assert result.even_odd_offset_ps == pytest.approx((even - odd) / PS, abs=0.02)
    assert result.ddj_pp_ps == pytest.approx(abs(even - odd) / PS, abs=0.05)


def test_even_odd_offset_counts_each_crossing_once():
    # one late even crossing among the period's even crossings moves the mean by its share
    even = [j for j in transitions(SENT, SETTLE, SETTLE + prbs.PERIOD) if j % 2 == 0]
    result = measure(*far_end(SENT, {even[3]: 6 * PS}))
    assert result.even_odd_offset_ps == pytest.approx(6.0 / len(even), abs=0.01)


def test_even_odd_offset_needs_both_phases_and_one_crossing_a_slot():
    bits = [1, 0] * 80
    time, vdiff = far_end(bits)
    start = ARRIVAL + 9.5 * UI
    assert pe_measure.even_odd_offset(time, vdiff, start, 10, 40) == pytest.approx(0.0, abs=0.02 * PS)
    with pytest.raises(ValueError, match="odd crossings"):
        pe_measure.even_odd_offset(time, vdiff, start, 10, 1)
    glitch = vdiff.copy()
    near = (time > start + 20.6 * UI) & (time < start + 20.7 * UI)
    glitch[near] = -glitch[near]
    with pytest.raises(ValueError, match="more than one crossing"):
        pe_measure.even_odd_offset(time, glitch, start, 10, 40)
    with pytest.raises(ValueError, match="outside"):
        pe_measure.even_odd_offset(time, vdiff, start, 10, 400)
    vdiff[len(vdiff) // 2] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        pe_measure.even_odd_offset(time, vdiff, start, 10, 40)


# ONE PERIOD OF A MODEL FAR END


def test_period_ddj_takes_one_period_from_the_first_centre():
    first = SETTLE + 1
    inside = transitions(SENT, first, first + prbs.PERIOD)
    shifts = {first - 1: -9 * PS, first + prbs.PERIOD: 9 * PS, inside[5]: 3 * PS, inside[-1]: -2 * PS}
    assert all(SENT[j] != SENT[j - 1] for j in (first - 1, first + prbs.PERIOD))
    time, vdiff = far_end(SENT, shifts)
    # anywhere in the UI before the centre of bit first - 1, where the slot ahead of bit first starts
    for after in (ARRIVAL + (first - 1.45) * UI, ARRIVAL + (first - 0.55) * UI):
        assert pe_measure.period_ddj(time, vdiff, after) == pytest.approx(5.0, abs=0.05)


def test_period_ddj_of_a_short_or_garbled_far_end_fails():
    time, vdiff = far_end(SENT)
    with pytest.raises(ValueError):
        pe_measure.period_ddj(time, vdiff, ARRIVAL + (len(SENT) - 60) * UI)
    vdiff[len(vdiff) // 2] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        pe_measure.period_ddj(time, vdiff, ARRIVAL + SETTLE * UI)


# INPUTS THAT MUST FAIL


def test_too_few_bits_sent_fails():
    with pytest.raises(ValueError, match="PRBS7 period"):
        measure(*far_end(SENT), sent=SENT[:SETTLE + prbs.PERIOD - 1])


def test_waveform_ending_before_one_period_fails():
    time, vdiff = far_end(SENT)
    keep = time < ARRIVAL + (SETTLE + prbs.PERIOD - 5) * UI
    with pytest.raises(ValueError, match="fewer than 127"):
        measure(time[keep], vdiff[keep])


def test_short_waveform_fails():
    time, vdiff = far_end(SENT)
    keep = time < FIRST_SAMPLE + 50 * UI
    with pytest.raises(ValueError):
        measure(time[keep], vdiff[keep])


def test_garbled_waveform_fails():
    time, vdiff = far_end(SENT)
    vdiff[len(vdiff) // 2] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        measure(time, vdiff)


def test_flat_waveform_fails():
    time, vdiff = far_end(SENT)
    with pytest.raises(ValueError):
        measure(time, np.full_like(vdiff, 0.1))


# LAUNCH DELAYS AT THE STAGE OUTPUT

FIRST_LAUNCH = 350 * PS
VDD = 0.7


def stage_output(bits, delay, step=0.5 * PS, edge=10 * PS):
    """main at the stage output, edge j at FIRST_LAUNCH + j*UI + delay(j)."""
    time = np.arange(0.0, FIRST_LAUNCH + (len(bits) + 4) * UI, step)
    main = np.full_like(time, VDD if bits[0] else 0.0)
    for j in range(1, len(bits)):
        if bits[j] != bits[j - 1]:
            crossing = FIRST_LAUNCH + j * UI + delay(j)
            ramp = np.clip((time - crossing) / edge + 0.5, 0.0, 1.0)
            main += (VDD if bits[j] else -VDD) * ramp
    return time, main


@pytest.mark.parametrize("rise, fall", [(100 * PS, 104 * PS), (104 * PS, 100 * PS)])
def test_launch_delays_by_direction(rise, fall):
    time, main = stage_output(SENT, lambda j: rise if SENT[j] else fall)
    delays, wrong = pe_measure.launch_delays(time, main, SENT, FIRST_LAUNCH, VDD / 2, SETTLE)
    assert wrong == 0
    for pattern in ("000010", "111010", "111101", "000101"):
        found = pe_measure.pattern_delays(delays, SENT, pattern)
        assert found["rise"] * 1e12 == pytest.approx(rise / PS, abs=0.05)
        assert found["fall"] * 1e12 == pytest.approx(fall / PS, abs=0.05)


def test_pattern_delay_takes_only_its_own_edges():
    late = {j for j in range(SETTLE + 5, len(SENT)) if "".join(map(str, SENT[j - 5:j + 1])) == "000010"}
    time, main = stage_output(SENT, lambda j: 110 * PS if j in late else 100 * PS)
    delays, wrong = pe_measure.launch_delays(time, main, SENT, FIRST_LAUNCH, VDD / 2, SETTLE)
    assert wrong == 0
    found = pe_measure.pattern_delays(delays, SENT, "000010")
    assert found["rise"] * 1e12 == pytest.approx(100.0, abs=0.05)
    assert found["fall"] * 1e12 == pytest.approx(110.0, abs=0.05)
    assert pe_measure.pattern_delays(delays, SENT, "111101")["rise"] * 1e12 == pytest.approx(100.0, abs=0.05)


def test_wrong_bit_at_the_stage_output_is_counted():
    flipped = list(SENT)
    flipped[SETTLE + 40] ^= 1
    time, main = stage_output(flipped, lambda j: 100 * PS)
    _, wrong = pe_measure.launch_delays(time, main, SENT, FIRST_LAUNCH, VDD / 2, SETTLE)
    assert wrong > 0


def test_pattern_missing_from_the_bits_fails():
    time, main = stage_output(SENT, lambda j: 100 * PS)
    delays, _ = pe_measure.launch_delays(time, main, SENT, FIRST_LAUNCH, VDD / 2, SETTLE)
    with pytest.raises(ValueError, match="0000000"):
        pe_measure.pattern_delays(delays, SENT, "0000000")


def test_garbled_stage_output_fails():
    time, main = stage_output(SENT, lambda j: 100 * PS)
    main[len(main) // 3] = np.nan
    with pytest.raises(ValueError):
        pe_measure.launch_delays(time, main, SENT, FIRST_LAUNCH, VDD / 2, SETTLE)


# RUNS IN PARALLEL


def fake_model(codes, zero_codes=None):
    """A model part that reports the calibrated codes (zero_codes, default those of codes) on the way."""
    def run(rundir, vdd, cfac, cwire, on_codes=None):
        start = codes if zero_codes is None else zero_codes
        if on_codes is not None and start is not False:
            on_codes(start["zp"], start["zn"])
        return {"codes": codes, "figures": {"ddj_pp_ps": 8.0, "cpu_real_stage_s": 30.0}, "params": "params.txt"}
    return run


def model_ddj(rundir, name, params, codes):
    return 8.0 - codes["w1"] + 0.5 * codes["w0"]


def pe_environment(monkeypatch, transient, model_run):
    import pe
    monkeypatch.setattr(pe, "transient", transient)
    monkeypatch.setattr(pe, "model_ddj", model_ddj)
    monkeypatch.setattr(pe.model, "part", model_run)
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    monkeypatch.setenv("SIGNOFF_CFAC", "1.0")
    monkeypatch.setenv("SIGNOFF_CWIRE", "1.5e-16")
    return pe


def test_each_run_keeps_its_own_figures(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_SINGLE_WEIGHTS", "1")
    started = []

    def transient(rundir, name, codes, bits, vdd):
        started.append((name, codes))
        ddj = 7.0 if codes["w0"] == 0 else 5.0
        offset = 1.2 if name == "zero" else -0.4
        result = pe_measure.FarEnd(ddj, 128, 0 if name == "zero" else 1, 0, (0.0, 1.0), offset)
        return result, 0, {"000010": {"rise": 1e-10, "fall": 1.1e-10}}, 100.0 if name == "zero" else 200.0

    codes = dict(zp=41, zn=43, w0=1, w1=2, w2=1, deemph=5)
    pe = pe_environment(monkeypatch, transient, fake_model(codes))
    figures = pe.run(str(tmp_path), pe.cpu_time.total())
    assert (figures["ddj_pp_zero_ps"], figures["ddj_pp_trained_ps"]) == (7.0, 5.0)
    assert (figures["ddj_pp_w010_ps"], figures["ddj_pp_w100_ps"]) == (7.0, 5.0)
    assert (figures["model_ddj_pp_zero_ps"], figures["model_ddj_pp_w010_ps"]) == (8.0, 7.0)
    assert (figures["model_ddj_pp_w100_ps"], figures["model_ddj_pp_trained_ps"]) == (8.5, 6.5)
    assert (figures["even_odd_offset_zero_ps"], figures["even_odd_offset_w001_ps"]) == (1.2, -0.4)
    assert (figures["errors_zero"], figures["errors_trained"]) == (0, 1)
    assert (figures["cpu_zero_s"], figures["cpu_trained_s"], figures["cpu_w001_s"]) == (100.0, 200.0, 200.0)
    assert figures["cpu_model_s"] >= 30.0
    assert figures["ddj_cut_pct"] == pytest.approx(100 * 2 / 7)
    assert figures["r2_000010_fall_zero_ps"] == pytest.approx(110.0)
    assert dict(started)["zero"] == dict(zp=41, zn=43, w0=0, w1=0, w2=0, deemph=5)
    assert dict(started)["w100"] == dict(zp=41, zn=43, w0=1, w1=0, w2=0, deemph=5)
    assert dict(started)["w010"] == dict(zp=41, zn=43, w0=0, w1=1, w2=0, deemph=5)
    assert dict(started)["w001"] == dict(zp=41, zn=43, w0=0, w1=0, w2=1, deemph=5)
    assert dict(started)["trained"] == codes
    assert len(started) == 5


def test_sign_off_runs_zero_and_trained_weights_only(monkeypatch, tmp_path):
    started = []

    def transient(rundir, name, codes, bits, vdd):
        started.append(name)
        return pe_measure.FarEnd(7.0 if name == "zero" else 5.0, 128, 0, 0, (0.0, 1.0), 0.0), 0, {}, 100.0

    monkeypatch.delenv("SIGNOFF_SINGLE_WEIGHTS", raising=False)
    pe = pe_environment(monkeypatch, transient, fake_model(dict(zp=41, zn=43, w0=1, w1=2, w2=1, deemph=5)))
    figures = pe.run(str(tmp_path), pe.cpu_time.total())
    assert sorted(started) == ["trained", "zero"]
    assert "ddj_pp_w100_ps" not in figures and "model_ddj_pp_w001_ps" not in figures
    assert figures["ddj_cut_pct"] == pytest.approx(100 * 2 / 7)


@pytest.mark.parametrize("value", ["2", "yes", ""])
def test_garbled_single_weights_setting_fails(monkeypatch, tmp_path, value):
    monkeypatch.setenv("SIGNOFF_SINGLE_WEIGHTS", value)
    pe = pe_environment(monkeypatch, lambda *args: None, fake_model(dict(zp=41, zn=43, w0=1, w1=2, w2=1, deemph=5)))
    with pytest.raises(SystemExit, match="single_weights"):
        pe.run(str(tmp_path), pe.cpu_time.total())


def test_a_failed_run_stops_the_bench(monkeypatch, tmp_path):
    def transient(rundir, name, codes, bits, vdd):
        if name == "trained":
            raise SystemExit("ngspice failed in trained")
        return pe_measure.FarEnd(7.0, 128, 0, 0, (0.0, 1.0), 0.0), 0, {}, 100.0

    pe = pe_environment(monkeypatch, transient, fake_model(dict(zp=41, zn=43, w0=1, w1=2, w2=1, deemph=5)))
    with pytest.raises(SystemExit, match="trained"):
        pe.run(str(tmp_path), pe.cpu_time.total())


@pytest.mark.parametrize("zero_codes", [dict(zp=42, zn=43), dict(zp=41, zn=44), False])
def test_zero_run_on_other_codes_than_the_model_part_ended_on_fails(monkeypatch, tmp_path, zero_codes):
    def transient(rundir, name, codes, bits, vdd):
        return pe_measure.FarEnd(7.0, 128, 0, 0, (0.0, 1.0), 0.0), 0, {}, 100.0

    codes = dict(zp=41, zn=43, w0=1, w1=2, w2=1, deemph=5)
    pe = pe_environment(monkeypatch, transient, fake_model(codes, zero_codes))
    with pytest.raises(SystemExit, match="zero run at fixed weights"):
        pe.run(str(tmp_path), pe.cpu_time.total())
