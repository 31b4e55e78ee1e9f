import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import plot_wires  # noqa: E402


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


def test_fraction_of_the_limit():
    assert plot_wires.fraction(0.7, [("min", 0.35)]) == pytest.approx(1.0)
    assert plot_wires.fraction(0.2, [("min", 0.35)]) == pytest.approx(-0.15 / 0.35)
    assert plot_wires.fraction(1.5, [("max", 2.0)]) == pytest.approx(0.25)
    assert plot_wires.fraction(3.0, [("max", 2.0)]) == pytest.approx(-0.5)
    assert plot_wires.fraction(1.0, [("min", 0.0)]) is None


@pytest.mark.parametrize("bounds", [[("min", 45.0), ("max", 55.0)], [("max", 55.0), ("min", 45.0)]])
def test_fraction_takes_the_nearer_bound_in_either_order(bounds):
    assert plot_wires.fraction(46.0, bounds) == pytest.approx(1 / 45)
    assert plot_wires.fraction(54.0, bounds) == pytest.approx(1 / 55)


def test_limits_at_the_corner_and_nominal_wire_load_only():
    limits = plot_wires.read_limits(plot_wires.LIMITS)
    assert plot_wires.bounds_at(limits, "lane.eye_width_ui", "ss") == [("min", 0.35)]
    assert plot_wires.bounds_at(limits, "lane.eye_width_ui", "tt") == []
    assert plot_wires.bounds_at(limits, "zcal.z_max_ohm", "ff") == [("max", 55.0)]


def test_limits_file_without_rows_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "models"\n')
    with pytest.raises(ValueError):
        plot_wires.read_limits(str(path))
    path.write_text("[[spec]\n")
    with pytest.raises(Exception):
        plot_wires.read_limits(str(path))


def test_pairs_drawn_and_left(tmp_path):
    nominal, wires = tmp_path / "nominal", tmp_path / "wires"
    write(str(nominal / "lane_ss.log"), "eye_width_ui = 0.769\neye_height_mv = 112.2\n")
    write(str(wires / "lane_ss.log"), "eye_width_ui = 0.235\neye_height_mv = 20.5\n")
    write(str(nominal / "lane_tt.log"), "eye_width_ui = 0.8\n")
    write(str(wires / "lane_tt.log"), "eye_width_ui = 0.5\n")
    write(str(wires / "zcal_tt.log"), "z_min_ohm = 48.8\n")
    write(str(nominal / "rl_tt.log"), "sdd11_db = 11.9\n")
    write(str(nominal / "pw_ss.log"), "step_min_ps = 0.3\nstep_max_ps = 1.2\n")
    write(str(wires / "pw_ss.log"), "step_min_ps = 0.2\nstep_max_ps = 1.6\n")
    write(str(wires / "pw_ss.out"), "pw ss cwire=3e-16: the command of bench pw exited with 1\n")
    drawn, left = plot_wires.pairs(str(nominal), str(wires), plot_wires.read_limits(plot_wires.LIMITS))
    found = {(item["name"], item["corner"]): item for item in drawn}
    assert set(found) == {("lane.eye_width_ui", "ss"), ("lane.eye_height_mv", "ss"), ("pw.step_max_ps", "ss")}
    width = found[("lane.eye_width_ui", "ss")]
    assert (width["nominal"], width["doubled"], width["failed"]) == (0.769, 0.235, False)
    assert found[("pw.step_max_ps", "ss")]["failed"]
    reasons = {(name, corner): why for name, corner, why in left}
    assert reasons[("lane.eye_width_ui", "tt")] == "no limit at the corner"
    assert reasons[("zcal.z_min_ohm", "tt")] == "no figure at nominal wire load"
    assert reasons[("rl.sdd11_db", "tt")] == "no figure with wires doubled"
    assert reasons[("rl.sdd11_db", "ss")] == "no figure at either wire load"
    assert reasons[("pw.step_min_ps", "ss")] == "a limit of zero"
    lines = plot_wires.left_out(left)
    assert lines[0] == "not drawn, no figure at nominal wire load: zcal.z_min_ohm tt"
    assert lines[1] == "not drawn, no figure with wires doubled: rl.sdd11_db tt"
    assert lines[2].startswith("not drawn, no figure at either wire load: lane.eye_width_ui ff; ")
    assert "zcal.z_min_ohm ss, ff" in lines[2]


def test_garbled_log_fails(tmp_path):
    nominal, wires = tmp_path / "nominal", tmp_path / "wires"
    write(str(nominal / "lane_ss.log"), "eye_width_ui = wide\n")
    write(str(wires / "lane_ss.log"), "eye_width_ui = 0.235\n")
    with pytest.raises(ValueError):
        plot_wires.pairs(str(nominal), str(wires), plot_wires.read_limits(plot_wires.LIMITS))


def test_main_writes_a_png_or_stops(tmp_path, capsys):
    nominal, wires, png = tmp_path / "nominal", tmp_path / "wires", tmp_path / "wires.png"
    write(str(wires / "zcal_tt.log"), "z_min_ohm = 48.8\n")
    os.makedirs(nominal)
    sys.argv = ["plot_wires.py", str(nominal), str(wires), str(png)]
    with pytest.raises(SystemExit, match="no margin"):
        plot_wires.main()
    assert not png.exists()
    write(str(nominal / "zcal_tt.log"), "z_min_ohm = 49.5\n")
    plot_wires.main()
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert "zcal.z_min_ohm tt: nominal 49.5, doubled 48.8 (min 45)" in capsys.readouterr().out
    sys.argv = ["plot_wires.py", str(tmp_path / "absent"), str(wires), str(png)]
    with pytest.raises(SystemExit, match="missing folder"):
        plot_wires.main()
