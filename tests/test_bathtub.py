import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [os.path.join(ROOT, "bench"), os.path.join(ROOT, "model")]

import plot_model_bathtub  # noqa: E402
from dhape import bathtubplot, model_params, prbs  # noqa: E402

UI = 62.5e-12
PS = 1e-12


def model_run(folder, level=0.3, count=300):
    """A model run folder: PRBS7 at +-level through an ideal 20 ps ramp 1 ns late, and its window."""
    part = folder / "model_part"
    part.mkdir()
    levels = np.where(np.array(prbs.bits(count)) > 0, level, -level)
    changes = np.flatnonzero(np.diff(levels)) + 1
    with open(part / "steps.txt", "w") as handle:
        handle.write(f"{-10000:.6f} {levels[0]:.6e}\n")
        handle.writelines(f"{k * UI / PS:.6f} {levels[k] - levels[k - 1]:.6e}\n" for k in changes)
    time = np.arange(0, 3001) * PS
    rise = np.clip((time - 1000 * PS) / (20 * PS), 0, 1)
    model_params.write_step(str(part / "step.txt"), time, rise, rise)
    start, stop = 1000 * PS + 10 * UI, 1000 * PS + (count - 10) * UI
    (part / "model.log").write_text(f"window_start_s = {start:.10e}\nwindow_stop_s = {stop:.10e}\n")
    return part


def test_solves_of_a_clean_run(tmp_path):
    found = plot_model_bathtub.bathtub(str(model_run(tmp_path)))
    offsets, rates, _ = found["stated"]
    # flat at 0.3 V between the edges, so the stated figures leave Q(300) and the noise solve 0.3 V / 7.03
    assert rates.min() < -1000
    assert found["noise"] == pytest.approx(0.3 / 7.0345, rel=0.005)
    # the crossings are half a UI either side of the centre, and with the noise far smaller than an
    # edge the solve lands where the outermost of the 16 jitter nodes, at 6.63 sigma, reaches them
    assert found["rj"] * 6.63 / PS == pytest.approx(UI / 2 / PS, abs=0.5)
    # the rate climbs steeply with the jitter there, so the solve's 0.1% leaves it a little off -12
    assert found["at_noise"][1].min() == pytest.approx(-12, abs=0.05)
    assert found["at_rj"][1].min() == pytest.approx(-12, abs=0.3)


def test_script_prints_the_figures_and_writes_a_png(tmp_path, capsys):
    model_run(tmp_path)
    png = tmp_path / "bathtub.png"
    sys.argv = ["plot_model_bathtub.py", str(tmp_path), str(png), "--run", "a test run"]
    plot_model_bathtub.main()
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["noise_at_1e12_mv"]) == pytest.approx(300 / 7.0345, rel=0.01)
    assert float(lines["rj_at_1e12_ps"]) > 2.0
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("missing", ["model.log", "steps.txt", "step.txt"])
def test_script_stops_on_a_missing_file(tmp_path, missing):
    (model_run(tmp_path) / missing).unlink()
    sys.argv = ["plot_model_bathtub.py", str(tmp_path), str(tmp_path / "bathtub.png")]
    with pytest.raises(SystemExit, match=missing):
        plot_model_bathtub.main()
    assert not (tmp_path / "bathtub.png").exists()


def test_garbled_window_stops_the_script(tmp_path):
    part = model_run(tmp_path)
    (part / "model.log").write_text("window_start_s = 1e-9\nwindow_stop_s = soon\n")
    with pytest.raises(ValueError):
        plot_model_bathtub.bathtub(str(part))


def test_plot_refuses_unequal_curves(tmp_path):
    phase = np.linspace(-0.5, 0.5, 8)
    with pytest.raises(ValueError):
        bathtubplot.plot_bathtub([("a", phase, phase[:-1])], -12, str(tmp_path / "b.png"), "test")
    with pytest.raises(ValueError):
        bathtubplot.plot_bathtub([("a", phase, phase * math.nan)], -12, str(tmp_path / "b.png"), "test")
    with pytest.raises(ValueError):
        bathtubplot.plot_bathtub([], -12, str(tmp_path / "b.png"), "test")
