import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("logic_bench", os.path.join(ROOT, "bench", "logic.py"))
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)

RUN = """figure reset_unknown_outputs = 0
check pass reset: 0 outputs unknown
check fail rail_top_error: state 3, cal_error 0
check pass wake: in sync after 21 clocks
figure wake_cycles = 21
end of run
"""


def test_parse_counts_passes_and_failures():
    checks, figures, errors = logic_bench.parse_run(RUN)
    assert [(name, passed) for name, passed, _ in checks] == [("reset", True), ("rail_top_error", False),
                                                              ("wake", True)]
    assert figures == {"reset_unknown_outputs": 0.0, "wake_cycles": 21.0}
    assert errors == []


@pytest.mark.parametrize("line", ["ERROR: lane_model.sv:12: late word", "VVP ERROR: %cmp/u operand width mismatch",
                                  "%load/v error: Net arg not a signal?"])
def test_parse_keeps_simulator_errors(line):
    _, _, errors = logic_bench.parse_run(RUN.replace("end of run", f"{line}\nend of run"))
    assert errors == [line]


@pytest.mark.parametrize("text", [
    RUN.replace("end of run\n", ""),                                   # cut short
    RUN.replace("check pass reset:", "check passed reset:"),          # garbled check
    RUN.replace("figure wake_cycles = 21", "figure wake_cycles = x"),  # garbled figure
    RUN + "figure wake_cycles = 22\n",                                 # figure twice
    "end of run\n",                                                    # no check at all
    "",
])
def test_parse_garbled_run_fails(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_run(text)


def result(checks=(), figures=None, errors=()):
    return ([(name, passed, "") for name, passed in checks], dict(figures or {}), list(errors))


def complete():
    return {
        "script": result([("a", True), ("b", False)], {"reset_unknown_outputs": 0}),
        "script_k67": result([("c", False)], {"reset_unknown_outputs": 2}),
        "model_rref_low": result([("d", True)], {"cal_failure_flagged": 1}, ["ERROR: x"]),
        "model_normal": result([("e", True)], {"wake_cycles": 23}),
        "search_register": result([("f", True)], {"reset_unknown_outputs": 0, "search_clocks_register": 8922}),
        "search_other": result([("g", False)], {"reset_unknown_outputs": 0, "search_clocks_retrained": 15834}),
    }


def test_summary_adds_failures_and_errors_over_runs():
    figures = logic_bench.summarise(complete())
    assert figures == {"failures": 4, "cal_failure_flagged": 1, "reset_unknown_outputs": 2, "wake_cycles": 23,
                       "search_clocks_register": 8922, "search_clocks_retrained": 15834}


def test_summary_takes_an_unknown_output_of_a_search_run():
    results = complete()
    results["search_other"][1]["reset_unknown_outputs"] = 3
    assert logic_bench.summarise(results)["reset_unknown_outputs"] == 3


def test_summary_takes_the_worst_reset_in_either_order():
    results = complete()
    results["script"][1]["reset_unknown_outputs"], results["script_k67"][1]["reset_unknown_outputs"] = 2, 0
    assert logic_bench.summarise(results)["reset_unknown_outputs"] == 2


@pytest.mark.parametrize("run, figure", [("model_normal", "wake_cycles"), ("model_rref_low", "cal_failure_flagged"),
                                         ("script", "reset_unknown_outputs"),
                                         ("search_register", "search_clocks_register"),
                                         ("search_other", "search_clocks_retrained")])
def test_summary_missing_figure_fails(run, figure):
    results = complete()
    del results[run][1][figure]
    if run == "script":
        del results["script_k67"][1][figure]
    with pytest.raises(logic_bench.BenchError):
        logic_bench.summarise(results)


# REFERENCE RESISTORS FROM THE IMPEDANCE TABLE
def table(tmp_path, lines):
    path = tmp_path / "params.txt"
    path.write_text("vdd 0.7\n# comment\n" + "".join(lines))
    return str(path)


def falling(code):
    return 100.0 * 102 / (56 + code)


def test_impedances_read_and_references(tmp_path):
    lines = [f"z {c} {falling(c):.5f} {1.1 * falling(c):.5f}\n" for c in range(151)]
    up, down = logic_bench.read_impedances(table(tmp_path, lines))
    assert len(up) == len(down) == 151
    assert up[0] == pytest.approx(10200 / 56, rel=1e-6) and down[150] == pytest.approx(1.1 * 10200 / 206, rel=1e-6)
    unreachable, code_112 = logic_bench.references(up, down)
    assert unreachable == pytest.approx(2 * 0.8 * 10200 / 206, rel=1e-6)   # the lower of the two strongest legs sets it
    assert falling(113) < code_112 / 2 < falling(112)
    assert code_112 == pytest.approx(falling(112) + falling(113), rel=1e-6)


def test_unreachable_reference_takes_the_lower_strongest_leg_in_either_order(tmp_path):
    up = [falling(c) for c in range(151)]
    down = [1.2 * value for value in up]
    assert logic_bench.references(up, down)[0] == logic_bench.references(down, up)[0] == \
        pytest.approx(1.6 * up[150], rel=1e-9)


@pytest.mark.parametrize("change", ["missing", "missing_top", "beyond_top", "garbled", "twice", "rising", "negative"])
def test_bad_impedance_table_fails(tmp_path, change):
    lines = [f"z {c} {falling(c):.5f} {falling(c):.5f}\n" for c in range(151)]
    if change == "missing":
        del lines[40]
    elif change == "missing_top":
        del lines[150]
    elif change == "beyond_top":
        lines.append(f"z 151 {falling(151):.5f} {falling(151):.5f}\n")
    elif change == "garbled":
        lines[40] = "z 40 fifty 50.0\n"
    elif change == "twice":
        lines.append(lines[3])
    elif change == "rising":
        lines[41] = f"z 41 {falling(39):.5f} {falling(41):.5f}\n"
    elif change == "negative":
        lines[5] = "z 5 -3.0 40.0\n"
    with pytest.raises(logic_bench.BenchError):
        logic_bench.references(*logic_bench.read_impedances(table(tmp_path, lines)))


# CRASHES
def test_failed_compile_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(logic_bench, "RTL", logic_bench.RTL + ["rtl/nothing_here.sv"])
    with pytest.raises(logic_bench.BenchError, match="iverilog"):
        logic_bench.compile_build(str(tmp_path), "script")


def test_search_build_compiles(tmp_path):
    assert os.path.exists(logic_bench.compile_build(str(tmp_path), "search"))


def test_search_case_without_a_name_fails(tmp_path):
    binary = logic_bench.compile_build(str(tmp_path), "search")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.run(str(tmp_path), binary, "search_nameless")


def test_failed_simulation_fails(tmp_path):
    with pytest.raises(logic_bench.BenchError, match="vvp exited"):
        logic_bench.run(str(tmp_path), str(tmp_path / "missing.vvp"), "script")
