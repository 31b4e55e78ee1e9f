import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [os.path.join(ROOT, "bench"), os.path.join(ROOT, "model")]

import link_budget  # noqa: E402
import search  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


# CHANNEL CHOICE


def test_ours_is_the_default_channel_netlist():
    assert link_budget.channel_file() == os.path.join(ROOT, "channel", "channel.sp")
    assert link_budget.channel_file("ours") == os.path.join(ROOT, "channel", "channel.sp")


def test_named_channels_map_to_their_netlists():
    assert link_budget.CHANNELS == {"short": "channel_short.sp", "ours": "channel.sp", "long": "channel_long.sp"}


@pytest.mark.parametrize("name", ["", "Ours", "medium", "channel.sp"])
def test_unknown_channel_fails(name):
    with pytest.raises(ValueError):
        link_budget.channel_file(name)


def test_missing_channel_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(link_budget, "ROOT", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        link_budget.channel_file("long")


def test_channel_of_the_run_comes_from_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CHANNEL_DB", raising=False)
    assert search.channel_name() == "ours"
    monkeypatch.setenv("SIGNOFF_CHANNEL_DB", "14")
    assert search.channel_name() == "ours"
    monkeypatch.setenv("SIGNOFF_CHANNEL_DB", "18.0")
    assert search.channel_name() == "long"
    monkeypatch.setenv("SIGNOFF_CHANNEL_DB", "8")
    assert search.channel_name() == "short"


@pytest.mark.parametrize("text", ["", "ours", "14.2", "-14", "nan", "1.4e1x"])
def test_a_channel_loss_of_no_channel_fails(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_CHANNEL_DB", text)
    with pytest.raises(ValueError):
        search.channel_name()


# SEARCH FIGURES


def run_figures(state=4, mean=200.0, w=(1, 2, 3), deemph=5, found=6, found_valid=1):
    figures = {"state": state, "found_valid": found_valid, "bc_timeout": 0, "bc_frame_errors": 0,
               "search_cycles": 12000, "found_deemph": found, "register_deemph": deemph,
               "w0": w[0], "w1": w[1], "w2": w[2]}
    if mean is not None:
        figures["margin_mean"] = mean
    return figures


def test_margins_in_ui_and_the_gain_of_the_search():
    figures = search.search_figures(run_figures(mean=230.4), run_figures(mean=204.8, w=(0, 1, 1)), 5,
                                    run_figures(mean=204.8, w=(0, 1, 1)))
    assert figures["search_margin_ui"] == pytest.approx(0.9)
    assert figures["register_margin_ui"] == pytest.approx(0.8)
    assert figures["search_gain_ui"] == pytest.approx(0.1)
    assert (figures["found_deemph"], figures["found_w0"], figures["found_w1"], figures["found_w2"]) == (6, 1, 2, 3)
    assert (figures["register_w0"], figures["register_w1"], figures["register_w2"]) == (0, 1, 1)


def test_a_search_worse_than_the_register_code_gives_a_negative_gain():
    figures = search.search_figures(run_figures(mean=204.8), run_figures(mean=230.4), 4, run_figures(mean=128.0))
    assert figures["search_gain_ui"] == pytest.approx(-0.1)
    assert figures["budget_margin_ui"] == pytest.approx(0.5)
    assert figures["search_gain_over_budget_ui"] == pytest.approx(0.3)
    assert figures["budget_deemph"] == 4


@pytest.mark.parametrize("searched, trained", [
    (run_figures(state=6), run_figures()),
    (run_figures(mean=None), run_figures()),
    (run_figures(), run_figures(state=6)),
    (run_figures(), run_figures(mean=None)),
])
def test_a_margin_that_was_not_measured_gives_no_gain(searched, trained):
    figures = search.search_figures(searched, trained, 5, trained)
    assert "search_gain_ui" not in figures


@pytest.mark.parametrize("state, found_valid", [(6, 1), (4, 0)])
def test_word_clocks_of_a_search_that_kept_no_pair_are_not_given(state, found_valid):
    figures = search.search_figures(run_figures(state=state, found_valid=found_valid), run_figures(), 5,
                                    run_figures())
    assert "search_cycles" not in figures
    assert search.search_figures(run_figures(), run_figures(), 5, run_figures())["search_cycles"] == 12000


def test_a_missing_run_figure_fails():
    searched = run_figures()
    del searched["found_valid"]
    with pytest.raises(KeyError):
        search.search_figures(searched, run_figures(), 5, run_figures())


# RECEIVER REPORT


@pytest.fixture(scope="module")
def report_tb(tmp_path_factory):
    binary = str(tmp_path_factory.mktemp("report") / "rx_report.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", binary, os.path.join(ROOT, "model", "rx.sv"),
                    os.path.join(CASES, "rx_report_tb.sv")], check=True, capture_output=True)
    return binary


def reports(binary, *plusargs):
    result = subprocess.run(["vvp", "-n", binary, *plusargs], capture_output=True, text=True, check=True)
    found = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) == 6 and words[0] == "report":
            found[int(words[1])] = (int(words[3]), int(words[5]))
    assert found, result.stdout
    return found


def test_clean_far_end_reports_a_full_eye(report_tb):
    found = reports(report_tb)
    assert found[300] == (1, 255)


def test_report_waits_for_its_first_whole_window(report_tb):
    found = reports(report_tb)
    assert found[50] == (0, 0)


def test_a_narrow_window_sets_the_report_while_it_is_within_w(report_tb):
    # odd crossings 6.25 ps late make a crossing spread of 0.1 UI, an eye of 0.9 UI, 230 of 256
    found = reports(report_tb, "+shift_a=6.25", "+from_a=150", "+to_a=160")
    assert found[140] == (1, 255)
    assert found[200] == (1, 230)
    assert found[270] == (1, 255)


@pytest.mark.parametrize("early, late", [(6.25, 12.5), (12.5, 6.25)])
def test_the_worst_window_is_reported_in_either_order(report_tb, early, late):
    # 12.5 ps gives 0.8 UI, 205 of 256
    found = reports(report_tb, f"+shift_a={early}", "+from_a=210", "+to_a=220", f"+shift_b={late}",
                    "+from_b=280", "+to_b=290")
    assert found[300] == (1, 205)


def test_a_lost_lock_clears_the_report(report_tb):
    found = reports(report_tb, "+flip_from=200", "+flip_to=204")
    assert found[190] == (1, 255)
    assert found[210] == (0, 0)
    assert found[290] == (0, 0)
    assert found[330] == (1, 255)


# SEARCH BENCH


def fake_part(budget_code, seen):
    def part(rundir, vdd, cfac, cwire, on_codes=None, channel=None, search=False):
        seen.append(("part", channel, search))
        return {"folder": str(rundir), "search_params": "params_search.txt", "cpu_s": 10.0,
                "codes": {"zp": 46, "zn": 49, "deemph": 5},
                "figures": {"budget_deemph_search": budget_code, "budget_loss_db_8g": 18.3,
                            "model_cursor_error_ps": 0.05, "steady_level_error_pct": -0.8}}
    return part


def fake_logic(seen, margins):
    def logic_run(folder, params, deemph, searching, name):
        seen.append((name, deemph, searching))
        return run_figures(mean=margins[name], deemph=5)
    return logic_run


@pytest.mark.parametrize("channel", ["short", "long"])
def test_search_runs_the_part_on_the_named_channel(monkeypatch, tmp_path, channel):
    seen = []
    netlist = str(tmp_path / f"{channel}.sp")
    monkeypatch.setattr(search.link_budget, "channel_file", lambda name: netlist)
    monkeypatch.setattr(search.model, "part", fake_part(6, seen))
    monkeypatch.setattr(search, "logic_run", fake_logic(seen, {"search": 230.4, "train_register": 204.8,
                                                               "train_budget": 217.6}))
    figures, _, _ = search.search(str(tmp_path), 0.7, 1.0, 0.15e-15, channel)
    assert seen == [("part", netlist, True), ("search", 5, True), ("train_register", 5, False),
                    ("train_budget", 6, False)]
    assert figures["budget_margin_ui"] == pytest.approx(0.85)
    assert figures["search_gain_ui"] == pytest.approx(0.1)
    assert figures["search_gain_over_budget_ui"] == pytest.approx(0.05)
    assert figures["budget_loss_db_8g"] == 18.3 and figures["model_cursor_error_ps"] == 0.05


def test_search_trains_once_when_the_budget_picks_the_register_code(monkeypatch, tmp_path):
    seen = []
    monkeypatch.setattr(search.model, "part", fake_part(5, seen))
    monkeypatch.setattr(search, "logic_run", fake_logic(seen, {"search": 230.4, "train_register": 230.4}))
    figures, _, _ = search.search(str(tmp_path), 0.7, 1.0, 0.15e-15, "ours")
    assert [entry[0] for entry in seen] == ["part", "search", "train_register"]
    assert figures["search_gain_ui"] == 0.0 and figures["budget_margin_ui"] == figures["register_margin_ui"]


# LANE AT SEARCHED CODES


def lane_module():
    import lane
    return lane


def test_lane_levels_end_with_the_channel():
    lane = lane_module()
    assert lane.lane_levels() == ["spice/clkbuf.sp", "spice/ser8to2.sp", "spice/ser2to1_pe.sp",
                                  "spice/sst_driver.sp", "channel/channel.sp"]
    assert lane.lane_levels("long")[-1] == "channel/channel_long.sp"
    assert lane.lane_levels("short")[-1] == "channel/channel_short.sp"
    with pytest.raises(ValueError):
        lane.lane_levels("medium")


def test_lane_trains_on_another_channel_only_through_search(monkeypatch, tmp_path):
    lane = lane_module()
    monkeypatch.setenv("SIGNOFF_CHANNEL_DB", "18")
    monkeypatch.setenv("SIGNOFF_CFAC", "1.0")
    monkeypatch.setenv("SIGNOFF_CWIRE", "0.15e-15")
    monkeypatch.delenv("SIGNOFF_SEARCH", raising=False)
    monkeypatch.setattr(lane.model, "part", lambda *args, **kwargs: pytest.fail("trained on our channel"))
    with pytest.raises(SystemExit):
        lane.run_lane(str(tmp_path), 0.7, 0.0)


@pytest.mark.parametrize("state, found_valid", [(6, 0), (4, 0)])
def test_lane_stops_when_search_keeps_no_pair(monkeypatch, tmp_path, state, found_valid):
    lane = lane_module()
    found = {"codes": {"zp": 46, "zn": 49, "deemph": 5}, "folder": str(tmp_path), "search_params": "p",
             "figures": {}}
    monkeypatch.setattr(lane.search, "search", lambda *args: ({}, found, run_figures(state=state,
                                                                                   found_valid=found_valid)))
    monkeypatch.setattr(lane.model, "codes_run", lambda *args: pytest.fail("eye run without a kept pair"))
    with pytest.raises(SystemExit):
        lane.searched_codes(str(tmp_path), 0.7, 1.0, 0.15e-15, "long")


def test_lane_runs_the_kept_pair(monkeypatch, tmp_path):
    lane = lane_module()
    found = {"codes": {"zp": 46, "zn": 49, "deemph": 5}, "folder": str(tmp_path), "search_params": "p",
             "figures": {"model_cursor_error_ps": 0.05}}
    searched = run_figures(found=6, w=(5, 2, 2))
    seen = []

    def codes_run(folder, params, codes, words):
        seen.append((params, dict(codes), words))
        return {"eye_width_ui": 0.8, "eye_height_mv": 60.0}, None

    monkeypatch.setattr(lane.search, "search", lambda *args: ({"found_valid": 1, "zp": 46, "cpu_search_s": 9.0,
                                                               "model_cursor_error_ps": 0.05,
                                                               "search_margin_ui": 0.86}, found, searched))
    monkeypatch.setattr(lane.model, "codes_run", codes_run)
    figures, part = lane.searched_codes(str(tmp_path), 0.7, 1.0, 0.15e-15, "long")
    assert seen == [("p", {"zp": 46, "zn": 49, "deemph": 6, "w0": 5, "w1": 2, "w2": 2}, lane.model.FIGURE_WORDS)]
    assert part["codes"]["deemph"] == 6 and part["figures"]["eye_width_ui"] == 0.8
    assert figures == {"search_found_valid": 1, "search_margin_ui": 0.86}


# SEARCH PARAMETERS


def dc_levels():
    return {d: (0.35, 0.35 * (16 - 2 * d) / 16 + 0.001 * d) for d in range(8)}


def test_search_part_holds_every_code_on_dc_levels(tmp_path):
    import model
    from dhape import model_params
    transition = [0.30 + 0.0005 * code for code in range(model_params.CODES)]
    figures, cpu = {}, {}
    result = model.search_part(str(tmp_path), model.nominal_values(), transition, dc_levels(),
                               {-1: 0.0, 0: 1.0, 1: 0.5, 2: 0.1}, figures, cpu, model.cpu_time.own(),
                               {"zp": 46, "zn": 49})
    levels = model_params.read_params(result["search_params"])["levels"]
    assert sorted(levels) == list(range(8))
    for d, (level, steady) in dc_levels().items():
        assert levels[d][0][100] == pytest.approx(transition[100], abs=1e-6)
        assert levels[d][1][100] == pytest.approx(transition[100] * steady / level, abs=1e-6)
    assert levels[6][1][100] < levels[5][1][100] < levels[4][1][100]
    assert result["codes"] == {"zp": 46, "zn": 49, "deemph": model.DEEMPH}
    assert figures["budget_deemph_search"] == link_budget.choose_deemph({-1: 0.0, 0: 1.0, 1: 0.5, 2: 0.1},
                                                                        dc_levels())[0]
    assert "cpu_search_part_s" in figures


@pytest.mark.parametrize("missing", [0, 5, 7])
def test_search_part_without_a_code_fails(tmp_path, missing):
    import model
    from dhape import model_params
    every = dc_levels()
    del every[missing]
    with pytest.raises(SystemExit):
        model.search_part(str(tmp_path), model.nominal_values(), [0.3] * model_params.CODES, every,
                          {0: 1.0, 1: 0.5}, {}, {}, 0.0, {"zp": 46, "zn": 49})
