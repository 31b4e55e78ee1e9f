import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
import wires_table  # noqa: E402


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


def test_figures_read_exactly():
    found = wires_table.figures("errors = 0\neye_width_ui = 0.76939\nnoise line\ncpu_s = 1505.39\n")
    assert found == {"errors": 0.0, "eye_width_ui": 0.76939, "cpu_s": 1505.39}


def test_garbled_figure_fails():
    with pytest.raises(ValueError):
        wires_table.figures("eye_width_ui = wide\n")
    with pytest.raises(ValueError):
        wires_table.figures("eye_width_ui = nan\n")


def test_nominal_and_doubled_kept_apart(tmp_path):
    nominal, wires = tmp_path / "spec", tmp_path / "wires"
    write(str(nominal / "lane_ss.log"), "eye_width_ui = 0.769\neye_height_mv = 112.2\n")
    write(str(wires / "lane_ss.log"), "eye_width_ui = 0.235\neye_height_mv = 20.5\n")
    rows = wires_table.table(str(nominal), str(wires))
    width = next(row for row in rows if "eye_width_ui" in row and "| ss |" in row)
    assert width.endswith("| 0.769 | 0.235 |")
    height = next(row for row in rows if "eye_height_mv" in row and "| ss |" in row)
    assert height.endswith("| 112.2 | 20.5 |")


def test_failed_and_missing_runs_are_written_down(tmp_path):
    nominal, wires = tmp_path / "spec", tmp_path / "wires"
    write(str(wires / "lane_tt.out"), "lane tt: the command of bench lane exited with 1: 2:1 stage run failed\n")
    rows = wires_table.table(str(nominal), str(wires))
    tt = next(row for row in rows if "eye_width_ui" in row and "| tt |" in row)
    assert "| not run | failed: lane tt: the command of bench lane exited with 1" in tt
    ff = next(row for row in rows if "eye_width_ui" in row and "| ff |" in row)
    assert ff.endswith("| not run | not run |")


def test_figure_missing_from_a_run(tmp_path):
    nominal, wires = tmp_path / "spec", tmp_path / "wires"
    write(str(nominal / "rl_ss.log"), "sdd11_db = 9.1\n")
    rows = wires_table.table(str(nominal), str(wires))
    cap = next(row for row in rows if "pad_cap_ff" in row)
    assert "| not printed |" in cap


def test_figure_of_a_failed_run_is_marked(tmp_path):
    nominal, wires = tmp_path / "spec", tmp_path / "wires"
    write(str(wires / "lane_ss.log"), "errors = 44\neye_width_ui = 0.235\n")
    write(str(wires / "lane_ss.out"), "lane ss cwire=3e-16: the command of bench lane exited with 1: 44 errors\n")
    rows = wires_table.table(str(nominal), str(wires))
    width = next(row for row in rows if "eye_width_ui" in row and "| ss |" in row)
    assert width.endswith("| not run | 0.235 (run failed) |")
