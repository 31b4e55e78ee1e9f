import os
import sys

import numpy as np
import pytest

from dhape import clock_gate

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))

import clkbuf_idle  # noqa: E402

PS = 1e-12
VDD = 0.7
STEP = 0.5 * PS
RAMP = 10 * PS


def clock(time, period, first, missing=(), inverted=False):
    """Square wave with RAMP edges, rising at first + k*period, the edges k in missing left out."""
    volts = np.zeros_like(time)
    for k in range(int((time[-1] - first) / period) + 1):
        if k in missing:
            continue
        rise = first + k * period
        fall = rise + period / 2
        volts = np.maximum(volts, np.clip(np.minimum((time - rise) / RAMP + 0.5, (fall - time) / RAMP + 0.5), 0, 1))
    volts *= VDD
    return VDD - volts if inverted else volts


TIME = np.arange(0, 4000 * PS, STEP)
PERIOD = 125 * PS
FIRST = 400 * PS
DROP, WAKE = 1230 * PS, 2480 * PS
MISSING = range(8, 18)      # grid edges 1400 ps to 2525 ps


def test_cleanly_gated_phases_pass():
    ck = clock(TIME, PERIOD, FIRST, MISSING)
    ckb = clock(TIME, PERIOD, FIRST, MISSING, inverted=True)
    assert clock_gate.check_phase(TIME, ck, VDD, PERIOD, 300 * PS, 3900 * PS, False) == []
    assert clock_gate.check_phase(TIME, ckb, VDD, PERIOD, 300 * PS, 3900 * PS, True) == []


def test_gated_cycles_known_answer():
    ck = clock(TIME, PERIOD, FIRST, MISSING)
    rising = clock_gate.crossings(TIME, ck, VDD / 2, True)
    first, last, stray = clock_gate.gated_cycles(rising, PERIOD, FIRST, DROP, WAKE, 3900 * PS)
    # grid edges after the drop: 1275 (passes), 1400 (first missing); after the wake: 2525 (missing)
    assert (first, last, stray) == (2, 1, [])


def test_edge_missing_before_the_drop_is_stray():
    ck = clock(TIME, PERIOD, FIRST, [3, *MISSING])
    rising = clock_gate.crossings(TIME, ck, VDD / 2, True)
    _, _, stray = clock_gate.gated_cycles(rising, PERIOD, FIRST, DROP, WAKE, 3900 * PS)
    assert stray == [pytest.approx(FIRST + 3 * PERIOD)]


def test_ungated_clock_has_no_gated_cycles():
    rising = clock_gate.crossings(TIME, clock(TIME, PERIOD, FIRST), VDD / 2, True)
    with pytest.raises(ValueError):
        clock_gate.gated_cycles(rising, PERIOD, FIRST, DROP, WAKE, 3900 * PS)


def test_short_pulse_fails():
    ck = clock(TIME, PERIOD, FIRST, MISSING)
    ck[(TIME > 1800 * PS) & (TIME < 1830 * PS)] = VDD
    failures = clock_gate.check_phase(TIME, ck, VDD, PERIOD, 300 * PS, 3900 * PS, False)
    assert any("high pulse" in failure for failure in failures)


def test_runt_below_mid_swing_fails():
    ck = clock(TIME, PERIOD, FIRST, MISSING)
    ck[(TIME > 1800 * PS) & (TIME < 1830 * PS)] = 0.3 * VDD
    failures = clock_gate.check_phase(TIME, ck, VDD, PERIOD, 300 * PS, 3900 * PS, False)
    assert any("runt" in failure for failure in failures)


@pytest.mark.parametrize("inverted, stopped_high, expected", [(True, False, "stopped high"),
                                                               (False, True, "stopped low")])
def test_wrong_resting_level_fails(inverted, stopped_high, expected):
    phase = clock(TIME, PERIOD, FIRST, MISSING, inverted=inverted)
    failures = clock_gate.check_phase(TIME, phase, VDD, PERIOD, 300 * PS, 3900 * PS, stopped_high)
    assert expected in failures


def test_free_clock_passes_and_a_missing_edge_fails():
    rising = clock_gate.crossings(TIME, clock(TIME, 500 * PS, FIRST), VDD / 2, True)
    assert clock_gate.check_free(rising, 500 * PS, 300 * PS, 3900 * PS) == []
    gapped = clock_gate.crossings(TIME, clock(TIME, 500 * PS, FIRST, [3]), VDD / 2, True)
    assert any("gap of 1000.0 ps" in failure for failure in clock_gate.check_free(gapped, 500 * PS, 300 * PS,
                                                                                  3900 * PS))


def waves(lane_en=None):
    time = np.arange(0, 8000 * PS, STEP)
    drop, wake = 2250 * PS, 5250 * PS
    result = {"time": time, "current": np.full_like(time, -10e-6)}
    for name, period, missing in (("ck8", 125 * PS, range(19, 43)), ("ck4", 250 * PS, range(10, 22)),
                                  ("ck2", 500 * PS, range(6, 12))):
        result[name] = clock(time, period, 100 * PS, missing)
        result[name + "b"] = clock(time, period, 100 * PS, missing, inverted=True)
    result["ck2_word"] = clock(time, 500 * PS, 100 * PS)
    result["lane_en"] = lane_en if lane_en is not None else VDD * ((time < drop) | (time > wake))
    return result


def test_bench_judge_known_answer():
    figures, failures = clkbuf_idle.judge(waves())
    assert failures == []
    # ck8 edge 18 (2350 ps) passes after the drop at 2250 ps, and edge 42 (5350 ps) is gated after the wake
    assert [figures[f"{name}_{end}_gated_cycle"] for name in ("ck8", "ck4", "ck2") for end in ("first", "last")] \
        == [2, 1, 2, 1, 2, 1]
    assert figures["ck2_word_edges"] == 15
    assert figures["clkbuf_run_uw"] == pytest.approx(7.0, rel=0.02)


def test_bench_judge_without_lane_en_change_fails():
    _, failures = clkbuf_idle.judge(waves(lane_en=np.full(16001, VDD)))
    assert failures and "lane_en" in failures[0]


def test_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "idle.txt"
    path.write_text("time v(ck8)\n0 0\n1e-12 0.1\n")
    with pytest.raises(ValueError):
        clkbuf_idle.read_waves(str(path))
    with pytest.raises(OSError):
        clkbuf_idle.read_waves(str(tmp_path / "missing.txt"))
