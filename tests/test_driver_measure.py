import math

import pytest

from bench import driver_measure as measure

UI = 62.5e-12


def test_leg_impedance_known_divider():
    # 0.7 V across 50 + 100 + 30 ohm: 3.889 mA
    current = 0.7 / 180
    up, down = measure.leg_impedance(0.7, 0.7 - 50 * current, 30 * current, 100)
    assert up == pytest.approx(50, rel=1e-9)
    assert down == pytest.approx(30, rel=1e-9)


def test_leg_impedance_swapped_pads_fail():
    with pytest.raises(ValueError):
        measure.leg_impedance(0.7, 0.2, 0.5, 100)
    with pytest.raises(ValueError):
        measure.leg_impedance(0.7, 0.8, 0.1, 100)


def test_max_step_both_orders():
    assert measure.max_step_pct([100, 98, 97]) == pytest.approx(2.0)
    assert measure.max_step_pct([97, 98, 100]) == pytest.approx(100 * 2 / 98)
    with pytest.raises(ValueError):
        measure.max_step_pct([50])


def test_nearest_code():
    assert measure.nearest_code([80, 60, 51, 48, 40], 50) == 2
    assert measure.nearest_code([40, 48, 51, 60, 80], 50) == 2
    assert measure.nearest_code([52, 48], 50) == 0
    with pytest.raises(ValueError):
        measure.nearest_code([], 50)


def test_level_error():
    assert measure.level_error_db(0.625, 1.0, 3) == pytest.approx(0.0, abs=1e-12)
    assert measure.level_error_db(1.25, 1.0, 3) == pytest.approx(20 * math.log10(2))
    assert measure.level_error_db(0.3125, 1.0, 3) == pytest.approx(-20 * math.log10(2))
    with pytest.raises(ValueError):
        measure.level_error_db(0.5, 1.0, 8)
    with pytest.raises(ValueError):
        measure.level_error_db(-0.5, 1.0, 3)


def test_worst_keeps_sign_in_both_orders():
    assert measure.worst([0.1, -0.4, 0.3]) == -0.4
    assert measure.worst([0.4, -0.3, 0.1]) == 0.4
    with pytest.raises(ValueError):
        measure.worst([])


def nrz(bits, delay, high, low, steady_scale, step=0.5e-12, edge=10e-12):
    """Differential NRZ with a linear edge of `edge` after each UI boundary plus delay; steady bits scaled."""
    times, values = [], []
    levels = []
    for index, bit in enumerate(bits):
        level = high if bit else low
        if index and bits[index - 1] == bit:
            level *= steady_scale
        levels.append(level)
    t = 0.0
    end = len(bits) * UI
    while t <= end:
        index = min(int((t - delay) // UI), len(bits) - 1) if t >= delay else 0
        into = t - delay - index * UI
        now = levels[index]
        before = levels[index - 1] if index else now
        value = before + (now - before) * min(max(into / edge, 0.0), 1.0)
        times.append(t)
        values.append(value)
        t += step
    return times, values


BITS = [0, 1, 1, 0, 0, 0, 1, 0, 1, 1, 1, 0, 0, 1, 0, 1]


def test_latency():
    times, values = nrz(BITS, 20e-12, 0.3, -0.3, 1.0)
    # zero crossing sits halfway through the 10 ps edge
    assert measure.latency(times, values, UI) == pytest.approx(25e-12, abs=0.2e-12)
    times, values = nrz(BITS, 40e-12, 0.3, -0.3, 1.0)
    assert measure.latency(times, values, UI) == pytest.approx(45e-12, abs=0.2e-12)


def test_levels_split_transition_and_steady_bits():
    times, values = nrz(BITS, 20e-12, 0.3, -0.3, 0.5)
    transition, steady = measure.bit_levels(times, values, BITS, 25e-12 + UI / 2, UI)
    assert transition == pytest.approx(0.6, rel=1e-3)
    assert steady == pytest.approx(0.3, rel=1e-3)


def test_edge_times_rise_and_fall_apart():
    times, values = nrz(BITS, 20e-12, 0.3, -0.3, 1.0)
    rise, fall = measure.edge_times(times, values, 0.3)
    assert rise == pytest.approx(6e-12, abs=0.5e-12)
    assert fall == pytest.approx(6e-12, abs=0.5e-12)
    times, values = nrz(BITS, 20e-12, 0.3, -0.3, 1.0, edge=20e-12)
    assert measure.edge_times(times, values, 0.3)[0] == pytest.approx(12e-12, abs=0.5e-12)
    with pytest.raises(ValueError):
        measure.edge_times(times, [0.0] * len(times), 0.3)


def test_levels_need_both_kinds_of_bits():
    times, values = nrz([0, 1, 0, 1, 0, 1], 20e-12, 0.3, -0.3, 1.0)
    with pytest.raises(ValueError):
        measure.bit_levels(times, values, [0, 1, 0, 1, 0, 1], 20e-12 + UI / 2, UI)


def test_energy_per_bit():
    times = [i * 1e-12 for i in range(1001)]
    current = [3.5e-3] * len(times)
    assert measure.energy_per_bit(0.7, times, current, UI) == pytest.approx(0.7 * 3.5e-3 * UI)
    with pytest.raises(ValueError):
        measure.energy_per_bit(0.7, [0.0], [1.0], UI)


def test_parse_points():
    text = "junk\n@ state=one kind=pad\nimag(a) = 1.5e-14\n@ state=zero kind=pad\nimag(a) = 2e-14\n"
    points = measure.parse_points(text)
    assert points[0]["state"] == "one" and points[1]["imag(a)"] == 2e-14
    with pytest.raises(ValueError):
        measure.parse_points("no marks here\n")


def test_first_centre_resolves_whole_uis():
    bits = BITS * 2
    for delay in (20e-12, 80e-12, 140e-12):
        times, values = nrz(bits, delay, 0.3, -0.3, 0.5)
        phase = measure.latency(times, values, UI)
        centre = measure.first_centre(times, values, bits, 0.0, phase, UI)
        assert centre == pytest.approx(delay + 5e-12 + UI / 2, abs=1e-12)
    with pytest.raises(ValueError):
        measure.first_centre(times, [0.0] * len(times), bits, 0.0, 0.0, UI)


NETLIST = """* two levels
.subckt leg a b vdd vss
Nup a g y vdd pmos_slvt l=20n nfin=3
Rup y vdd {2000*rfac}
Cw_0 y vss {cwire*cfac}
.ends
.subckt top a b
+ vdd vss
X1 a b vdd vss leg
X2 b a vdd vss leg rup=3000
Ndn a b vss vss nmos_slvt l=20n nfin=2
.ends
"""


def test_device_count_flattens_instances():
    assert measure.device_count(NETLIST, "top") == {"N": 3, "R": 2, "C": 2}
    assert measure.device_count(NETLIST, "LEG") == {"N": 1, "R": 1, "C": 1}


def test_device_count_missing_subcircuit():
    with pytest.raises(ValueError):
        measure.device_count(NETLIST.replace(".subckt leg", ".subckt log"), "top")
    with pytest.raises(ValueError):
        measure.device_count(NETLIST, "driver")


CLEAN_LOG = """Circuit: * driver dc levels
Warning: singular matrix:  check node x1.xunit27.gdp
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting source stepping
Note: Source stepping completed
No. of Data Rows : 51
"""


def test_check_log_passes_a_clean_run():
    measure.check_log(CLEAN_LOG, 0)


@pytest.mark.parametrize("line", ["Error: unknown subckt: sst_driver", "doAnalyses: TRAN:  Timestep too small",
                                  "dc simulation(s) aborted", "Error: Transient op failed, timestep too small",
                                  "Error: iteration limit reached"])
def test_check_log_catches_failures(line):
    with pytest.raises(RuntimeError):
        measure.check_log(CLEAN_LOG + line + "\n", 0)


def test_check_log_catches_exit_code():
    with pytest.raises(RuntimeError):
        measure.check_log(CLEAN_LOG, 1)


def test_trim_reach():
    up, down = measure.trim_reach_pct([80.0, 60.0, 50.0, 40.0, 35.0], 2)
    assert up == pytest.approx(60.0)
    assert down == pytest.approx(30.0)
    with pytest.raises(ValueError):
        measure.trim_reach_pct([80.0, 60.0, 50.0], 3)
    with pytest.raises(ValueError):
        measure.trim_reach_pct([80.0, 0.0, 50.0], 1)


def test_main_post_known_levels():
    # deemph 5 by the book: transition 0.30 V, steady 0.30 * 6/16
    main, post = measure.main_post(0.30, 0.1125, 0.30)
    assert main == pytest.approx(11 / 16)
    assert post == pytest.approx(5 / 16)
    # a transition level below the deemph-0 level scales both
    main, post = measure.main_post(0.15, 0.05, 0.30)
    assert (main, post) == (pytest.approx(1 / 3), pytest.approx(1 / 6))


def test_main_post_keeps_the_sign_of_a_reversed_tap():
    main, post = measure.main_post(0.1125, 0.30, 0.30)
    assert main == pytest.approx(11 / 16)
    assert post == pytest.approx(-5 / 16)
    with pytest.raises(ValueError):
        measure.main_post(0.30, 0.1, 0.0)
    with pytest.raises(ValueError):
        measure.main_post(-0.30, 0.1, 0.30)
