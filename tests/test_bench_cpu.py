import pytest

import bench_cpu


def write_runs(spec, logs):
    for (bench, corner), text in logs.items():
        folder = spec / bench / corner
        folder.mkdir(parents=True)
        if text is not None:
            (folder / "command.log").write_text(text)


# ONE LOG

def test_reads_the_figure_among_others():
    log = "errors = 0\nbits_checked = 280\ncpu_s = 1234.5\neye_width_ui = 0.61\n"
    assert bench_cpu.cpu_seconds(log) == 1234.5


@pytest.mark.parametrize("log, seconds", [("cpu_s = 5\ncpu_s = 9\n", 9.0), ("cpu_s = 9\ncpu_s = 5\n", 5.0)])
def test_last_line_wins(log, seconds):
    assert bench_cpu.cpu_seconds(log) == seconds


def test_other_cpu_figures_are_not_the_total():
    assert bench_cpu.cpu_seconds("cpu_w0_s = 120\ncpu_s_model = 80\n") is None
    assert bench_cpu.cpu_seconds("cpu_s=42\n") == 42.0
    assert bench_cpu.cpu_seconds("cpu_s = 42\ncpu_model_s = 30\n", "cpu_model_s") == 30.0


@pytest.mark.parametrize("line", ["cpu_s = 12s", "cpu_s: 40", "cpu_s =", "cpu_s = nan", "cpu_s = -3",
                                  "cpu_s = 1 2"])
def test_garbled_line_raises(line):
    with pytest.raises(ValueError):
        bench_cpu.cpu_seconds(f"errors = 0\n{line}\n")


# SIGN-OFF FOLDER

def test_known_table(tmp_path, capsys):
    write_runs(tmp_path, {("lane", "tt"): "errors = 0\ncpu_s = 1100.4\n",
                          ("lane", "ss_cwire_3e-16"): "cpu_s = 1500\n",
                          ("zcal", "ff"): "c0 = 18\ncpu_s = 310.3\n"})
    rows = bench_cpu.read_runs(str(tmp_path))
    assert rows == [("lane", "ss_cwire_3e-16", 1500.0, None), ("lane", "tt", 1100.4, None), ("zcal", "ff", 310.3, None)]
    assert bench_cpu.main([str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[1].split() == ["bench", "corner", "cpu_s", "model_part_s"]
    assert lines[2].split() == ["lane", "ss_cwire_3e-16", "1500.0"]
    assert lines[4].split() == ["zcal", "ff", "310.3"]
    assert lines[5].split() == ["total", "2910.7", "0.0"]


def test_model_part_column(tmp_path, capsys):
    write_runs(tmp_path, {("lane", "tt"): "cpu_model_s = 250.5\ncpu_s = 900\n",
                          ("model", "ss"): "cpu_s = 180\ncpu_model_s = 179.5\n", ("rl", "ss"): "cpu_s = 200\n"})
    assert bench_cpu.read_runs(str(tmp_path)) == [("lane", "tt", 900.0, 250.5), ("model", "ss", 180.0, 179.5),
                                                  ("rl", "ss", 200.0, None)]
    assert bench_cpu.main([str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[2].split() == ["lane", "tt", "900.0", "250.5"]
    assert lines[5].split() == ["total", "1280.0", "430.0"]


def test_garbled_model_part_line_fails(tmp_path, capsys):
    write_runs(tmp_path, {("lane", "tt"): "cpu_model_s = many\ncpu_s = 900\n"})
    assert bench_cpu.main([str(tmp_path)]) == 1
    assert "garbled line: cpu_model_s = many" in capsys.readouterr().out


def test_missing_figure_is_printed_and_fails(tmp_path, capsys):
    write_runs(tmp_path, {("lane", "tt"): "cpu_s = 1100\n", ("logic", "tt"): "failures = 0\n",
                          ("rl", "ss"): None})
    assert bench_cpu.main([str(tmp_path)]) == 1
    out = capsys.readouterr()
    rows = [line.split() for line in out.out.splitlines()]
    assert ["logic", "tt", "no", "cpu_s", "line"] in rows
    assert ["rl", "ss", "no", "command.log"] in rows
    assert ["total", "1100.0", "0.0"] in rows
    assert "logic/tt, rl/ss" in out.err


def test_garbled_line_is_printed_and_fails(tmp_path, capsys):
    write_runs(tmp_path, {("pe", "tt"): "cpu_s = 12s\n", ("zcal", "tt"): "cpu_s = 300\n"})
    assert bench_cpu.main([str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "garbled line: cpu_s = 12s" in out
    assert "300.0" in out


def test_missing_or_empty_folder_fails(tmp_path):
    assert bench_cpu.main([str(tmp_path / "none")]) == 1
    assert bench_cpu.main([str(tmp_path)]) == 1

