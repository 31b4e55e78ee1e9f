import pytest

from bench import zcal_measure as measure

GOOD_LOG = """Circuit: dhape zcal
zcal search leg=0 swap=0 code=39
zcal search leg=0 swap=1 code=46
zcal kept leg=0 code=43
zcal search leg=1 swap=0 code=47
zcal search leg=1 swap=1 code=40
zcal kept leg=1 code=44
zcal end state=3 zp=43 zn=44 rail=0 timeout=0
Total analysis time (seconds) = 12.5
"""


def test_parse_known_codes():
    assert "error" not in GOOD_LOG.lower()
    found = measure.parse_calibration(GOOD_LOG)
    assert found["c0"] == {0: 39, 1: 47}
    assert found["c1"] == {0: 46, 1: 40}
    assert found["kept"] == {0: 43, 1: 44}


@pytest.mark.parametrize("text, message", [
    (GOOD_LOG.replace("zcal end state=3 zp=43 zn=44 rail=0 timeout=0\n", ""), "did not end"),
    (GOOD_LOG.replace("zcal search leg=1 swap=1 code=40\n", ""), "no c1 code"),
    (GOOD_LOG.replace("zcal kept leg=0 code=43\n", ""), "no kept code"),
    (GOOD_LOG.replace("code=47", "code=4 7"), "unreadable"),
    (GOOD_LOG.replace("state=3", "state=6"), "state 6"),
    (GOOD_LOG.replace("rail=0", "rail=1"), "cal_error 1"),
    (GOOD_LOG.replace("zn=44", "zn=43"), "ZCODE"),
    (GOOD_LOG.replace("swap=1 code=46", "swap=1 code=150"), "rail code 150"),
    (GOOD_LOG.replace("swap=1 code=46", "swap=1 code=255"), "outside"),
    (GOOD_LOG.replace("zcal search leg=0 swap=0 code=39", "zcal rail leg=0 swap=0 code=0"), "rail code 0"),
    (GOOD_LOG.replace("code=39", "code=151"), "outside"),
    # the arithmetic mean of 39 and 46 is 42.5, where the midpoint mean gives 43
    (GOOD_LOG.replace("kept leg=0 code=43", "kept leg=0 code=42").replace("zp=43", "zp=42"), "midpoint mean 43"),
    ("", "did not end"),
])
def test_parse_fails_on_bad_runs(text, message):
    with pytest.raises(measure.CalibrationError, match=message):
        measure.parse_calibration(text)


def test_kept_code_midpoint_mean():
    # isqrt(175 * 255) = 211, 106 - 67
    assert measure.kept_code(20, 60, k=67) == 39
    assert measure.kept_code(60, 20, k=67) == 39
    # two searches just below the same balance keep the code above them
    assert measure.kept_code(42, 42) == 43
    assert measure.kept_code(149, 149) == 150
    # the midpoint mean at K = 56: (2 * 76 + 1) * (2 * 146 + 1) = 153 * 293, isqrt 211, 106 - 56
    assert measure.kept_code(20, 90) == 50


def test_fixed_trim_numbers():
    assert (measure.TRIM_UNITS, measure.K, measure.SEARCH_BITS) == (150, 56, 8)


def test_rails_are_zero_and_the_top_code_and_above():
    assert [measure.on_rail(code) for code in (0, 1, 149, 150, 255)] == [True, False, False, True, True]


def test_bisect_finds_trip_point():
    trip = 0.0123
    intervals = [(-0.1, 0.1)]
    for _ in range(20):
        middle = [(low + high) / 2 for low, high in intervals]
        intervals = measure.bisect(intervals, [m > trip for m in middle])
    low, high = intervals[0]
    assert low <= trip <= high
    assert high - low < 1e-6


def test_bisect_negative_trip_point():
    trip = -0.0307
    intervals = [(-0.1, 0.1), (-0.1, 0.1)]
    for _ in range(16):
        middle = [(low + high) / 2 for low, high in intervals]
        intervals = measure.bisect(intervals, [middle[0] > trip, middle[1] > -trip])
    assert sum(intervals[0]) / 2 == pytest.approx(trip, abs=1e-5)
    assert sum(intervals[1]) / 2 == pytest.approx(-trip, abs=1e-5)


def test_bisect_rejects_missing_decisions():
    with pytest.raises(ValueError):
        measure.bisect([(-0.1, 0.1), (-0.1, 0.1)], [True])
    with pytest.raises(ValueError):
        measure.bisect([(-0.1, 0.1)], [None])
    with pytest.raises(ValueError):
        measure.bisect([(0.1, 0.1)], [True])


def test_decision_from_outputs():
    assert measure.decision(0.70, 0.00, 0.7) is True
    assert measure.decision(0.01, 0.69, 0.7) is False
    with pytest.raises(ValueError):
        measure.decision(0.36, 0.34, 0.7)
    with pytest.raises(ValueError):
        measure.decision(0.70, 0.65, 0.7)


def test_check_ends():
    measure.check_ends([False, False], [True, True])
    with pytest.raises(ValueError):
        measure.check_ends([False, True], [True, True])
    with pytest.raises(ValueError):
        measure.check_ends([False], [False])


def test_room_to_rails_known_answer():
    # 60 mV below balance at code 1 and 45 mV above it at the top code, 12 mV of offset of either sign
    assert [r * 1e3 for r in measure.room_to_rails(-0.060, 0.045, 0.012)] == pytest.approx([48.0, 33.0])
    assert [r * 1e3 for r in measure.room_to_rails(-0.060, 0.045, -0.012)] == pytest.approx([48.0, 33.0])
    assert [r * 1e3 for r in measure.room_to_rails(-0.045, 0.060, 0.012)] == pytest.approx([33.0, 48.0])


def test_rail_signals_toward_each_end():
    assert [s * 1e3 for s in measure.rail_signals(-0.043, 0.051)] == pytest.approx([43.0, 51.0])
    assert [s * 1e3 for s in measure.rail_signals(0.043, -0.051)] == pytest.approx([-43.0, -51.0])


def test_room_to_rails_wrong_sign_is_negative():
    # a bridge wired the wrong way round leaves no room at either rail
    low, high = measure.room_to_rails(0.060, -0.045, 0.0)
    assert low == pytest.approx(-0.060)
    assert high == pytest.approx(-0.045)


def test_least_and_greatest_both_orders():
    assert measure.least([0.033, 0.021, 0.040]) == 0.021
    assert measure.least([0.040, 0.021, 0.033]) == 0.021
    assert measure.greatest([1.2, 1.7, 1.5]) == 1.7
    assert measure.greatest([1.7, 1.5, 1.2]) == 1.7
    with pytest.raises(ValueError):
        measure.least([])
    with pytest.raises(ValueError):
        measure.greatest([])


def test_impedance_extremes_both_orders():
    z_up = {40: 52.0, 42: 50.0, 44: 48.5}
    z_down = {41: 51.0, 43: 49.5}
    assert measure.impedance_extremes([{0: 42, 1: 43}, {0: 40, 1: 41}, {0: 44, 1: 43}], z_up, z_down) == (48.5, 52.0)
    assert measure.impedance_extremes([{0: 44, 1: 43}, {0: 40, 1: 41}, {0: 42, 1: 43}], z_up, z_down) == (48.5, 52.0)
    # pull-up and pull-down tables are not interchangeable
    assert measure.impedance_extremes([{0: 42, 1: 41}], z_up, z_down) == (50.0, 51.0)


def test_impedance_extremes_missing_code():
    with pytest.raises(KeyError):
        measure.impedance_extremes([{0: 45, 1: 43}], {42: 50.0}, {43: 49.5})
    with pytest.raises(ValueError):
        measure.impedance_extremes([], {}, {})


RAIL_LOG = """zcal search leg=0 swap=0 code=38
zcal rail leg=0 swap=1 code=255
zcal end state=6 zp=128 zn=128 rail=1 timeout=0
"""

LATE_RAIL_LOG = """zcal search leg=0 swap=0 code=39
zcal search leg=0 swap=1 code=46
zcal kept leg=0 code=43
zcal rail leg=1 swap=0 code=0
zcal end state=6 zp=43 zn=128 rail=1 timeout=0
"""


def test_parse_rail_keeps_what_ran():
    found = measure.parse_calibration(RAIL_LOG)
    assert found["rail"] == {"leg": 0, "swap": 1, "code": 255}
    assert found["c0"] == {0: 38} and found["c1"] == {} and found["kept"] == {}
    # a search pinned high leaves the legs at the top code
    assert measure.final_codes(found) == {0: 150}
    assert measure.final_codes(measure.parse_calibration(RAIL_LOG.replace("code=255", "code=150"))) == {0: 150}
    late = measure.parse_calibration(LATE_RAIL_LOG)
    assert late["kept"] == {0: 43} and late["rail"]["leg"] == 1
    assert measure.final_codes(late) == {0: 43, 1: 0}
    assert measure.final_codes(measure.parse_calibration(GOOD_LOG)) == {0: 43, 1: 44}


@pytest.mark.parametrize("text, message", [
    (RAIL_LOG.replace("state=6", "state=3"), "ended in state 3"),
    (RAIL_LOG.replace("rail=1 timeout=0", "rail=0 timeout=0"), "cal_error 0"),
    (RAIL_LOG.replace("timeout=0", "timeout=1"), "timed out"),
    (RAIL_LOG.replace("code=255", "code=149"), "rail line with code 149"),
    (RAIL_LOG.replace("code=255", "code=256"), "rail line with code 256"),
    (LATE_RAIL_LOG.replace("zcal kept leg=0 code=43\n", ""), "no kept code"),
    (RAIL_LOG + "zcal rail leg=1 swap=0 code=0\n", "2 searches"),
    (RAIL_LOG.replace("zcal end", "zcal kept leg=1 code=40\nzcal end"), "after the rail"),
])
def test_parse_rail_fails_on_inconsistent_runs(text, message):
    with pytest.raises(measure.CalibrationError, match=message):
        measure.parse_calibration(text)


def test_impedance_extremes_with_a_rail_leg():
    z_up = {42: 50.0, 150: 32.1}
    z_down = {43: 49.5, 0: 113.6}
    assert measure.impedance_extremes([{0: 42, 1: 43}, {0: 150}], z_up, z_down) == (32.1, 50.0)
    assert measure.impedance_extremes([{0: 150}, {0: 42, 1: 43}], z_up, z_down) == (32.1, 50.0)
    assert measure.impedance_extremes([{0: 42, 1: 0}], z_up, z_down) == (50.0, 113.6)
    with pytest.raises(ValueError):
        measure.impedance_extremes([{}], z_up, z_down)


def test_impedance_error_known_answer_and_sign():
    # 49.5 ohm at the CAL_UP drop, or kept, against 50.0 ohm at vdd/4, or offset-free, reads 1% low
    assert measure.impedance_error_pct(49.5, 50.0) == pytest.approx(-1.0)
    assert measure.impedance_error_pct(50.0, 49.5) == pytest.approx(1.0101, abs=1e-4)
    with pytest.raises(ValueError):
        measure.impedance_error_pct(-49.5, 50.0)
    with pytest.raises(ValueError):
        measure.impedance_error_pct(49.5, 0.0)
    with pytest.raises(ValueError):
        measure.impedance_error_pct(float("nan"), 50.0)


def test_search_end_known_answer():
    # balance between 46 and 47: a search without offset ends on 46, and the logic keeps 47
    signals = {45: -0.0021, 46: -0.0003, 47: 0.0009, 48: 0.0021}
    assert measure.search_end(signals) == 46
    assert measure.kept_code(46, 46) == 47
    # a code exactly at balance does not read too strong
    assert measure.search_end({45: -0.001, 46: 0.0, 47: 0.001}) == 46
    # every code on one side of balance
    assert measure.search_end({45: -0.003, 46: -0.002}) == 46
    assert measure.search_end({45: 0.002, 46: 0.003}) == 44
    # the order of the dictionary does not matter
    assert measure.search_end(dict(reversed(list(signals.items())))) == 46


@pytest.mark.parametrize("signals, message", [
    ({}, "no bridge signals"),
    ({45: -0.002, 47: 0.001}, "not consecutive"),
    ({45: -0.002, 46: 0.003, 47: 0.001}, "does not rise"),
    ({45: 0.002, 46: -0.001}, "does not rise"),
    ({45: -0.002, 46: -0.002}, "does not rise"),
    ({45: -0.002, 46: float("nan")}, "not a number"),
])
def test_search_end_fails_on_garbled_signals(signals, message):
    with pytest.raises(ValueError, match=message):
        measure.search_end(signals)


def test_largest_magnitude_keeps_the_sign():
    assert measure.largest_magnitude([0.3, -1.2, 0.9]) == -1.2
    assert measure.largest_magnitude([0.9, -1.2, 0.3][::-1]) == -1.2
    assert measure.largest_magnitude([-0.3, 1.2]) == 1.2
    with pytest.raises(ValueError):
        measure.largest_magnitude([])


