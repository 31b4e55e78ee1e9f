import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("flow_script", os.path.join(ROOT, "flow", "flow.py"))
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

LATE = "derate late 1.049999577 from state[0]$_DFF_PN0_/QN to cal_pu[34]\n"
EARLY = "derate early 0.949999784 from psel to start$_DFF_PN0_/D\n"

TIMING = """[WARNING STA-1212] asap7sc7p5t_SIMPLE_RVT_SS_nldm_211120.lib.gz line 14, default_fanout_load is 0.0.
 time 1ps
 capacitance 1fF
 resistance 1kohm
worst slack max 212.481
worst slack min -3.125
Startpoint: mean.root[0]$_DFFE_PN0P_
""" + LATE + EARLY

REPORT = """violation type: Short
	srcs: net_a net_b
	bbox = ( 10.0, 2.0 ) - ( 10.1, 2.1 ) on Layer M2
violation type: Metal Spacing
	srcs: net_c
	bbox = ( 4.0, 8.0 ) - ( 4.1, 8.1 ) on Layer M3
"""

LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 41.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 2.
"""


def test_timing_known_answer():
    assert flow.parse_timing(TIMING) == {"setup": 212.481, "hold": -3.125, "derate_pct": pytest.approx(5.0)}


def test_timing_keeps_the_sign_of_each_slack():
    swapped = TIMING.replace("max 212.481", "max -212.481").replace("min -3.125", "min 3.125")
    assert flow.parse_timing(swapped) == {"setup": -212.481, "hold": 3.125, "derate_pct": pytest.approx(5.0)}


def test_timing_reads_early_and_late_in_either_order():
    swapped = TIMING.replace(LATE + EARLY, EARLY + LATE)
    assert flow.parse_timing(swapped)["derate_pct"] == pytest.approx(5.0)


@pytest.mark.parametrize("early, late", [("0.970000000", "1.050000000"), ("0.950000000", "1.030000000")])
def test_timing_takes_the_smaller_derate_read_back(early, late):
    text = TIMING.replace("early 0.949999784", f"early {early}").replace("late 1.049999577", f"late {late}")
    assert flow.parse_timing(text)["derate_pct"] == pytest.approx(3.0)


def test_timing_derate_not_taken_reads_zero():
    text = TIMING.replace("early 0.949999784", "early 1.000000000").replace("late 1.049999577", "late 1.000000000")
    assert flow.parse_timing(text)["derate_pct"] == 0.0


@pytest.mark.parametrize("early, late, expected", [(0.95, 1.03, 3.0), (0.97, 1.05, 3.0), (0.9, 1.1, 10.0),
                                                   (0.949999784, 1.049999577, 5.0), (0.951, 1.05, 4.9)])
def test_derate_takes_the_smaller_side_in_either_order(early, late, expected):
    assert flow.derate_pct(early, late) == pytest.approx(expected)


@pytest.mark.parametrize("text", [
    TIMING.replace(" time 1ps", " time 1ns"),                           # wrong unit
    TIMING.replace(" time 1ps\n", ""),                                  # no unit
    TIMING.replace("worst slack max 212.481\n", ""),                    # no setup
    TIMING.replace("worst slack min -3.125\n", ""),                     # no hold
    TIMING.replace("212.481", "abc"),                                   # garbled
    TIMING.replace("212.481", "nan"),                                   # not finite
    TIMING + "worst slack max 100.0\n",                                 # printed twice
    TIMING.replace(LATE, ""),                                           # no late derate
    TIMING.replace(EARLY, ""),                                          # no early derate
    TIMING.replace(LATE + EARLY, ""),                                   # no derate at all
    TIMING.replace("late 1.049999577", "late x"),                       # garbled derate
    TIMING.replace("late 1.049999577", "late inf"),                     # derate not finite
    TIMING.replace("late 1.049999577", "late -1.05"),                   # derate not positive
    TIMING.replace(" to cal_pu[34]", ""),                               # derate line cut short
    TIMING.replace("derate late", "derate both"),                       # derate of no side
    TIMING + EARLY,                                                     # derate printed twice
    "",
])
def test_timing_garbled_or_missing_fails(text):
    with pytest.raises(flow.FlowError):
        flow.parse_timing(text)


def test_route_violations_known_answer():
    assert flow.route_violations(REPORT, LOG) == 2


def test_route_clean():
    assert flow.route_violations("", LOG.replace("= 2.", "= 0.")) == 0


@pytest.mark.parametrize("report, log", [
    (REPORT, LOG.replace("= 2.", "= 3.")),            # report and log disagree
    ("", LOG),                                         # report empty after a failed run
    (REPORT, ""),                                      # no count in the log
    (REPORT, "Number of violations = many."),          # garbled count
])
def test_route_violations_inconsistent_or_missing_fails(report, log):
    with pytest.raises(flow.FlowError):
        flow.route_violations(report, log)


def test_make_vars_known_answer():
    text = "SLOW_LIB_FILES: /lib/a_SS.lib /lib/b_SS.lib\nFAST_LIB_FILES: /lib/a_FF.lib\n"
    assert flow.parse_make_vars(text, ["SLOW_LIB_FILES", "FAST_LIB_FILES"]) == {
        "SLOW_LIB_FILES": ["/lib/a_SS.lib", "/lib/b_SS.lib"], "FAST_LIB_FILES": ["/lib/a_FF.lib"]}


@pytest.mark.parametrize("text", ["SLOW_LIB_FILES: /lib/a_SS.lib\n", "SLOW_LIB_FILES: /lib/a_SS.lib\nFAST_LIB_FILES: \n", ""])
def test_make_vars_missing_fails(text):
    with pytest.raises(flow.FlowError):
        flow.parse_make_vars(text, ["SLOW_LIB_FILES", "FAST_LIB_FILES"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read(str(tmp_path / "5_route_drc.rpt"))


def corner(setup, hold, derate):
    return {"setup": setup, "hold": hold, "derate_pct": derate}


def test_figures_keep_each_corner_apart():
    figures = flow.figures_of({"slow": corner(12.0, 30.0, 5.0), "fast": corner(400.0, 8.0, 5.0)}, 0)
    assert figures == {"setup_slack_slow_ps": 12.0, "hold_slack_slow_ps": 30.0, "setup_slack_fast_ps": 400.0,
                       "hold_slack_fast_ps": 8.0, "derate_pct": 5.0, "route_violations": 0}


@pytest.mark.parametrize("slow, fast", [(5.0, 3.0), (3.0, 5.0)])
def test_figures_take_the_smaller_derate_in_either_order(slow, fast):
    figures = flow.figures_of({"slow": corner(1.0, 1.0, slow), "fast": corner(1.0, 1.0, fast)}, 0)
    assert figures["derate_pct"] == 3.0


def test_figures_missing_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.figures_of({"slow": corner(1.0, 1.0, 5.0)}, 0)
