import importlib.util
import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from bench import channel as channel_bench
from dhape import channel

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def script(name):
    """A script of channel/ by its path, since other tests put bench/, with its own channel.py, on the path."""
    spec = importlib.util.spec_from_file_location(name, os.path.join(ROOT, "channel", f"{name}.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


make_channel = script("make_channel")
plot_loss = script("plot_loss")

# 62.5 ps at half height with 20 ps ramps, starting at 100 ps
PULSE_TIME = np.array([0, 100, 120, 162.5, 182.5, 400]) * 1e-12
PULSE_VALUE = np.array([0, 0, 1, 1, 0, 0], float)
SPACING = 20e6
FREQUENCY = np.arange(4001) * SPACING


def trapezoid(time, delay=0.0):
    return np.interp(time - delay, PULSE_TIME, PULSE_VALUE, left=0, right=0)


def one_pole_pulse(time, tau):
    """Closed-form response of 1 / (1 + s tau) to the PWL pulse: a sum of delayed ramp responses."""
    slopes = np.diff(PULSE_VALUE) / np.diff(PULSE_TIME)
    steps = np.diff(np.concatenate([[0], slopes, [0]]))
    total = np.zeros_like(time)
    for step, start in zip(steps, PULSE_TIME):
        late = np.clip(time - start, 0, None)
        total += step * (late - tau * (1 - np.exp(-late / tau)))
    return total


def write_wrdata(path, names, scale, columns):
    header = " ".join(["scale"] + [name for name, column in zip(names, columns)
                                   for _ in range(2 if np.iscomplexobj(column) else 1)])
    rows = []
    for index, value in enumerate(scale):
        cells = [value]
        for column in columns:
            cells += [column[index].real, column[index].imag] if np.iscomplexobj(column) else [column[index]]
        rows.append(" ".join(f"{cell:.10e}" for cell in cells))
    path.write_text(header + "\n" + "\n".join(rows) + "\n")


# SPECTRUM OF THE SOURCE

def test_spectrum_of_trapezoid_matches_closed_form():
    frequency = np.array([0, 1e9, 5e9, 13e9, 31e9])
    centre = (100e-12 + 182.5e-12) / 2
    expected = 62.5e-12 * np.sinc(frequency * 62.5e-12) * np.sinc(frequency * 20e-12)
    expected = expected * np.exp(-2j * np.pi * frequency * centre)
    got = channel.pwl_spectrum(PULSE_TIME, PULSE_VALUE, frequency)
    assert np.allclose(got, expected, rtol=1e-9, atol=1e-9 * 62.5e-12)


def test_spectrum_needs_a_source_that_returns_to_zero():
    with pytest.raises(ValueError):
        channel.pwl_spectrum(PULSE_TIME, np.array([0, 0, 1, 1, 1, 1.0]), FREQUENCY)
    with pytest.raises(ValueError):
        channel.pwl_spectrum(PULSE_TIME[::-1], PULSE_VALUE, FREQUENCY)


# PULSE FROM S21

def test_ideal_delay_moves_and_halves_the_pulse():
    delay, gain = 300e-12, 0.8
    s21 = gain * np.exp(-2j * np.pi * FREQUENCY * delay)
    time, pulse = channel.predicted_pulse(FREQUENCY, s21, PULSE_TIME, PULSE_VALUE)
    expected = gain / 2 * trapezoid(time, delay)
    span = time < 2e-9

    # The sweep ends at 80 GHz with no channel roll-off, so the ramp corners ring by about 3%.
    assert np.max(np.abs(pulse[span] - expected[span])) < 0.02
    assert np.sqrt(np.mean((pulse[span] - expected[span]) ** 2)) < 2e-3
    value, when = channel.peak(time, pulse)
    assert value == pytest.approx(0.4, abs=0.01)
    assert 300e-12 + 120e-12 <= when <= 300e-12 + 162.5e-12


def test_one_pole_matches_closed_form():
    tau = 1 / (2 * np.pi * 5e9)
    s21 = 1 / (1 + 2j * np.pi * FREQUENCY * tau)
    time, pulse = channel.predicted_pulse(FREQUENCY, s21, PULSE_TIME, PULSE_VALUE)
    expected = one_pole_pulse(time, tau) / 2
    span = time < 2e-9
    assert np.max(np.abs(pulse[span] - expected[span])) < 2e-3 * np.max(expected)
    assert pulse[np.argmin(np.abs(time - 90e-12))] == pytest.approx(0, abs=1e-3)
    assert channel.peak(time, pulse)[1] > 162.5e-12


def test_sweep_must_start_at_dc_in_equal_steps():
    s21 = np.ones(FREQUENCY.size)
    with pytest.raises(ValueError):
        channel.predicted_pulse(FREQUENCY + SPACING, s21, PULSE_TIME, PULSE_VALUE)
    uneven = FREQUENCY.copy()
    uneven[10] += SPACING / 3
    with pytest.raises(ValueError):
        channel.predicted_pulse(uneven, s21, PULSE_TIME, PULSE_VALUE)


# COMPARISON

def test_peak_picks_the_larger_bump_in_either_order():
    time = np.arange(0, 1e-9, 1e-12)
    small = np.exp(-((time - 200e-12) / 30e-12) ** 2) * 0.6
    large = np.exp(-((time - 600e-12) / 30e-12) ** 2)
    assert channel.peak(time, small + large)[1] == pytest.approx(600e-12, abs=0.1e-12)
    assert channel.peak(time, small[::-1] + large[::-1])[1] == pytest.approx(400e-12, abs=0.1e-12)
    assert channel.peak(time, small + large)[0] == pytest.approx(1.0, abs=1e-4)


def test_compare_reports_scale_and_shift_with_sign():
    time = np.arange(0, 3e-9, 1e-12)
    reference = 0.2 * trapezoid(time, 1e-9)
    same = channel.compare(time, reference, time, reference)
    assert same["peak_error_pct"] == 0 and same["rms_error_pct"] == 0

    halved = channel.compare(time, reference, time, reference / 2)
    assert halved["peak_error_pct"] == pytest.approx(-50, abs=0.1)
    doubled = channel.compare(time, reference, time, 2 * reference)
    assert doubled["peak_error_pct"] == pytest.approx(100, abs=0.1)

    late = channel.compare(time, reference, time + 5e-12, reference)
    assert late["peak_time_error_ps"] == pytest.approx(5, abs=0.5)
    early = channel.compare(time, reference, time - 5e-12, reference)
    assert early["peak_time_error_ps"] == pytest.approx(-5, abs=0.5)
    assert late["rms_error_pct"] > 5


def test_compare_fails_when_the_run_misses_the_pulse():
    time = np.arange(0, 3e-9, 1e-12)
    reference = trapezoid(time, 2e-9)
    with pytest.raises(ValueError):
        channel.compare(time, reference, time[:500], reference[:500])


# FILES

def test_s_parameters_of_a_matched_attenuator(tmp_path):
    frequency = np.arange(1, 101) * SPACING
    source = np.ones(frequency.size, complex)
    near = 0.5 * source
    far = 0.25 * np.exp(-2j * np.pi * frequency * 100e-12)
    write_wrdata(tmp_path / "dc.txt", ["v(source)", "v(inp)", "v(outp)"], [1.0], [[1.0], [0.5], [0.25]])
    write_wrdata(tmp_path / "ac.txt", ["v(source)", "v(inp)", "v(outp)"], frequency, [source, near, far])
    got, s21, s11 = channel.read_s_parameters(tmp_path / "dc.txt", tmp_path / "ac.txt")
    assert got[0] == 0 and got[1] == SPACING
    assert np.allclose(np.abs(s21), 0.5) and np.allclose(s11, 0)
    assert channel.loss_db(got, s21, 1e9) == pytest.approx(6.02, abs=0.01)
    assert np.angle(s21[1]) < 0


def test_missing_file_raises(tmp_path):
    with pytest.raises(OSError):
        channel.read_table(tmp_path / "absent.txt", ["v(outp)"])


@pytest.mark.parametrize("text", [
    "time v(source) v(outp)\n0 0 0\n1e-12 0.1 nan?\n",  # garbled value
    "time v(source) v(outp)\n0 0 0\n1e-12 0.1\n",  # short row
    "time v(source) v(out)\n0 0 0\n1e-12 0.1 0\n",  # other column
    "",  # empty
])
def test_garbled_files_raise(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        channel.read_table(path, ["v(outp)"])


def test_failed_runs_show_in_the_log():
    assert channel.log_problems("Note: Simulation executed from .control section\n") == []
    log = "doAnalyses: TRAN:  Timestep too small; time = 1e-9\nrun simulation(s) aborted\n"
    assert len(channel.log_problems(log)) == 2


def test_analysis_time_from_log():
    log = "Total analysis time (seconds) = 0.4\nTransient analysis time = 0.339596\nAC analysis time = 0\n"
    assert channel.analysis_seconds(log) == pytest.approx(0.339596)
    with pytest.raises(ValueError):
        channel.analysis_seconds("Total analysis time (seconds) = 0.4\n")


def test_main_passes_a_matching_line_and_fails_a_wrong_one(tmp_path, capsys):
    delay, gain, tau = 500e-12, 10 ** (-14 / 20), 1 / (2 * np.pi * 4e9)
    loss = f"{14 + 10 * np.log10(5):.2f}"
    frequency = np.arange(1, 4001) * 10e6
    s21 = gain * np.exp(-2j * np.pi * frequency * delay) / (1 + 2j * np.pi * frequency * tau)
    ones = np.ones(frequency.size, complex)
    write_wrdata(tmp_path / "dc.txt", ["v(source)", "v(inp)", "v(outp)"], [1.0], [[1.0], [0.5], [gain / 2]])
    write_wrdata(tmp_path / "ac.txt", ["v(source)", "v(inp)", "v(outp)"], frequency, [ones, ones / 2, s21 / 2])
    time = np.arange(0, 2e-9, 1e-12)

    def run(far, *options):
        write_wrdata(tmp_path / "pulse.txt", ["v(source)", "v(outp)"], time, [trapezoid(time), far])
        return channel.main(["--dc", str(tmp_path / "dc.txt"), "--ac", str(tmp_path / "ac.txt"),
                             "--pulse", str(tmp_path / "pulse.txt"), "--loss-db", loss, *options])

    assert run(gain / 2 * one_pole_pulse(time - delay, tau)) == 0
    assert "loss_db_8g = 20.99" in capsys.readouterr().out.splitlines()
    assert run(gain / 2 * one_pole_pulse(time - delay, tau), "--loss-db", "14") == 1
    assert run(gain * one_pole_pulse(time - delay, tau)) == 1
    late = gain / 2 * one_pole_pulse(time - delay - 3e-12, tau)
    assert run(late, "--max-error-pct", "50") == 1
    assert run(late, "--max-error-pct", "50", "--max-time-error-ps", "5") == 0

    log = tmp_path / "pulse.log"
    log.write_text("run simulation(s) aborted\n")
    assert run(gain / 2 * one_pole_pulse(time - delay, tau), "--log", str(log)) == 1
    with pytest.raises(OSError):
        run(gain / 2 * one_pole_pulse(time - delay, tau), "--cost-log", str(tmp_path / "absent.log"))


# CHANNEL CHOICE

GENERATED = {"short": ["channel_short.sp", "cost_short.sp", "ac_short.sp", "pulse_short.sp"],
             "ours": ["channel.sp", "cost.sp"],
             "long": ["channel_long.sp", "cost_long.sp", "ac_long.sp", "pulse_long.sp"]}


@pytest.mark.parametrize("name", ["short", "ours", "long"])
def test_committed_channel_files_are_the_generator_output(tmp_path, name):
    make_channel.main(["--channel", name, "--folder", str(tmp_path)])
    assert sorted(os.listdir(tmp_path)) == sorted(GENERATED[name])
    for file in GENERATED[name]:
        assert (tmp_path / file).read_bytes() == Path(ROOT, "channel", file).read_bytes(), file


@pytest.mark.parametrize("name, file", [("short", "channel_short.sp"), ("ours", "channel.sp"),
                                        ("long", "channel_long.sp")])
def test_every_channel_is_the_same_subcircuit(name, file):
    with open(os.path.join(ROOT, "channel", file)) as handle:
        lines = handle.read().splitlines()
    generator = "channel/make_channel.py" + ("" if name == "ours" else f" --channel {name}")
    assert lines[0].startswith(f"* Generated by {generator} from")
    assert lines.count(".subckt channel inp inn outp outn") == 1
    assert lines.count(".ends channel") == 1
    assert [line.split()[0] for line in lines if line.startswith("X")] == ["Xp", "Xn"]


def test_unknown_channel_writes_nothing(tmp_path):
    with pytest.raises(SystemExit):
        make_channel.main(["--channel", "medium", "--folder", str(tmp_path)])
    assert os.listdir(tmp_path) == []


def test_channel_losses_and_lengths():
    found = {}
    for name in ("short", "ours", "long"):
        fits = make_channel.design(name)
        trace = fits[0]["section"]
        loss = -20 * np.log10(abs(make_channel.s_parameters(fits, 8e9)[0][0]))
        found[name] = (loss, trace["length"], trace["skin"], trace["stages"])
    assert found["short"][0] == pytest.approx(7.98, abs=0.05)
    assert found["ours"][0] == pytest.approx(14.00, abs=0.01)
    assert found["long"][0] == pytest.approx(18.05, abs=0.05)
    assert [found[name][1] for name in ("short", "ours", "long")] == [0.095, 0.18, 0.235]
    assert [found[name][3] for name in ("short", "ours", "long")] == [2, 3, 4]

    # the same copper on every route
    assert found["short"][2] == found["ours"][2] == found["long"][2] == pytest.approx(176.1, abs=0.1)


def test_deck_copy_points_at_its_channel():
    with open(os.path.join(ROOT, "channel", "ac.sp")) as handle:
        text = make_channel.channel_deck(handle.read(), "long", "channel/ac.sp")
    lines = text.splitlines()
    assert lines[0].endswith("long channel (generated by channel/make_channel.py --channel long from channel/ac.sp)")
    assert ".include channel_long.sp" in lines and ".include channel.sp" not in lines
    written = [line.split()[1] for line in lines if line.startswith("wrdata")]
    assert written == ["channel_long_dc.txt", "channel_long_ac.txt"]


@pytest.mark.parametrize("text", [
    "title\n.include channel_other.sp\nwrdata channel_ac.txt v(outp)\n",  # no include of ours
    "title\n.include channel.sp\nwrdata ac.txt v(outp)\n",  # no output file of ours
    "",  # empty
])
def test_deck_copy_of_a_garbled_deck_fails(text):
    with pytest.raises((SystemExit, ValueError)):
        make_channel.channel_deck(text, "short", "channel/ac.sp")


# CHANNEL BENCH

SHORT_GAIN = 10 ** (-(8 - 10 * np.log10(2)) / 20)  # 8 dB at 8 GHz behind a pole at 8 GHz
SHORT_TAU = 1 / (2 * np.pi * 8e9)
SHORT_DELAY = 700e-12


def fake_ngspice(pulse_scale=1.0, missing=(), garbled=(), status=0):
    """Stands in for ngspice: each deck writes the tables of a one-pole line that loses 8 dB at 8 GHz."""
    def run(command, cwd, stdout, stderr):
        deck = os.path.basename(command[-1])[:-3]
        kind, _, name = deck.partition("_")
        prefix = os.path.join(cwd, f"channel_{name}_" if name else "channel_")
        frequency = np.arange(1, 4001) * 10e6
        s21 = SHORT_GAIN * np.exp(-2j * np.pi * frequency * SHORT_DELAY) / (1 + 2j * np.pi * frequency * SHORT_TAU)
        ones = np.ones(frequency.size, complex)
        time = np.arange(0, 3e-9, 1e-12)
        tables = {"dc": (["v(source)", "v(inp)", "v(outp)"], [1.0], [[1.0], [0.5], [SHORT_GAIN / 2]]),
                  "ac": (["v(source)", "v(inp)", "v(outp)"], frequency, [ones, ones / 2, s21 / 2]),
                  "pulse": (["v(source)", "v(outp)"], time,
                            [trapezoid(time), pulse_scale * SHORT_GAIN / 2 * one_pole_pulse(time - SHORT_DELAY, SHORT_TAU)])}
        for table in {"ac": ["dc", "ac"], "pulse": ["pulse"], "cost": []}[kind]:
            path = f"{prefix}{table}.txt"
            if table in missing:
                continue
            if table in garbled:
                Path(path).write_text("time v(source) v(outp)\n0 0 0\n1e-12 0.1\n")
                continue
            write_wrdata(Path(path), *tables[table])
        stdout.write("Transient analysis time = 0.25\n" if kind == "cost" else "")
        return subprocess.CompletedProcess(command, status)
    return run


def test_bench_names_and_targets():
    assert [channel_bench.suffix(name) for name in ("ours", "short", "long")] == ["", "_short", "_long"]
    assert channel_bench.CHANNELS == {"ours": 14.0, "short": 8.0, "long": 18.0}


def test_bench_checks_a_channel_against_its_own_target(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(channel_bench.subprocess, "run", fake_ngspice())
    assert channel_bench.check(str(tmp_path), "short") == 0
    printed = capsys.readouterr().out.splitlines()
    assert "loss_db_8g_short = 8.00" in printed
    assert "tran_cpu_s_short = 0.25" in printed
    assert not any(line.startswith("loss_db_8g =") for line in printed)

    # the same line checked as the long or our channel misses their targets
    assert channel_bench.check(str(tmp_path), "long") == 1
    assert channel_bench.check(str(tmp_path), "ours") == 1
    assert "loss 8.00 dB is not 18.0" in capsys.readouterr().err


@pytest.mark.parametrize("fake", [fake_ngspice(pulse_scale=0.9), fake_ngspice(missing=["pulse"]),
                                  fake_ngspice(missing=["dc"]), fake_ngspice(garbled=["ac"]),
                                  fake_ngspice(garbled=["pulse"]), fake_ngspice(status=1)])
def test_bench_fails_a_wrong_missing_or_garbled_run(tmp_path, monkeypatch, fake):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(channel_bench.subprocess, "run", fake)
    assert channel_bench.check(str(tmp_path), "short") == 1


def test_bench_runs_every_channel_when_one_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(channel_bench.rundir_setup, "prepare", lambda rundir: None)
    checked = []

    def check(rundir, name, failing):
        checked.append(name)
        return 1 if name == failing else 0

    for failing in ("ours", "long", None):
        checked.clear()
        monkeypatch.setattr(channel_bench, "check", lambda rundir, name: check(rundir, name, failing))
        assert channel_bench.main() == (0 if failing is None else 1)
        assert checked == ["ours", "short", "long"]
        assert "cpu_s = " in capsys.readouterr().out


# LOSS PLOT

def test_loss_plot_of_two_lines_and_a_missing_table(tmp_path):
    frequency = np.arange(1, 2001) * 10e6
    ones = np.ones(frequency.size, complex)
    write_wrdata(tmp_path / "dc.txt", ["v(source)", "v(inp)", "v(outp)"], [1.0], [[1.0], [0.5], [0.5]])
    write_wrdata(tmp_path / "ac.txt", ["v(source)", "v(inp)", "v(outp)"], frequency, [ones, ones / 2, ones / 4])
    out = tmp_path / "loss.png"
    plot_loss.main([str(out), "--line", "a", str(tmp_path / "dc.txt"), str(tmp_path / "ac.txt"),
                    "--line", "b", str(tmp_path / "dc.txt"), str(tmp_path / "ac.txt")])
    assert out.read_bytes()[:4] == b"\x89PNG"
    with pytest.raises(OSError):
        plot_loss.main([str(tmp_path / "other.png"), "--line", "a", str(tmp_path / "dc.txt"),
                        str(tmp_path / "absent.txt")])
