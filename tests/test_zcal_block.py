import subprocess

import pytest

from bench import zcal_block
from bench import zcal_measure as measure

VDD = 0.7

READS_LOG = """Circuit: dhape zcal block
sense0              =  5.000000e-01 at=  1.180000e-09
ref0                =  5.120000e-01 at=  1.180000e-09
outp0               =  1.000000e-04 at=  2.180000e-09
outn0               =  6.990000e-01 at=  2.180000e-09
sense1              =  5.000000e-01 at=  3.180000e-09
ref1                =  4.900000e-01 at=  3.180000e-09
outp1               =  6.995000e-01 at=  4.180000e-09
outn1               =  2.000000e-04 at=  4.180000e-09
Total analysis time (seconds) = 12.5
"""


def test_parse_reads_known_values():
    reads = measure.parse_reads(READS_LOG, 2)
    assert reads["sense"] == [0.5, 0.5]
    assert reads["ref"] == [0.512, 0.49]
    assert reads["outp"] == [1e-4, 0.6995]
    assert reads["outn"] == [0.699, 2e-4]


@pytest.mark.parametrize("text, count, message", [
    (READS_LOG.replace("outn1               =  2.000000e-04 at=  4.180000e-09\n", ""), 2, "no outn read for step 1"),
    (READS_LOG, 3, "no sense read for step 2"),
    (READS_LOG, 1, "beyond"),
    (READS_LOG.replace("5.120000e-01", "5.12.0e-01"), 2, "unreadable"),
    (READS_LOG.replace("5.120000e-01", "nan"), 2, "unreadable"),
    (READS_LOG + "ref0 = 0.5\n", 2, "second value"),
    ("", 2, "no sense read"),
])
def test_parse_reads_fails_on_bad_logs(text, count, message):
    with pytest.raises(ValueError, match=message):
        measure.parse_reads(text, count)


def test_expected_output_inverts_under_swap():
    assert measure.expected_output(True, 0) is True
    assert measure.expected_output(True, 1) is False
    assert measure.expected_output(False, 0) is False
    assert measure.expected_output(False, 1) is True


def test_wrong_decisions_counts_known_answer():
    outputs = [(0.0, 0.7), (0.7, 0.0), (0.7, 0.0), (0.0, 0.7)]
    assert measure.wrong_decisions(outputs, [False, True, True, False], VDD) == 0
    assert measure.wrong_decisions(outputs, [True, True, True, False], VDD) == 1
    assert measure.wrong_decisions(outputs, [True, False, False, True], VDD) == 4


def test_wrong_decisions_unclean_pair_is_wrong():
    outputs = [(0.36, 0.34), (0.7, 0.7), (0.7, 0.0)]
    assert measure.wrong_decisions(outputs, [True, True, True], VDD) == 2


def test_wrong_decisions_missing_or_mismatched_fails():
    with pytest.raises(ValueError):
        measure.wrong_decisions([(0.7, 0.0)], [True, False], VDD)
    with pytest.raises(ValueError):
        measure.wrong_decisions([], [], VDD)
    with pytest.raises(ValueError):
        measure.wrong_decisions([(None, 0.0)], [True], VDD)
    with pytest.raises(ValueError):
        measure.wrong_decisions([(float("nan"), 0.0)], [True], VDD)


def test_least_signal_both_orders_and_sign():
    signals, strong = [0.012, -0.010, 0.014], [True, False, True]
    assert measure.least_signal(signals, strong) == pytest.approx(0.010)
    assert measure.least_signal(signals[::-1], strong[::-1]) == pytest.approx(0.010)
    assert measure.least_signal([0.012, 0.003], [True, False]) == pytest.approx(-0.003)
    assert measure.least_signal([0.003, 0.012], [False, True]) == pytest.approx(-0.003)
    with pytest.raises(ValueError):
        measure.least_signal([0.01], [True, False])
    with pytest.raises(ValueError):
        measure.least_signal([], [])


def test_steps_straddle_balance_on_both_legs():
    schedule = zcal_block.steps()
    assert len(schedule) == 8
    assert {(leg, swap, strong) for leg, _, _, swap, strong in schedule} == {
        (leg, swap, strong) for leg in (0, 1) for swap in (0, 1) for strong in (False, True)}
    for leg, up, down, _, strong in schedule:
        balance = zcal_block.DOWN_BALANCE if leg else zcal_block.UP_BALANCE
        assert up == down
        assert (up > balance) == strong
        assert abs(up - balance - 0.5) >= 5


def test_lines_follow_the_codes():
    text = zcal_block.lines_deck(VDD, zcal_block.steps())
    sources = {line.split()[1]: line for line in text.splitlines() if line.startswith("Vline_")}
    driven = {line.split()[0][len("Rline_"):]: line.split()[1] for line in text.splitlines()
              if line.startswith("Rline_")}
    assert len(driven) == 150 + 150 + 4
    assert all(f"{zcal_block.LINE_OHM}" == line.split()[3] for line in text.splitlines() if line.startswith("Rline_"))
    # the pull-up unit just above balance is on at the strong codes only, steps 2 and 3 and then 6 and 7
    starts = zcal_block.timeline(zcal_block.steps())
    on, off, again = starts[2] * 1000, starts[4] * 1000, starts[6] * 1000
    unit = f"cal_pu{zcal_block.UP_BALANCE + 1}"
    assert sources[driven[unit]].endswith(f"pwl(0 0 {on:g}p 0 {on + 15:g}p 0.7 {off:g}p 0.7 {off + 15:g}p 0 "
                                          f"{again:g}p 0 {again + 15:g}p 0.7)")
    assert sources[driven["cal_pu0"]] == sources[driven["cal_en"]]
    assert sources[driven["cal_pu149"]].endswith("pwl(0 0)")
    # both replicas take the searched code, so each pull-down line shares its pull-up line's source
    assert all(driven[f"cal_pd{unit}"] == driven[f"cal_pu{unit}"] for unit in range(150))
    assert "Xzcal " in text and text.count("cmp_clk") >= 3


def test_pwl_real_edges():
    assert zcal_block.pwl([(0.2, 1), (2.2, 1), (4.2, 0)], 0.7) == "pwl(0 0 200p 0 215p 0.7 4200p 0.7 4215p 0)"
    assert zcal_block.pwl([(0.2, 0)], 0.7) == "pwl(0 0)"


def test_clock_and_reads_inside_each_step():
    schedule = zcal_block.steps()
    starts, rises = zcal_block.timeline(schedule), zcal_block.clock_rises(schedule)
    assert len(starts) == 9 and len(rises) == 8
    for index in range(8):
        assert starts[index] < rises[index] < starts[index + 1]
        assert starts[index + 1] - rises[index] == pytest.approx(zcal_block.HIGH_NS)
    # the legs get the long settle where codes change, the short one where only cal_swap does
    assert rises[0] - starts[0] == pytest.approx(zcal_block.SETTLE_NS)
    assert rises[1] - starts[1] == pytest.approx(zcal_block.SWAP_SETTLE_NS)
    assert rises[2] - starts[2] == pytest.approx(zcal_block.SETTLE_NS)
    assert rises[4] - starts[4] == pytest.approx(zcal_block.SETTLE_NS)
    text = zcal_block.run_deck(schedule)
    assert text.count("meas tran outp") == 8 and text.count("meas tran sense") == 8
    fall = starts[1] * 1000 - zcal_block.READ_BEFORE_PS
    assert f"meas tran outp0 find v(cmp_out) at={fall:g}p" in text


def test_pace_source_windows():
    schedule = zcal_block.steps()
    pace = zcal_block.pace_source(schedule)[1]
    times = [float(word[:-1]) for word in pace.split("pwl(")[1].rstrip(")").split()[2::2]]
    assert times == sorted(times) and len(set(times)) == len(times)
    rise = round(zcal_block.clock_rises(schedule)[3] * 1000)
    assert [at for at in times if rise <= at < rise + 200] == list(range(rise + 40, rise + 106, 5))
    start = round(zcal_block.timeline(schedule)[1] * 1000)
    assert [at for at in times if start <= at < start + 200] == list(range(start, start + 81, 10))


class FakeNgspice:
    """Stands in for ngspice: writes the next of the given logs into the handle, with its exit code."""

    def __init__(self, logs):
        self.logs, self.limits = list(logs), []

    def __call__(self, command, cwd, stdout, stderr):
        self.limits.append(open(f"{cwd}/zcal_block_run.spice").read().split("tran 1p ")[1].split()[2])
        text, code = self.logs.pop(0)
        stdout.write(text)
        return subprocess.CompletedProcess(command, code)


def test_transient_runs_again_at_four_picoseconds(tmp_path, monkeypatch):
    fake = FakeNgspice([("doAnalyses: TRAN:  Timestep too small; time = 3.8e-09\n", 1), (READS_LOG, 0)])
    monkeypatch.setattr(zcal_block.subprocess, "run", fake)
    text, reruns = zcal_block.transient(str(tmp_path), zcal_block.steps())
    assert text == READS_LOG and reruns == 1
    assert fake.limits == ["50p", "4p"]
    assert "Timestep too small" in (tmp_path / "zcal_block.failed0.log").read_text()


def test_transient_first_run_kept(tmp_path, monkeypatch):
    fake = FakeNgspice([(READS_LOG, 0)])
    monkeypatch.setattr(zcal_block.subprocess, "run", fake)
    assert zcal_block.transient(str(tmp_path), zcal_block.steps()) == (READS_LOG, 0)
    assert fake.limits == ["50p"]


def test_transient_fails_when_every_limit_stops(tmp_path, monkeypatch):
    fake = FakeNgspice([("tran simulation(s) aborted\n", 0), (READS_LOG, 1)])
    monkeypatch.setattr(zcal_block.subprocess, "run", fake)
    with pytest.raises(SystemExit, match="every step limit failed"):
        zcal_block.transient(str(tmp_path), zcal_block.steps())
