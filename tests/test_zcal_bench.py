import os
import re
import subprocess

import pytest

from bench import zcal
from test_zcal_measure import GOOD_LOG

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

STRONGARM = """* made-up comparator for the tests
.subckt helper a y vdd vss
Nh y a vss vss nmos_lvt l=20n nfin=1
.ends
.subckt strongarm inp inn clk leg outp outn vdd vss
Ntail sn clk vss vss nmos_slvt l=20n nfin=8
Nn0 da inp sn vss nmos_slvt l=20n nfin=4
Nn1 da inp sn vss nmos_slvt l=20n
+ nfin=4
Nm0 db inn sn vss nmos_slvt l=20n nfin=4
Np0 ua inp sp vdd pmos_slvt l=20n nfin=4
Nq0 ub inn sp vdd pmos_slvt l=20n nfin=4
Cw_0 da vss 1f
.ends
"""


def delvtrand(text):
    return {line.split()[0]: float(re.search(r"delvtrand=(\S+)", line).group(1))
            for line in text.splitlines() if "delvtrand=" in line}


def test_seeded_strongarm_every_device_and_only_the_strongarm():
    text = zcal.seeded_strongarm(STRONGARM, 3)
    values = delvtrand(text)
    assert sorted(values) == ["Nm0", "Nn0", "Nn1", "Np0", "Nq0", "Ntail"]
    assert ".subckt helper" not in text
    assert "Cw_0 da vss 1f" in text
    assert all(abs(value) < 0.06 for value in values.values())
    assert len(set(values.values())) == 6


def test_seeded_strongarm_repeats_and_seeds_differ():
    assert zcal.seeded_strongarm(STRONGARM, 3) == zcal.seeded_strongarm(STRONGARM, 3)
    assert delvtrand(zcal.seeded_strongarm(STRONGARM, 3)) != delvtrand(zcal.seeded_strongarm(STRONGARM, 4))


def test_seeded_strongarm_shift_on_the_inp_side_only():
    plain = delvtrand(zcal.seeded_strongarm(STRONGARM, 5))
    shifted = delvtrand(zcal.seeded_strongarm(STRONGARM, 5, 0.030, "strongarm_offset"))
    for name in plain:
        expected = 30.0 if name in ("Nn0", "Nn1", "Np0") else 0.0
        assert (shifted[name] - plain[name]) * 1e3 == pytest.approx(expected, abs=1e-3)
    assert ".subckt strongarm_offset inp inn" in zcal.seeded_strongarm(STRONGARM, 5, 0.030, "strongarm_offset")


def test_seeded_strongarm_needs_both_pairs():
    with pytest.raises(SystemExit):
        zcal.seeded_strongarm(STRONGARM.replace("Np0 ua inp", "Np0 ua inn"), 1)
    with pytest.raises(SystemExit):
        zcal.seeded_strongarm(".subckt other a b\n.ends\n", 1)


def test_control_lines_follow_the_logic_ports():
    order = zcal.control_lines()
    assert len(order) == 11 * 32
    assert order[26:32] == ["pace", "cal_ended", "cmp_clk", "cal_en", "cal_leg", "cal_swap"]
    assert order[32] == "cal_pu31" and order[63] == "cal_pu0"
    assert order[64] == "cal_pu63" and order[159] == "cal_pu96"
    # the fifth word holds units 128 to 149 in its low bits
    assert order[160:170] == [None] * 10 and order[170] == "cal_pu149" and order[191] == "cal_pu128"
    assert order[192] == "cal_pd31" and order[-1] == "cal_pd128" and order[-22] == "cal_pd149"
    named = [net for net in order if net]
    assert len(named) == len(set(named)) == 306


def test_cells_with_replaces_the_strongarm(tmp_path):
    (tmp_path / "cells.spice").write_text('* cells\n.include "/x/pad.sp"\n.include "/x/strongarm.sp"\n')
    text = zcal.cells_with(str(tmp_path), "/run/strongarm_s1.sp")
    assert '.include "/run/strongarm_s1.sp"' in text
    assert "/x/strongarm.sp" not in text and '.include "/x/pad.sp"' in text
    (tmp_path / "cells.spice").write_text('* cells\n.include "/x/pad.sp"\n')
    with pytest.raises(SystemExit):
        zcal.cells_with(str(tmp_path), "/run/strongarm_s1.sp")


def test_stop_time_covers_both_legs():
    assert zcal.stop_ns(2) == pytest.approx(6 + 2 * (32 + 26) + 8)
    assert zcal.stop_ns(8) > 2 * 2 * 8 * 8


def test_table_codes_span_every_code():
    assert zcal.TABLE_CODES[0] == 0 and zcal.TABLE_CODES[-1] == 150
    assert max(b - a for a, b in zip(zcal.TABLE_CODES, zcal.TABLE_CODES[1:])) == 50


def test_word_clock_edges_as_the_deck():
    clock = re.search(r"^Vclk clk 0 pulse\(0 \{vdd\} (\d+)p \S+ \S+ \S+ (\d+)n\)$",
                      open(os.path.join(ROOT, "bench", "zcal.sp")).read(), re.M)
    assert clock and int(clock.group(1)) == zcal.FIRST_EDGE_PS and int(clock.group(2)) * 1000 == zcal.CLOCK_PS


def logic_events(tmp_path, cmp_div, first, second, parameters=None):
    """Times of the logic's line changes, cmp_clk rises, pace toggles and end in the edges testbench."""
    binary = str(tmp_path / f"edges{cmp_div}.vvp")
    options = [option for name, value in (parameters or zcal.ctrl_parameters(cmp_div)).items()
               for option in ("-P", f"zcal_edges_tb.{name}={value}")]
    subprocess.run(["iverilog", "-g2012", "-o", binary, *options,
                    *[os.path.join(ROOT, name) for name in zcal.RTL], os.path.join(ROOT, "tests/cases/zcal_edges_tb.sv")],
                   check=True)
    result = subprocess.run(["vvp", "-n", binary, f"+first={first}", f"+second={second}"],
                            capture_output=True, text=True, check=True)
    events = {"rise": set(), "change": set(), "ended": set(), "pace": []}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] in events:
            if words[0] == "pace":
                events["pace"].append(int(words[1]))
            else:
                events[words[0]].add(int(words[1]))
    return events, result.stdout


def edge_of(at):
    return (at - zcal.FIRST_EDGE_PS) // zcal.CLOCK_PS


def windows(rises, changes):
    """Breakpoints in ps that the bench wants after the given word-clock edges."""
    times = []
    for edge in changes:
        at = zcal.FIRST_EDGE_PS + zcal.CLOCK_PS * edge
        times += range(at + zcal.PACE_PS, at + zcal.PACE_SPAN_PS + 1, zcal.PACE_PS)
    for edge in rises:
        at = zcal.FIRST_EDGE_PS + zcal.CLOCK_PS * edge
        times += range(at + zcal.REGEN_SPAN_PS[0], at + zcal.REGEN_SPAN_PS[1] + 1, zcal.REGEN_PACE_PS)
    return sorted(set(times))


@pytest.mark.parametrize("cmp_div, first, second", [(2, 50, 2), (2, 50, 40), (2, 50, 149), (2, 0, 40), (8, 50, 70)])
def test_pace_line_paces_exactly_the_edges_the_logic_takes(tmp_path, cmp_div, first, second):
    events, text = logic_events(tmp_path, cmp_div, first, second)
    assert events["ended"] and max(events["ended"]) < zcal.stop_ns(cmp_div) * 1000
    rises = sorted({edge_of(at) for at in events["rise"]})
    changes = sorted({edge_of(at) for at in events["change"]})
    if first:
        assert text.count("zcal kept") == 2 and len(rises) == 2 * zcal.DECISIONS
    # every change and every rise of cmp_clk falls on the edge itself, before the window's first breakpoint
    assert all((at - zcal.FIRST_EDGE_PS) % zcal.CLOCK_PS == 0 for at in events["rise"] | events["change"])
    paced = [at + zcal.OUTPUT_DELAY_PS for at in events["pace"]]
    assert len(paced) == len(set(paced))
    assert sorted(paced) == windows(rises, changes)


def test_pace_line_follows_the_start_of_the_pull_down_leg(tmp_path):
    # the pull-up leg ends on codes 0 to 150, and the kept code moves the pull-down leg by up to two clocks
    starts = {}
    for first in (2, 40, 149):
        events, _ = logic_events(tmp_path, 2, first, first)
        starts[first] = min(edge_of(at) for at in events["rise"] if edge_of(at) > 40)
        paced = {edge_of(at + zcal.OUTPUT_DELAY_PS) for at in events["pace"]}
        # nothing paced through the mean, up to the start of the pull-down leg
        assert not [edge for edge in paced if 39 < edge < starts[first] - 1]
        assert starts[first] - 1 in paced
    assert [starts[2], starts[40], starts[149]] == [59, 60, 61]


def test_pace_line_takes_its_windows_from_the_bench(tmp_path):
    parameters = dict(zcal.ctrl_parameters(2), PACE_PS=20, REGEN_FROM_PS=50)
    events, _ = logic_events(tmp_path, 2, 50, 40, parameters)
    paced = sorted(at + zcal.OUTPUT_DELAY_PS - zcal.FIRST_EDGE_PS - zcal.CLOCK_PS * 7 for at in events["pace"])
    # the start edge, and then the first rise of cmp_clk one word clock later
    assert paced[:15] == list(range(20, 301, 20))
    assert paced[15:20] == [1050, 1055, 1060, 1065, 1070]


def test_pace_lines_on_the_ramp_and_from_the_logic():
    lines = zcal.pace_lines()
    ramp = next(line for line in lines if line.startswith("Vramp "))
    times = [int(word[:-1]) for word in ramp.split("pwl(")[1].rstrip(")").split()[2::2]]
    assert times == list(range(5, 201, 5))
    assert "Apace [d_pace] [pace] to_pace" in lines and "Rpace pace 0 1k" in lines
    model = next(line for line in lines if line.startswith(".model to_pace"))
    assert "t_rise=1f" in model and "t_fall=1f" in model


def test_ctrl_parameters_follow_the_bench():
    parameters = zcal.ctrl_parameters(8)
    assert parameters["CMP_DIV"] == 8 and parameters["LAG_PS"] == 20
    assert (parameters["REGEN_FROM_PS"], parameters["REGEN_TO_PS"]) == (30, 150)
    assert (parameters["PACE_PS"], parameters["PACE_SPAN_PS"], parameters["REGEN_PACE_PS"]) == (10, 300, 5)


def test_write_transient_leaves_the_pace_line_to_the_run(tmp_path, monkeypatch):
    monkeypatch.setattr(zcal.subprocess, "run", lambda *args, **kwargs: None)
    zcal.write_transient(str(tmp_path), 2)
    text = (tmp_path / "zcal_lines.spice").read_text()
    assert "delay=20p" in text and " d_pace d_cal_ended " in text
    assert "Adac_pace" not in text and "Rline_pace" not in text and "Adac_cal_ended" in text


def test_write_run_paced_and_plain(tmp_path):
    zcal.write_run(str(tmp_path), 2, "paced", 0.7)
    text = (tmp_path / "zcal_run.spice").read_text()
    assert "Apace [d_pace] [pace] to_pace" in text and "Vramp ramp 0 pwl(" in text
    assert f".tran 1p {zcal.stop_ns(2):g}n 0 50p" in text
    assert "stop when v(cal_ended) > 0.35\nrun\n" in text
    # the stop reads a saved vector only
    assert ".save v(cmp_out) v(cal_ended)" in text
    zcal.write_run(str(tmp_path), 2, "4p", 0.665)
    text = (tmp_path / "zcal_run.spice").read_text()
    assert "pace" not in text and "Vramp" not in text and f".tran 1p {zcal.stop_ns(2):g}n 0 4p" in text
    assert "stop when v(cal_ended) > 0.3325" in text


STOPPED = """Circuit: dhape zcal
1 : condition met: stop  when v(cal_ended) > 0.35
doAnalyses: pause requested
run simulation interrupted
zcal end state=3 zp=43 zn=44 rail=0 timeout=0
"""


def test_stopped_log_passes_only_after_its_stop():
    zcal.check_stopped_log(STOPPED, 0)
    zcal.check_stopped_log("Circuit: dhape zcal\nzcal end state=3\n", 0)
    with pytest.raises(RuntimeError):
        zcal.check_stopped_log(STOPPED.replace("1 : condition met: stop  when v(cal_ended) > 0.35\n", ""), 0)
    with pytest.raises(RuntimeError):
        zcal.check_stopped_log(STOPPED.replace("v(cal_ended)", "v(cmp_out)"), 0)
    with pytest.raises(RuntimeError):
        zcal.check_stopped_log(STOPPED + "run simulation interrupted\n", 0)
    with pytest.raises(RuntimeError):
        zcal.check_stopped_log(STOPPED + "doAnalyses: TRAN:  Timestep too small; time = 1e-9\n", 0)
    with pytest.raises(RuntimeError):
        zcal.check_stopped_log(STOPPED, 1)


def model_table():
    # 50 ohm at code 46.5 and K = 56, so 46 reads too weak and 47 too strong
    return [5125.0 / (56 + code) for code in range(151)]


def test_model_params_text_lines():
    text = zcal.model_params_text(0.7, model_table(), model_table())
    lines = text.splitlines()
    assert lines[0].startswith("# generated by bench/zcal.py")
    assert lines[1] == "vdd 0.7"
    assert lines[2] == "z 0 91.51786 91.51786" and len(lines) == 153
    assert lines[-1] == "z 150 24.87864 24.87864"


def test_model_loop_known_answer_and_offset_sign(tmp_path):
    runs = [("zero", 1, 0.0), ("plus", 2, 0.0), ("minus", 3, 0.0)]
    trip = {("zero", 0): 0.0, ("zero", 1): 0.0, ("plus", 0): 0.03, ("plus", 1): 0.03,
            ("minus", 0): -0.03, ("minus", 1): -0.03}
    found = zcal.model_loop(str(tmp_path), 0.7, 2, model_table(), model_table(), runs, trip)
    for leg in (0, 1):
        # both searches end just below balance, and the midpoint mean keeps the code above
        assert found["zero"]["c0"][leg] == found["zero"]["c1"][leg] == 46
        assert found["zero"]["kept"][leg] == 47
        # a trip point above zero makes the searches part in one order, below zero in the other
        assert found["plus"]["c0"][leg] == found["minus"]["c1"][leg]
        assert found["plus"]["c1"][leg] == found["minus"]["c0"][leg]
        assert abs(found["plus"]["c0"][leg] - found["plus"]["c1"][leg]) > 30
        assert abs(found["plus"]["kept"][leg] - found["zero"]["kept"][leg]) <= 3
    assert found["plus"]["c0"][0] > found["plus"]["c1"][0]


def test_model_loop_reports_a_search_pinned_on_a_rail(tmp_path):
    strong = [1.0] * 151
    runs = [("offset", 1, 0.0)]
    found = zcal.model_loop(str(tmp_path), 0.7, 2, strong, strong, runs, {("offset", 0): 0.0, ("offset", 1): 0.0})
    assert found["offset"]["rail"] == {"leg": 0, "swap": 0, "code": 0}
    assert found["offset"]["kept"] == {}
    assert zcal.describe(found["offset"]) == "up searches none then rail 0 (cal_swap 0)"


def test_model_loop_fails_on_a_missing_table_row(tmp_path):
    runs = [("offset", 1, 0.0)]
    with pytest.raises(SystemExit):
        zcal.model_loop(str(tmp_path), 0.7, 2, model_table()[:140], model_table(), runs,
                        {("offset", 0): 0.0, ("offset", 1): 0.0})


def test_describe_a_full_calibration():
    result = {"c0": {0: 39, 1: 47}, "c1": {0: 46, 1: 40}, "kept": {0: 43, 1: 44}, "rail": None}
    assert zcal.describe(result) == "up c0 39 c1 46 kept 43, down c0 47 c1 40 kept 44"


def test_driver_codes_cover_code_one_the_top_code_and_final_codes():
    assert zcal.driver_codes([{0: 42, 1: 43}, {0: 150}]) == [0, 1, 42, 43, 150]


LOOP_LOG = GOOD_LOG


def loop_folder(tmp_path, report, logs):
    if report is not None:
        (tmp_path / zcal.TRANSIENT_REPORT).write_text(report)
    for name, text in logs.items():
        (tmp_path / f"zcal_{name}.log").write_text(text)
    (tmp_path / zcal.TRANSIENT_LOG).write_text("SystemExit: seed offset: every step limit failed\n")


def finished(tmp_path, status=0):
    return zcal.finish_transient(str(tmp_path), subprocess.Popen(["sh", "-c", f"exit {status}"]), ["offset", "s2"])


def test_loop_process_codes_come_from_each_seed_log(tmp_path):
    loop_folder(tmp_path, '{"seeds": ["offset", "s2"], "failed_runs": ["stop at 30 ns"]}',
                {"offset": LOOP_LOG, "s2": LOOP_LOG.replace("code=46", "code=50").replace("code=43", "code=45")
                                   .replace("zp=43", "zp=45")})
    before = list(zcal.FAILED_RUNS)
    found, cpu = finished(tmp_path)
    assert found["offset"]["c1"] == {0: 46, 1: 40} and found["s2"]["c1"] == {0: 50, 1: 40}
    assert found["offset"]["kept"] == {0: 43, 1: 44}
    assert cpu >= 0
    assert zcal.FAILED_RUNS == before + ["stop at 30 ns"]
    zcal.FAILED_RUNS[:] = before


@pytest.mark.parametrize("report, logs, status", [
    ('{"seeds": ["offset", "s2"], "failed_runs": []}', {"offset": LOOP_LOG, "s2": LOOP_LOG}, 1),
    (None, {"offset": LOOP_LOG, "s2": LOOP_LOG}, 0),
    ('{"seeds": ["offset", "s2"], "failed', {"offset": LOOP_LOG, "s2": LOOP_LOG}, 0),
    ('{"seeds": ["s2", "offset"], "failed_runs": []}', {"offset": LOOP_LOG, "s2": LOOP_LOG}, 0),
    ('{"seeds": ["offset", "s2"], "failed_runs": []}', {"offset": LOOP_LOG}, 0),
    ('{"seeds": ["offset", "s2"], "failed_runs": []}', {"offset": LOOP_LOG, "s2": LOOP_LOG.replace("kept leg=1", "kept leg 1")}, 0),
])
def test_loop_process_that_failed_or_left_no_codes_fails(tmp_path, report, logs, status):
    loop_folder(tmp_path, report, logs)
    with pytest.raises(SystemExit):
        finished(tmp_path, status)


def test_loop_process_names_known_seeds_only(tmp_path):
    with pytest.raises(SystemExit):
        zcal.transient_seeds(str(tmp_path), ["offset", "s9"], 2, 0.7)
    with pytest.raises(SystemExit):
        zcal.transient_seeds(str(tmp_path), [], 2, 0.7)


def test_loop_process_stopped_when_the_bench_stops(tmp_path):
    process = subprocess.Popen(["sleep", "60"], start_new_session=True)
    zcal.stop_transient(process)
    assert process.returncode is not None
    assert subprocess.run(["kill", "-0", str(process.pid)], capture_output=True).returncode != 0


REPLICA = """.subckt zcal cal_pu0 cal_pu1 cal_pd0 cal_pd1 cal_en rref_a rref_b vdrv vss
xreplica en vss vss vss rref_a rref_b vss cal_pu0
+ cal_pu1 cal_pd0 cal_pd1 vdrv vss sst_driver
xbridge en enb rref_a rref_b inp inn vdrv vss zcal_bridge
.ends zcal
"""


def test_replica_nodes_as_the_level_wires_them():
    nodes = zcal.replica_nodes(REPLICA)
    assert nodes == [zcal.SUPPLY, "0", "0", "0", "x_pad", "z_pad", "0", "l_pu0", "l_pu1", "l_pd0", "l_pd1",
                     zcal.SUPPLY, "0"]
    with pytest.raises(SystemExit, match="takes net tap"):
        zcal.replica_nodes(REPLICA.replace("vss vss rref_a", "vss tap rref_a"))
    with pytest.raises(SystemExit, match="not the sst_driver"):
        zcal.replica_nodes(REPLICA.replace("vss sst_driver", "vss other_driver"))
    with pytest.raises(SystemExit, match="no replica"):
        zcal.replica_nodes(REPLICA.replace("xreplica", "xcopy"))


def test_replica_nodes_of_the_level_as_built():
    nodes = zcal.replica_nodes(open(zcal.LEVEL).read())
    assert nodes.count("x_pad") == 1 and nodes.count("z_pad") == 1
    assert nodes.index("x_pad") < nodes.index("z_pad")


def test_calup_deck_puts_the_reference_between_the_pads():
    nodes = zcal.replica_nodes(REPLICA)
    text = zcal.calup_deck(0.7, [("cal_46", 46, 46), ("cal_48", 48, 48)], nodes)
    lines = text.splitlines()
    assert "Rref x_pad z_pad 100" in lines and not [line for line in lines if line.startswith(("Vx", "Vz"))]
    assert "Vl_pu45 l_pu45 0 0.7" in lines and "Vl_pu46 l_pu46 0 0" in lines
    assert "Vl_pd45 l_pd45 0 0.7" in lines and "Vl_pd46 l_pd46 0 0" in lines
    assert "Xdriver " + " ".join(nodes) + " sst_driver" in lines
    assert lines.count("op") == 2
    # only the units that the code adds are switched on before the second point, on both replicas
    second = lines.index("echo @ point=cal_46") + 2
    assert lines[second:second + 5] == ["alter vl_pu46 dc 0.7", "alter vl_pu47 dc 0.7", "alter vl_pd46 dc 0.7",
                                        "alter vl_pd47 dc 0.7", "op"]


CALUP_LOG = """@ point=cal_46
v(x_pad) = 5.150000e-01
v(z_pad) = 1.450000e-01
@ point=cal_48
v(x_pad) = 5.180000e-01
v(z_pad) = 1.460000e-01
"""


def test_calup_points_known_answer():
    found = zcal.calup_points(CALUP_LOG, 0.7, ["cal_46", "cal_48"])
    # 185 mV over 3.7 mA, and 182 mV over 3.72 mA
    assert found["cal_46"] == (pytest.approx(0.185), pytest.approx(50.0))
    assert found["cal_48"] == (pytest.approx(0.182), pytest.approx(48.925, abs=1e-3))


@pytest.mark.parametrize("text, marks, message", [
    (CALUP_LOG.replace("v(z_pad) = 1.450000e-01\n", ""), ["cal_46", "cal_48"], "no pad voltages"),
    (CALUP_LOG.replace("1.450000e-01", "5.250000e-01"), ["cal_46", "cal_48"], "pads at"),
    (CALUP_LOG.replace("5.150000e-01", "7.100000e-01"), ["cal_46", "cal_48"], "pads at"),
    (CALUP_LOG, ["cal_46", "cal_48", "cal_50"], "missing"),
])
def test_calup_points_fail_on_bad_logs(text, marks, message):
    with pytest.raises(ValueError, match=message):
        zcal.calup_points(text, 0.7, marks)
    with pytest.raises(ValueError):
        zcal.calup_points("", 0.7, ["cal_46"])


def test_bridge_deck_reads_the_comparator_and_the_bridge_nodes():
    text = zcal.bridge_deck(0.7, [("up_1", 0, 1, 128), ("up_top", 0, 150, 128)], ("inp", "inn"))
    lines = text.splitlines()
    assert "Vl_pu0 l_pu0 0 0.7" in lines and "Vl_pu1 l_pu1 0 0" in lines and "Vl_pd127 l_pd127 0 0.7" in lines
    assert "Vl_pd128 l_pd128 0 0" in lines and "Vl_pu149 l_pu149 0 0" in lines
    assert lines.count("print v(xzcal.inp) v(xzcal.inn) v(rref_a) v(rref_b)") == 2
    top = lines.index("echo @ point=up_1") + 2
    assert lines[top:top + 149] == [f"alter vl_pu{unit} dc 0.7" for unit in range(1, 150)]


def test_bridge_runs_again_with_the_larger_shunt_only_after_a_failure(tmp_path, monkeypatch):
    decks = []

    def fake_run(rundir, deck, log, check=None):
        text = open(os.path.join(rundir, deck)).read()
        decks.append(next(line for line in text.splitlines() if line.startswith(".options")))
        open(os.path.join(rundir, log), "w").write("")
        if len(decks) == 1:
            raise RuntimeError("ngspice exited with 1")
        return "\n".join(["@ point=down_1", "v(xzcal.inp) = 0.2", "v(xzcal.inn) = 0.3", "v(rref_a) = 0.59",
                          "v(rref_b) = 0.3"])

    monkeypatch.setattr(zcal, "run_ngspice", fake_run)
    monkeypatch.setattr(zcal, "comparator_inputs", lambda: ("inp", "inn"))
    found = zcal.bridge(str(tmp_path), 0.7, [("down_1", 1, 58, 1)], "rails")
    assert decks == [".options klu rshunt=1e12", ".options klu rshunt=1e10"]
    assert found["down_1"]["inn"] == pytest.approx(0.3)
    assert (tmp_path / "rails.failed0.log").exists()


def test_bridge_fails_when_every_shunt_fails(tmp_path, monkeypatch):
    def fake_run(rundir, deck, log, check=None):
        open(os.path.join(rundir, log), "w").write("")
        raise RuntimeError("ngspice exited with 1")

    monkeypatch.setattr(zcal, "run_ngspice", fake_run)
    monkeypatch.setattr(zcal, "comparator_inputs", lambda: ("inp", "inn"))
    with pytest.raises(SystemExit, match="every shunt failed"):
        zcal.bridge(str(tmp_path), 0.7, [("down_1", 1, 58, 1)], "rails")


def test_legs_at_measures_only_codes_not_known(monkeypatch):
    asked = []

    def measure(rundir, vdd, codes, deemphs):
        asked.append(list(codes))
        return {"z_up": {code: 5125.0 / (56 + code) for code in codes},
                "z_down": {code: 5300.0 / (56 + code) for code in codes}, "levels": {}}

    monkeypatch.setattr(zcal.driver_dc, "measure", measure)
    known = {"z_up": {0: 91.5, 150: 24.9}, "z_down": {0: 94.6, 150: 25.7}}
    found = zcal.legs_at("run", 0.7, [0, 46, 150], known)
    assert asked == [[46]]
    assert found["z_up"] == {0: 91.5, 46: pytest.approx(50.245, abs=1e-3), 150: 24.9}
    assert found["z_down"][46] == pytest.approx(51.961, abs=1e-3) and found["z_down"][0] == 94.6
    assert zcal.legs_at("run", 0.7, [0, 150], known) == known and asked == [[46]]


BRIDGE_LOG = """@ point=cm_up
v(xzcal.inp) = 5.156585e-01
v(xzcal.inn) = 5.158119e-01
v(rref_a) = 5.156586e-01
v(rref_b) = 1.475476e-01
@ point=up_top
v(xzcal.inp) = 5.892000e-01
v(xzcal.inn) = 5.246000e-01
v(rref_a) = 5.892010e-01
v(rref_b) = 1.736000e-01
"""


def test_bridge_points_named_and_signed():
    found = zcal.bridge_points(BRIDGE_LOG, ("inp", "inn"), ["cm_up", "up_top"])
    assert found["cm_up"] == {"inp": 0.5156585, "inn": 0.5158119, "x": 0.5156586, "z": 0.1475476}
    assert zcal.bridge_signal(found["cm_up"]) * 1e3 == pytest.approx(-0.1534)
    assert zcal.bridge_signal(found["up_top"]) * 1e3 == pytest.approx(64.6)


@pytest.mark.parametrize("text, marks", [
    (BRIDGE_LOG.replace("v(rref_b) = 1.736000e-01\n", ""), ["cm_up", "up_top"]),
    (BRIDGE_LOG, ["cm_up", "up_top", "up_1"]),
    ("", ["cm_up"]),
])
def test_bridge_points_fail_on_missing_values(text, marks):
    with pytest.raises(ValueError):
        zcal.bridge_points(text, ("inp", "inn"), marks)


class Finished:
    returncode = 0


# The fake bridge balances the pull-up between codes 46 and 47 and the pull-down between 49 and 50, with
# 1.2 mV a code. The model's offset-free run ends four codes low on the pull-up.
FREE_LOG = """zcal search leg=0 swap=0 code=42
zcal search leg=0 swap=1 code=42
zcal kept leg=0 code=43
zcal search leg=1 swap=0 code=49
zcal search leg=1 swap=1 code=49
zcal kept leg=1 code=50
zcal end state=3 zp=43 zn=50 rail=0 timeout=0
"""


def fake_point(leg, up, down):
    code, balance = (down, 49.5) if leg else (up, 46.5)
    signal = 0.0012 * (code - balance)
    centre = 0.175 if leg else 0.515
    return {"inp": centre + signal / 2, "inn": centre - signal / 2, "x": 0.51 + 0.0001 * up, "z": 0.15}


def fake_bridge(asked):
    def bridge(rundir, vdd, points, name):
        asked.append((name, [mark for mark, *_ in points]))
        return {mark: fake_point(leg, up, down) for mark, leg, up, down in points}
    return bridge


def fake_bench(monkeypatch, asked):
    def measure(rundir, vdd, codes, deemphs):
        asked.append(("dc", list(codes)))
        return {"z_up": {c: 5125.0 / (56 + c) for c in codes}, "z_down": {c: 5300.0 / (56 + c) for c in codes}}

    def model_loop(rundir, vdd, cmp_div, up, down, runs, trip):
        log = FREE_LOG if [name for name, _, _ in runs] == [zcal.FREE_RUN] else GOOD_LOG
        return {name: zcal.zcal_measure.parse_calibration(log) for name, _, _ in runs}

    monkeypatch.setattr(zcal, "write_transient", lambda rundir, cmp_div: None)
    monkeypatch.setattr(zcal, "start_transient", lambda rundir, names: Finished())
    monkeypatch.setattr(zcal, "finish_transient", lambda rundir, process, names:
                        ({"offset": zcal.zcal_measure.parse_calibration(GOOD_LOG)}, 100.0))
    monkeypatch.setattr(zcal.driver_dc, "measure", measure)
    monkeypatch.setattr(zcal, "bridge", fake_bridge(asked))
    monkeypatch.setattr(zcal, "offsets", lambda rundir, vdd, common, runs:
                        {(name, leg): (-0.0355 if name == "offset" else 0.002) for name, _, _ in runs for leg in (0, 1)})
    monkeypatch.setattr(zcal, "model_loop", model_loop)
    monkeypatch.setattr(zcal, "pull_up_in_calup", lambda rundir, vdd, ups:
                        {up: (0.186 - 0.0005 * up, 1.002 * 5125.0 / (56 + up)) for up in ups})


def test_run_known_figures(monkeypatch):
    asked = []
    fake_bench(monkeypatch, asked)
    figures = zcal.run("run", 0.7, 2, zcal.seeds(3), 1, 0.0)
    assert figures["calibration_errors"] == 0
    assert figures["offset_up_kept"] == 43 and figures["offset_down_kept"] == 44
    assert figures["offset_up_model_kept"] == 43 and figures["model_kept_error_codes"] == 0
    assert asked[0] == ("dc", [0, 50, 100, 150])
    # common modes are the mean of the two comparator inputs
    assert figures["common_mode_up_v"] == pytest.approx(0.515)
    assert figures["common_mode_down_v"] == pytest.approx(0.175)
    # signal at code 1 is 54.6 mV below the pull-up's balance and at 150 124.2 mV above it
    assert figures["up_signal1_mv"] == pytest.approx(-54.6)
    assert figures["up_signal_top_mv"] == pytest.approx(124.2)
    assert figures["down_signal1_mv"] == pytest.approx(-58.2)
    assert figures["offset_up_room1_mv"] == pytest.approx(54.6 - 35.5)
    assert figures["signal_min_mv"] == pytest.approx(54.6)
    assert figures["room_min_mv"] == pytest.approx(54.6 - 35.5)
    # four sigma is 38 mV on the nmos pair and 41.2 mV on the pmos pair
    assert figures["up_four_sigma_mv"] == pytest.approx(38.0) and figures["down_four_sigma_mv"] == pytest.approx(41.2)
    assert figures["room_four_sigma_mv"] == pytest.approx(54.6 - 38.0)
    assert figures["calup_error_pct"] == pytest.approx(0.2)
    assert figures["offset_up_calup_drop_v"] == pytest.approx(0.186 - 0.0005 * 43)
    assert figures["offset_up_calup_drop_vdd"] == pytest.approx((0.186 - 0.0005 * 43) / 0.7)
    assert figures["offset_up_quarter_ohm"] == pytest.approx(5125.0 / 99)
    assert figures["z_min_ohm"] == pytest.approx(5125.0 / 99) and figures["z_max_ohm"] == pytest.approx(5300.0 / 100)
    # codes 0 and 150 come from the table
    dc_runs = [codes for kind, codes in asked if kind == "dc"]
    assert all(0 not in codes and 150 not in codes for codes in dc_runs[1:])
    # reach from the kept pull-up code 43 to code 0, 99 / 56 of its impedance
    assert figures["trim_up_pct"] == pytest.approx((99 / 56 - 1) * 100)
    # and from the kept pull-down code 44 to code 150
    assert figures["trim_down_pct"] == pytest.approx((1 - 100 / 206) * 100)


def test_run_offset_free_codes_and_errors(monkeypatch):
    asked = []
    fake_bench(monkeypatch, asked)
    figures = zcal.run("run", 0.7, 2, zcal.seeds(3), 1, 0.0)
    # one bridge run holds both ends of both legs and a window about each model search end
    bridge_runs = [(name, marks) for name, marks in asked if name.startswith("zcal_")]
    assert bridge_runs[0] == ("zcal_bridge", ["up_1", "up_top", "down_1", "down_top", "up_at_41", "up_at_42",
                                              "up_at_43", "up_at_44", "down_at_48", "down_at_49", "down_at_50",
                                              "down_at_51"])
    # the pull-up window holds no balance, so it moves up by three codes
    assert bridge_runs[1:] == [("zcal_window1", ["up_at_45", "up_at_46", "up_at_47"])]
    assert figures["free_up"] == 47 and figures["free_down"] == 50
    assert figures["free_up_model"] == 43 and figures["free_model_error_codes"] == -4
    assert figures["free_up_ohm"] == pytest.approx(5125.0 / 103)
    # the offset seed on transistors against the transistor bridge: 43 against 47 and 44 against 50
    assert figures["offset_up_free"] == 47 and figures["offset_up_error_codes"] == -4
    assert figures["offset_up_error_pct"] == pytest.approx((103 / 99 - 1) * 100)
    assert figures["offset_up_kept_ohm"] == pytest.approx(5125.0 / 99)
    assert figures["offset_down_error_pct"] == pytest.approx((106 / 100 - 1) * 100)
    # its model run and the seeds on the model against the model's offset-free codes
    assert figures["offset_up_model_free"] == 43 and figures["offset_up_model_error_pct"] == pytest.approx(0.0)
    assert figures["s1_up_free"] == 43 and figures["s1_up_error_codes"] == 0
    assert figures["s2_down_free"] == 50 and figures["s2_down_error_codes"] == -6
    assert figures["kept_error_pct"] == pytest.approx(6.0) and figures["kept_error_codes"] == -6


def test_rail_and_balance_points_hold_both_replicas_at_one_code():
    assert zcal.rail_points() == [("up_1", 0, 1, 1), ("up_top", 0, 150, 150), ("down_1", 1, 1, 1),
                                  ("down_top", 1, 150, 150)]
    assert zcal.balance_points({1: [48, 49], 0: [3]}) == [("up_at_3", 0, 3, 3), ("down_at_48", 1, 48, 48),
                                                          ("down_at_49", 1, 49, 49)]
    assert zcal.window(46) == [45, 46, 47, 48]


def free_ends(monkeypatch, guess, balance_up=46.5, balance_down=49.5):
    asked = []

    def point(leg, up, down):
        code, balance = (down, balance_down) if leg else (up, balance_up)
        return {"inp": 0.0012 * (code - balance), "inn": 0.0}

    def bridge(rundir, vdd, points, name):
        asked.append((name, [mark for mark, *_ in points]))
        return {mark: point(leg, up, down) for mark, leg, up, down in points}

    monkeypatch.setattr(zcal, "bridge", bridge)
    first = bridge("run", 0.7, zcal.balance_points({leg: zcal.window(guess[leg]) for leg in guess}), "zcal_bridge")
    return zcal.free_searches("run", 0.7, first, guess), asked[1:]


def test_free_searches_inside_the_first_window(monkeypatch):
    ends, more = free_ends(monkeypatch, {0: 46, 1: 49})
    assert ends == {0: 46, 1: 49} and more == []
    ends, more = free_ends(monkeypatch, {0: 47, 1: 48})
    assert ends == {0: 46, 1: 49} and more == []


def test_free_searches_move_the_window_either_way(monkeypatch):
    # the pull-up balance lies above the window, the pull-down balance below it
    ends, more = free_ends(monkeypatch, {0: 40, 1: 56})
    assert ends == {0: 46, 1: 49}
    assert more[0] == ("zcal_window1", ["up_at_43", "up_at_44", "up_at_45", "down_at_52", "down_at_53", "down_at_54"])
    assert more[1] == ("zcal_window2", ["up_at_46", "up_at_47", "up_at_48", "down_at_49", "down_at_50", "down_at_51"])
    assert len(more) == 2


def test_free_searches_fail_without_a_balance(monkeypatch):
    with pytest.raises(SystemExit, match="no balance"):
        free_ends(monkeypatch, {0: 46, 1: 49}, balance_up=160.5)
    with pytest.raises(SystemExit, match="no balance"):
        free_ends(monkeypatch, {0: 46, 1: 49}, balance_down=-3.5)
    with pytest.raises(SystemExit, match="no balance"):
        free_ends(monkeypatch, {0: 10, 1: 49}, balance_up=40.5)
