import pytest

from bench import zcal_measure as measure

GOOD_LOG = """Circuit: dhape zcal
zcal search leg=0 swap=0 code=39
zcal search leg=0 swap=1 code=46
zcal kept leg=0 code=42
zcal search leg=1 swap=0 code=47
zcal search leg=1 swap=1 code=40
zcal kept leg=1 code=43
zcal end state=3 zp=42 zn=43 rail=0 timeout=0
Total analysis time (seconds) = 12.5
"""


def test_parse_known_codes():
    assert "error" not in GOOD_LOG.lower()
    found = measure.parse_calibration(GOOD_LOG)
    assert found["c0"] == {0: 39, 1: 47}
    assert found["c1"] == {0: 46, 1: 40}
    assert found["kept"] == {0: 42, 1: 43}


@pytest.mark.parametrize("text, message", [
    (GOOD_LOG.replace("zcal end state=3 zp=42 zn=43 rail=0 timeout=0\n", ""), "did not end"),
    (GOOD_LOG.replace("zcal search leg=1 swap=1 code=40\n", ""), "no c1 code"),
    (GOOD_LOG.replace("zcal kept leg=0 code=42\n", ""), "no kept code"),
    (GOOD_LOG.replace("code=47", "code=4 7"), "unreadable"),
    (GOOD_LOG.replace("state=3", "state=6"), "state 6"),
    (GOOD_LOG.replace("rail=0", "rail=1"), "cal_error 1"),
    (GOOD_LOG.replace("zn=43", "zn=44"), "ZCODE"),
    (GOOD_LOG.replace("swap=1 code=46", "swap=1 code=127"), "rail code 127"),
    (GOOD_LOG.replace("zcal search leg=0 swap=0 code=39", "zcal rail leg=0 swap=0 code=0"), "rail code 0"),
    (GOOD_LOG.replace("code=39", "code=139"), "outside"),
    ("", "did not end"),
])
def test_parse_fails_on_bad_runs(text, message):
    with pytest.raises(measure.CalibrationError, match=message):
        measure.parse_calibration(text)


def test_geometric_code_not_arithmetic():
    assert measure.geometric_code(20, 60, k=67) == 38
    assert measure.geometric_code(60, 20, k=67) == 38
    assert measure.geometric_code(42, 42) == 42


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
    # 60 mV below and 45 mV above balance, 12 mV of offset of either sign
    assert [r * 1e3 for r in measure.room_to_rails(-0.060, 0.045, 0.012)] == pytest.approx([48.0, 33.0])
    assert [r * 1e3 for r in measure.room_to_rails(-0.060, 0.045, -0.012)] == pytest.approx([48.0, 33.0])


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
zcal rail leg=0 swap=1 code=127
zcal end state=6 zp=64 zn=64 rail=1 timeout=0
"""

LATE_RAIL_LOG = """zcal search leg=0 swap=0 code=39
zcal search leg=0 swap=1 code=46
zcal kept leg=0 code=42
zcal rail leg=1 swap=0 code=0
zcal end state=6 zp=42 zn=64 rail=1 timeout=0
"""


def test_parse_rail_keeps_what_ran():
    found = measure.parse_calibration(RAIL_LOG)
    assert found["rail"] == {"leg": 0, "swap": 1, "code": 127}
    assert found["c0"] == {0: 38} and found["c1"] == {} and found["kept"] == {}
    assert measure.final_codes(found) == {0: 127}
    late = measure.parse_calibration(LATE_RAIL_LOG)
    assert late["kept"] == {0: 42} and late["rail"]["leg"] == 1
    assert measure.final_codes(late) == {0: 42, 1: 0}
    assert measure.final_codes(measure.parse_calibration(GOOD_LOG)) == {0: 42, 1: 43}


@pytest.mark.parametrize("text, message", [
    (RAIL_LOG.replace("state=6", "state=3"), "ended in state 3"),
    (RAIL_LOG.replace("rail=1 timeout=0", "rail=0 timeout=0"), "cal_error 0"),
    (RAIL_LOG.replace("timeout=0", "timeout=1"), "timed out"),
    (RAIL_LOG.replace("code=127", "code=126"), "rail line with code 126"),
    (LATE_RAIL_LOG.replace("zcal kept leg=0 code=42\n", ""), "no kept code"),
    (RAIL_LOG + "zcal rail leg=1 swap=0 code=0\n", "2 searches"),
    (RAIL_LOG.replace("zcal end", "zcal kept leg=1 code=40\nzcal end"), "after the rail"),
])
def test_parse_rail_fails_on_inconsistent_runs(text, message):
    with pytest.raises(measure.CalibrationError, match=message):
        measure.parse_calibration(text)


def test_impedance_extremes_with_a_rail_leg():
    z_up = {42: 50.0, 127: 34.7}
    z_down = {43: 49.5, 0: 113.6}
    assert measure.impedance_extremes([{0: 42, 1: 43}, {0: 127}], z_up, z_down) == (34.7, 50.0)
    assert measure.impedance_extremes([{0: 127}, {0: 42, 1: 43}], z_up, z_down) == (34.7, 50.0)
    assert measure.impedance_extremes([{0: 42, 1: 0}], z_up, z_down) == (50.0, 113.6)
    with pytest.raises(ValueError):
        measure.impedance_extremes([{}], z_up, z_down)
