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


def row_of(rows, figure, corner):
    return next(row for row in rows if figure in row and f"| {corner} |" in row)


def test_nominal_and_doubled_kept_apart(tmp_path):
    nominal, wires = tmp_path / "spec", tmp_path / "wires"
    write(str(nominal / "lane_ss.log"), "eye_width_ui = 0.769\neye_height_mv = 112.2\n")
    write(str(wires / "lane_ss.log"), "eye_width_ui = 0.235\neye_height_mv = 20.5\n")
    rows = wires_table.table(str(nominal), str(wires))
    width = row_of(rows, "eye_width_ui", "ss")
    assert width.endswith("| 0.769 | 0.235 |")
    height = row_of(rows, "eye_height_mv", "ss")
    assert height.endswith("| 112.2 | 20.5 |")


def test_failed_and_missing_runs_are_written_down(tmp_path):
    nominal, wires = tmp_path / "spec", tmp_path / "wires"
    write(str(wires / "lane_tt.out"), "lane tt: the command of bench lane exited with 1: 2:1 stage run failed\n")
    rows = wires_table.table(str(nominal), str(wires))
    tt = row_of(rows, "eye_width_ui", "tt")
    assert "| not run | failed: lane tt: the command of bench lane exited with 1" in tt
    ff = row_of(rows, "eye_width_ui", "ff")
    assert ff.endswith("| not run | not run |")


def test_figure_missing_from_a_run(tmp_path):
    nominal, wires = tmp_path / "spec", tmp_path / "wires"
    write(str(nominal / "rl_ss.log"), "sdd11_db = 9.1\n")
    rows = wires_table.table(str(nominal), str(wires))
    cap = row_of(rows, "pad_cap_ff", "ss")
    assert "| not printed |" in cap


def test_figure_of_a_failed_run_is_marked(tmp_path):
    nominal, wires = tmp_path / "spec", tmp_path / "wires"
    write(str(wires / "lane_ss.log"), "errors = 44\neye_width_ui = 0.235\n")
    write(str(wires / "lane_ss.out"), "lane ss cwire=3e-16: the command of bench lane exited with 1: 44 errors\n")
    rows = wires_table.table(str(nominal), str(wires))
    width = row_of(rows, "eye_width_ui", "ss")
    assert width.endswith("| not run | 0.235 (run failed) |")


def test_rows_at_every_corner_for_rl_and_zcal(tmp_path):
    nominal, wires = tmp_path / "spec", tmp_path / "wires"
    write(str(nominal / "rl_ff.log"), "sdd11_db = 12.5\npad_cap_ff = 70.7\n")
    write(str(wires / "rl_ff.log"), "sdd11_db = 12.25\npad_cap_ff = 77.5\n")
    write(str(wires / "zcal_ss.log"), "trim_step_max_pct = 1.78\ntrim_down_pct = 37.4\ntrim_up_pct = 130\n")
    rows = wires_table.table(str(nominal), str(wires))
    loss = row_of(rows, "rl.sdd11_db", "ff")
    assert loss.endswith("| 12.5 | 12.25 |")
    cap = row_of(rows, "rl.pad_cap_ff", "ff")
    assert cap.endswith("| 70.7 | 77.5 |")
    down = row_of(rows, "zcal.trim_down_pct", "ss")
    assert down.endswith("| not run | 37.4 |")
    up = row_of(rows, "zcal.trim_up_pct", "ss")
    assert up.endswith("| not run | 130 |")
    for figure in ("rl.sdd11_db", "rl.pad_cap_ff", "zcal.trim_step_max_pct", "zcal.trim_down_pct", "zcal.trim_up_pct"):
        assert [row.split(" | ")[2] for row in rows if f"({figure})" in row] == ["tt", "ss", "ff"]


def test_runs_made_named_in_order(tmp_path):
    folder = tmp_path / "runs"
    write(str(folder / "zcal_ff.log"), "z_min_ohm = 48.9\n")
    write(str(folder / "rl_ss.out"), "rl ss: the command of bench rl exited with 1\n")
    write(str(folder / "rl_ff.log"), "sdd11_db = 12.5\n")
    write(str(folder / "zcal_tt.log"), "z_min_ohm = 48.8\n")
    write(str(folder / "rl_tt.log"), "sdd11_db = 11.9\n")
    assert wires_table.runs_made(str(folder)) == "zcal at tt and ff; rl at tt, ss and ff"
    assert wires_table.runs_made(str(tmp_path)) == "no run"


def test_first_line_names_the_runs(tmp_path):
    nominal, wires, output = tmp_path / "nominal", tmp_path / "wires", tmp_path / "table.md"
    write(str(nominal / "rl_tt.log"), "sdd11_db = 11.9\n")
    write(str(wires / "rl_ss.log"), "sdd11_db = 10.8\n")
    write(str(wires / "rl_ff.log"), "sdd11_db = 12.2\n")
    sys.argv = ["wires_table.py", str(nominal), str(wires), str(output), "--nominal-run", "signoff sim A",
                "--wires-run", "signoff sim B"]
    wires_table.main()
    first = output.read_text().splitlines()[0]
    assert f"in {nominal} (signoff sim A, the corner's own wire load: rl at tt)" in first
    assert f"and {wires} (signoff sim B: rl at ss and ff)" in first
    assert "lane" not in first


def test_missing_folder_fails(tmp_path):
    (tmp_path / "wires").mkdir()
    sys.argv = ["wires_table.py", str(tmp_path / "absent"), str(tmp_path / "wires"), str(tmp_path / "table.md")]
    with pytest.raises(SystemExit) as stop:
        wires_table.main()
    assert "missing folder" in str(stop.value)
    assert not (tmp_path / "table.md").exists()


def test_failure_counts_in_the_summary_are_no_failure(tmp_path):
    nominal, wires = tmp_path / "spec", tmp_path / "wires"
    write(str(wires / "rl_tt.log"), "sdd11_db = 11.23\nfailed_runs = 0\n")
    write(str(wires / "rl_tt.out"), "rl tt cwire=3e-16: sdd11_db=11.23, failed_runs=0, driver_failed_runs=0\n"
                                    "row return_loss, met: 11.23 dB (at least 10) at tt cwire=3e-16\n")
    write(str(wires / "rl_ff.log"), "sdd11_db = 12.2\n")
    write(str(wires / "rl_ff.out"), "rl bench failed: every recipe failed\n")
    rows = wires_table.table(str(nominal), str(wires))
    tt = row_of(rows, "rl.sdd11_db", "tt")
    assert tt.endswith("| not run | 11.23 |")
    ff = row_of(rows, "rl.sdd11_db", "ff")
    assert ff.endswith("| not run | 12.2 (run failed) |")
