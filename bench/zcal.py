#!/usr/bin/env python3
import argparse
import json
import os
import re
import resource
import signal
import subprocess
import sys

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [ROOT, os.path.join(ROOT, "tools"), os.path.join(ROOT, "bench")]
import driver_dc  # noqa: E402
import driver_measure  # noqa: E402
import zcal_measure  # noqa: E402
from dhape import model_params  # noqa: E402
from dhape import rundir as rundir_setup  # noqa: E402

RTL = ["rtl/thermometer.sv", "rtl/post_select.sv", "rtl/cal_mean.sv", "rtl/prbs7_check.sv", "rtl/prbs7_gen.sv",
       "rtl/bc_rx.sv", "rtl/dhape_ctrl.sv", "bench/zcal_ctrl.sv"]
LEVELS = ["spice/sst_driver.sp", "spice/zcal.sp"]
LEVEL = os.path.join(ROOT, LEVELS[-1])
DECK = os.path.join(ROOT, "bench", "zcal.sp")
CMP_DIV = 2
UNITS = zcal_measure.TRIM_UNITS
WORD_BITS = 32                # widest port that d_cosim passes whole

# MISMATCH SEEDS
SEEDS = (1, 2, 3, 4, 5, 6, 7, 8)
SIGMA_V = 0.010               # delvtrand on every device of the strongarm
OFFSET_SEED = 1               # the offset seed carries this seed's values as well
OFFSET_SHIFT_V = 0.030        # added to the inp device of each input pair

# LINES FROM THE LOGIC
# d_cosim holds back every output change by its delay, 1 ns by default, which is a whole word clock: the
# logic then read each decision as cmp_clk rose for the next one and so took the one before it. 20 ps
# stands for the clock-to-output time of the logic's flip-flops.
LINE_OHM = 1000               # about the output resistance of a small standard cell
OUTPUT_DELAY_PS = 20
RESET_NS = 2.5
START_NS = 6.0                # start written two word clocks after the reset
MEAN_CLOCKS = 26              # product, root and rounding of cal_mean, with the state change
MARGIN_NS = 8.0

# TRANSIENT STEPS
# With a 50 ps limit alone the runs stopped about 45 ps after a word-clock edge, as the logic's lines
# moved, with a time step too small and no cause named. Where the codes, cal_swap, cal_leg or cal_en can
# change, a breakpoint every 10 ps through the next 300 ps keeps the steps short while the lines and the
# legs move. Windows of 150 ps stopped at ff while the supplies ramped and at ss and -40 C 180 ps after
# an edge, so the ramp has a breakpoint every 5 ps and the windows are 300 ps long.
# The comparator's latch regenerates with a time constant of about 2 ps at ff, and a trapezoidal step of
# more than twice that has no Newton solution near the last one. ngspice then cuts the step down to
# nothing without naming a node. While the comparator can evaluate, from 30 to 150 ps after each edge on
# which cmp_clk rises, the breakpoints come every 5 ps, and since ngspice restarts at a tenth of the gap
# after each one and at most doubles from there, no step is longer than about half the gap. Other edges
# have no breakpoints, and the steps grow to 50 ps. A run that still stops runs again with a 4 ps limit
# throughout.
# The windows after the edges come from zcal_ctrl's pace line, which toggles only on the edges that the
# logic takes. The pull-down leg starts 19, 20 or 21 word clocks after the pull-up leg's last decision,
# depending on the code found, and a source of fixed corners had to pace all three. The pace bridge
# ramps in 1 fs, so that it adds no breakpoint of its own. On a small deck a 10 ps ramp cut the steps in
# the 5 ps windows down to femtoseconds.
PACE_PS = 10
PACE_SPAN_PS = 300
REGEN_PACE_PS = 5
REGEN_SPAN_PS = (30, 150)
PACE_NET = "pace"
RAMP_PACE_PS = 5
RAMP_SPAN_PS = 200
PACED_LIMIT = "50p"
STEP_LIMITS = ("paced", "4p")
FAILED_RUNS = []

# LOOPS ON TRANSISTORS AND ON THE MODEL
# The co-simulated loop costs about 1,400 CPU s a seed at tt and ff, so it runs the offset seed alone
# unless loop_seeds asks for more. Every seed also calibrates the model's zcal by the same logic in Icarus, with the replica
# impedance measured at this corner and the seed's offsets measured on its transistors.
LOOP_SEEDS = 1
# Each driver operating point costs about 16 s of CPU. The leg conductance is straight in the code within
# 0.03% between these codes at tt, a fortieth of a step, so the model's table needs no more.
TABLE_CODES = (0, 50, 100, UNITS)
MODEL_RTL = ["model/model_file.sv", "model/zcal.sv", *RTL, "bench/zcal_model_tb.sv"]

# INPUT PAIRS
# Input-referred offset sigma of the nmos pair (CAL_UP) and the pmos pair (CAL_DOWN), from a run with
# 30 mV on one device at a time (R22). Code 1 and code N must still read on their side of balance with
# four sigma on the pair in use.
PAIR_SIGMA_V = (0.0095, 0.0103)

# OFFSET-FREE SEARCH ON TRANSISTORS
# A comparator without offset ends its search on the highest code whose bridge signal does not read too
# strong. The bridge is read at the model's offset-free search end, one code below and two above, and a
# window that holds no balance moves on by WINDOW_CODES codes at a time.
WINDOW = (-1, 2)
WINDOW_CODES = 3
WINDOW_MOVES = 4

# OFFSET BISECTION
OFFSET_RANGE_V = 0.064
OFFSET_STEPS = 7              # 1 mV resolution
DECIDED_NS = 0.83             # 330 ps after the clock edge, over twice the slowest decision
# A 20 ps limit stopped before the first clock edge at tt, and 5 ps stopped at the clock edge at ff with
# rfac and cfac at 1.2, so a deck that stops runs again at 1 ps.
OFFSET_STEP_LIMITS = ("5p", "1p")

SUPPLY = "vdd_zcal"           # not vdd: ngspice renames a node that shares a parameter's name on a long line



def control_lines():
    """Analog nets of the logic's outputs in the order of its ports, each port listed MSB first. Each bus
    fills whole words from bit 0, and the bits above its last unit are left unconnected."""
    words = [[None] * 26 + [PACE_NET, "cal_ended", "cmp_clk", "cal_en", "cal_leg", "cal_swap"]]
    for bus in ("cal_pu", "cal_pd"):
        for word in range(-(-UNITS // WORD_BITS)):
            bits = [WORD_BITS * word + bit for bit in range(WORD_BITS - 1, -1, -1)]
            words.append([f"{bus}{bit}" if bit < UNITS else None for bit in bits])
    return [net for word in words for net in word]


def zcal_instance(name, prefix, clock):
    pins = ([f"{prefix}pu{u}" for u in range(UNITS)] + [f"{prefix}pd{u}" for u in range(UNITS)]
            + [f"{prefix}en", f"{prefix}leg", f"{prefix}swap", clock, "cmp_out", "rref_a", "rref_b", SUPPLY, "0"])
    return f"{name} " + " ".join(pins) + " zcal"


def run_ngspice(rundir, deck, log, check=driver_measure.check_log):
    with open(os.path.join(rundir, log), "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=rundir, stdout=handle, stderr=subprocess.STDOUT)
    text = open(os.path.join(rundir, log)).read()
    check(text, result.returncode, os.path.join(rundir, log))
    return text


STOP_LINES = ("doAnalyses: pause requested", "run simulation interrupted")


def check_stopped_log(text, returncode, name="ngspice"):
    """check_log for a run that may end on its stop at cal_ended: after the stop's own line, the pause
    and the interruption that the stop prints are each taken out once."""
    remaining, expected, seen = [], [], False
    for line in text.splitlines():
        stripped = line.strip()
        if not seen and re.search(r"condition met: stop\s+when v\(cal_ended\)", stripped):
            seen, expected = True, list(STOP_LINES)
            continue
        if stripped in expected:
            expected.remove(stripped)
            continue
        remaining.append(line)
    driver_measure.check_log("\n".join(remaining), returncode, name)


# SEEDED STRONGARM

def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def strongarm_devices(lines):
    """Indices of the transistor lines inside .subckt strongarm, and of those whose gate is inp."""
    inside, devices, inputs, kinds = False, [], [], set()
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1].lower() == "strongarm"
            pins = [w.lower() for w in words[2:] if "=" not in w]
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] in "nm":
            devices.append(index)
            if words[2].lower() == pins[0]:
                inputs.append(index)
                kinds.add(words[5].lower()[:4])
    if not devices:
        raise SystemExit("no transistor in .subckt strongarm")
    if kinds != {"nmos", "pmos"}:
        raise SystemExit(f"inp of the strongarm reaches {sorted(kinds)} devices, expected an nmos and a pmos pair")
    return devices, inputs


def seeded_strongarm(text, seed, shift=0.0, name="strongarm"):
    """The strongarm netlist with a delvtrand on each of its transistors from a fixed numpy seed, and shift
    added on the inp side of each input pair (every finger). Other subcircuits of the file are left out."""
    lines = joined_lines(text)
    devices, inputs = strongarm_devices(lines)
    values = numpy.random.default_rng(seed).normal(0.0, SIGMA_V, len(devices))
    out = [f"* strongarm with mismatch seed {seed}, input shift {shift * 1e3:g} mV, written by bench/zcal.py"]
    inside = False
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1].lower() == "strongarm":
            inside = True
            line = " ".join([words[0], name] + words[2:])
        if inside:
            if index in devices:
                value = values[devices.index(index)] + (shift if index in inputs else 0.0)
                line = f"{line} delvtrand={value:.6g}"
            out.append(line)
        if words and words[0].lower() == ".ends":
            inside = False
    return "\n".join(out) + "\n"


def cells_with(rundir, strongarm_file):
    """The bench's cell list with the strongarm include pointing at a seeded copy."""
    text = open(os.path.join(rundir, "cells.spice")).read()
    out, found = [], False
    for line in text.splitlines():
        if re.search(r"strongarm\.sp\"?\s*$", line):
            out.append(f'.include "{strongarm_file}"')
            found = True
        else:
            out.append(line)
    if not found:
        raise SystemExit("the strongarm cell is not in the netlist of this bench")
    return "\n".join(out) + "\n"


def strongarm_source(rundir):
    for line in open(os.path.join(rundir, "cells.spice")).read().splitlines():
        match = re.match(r'\.include\s+"?([^"]*strongarm\.sp)"?\s*$', line)
        if match:
            return open(match.group(1)).read()
    raise SystemExit("the strongarm cell is not in the netlist of this bench")


def seeds(count=None):
    """Name, seed and input shift of every run, the offset seed first. count keeps the first few."""
    runs = [("offset", OFFSET_SEED, OFFSET_SHIFT_V)] + [(f"s{seed}", seed, 0.0) for seed in SEEDS]
    if count is not None and not 1 <= count <= len(runs):
        raise SystemExit(f"seeds = {count}: the bench has 1 to {len(runs)} seeds")
    return runs[:count]


# CALIBRATION TRANSIENT

def stop_ns(cmp_div):
    return START_NS + 2 * (DECISIONS * cmp_div + MEAN_CLOCKS) + MARGIN_NS


def write_transient(rundir, cmp_div):
    order = control_lines()
    names = [net for net in order if net and net != PACE_NET]
    digital = [f"d_{net}" if net else f"d_unused{index}" for index, net in enumerate(order)]
    lines = ["* lines from the logic, written by bench/zcal.py",
             f'.model ctrl d_cosim simulation="ivlng" sim_args=["zcal_ctrl.vvp"] delay={OUTPUT_DELAY_PS}p',
             "Actrl [rst_d clk_d cmp_d] [" + " ".join(digital) + "] ctrl"]
    for net in names:
        lines += [f"Adac_{net} [d_{net}] [s_{net}] to_analog", f"Rline_{net} s_{net} {net} {LINE_OHM}",
                  f"Cw_{net} {net} 0 {{cwire*cfac}}"]
    lines.append(zcal_instance("Xzcal", "cal_", "cmp_clk"))
    with open(os.path.join(rundir, "zcal_lines.spice"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    sources = [os.path.join(ROOT, name) for name in RTL]
    subprocess.run(["iverilog", "-g2012", "-o", os.path.join(rundir, "zcal_ctrl.vvp"),
                    *[option for name, value in ctrl_parameters(cmp_div).items()
                      for option in ("-P", f"zcal_ctrl.{name}={value}")], *sources], check=True)


def ctrl_parameters(cmp_div):
    return {"CMP_DIV": cmp_div, "FIRST_EDGE_PS": FIRST_EDGE_PS, "CLOCK_PS": CLOCK_PS, "LAG_PS": OUTPUT_DELAY_PS,
            "PACE_PS": PACE_PS, "PACE_SPAN_PS": PACE_SPAN_PS, "REGEN_PACE_PS": REGEN_PACE_PS,
            "REGEN_FROM_PS": REGEN_SPAN_PS[0], "REGEN_TO_PS": REGEN_SPAN_PS[1]}


# WORD CLOCK
# The word clock rises at 0.5 ns and every 1 ns after. The logic leaves RESET on the edge after the start
# write, and from there cmp_clk rises CMP_DIV / 2 edges into each of the 16 decisions of a leg.
FIRST_EDGE_PS = 500
CLOCK_PS = 1000
DECISIONS = 2 * zcal_measure.SEARCH_BITS  # two searches a leg


def pace_lines():
    """The bridge of zcal_ctrl's pace line into a bare resistor, and a source with a corner every
    RAMP_PACE_PS while the supplies ramp."""
    ramp = " ".join(f"{at}p {index % 2}m"
                    for index, at in enumerate(range(RAMP_PACE_PS, RAMP_SPAN_PS + 1, RAMP_PACE_PS)))
    return ["* breakpoints where the supplies, the logic's lines or the comparator move, no load on the design",
            ".model to_pace dac_bridge(out_low=0 out_high=1m t_rise=1f t_fall=1f)",
            f"Apace [d_{PACE_NET}] [{PACE_NET}] to_pace", f"Rpace {PACE_NET} 0 1k",
            f"Vramp ramp 0 pwl(0 0 {ramp})", "Rramp ramp 0 1k"]


def write_run(rundir, cmp_div, step, vdd):
    stop = stop_ns(cmp_div)
    lines = ["* run, written by bench/zcal.py", ".save v(cmp_out) v(cal_ended)"]
    if step == "paced":
        lines += pace_lines() + [f".tran 1p {stop:g}n 0 {PACED_LIMIT}"]
    else:
        lines.append(f".tran 1p {stop:g}n 0 {step}")
    # The run stops once the logic has reported the end of calibration, which after a rail is early.
    lines += [".control", f"stop when v(cal_ended) > {vdd / 2:g}", "run", "rusage all", ".endc"]
    with open(os.path.join(rundir, "zcal_run.spice"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def calibrate(rundir, name, cmp_div, vdd):
    """Searched and kept codes of one seed. A run that loses Newton runs again with the next step limit."""
    for attempt, step in enumerate(STEP_LIMITS):
        write_run(rundir, cmp_div, step, vdd)
        try:
            text = run_ngspice(rundir, DECK, f"zcal_{name}.log", check_stopped_log)
        except RuntimeError as error:
            os.replace(os.path.join(rundir, f"zcal_{name}.log"), os.path.join(rundir, f"zcal_{name}.failed{attempt}.log"))
            FAILED_RUNS.append(str(error))
            continue
        try:
            return zcal_measure.parse_calibration(text)
        except zcal_measure.CalibrationError as error:
            raise SystemExit(f"seed {name}: calibration run not readable: {error} (zcal_{name}.log)")
    raise SystemExit(f"seed {name}: every step limit failed: " + "; ".join(FAILED_RUNS[-len(STEP_LIMITS):]))


# THE LOOP IN A PROCESS OF ITS OWN
# The co-simulated loop takes most of the bench's CPU and needs nothing from the DC and comparator runs,
# so it runs as a second process (this script with --transient) beside them, and only the driver's legs
# at the final codes wait for it. Its seeds run one after another, as each writes zcal_cells.spice.
TRANSIENT_LOG = "zcal_transient.log"
TRANSIENT_REPORT = "zcal_transient.json"


def transient_seeds(rundir, names, cmp_div, vdd):
    """The co-simulated loop of each named seed in turn; the seeds and the failed runs go to TRANSIENT_REPORT."""
    known = {name: (seed, shift) for name, seed, shift in seeds()}
    if not names or any(name not in known for name in names):
        raise SystemExit(f"--transient {','.join(names)}: seeds are named from {', '.join(known)}")
    source = strongarm_source(rundir)
    for name in names:
        seeded = os.path.join(rundir, f"strongarm_{name}.sp")
        with open(seeded, "w") as handle:
            handle.write(seeded_strongarm(source, *known[name]))
        with open(os.path.join(rundir, "zcal_cells.spice"), "w") as handle:
            handle.write(cells_with(rundir, seeded))
        calibrate(rundir, name, cmp_div, vdd)
    with open(os.path.join(rundir, TRANSIENT_REPORT), "w") as handle:
        json.dump({"seeds": names, "failed_runs": FAILED_RUNS}, handle)


def start_transient(rundir, names):
    with open(os.path.join(rundir, TRANSIENT_LOG), "w") as log:
        return subprocess.Popen([sys.executable, os.path.abspath(__file__), "--transient", ",".join(names)],
                                cwd=rundir, stdout=log, stderr=subprocess.STDOUT, start_new_session=True)


def finish_transient(rundir, process, names):
    """Waits for the loop's process. Returns each seed's codes, read from its ngspice log, and the CPU
    seconds of the process with its ngspice runs."""
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    if process.returncode != 0:
        tail = open(os.path.join(rundir, TRANSIENT_LOG)).read().strip().splitlines()[-2:]
        raise SystemExit(f"the loop on transistors failed with status {process.returncode} "
                         f"({TRANSIENT_LOG}): {' / '.join(tail)}")
    try:
        with open(os.path.join(rundir, TRANSIENT_REPORT)) as handle:
            report = json.load(handle)
    except (OSError, ValueError) as error:
        raise SystemExit(f"the loop on transistors left no readable {TRANSIENT_REPORT}: {error}")
    if report.get("seeds") != names or not isinstance(report.get("failed_runs"), list):
        raise SystemExit(f"{TRANSIENT_REPORT} does not report the seeds {', '.join(names)}")
    FAILED_RUNS.extend(report["failed_runs"])
    found = {}
    for name in names:
        try:
            found[name] = zcal_measure.parse_calibration(open(os.path.join(rundir, f"zcal_{name}.log")).read())
        except (OSError, zcal_measure.CalibrationError) as error:
            raise SystemExit(f"seed {name}: calibration run not readable: {error} (zcal_{name}.log)")
    return found, cpu


def stop_transient(process):
    """Ends the loop's process group if the bench stops before waiting for it."""
    if process.returncode is None:
        try:
            os.killpg(process.pid, signal.SIGKILL)
        except ProcessLookupError:
            pass
        os.wait4(process.pid, 0)
        process.returncode = -signal.SIGKILL


# BRIDGE SIGNAL AT THE RAIL CODES AND ABOUT BALANCE
# Both replicas take the searched code, so each point holds the two replicas at one code.

# At ff with the passives at 1.2 and -40 C, the operating point at pull-up code 58 and pull-down code 1
# found a singular matrix at the off devices' inner drains, and gmin and source stepping both failed.
# 10 Gohm from every node to ground converges there and moves the comparator inputs by under 5 uV, so
# a deck that fails runs once more with it.
BRIDGE_SHUNTS = ("1e12", "1e10")


def bridge_deck(vdd, points, inputs, shunt=BRIDGE_SHUNTS[0]):
    """Operating points of the zcal block on static control lines. points: (mark, leg, up code, down code)."""
    lines = ["* zcal bridge at static codes, written by bench/zcal.py", ".include header.spice",
             ".include cells.spice", ".include levels.spice", f".options klu rshunt={shunt}", "",
             f"Vsupply {SUPPLY} 0 {{vdd}}", "Rref rref_a rref_b 100", "Xpada rref_a 0 pad", "Xpadb rref_b 0 pad",
             "Rcmp cmp_out 0 1g"]
    first = points[0]
    level = {f"l_pu{u}": vdd if u < first[2] else 0.0 for u in range(UNITS)}
    level.update({f"l_pd{u}": vdd if u < first[3] else 0.0 for u in range(UNITS)})
    level.update({"l_en": vdd, "l_leg": vdd * first[1], "l_swap": 0.0, "l_cmp_clk": 0.0})
    lines += [f"V{net} {net} 0 {volts:g}" for net, volts in level.items()]
    lines += [zcal_instance("Xzcal", "l_", "l_cmp_clk"), "", ".control"]
    for mark, leg, up, down in points:
        target = {f"l_pu{u}": vdd if u < up else 0.0 for u in range(UNITS)}
        target.update({f"l_pd{u}": vdd if u < down else 0.0 for u in range(UNITS)})
        target.update({"l_en": vdd, "l_leg": vdd * leg, "l_swap": 0.0, "l_cmp_clk": 0.0})
        lines += [f"alter v{net} dc {volts:g}" for net, volts in target.items() if level[net] != volts]
        level = target
        lines += ["op", f"echo @ point={mark}", f"print v(xzcal.{inputs[0]}) v(xzcal.{inputs[1]}) v(rref_a) v(rref_b)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def comparator_inputs():
    """Nets of zcal.sp on the strongarm's inp and inn."""
    for line in joined_lines(open(LEVEL).read()):
        words = line.split()
        nodes = [word for word in words if "=" not in word]
        if nodes and nodes[0][0].lower() == "x" and nodes[-1].lower() == "strongarm":
            return nodes[1].lower(), nodes[2].lower()
    raise SystemExit("spice/zcal.sp has no strongarm instance")


def bridge(rundir, vdd, points, name):
    """Comparator inputs and bridge nodes with cal_swap = 0 at each point (mark, leg, up code, down code),
    as {mark: {"inp", "inn", "x", "z": volts}} with x on rref_a and z on rref_b."""
    inputs = comparator_inputs()
    for attempt, shunt in enumerate(BRIDGE_SHUNTS):
        with open(os.path.join(rundir, f"{name}.sp"), "w") as handle:
            handle.write(bridge_deck(vdd, points, inputs, shunt))
        try:
            text = run_ngspice(rundir, f"{name}.sp", f"{name}.log")
            break
        except RuntimeError as error:
            os.replace(os.path.join(rundir, f"{name}.log"), os.path.join(rundir, f"{name}.failed{attempt}.log"))
            FAILED_RUNS.append(str(error))
    else:
        raise SystemExit(f"{name}: every shunt failed: " + "; ".join(FAILED_RUNS[-len(BRIDGE_SHUNTS):]))
    try:
        return bridge_points(text, inputs, [mark for mark, *_ in points])
    except ValueError as error:
        raise SystemExit(f"{name}.log: {error}")


def bridge_points(text, inputs, marks):
    keys = {"inp": f"v(xzcal.{inputs[0]})", "inn": f"v(xzcal.{inputs[1]})", "x": "v(rref_a)", "z": "v(rref_b)"}
    found = {}
    for point in driver_measure.parse_points(text):
        if any(key not in point for key in keys.values()):
            raise ValueError(f"no comparator inputs or bridge nodes at point {point.get('point')}")
        found[point["point"]] = {name: point[key] for name, key in keys.items()}
    if set(found) != set(marks):
        raise ValueError("operating points missing")
    return found


def bridge_signal(point):
    """v(inp) - v(inn), positive when the searched leg is too strong."""
    return point["inp"] - point["inn"]


LABELS = ("up", "down")


def rail_points():
    """Code 1 and the top code of each leg, both replicas at the code."""
    return [(f"{LABELS[leg]}_{end}", leg, code, code) for leg in zcal_measure.LEGS
            for end, code in (("1", 1), ("top", UNITS))]


def balance_points(codes):
    """Both replicas at each code of each leg ({leg: codes})."""
    return [(f"{LABELS[leg]}_at_{code}", leg, code, code) for leg in sorted(codes) for code in codes[leg]]


def window(centre):
    return list(range(centre + WINDOW[0], centre + WINDOW[1] + 1))


def free_searches(rundir, vdd, found, guess):
    """Search end of a comparator without offset on the transistor bridge, by leg. found holds the bridge
    points of the first window about each leg's guess, and windows move on until each holds the balance."""
    signals = {leg: {} for leg in zcal_measure.LEGS}
    codes = {leg: window(guess[leg]) for leg in zcal_measure.LEGS}
    for move in range(WINDOW_MOVES + 1):
        for leg, wanted in codes.items():
            signals[leg].update({code: bridge_signal(found[f"{LABELS[leg]}_at_{code}"]) for code in wanted})
        codes = {}
        for leg in zcal_measure.LEGS:
            try:
                end = zcal_measure.search_end(signals[leg])
            except ValueError as error:
                raise SystemExit(f"offset-free search of the {zcal_measure.leg_name(leg)}: {error}")
            low, high = min(signals[leg]), max(signals[leg])
            if end == high:
                codes[leg] = list(range(high + 1, high + 1 + WINDOW_CODES))
            elif end < low:
                codes[leg] = list(range(low - WINDOW_CODES, low))
        if not codes:
            return {leg: zcal_measure.search_end(signals[leg]) for leg in zcal_measure.LEGS}
        if any(code < 1 or code >= UNITS for wanted in codes.values() for code in wanted) or move == WINDOW_MOVES:
            raise SystemExit("no balance of the transistor bridge within codes "
                             + ", ".join(f"{min(signals[leg])} to {max(signals[leg])} ({zcal_measure.leg_name(leg)})"
                                         for leg in codes))
        found = bridge(rundir, vdd, balance_points(codes), f"zcal_window{move + 1}")


# PULL-UP IN CAL_UP
# The replica is the driver itself, so the pull-up's drop in CAL_UP is measured on the driver wired as in
# zcal, with the reference between its pads and both replicas at the pull-up's kept code, as the logic
# holds them in CAL_UP. The bridge's dividers, which draw about 0.3% of the leg current, are left out. The
# same code at vdd/4 is the driver DC bench's leg at that code, as the impedance rows measure it. Pads
# held by ideal sources instead lost Newton at ff.
REPLICA_NETS = {"en": SUPPLY, "enb": "0", "vdrv": SUPPLY, "vss": "0", "rref_a": "x_pad", "rref_b": "z_pad"}
RREF_OHM = 100


def replica_nodes(text):
    """Nets of the replica instance of the zcal level in the driver's port order, as in this deck: the
    enables high, the code lines on sources l_pu and l_pd, rref_a on x_pad and rref_b on z_pad."""
    for line in joined_lines(text):
        words = [word for word in line.split() if "=" not in word]
        if words and words[0].lower() == "xreplica":
            if words[-1].lower() != "sst_driver":
                raise SystemExit(f"the replica of the zcal level is a {words[-1]}, not the sst_driver")
            nodes = []
            for net in (word.lower() for word in words[1:-1]):
                if net in REPLICA_NETS:
                    nodes.append(REPLICA_NETS[net])
                elif re.fullmatch(r"cal_p[ud]\d+", net):
                    nodes.append("l_" + net[len("cal_"):])
                else:
                    raise SystemExit(f"the replica of the zcal level takes net {net}, which this bench does not drive")
            return nodes
    raise SystemExit("the zcal level has no replica instance")


def calup_deck(vdd, points, nodes):
    """Operating points of the replica at D = 1 with the reference between its pads. points: (mark, up
    code, down code)."""
    lines = ["* driver pull-up in CAL_UP, written by bench/zcal.py", ".include header.spice",
             ".include cells.spice", ".include levels.spice", ".options klu rshunt=1e12", "",
             f"Vsupply {SUPPLY} 0 {{vdd}}", f"Rref x_pad z_pad {RREF_OHM}"]
    codes = {"u": points[0][1], "d": points[0][2]}
    level = {f"l_p{side}{u}": vdd if u < codes[side] else 0.0 for side in "ud" for u in range(UNITS)}
    lines += [f"V{net} {net} 0 {volts:g}" for net, volts in level.items()]
    lines += ["Xdriver " + " ".join(nodes) + " sst_driver", "", ".control"]
    for mark, up, down in points:
        codes = {"u": up, "d": down}
        target = {f"l_p{side}{u}": vdd if u < codes[side] else 0.0 for side in "ud" for u in range(UNITS)}
        lines += [f"alter v{net} dc {value:g}" for net, value in target.items() if level[net] != value]
        level = target
        lines += ["op", f"echo @ point={mark}", "print v(x_pad) v(z_pad)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def calup_points(text, vdd, marks):
    """Pull-up drop vdd - v(x_pad) and impedance, the drop over the reference current, at each marked
    point of a CAL_UP deck's log: {mark: (volts, ohm)}."""
    found = {}
    for point in driver_measure.parse_points(text):
        x, z = point.get("v(x_pad)"), point.get("v(z_pad)")
        if x is None or z is None:
            raise ValueError(f"no pad voltages at point {point.get('point')}")
        if not vdd > x > z:
            raise ValueError(f"pads at {x:g} and {z:g} V at point {point.get('point')}")
        found[point["point"]] = (vdd - x, (vdd - x) * RREF_OHM / (x - z))
    if set(found) != set(marks):
        raise ValueError("operating points missing")
    return found


def pull_up_in_calup(rundir, vdd, ups):
    """Drop and impedance of the pull-up at each code in ups in CAL_UP, with the pull-down replica at the
    same code: {code: (volts, ohm)}."""
    points = [(f"cal_{up}", up, up) for up in ups]
    with open(os.path.join(rundir, "zcal_calup.sp"), "w") as handle:
        handle.write(calup_deck(vdd, points, replica_nodes(open(LEVEL).read())))
    text = run_ngspice(rundir, "zcal_calup.sp", "zcal_calup.log")
    try:
        found = calup_points(text, vdd, [mark for mark, _, _ in points])
    except ValueError as error:
        raise SystemExit(f"zcal_calup.log: {error}")
    return {up: found[f"cal_{up}"] for up in ups}


# INPUT OFFSET

def offset_deck(vdd, common, levels, limit="5p"):
    """One evaluation of each seeded strongarm at a static differential input. levels: (instance, leg, volts)."""
    lines = ["* strongarm offset step, written by bench/zcal.py", ".include header.spice",
             ".include cells.spice", ".include zcal_strongarms.spice", ".options klu", "",
             "Vsupply vdd_cmp 0 pwl(0 0 50p {vdd})", "Vclk clk_src 0 pulse(0 {vdd} 500p 20p 20p 980p 2n)",
             f"Rclk clk_src clk {LINE_OHM}", "Cw_clk clk 0 {cwire*cfac}"]
    measures = []
    for index, (instance, leg, volts) in enumerate(levels):
        cm = common[leg]
        lines += [f"Vp{index} p{index}_src 0 {cm + volts / 2:.9g}", f"Vn{index} n{index}_src 0 {cm - volts / 2:.9g}",
                  f"Rp{index} p{index}_src p{index} {LINE_OHM}", f"Rn{index} n{index}_src n{index} {LINE_OHM}",
                  f"Vl{index} l{index} 0 {vdd * leg:g}",
                  f"X{index} p{index} n{index} clk l{index} o{index} ob{index} vdd_cmp 0 strongarm_{instance}",
                  f"Xo{index} o{index} r{index} vdd_cmp 0 inv", f"Xob{index} ob{index} rb{index} vdd_cmp 0 inv"]
        lines += [f"Cw{net}{index} {net}{index} 0 {{cwire*cfac}}" for net in ("p", "n", "o", "ob")]
        measures += [f"meas tran o{index} find v(o{index}) at={DECIDED_NS:g}n",
                     f"meas tran ob{index} find v(ob{index}) at={DECIDED_NS:g}n"]
    # The supply ramps from zero, so the run starts from zero volts and not from an operating point, which
    # took over half the run.
    lines += [".control", f"tran 1p {DECIDED_NS + 0.02:g}n 0 {limit} uic", *measures, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def decisions(rundir, vdd, common, levels, step):
    for attempt, limit in enumerate(OFFSET_STEP_LIMITS):
        with open(os.path.join(rundir, "strongarm_trip.sp"), "w") as handle:
            handle.write(offset_deck(vdd, common, levels, limit))
        try:
            text = run_ngspice(rundir, "strongarm_trip.sp", f"strongarm_trip{step}.log")
            break
        except RuntimeError as error:
            os.replace(os.path.join(rundir, f"strongarm_trip{step}.log"),
                       os.path.join(rundir, f"strongarm_trip{step}.failed{attempt}.log"))
            FAILED_RUNS.append(str(error))
    else:
        raise SystemExit(f"strongarm_trip{step}: every step limit failed: " + "; ".join(FAILED_RUNS[-2:]))
    values = {}
    for line in text.splitlines():
        match = re.match(r"^(ob?\d+)\s*=\s*(\S+)", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    taken = []
    for index in range(len(levels)):
        if f"o{index}" not in values or f"ob{index}" not in values:
            raise SystemExit(f"strongarm_trip{step}.log: no outputs of comparator {index}")
        try:
            taken.append(zcal_measure.decision(values[f"o{index}"], values[f"ob{index}"], vdd))
        except ValueError as error:
            raise SystemExit(f"strongarm_trip{step}.log, comparator {index}: {error}")
    return taken


def offsets(rundir, vdd, common, runs):
    """Trip point v(inp) - v(inn) of each seed's nmos (leg 0) and pmos (leg 1) pair."""
    with open(os.path.join(rundir, "zcal_strongarms.spice"), "w") as handle:
        source = strongarm_source(rundir)
        for name, seed, shift in runs:
            handle.write(seeded_strongarm(source, seed, shift, f"strongarm_{name}"))
    pairs = [(name, leg) for name, _, _ in runs for leg in zcal_measure.LEGS]
    ends = decisions(rundir, vdd, common, [(n, leg, -OFFSET_RANGE_V) for n, leg in pairs]
                     + [(n, leg, OFFSET_RANGE_V) for n, leg in pairs], "_ends")
    try:
        zcal_measure.check_ends(ends[:len(pairs)], ends[len(pairs):])
    except ValueError as error:
        raise SystemExit(f"strongarm at +-{OFFSET_RANGE_V * 1e3:g} mV: {error}")
    intervals = [(-OFFSET_RANGE_V, OFFSET_RANGE_V)] * len(pairs)
    for step in range(OFFSET_STEPS):
        levels = [(n, leg, (low + high) / 2) for (n, leg), (low, high) in zip(pairs, intervals)]
        intervals = zcal_measure.bisect(intervals, decisions(rundir, vdd, common, levels, step))
    return {pair: (low + high) / 2 for pair, (low, high) in zip(pairs, intervals)}


# CALIBRATION ON THE MODEL
# The offset-free run is the same logic on the model's zcal with no offset on either pair.
FREE_RUN = "free"


def model_params_text(vdd, z_up, z_down):
    lines = [f"# generated by bench/zcal.py at corner {os.environ.get('SIGNOFF_CORNER', '?')} from the driver DC bench",
             f"vdd {vdd:.6g}"]
    lines += [f"z {code} {z_up[code]:.5f} {z_down[code]:.5f}" for code in range(len(z_up))]
    return "\n".join(lines) + "\n"


def model_loop(rundir, vdd, cmp_div, z_up, z_down, runs, trip):
    """Searched and kept codes of the model's zcal under the real logic in Icarus, for each seed at the
    trip points its transistors gave. The model adds its offset to inp, so it takes the trip point negated."""
    with open(os.path.join(rundir, "zcal_model.txt"), "w") as handle:
        handle.write(model_params_text(vdd, z_up, z_down))
    program = os.path.join(rundir, "zcal_model.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", program, "-P", f"zcal_model_tb.CMP_DIV={cmp_div}",
                    "-P", f"zcal_model_tb.STOP_PS={round(stop_ns(cmp_div) * 1000)}",
                    *[os.path.join(ROOT, name) for name in MODEL_RTL]], check=True)
    found = {}
    for name, _, _ in runs:
        result = subprocess.run(["vvp", "-n", program, "+params=zcal_model.txt",
                                 f"+cmp_offset_v={-trip[name, 0]:.6g}", f"+cmp_offset_down_v={-trip[name, 1]:.6g}"],
                                cwd=rundir, capture_output=True, text=True)
        with open(os.path.join(rundir, f"zcal_model_{name}.log"), "w") as handle:
            handle.write(result.stdout + result.stderr)
        if result.returncode != 0:
            raise SystemExit(f"seed {name}: the model's calibration run failed (zcal_model_{name}.log)")
        try:
            found[name] = zcal_measure.parse_calibration(result.stdout)
        except zcal_measure.CalibrationError as error:
            raise SystemExit(f"seed {name}: calibration on the model failed: {error} (zcal_model_{name}.log)")
    return found


# LEG IMPEDANCE ON THE DRIVER

def driver_codes(codes_by_seed):
    return sorted({0, 1, UNITS} | {code for codes in codes_by_seed for code in codes.values()})


def legs_at(rundir, vdd, codes, known):
    """Leg impedances at the codes, each taken from known ({"z_up": {code: ohm}, "z_down": ...}) where it
    holds the code and measured on the driver otherwise."""
    found = {key: {code: known[key][code] for code in codes if code in known[key]} for key in ("z_up", "z_down")}
    wanted = [code for code in codes if code not in found["z_up"] or code not in found["z_down"]]
    if wanted:
        measured = driver_dc.measure(rundir, vdd, wanted, [0])
        for key in ("z_up", "z_down"):
            found[key].update({code: measured[key][code] for code in wanted})
    return found


def describe(result):
    parts = []
    for leg in zcal_measure.LEGS:
        label = "up" if leg == 0 else "down"
        searched = [str(result[key][leg]) for key in ("c0", "c1") if leg in result[key]]
        if leg in result["kept"]:
            parts.append(f"{label} c0 {searched[0]} c1 {searched[1]} kept {result['kept'][leg]}")
        elif result["rail"] is not None and result["rail"]["leg"] == leg:
            parts.append(f"{label} searches {' '.join(searched) or 'none'} then rail {result['rail']['code']} "
                         f"(cal_swap {result['rail']['swap']})")
    return ", ".join(parts)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser(description="zcal bench: dhape_ctrl calibrating the transistor zcal block "
                                     "and the model's zcal over the strongarm's mismatch seeds, then the driver's "
                                     "legs at the kept codes.")
    parser.add_argument("--transient", metavar="SEEDS",
                        help="only the co-simulated loop of these seeds (comma-separated names), as the bench "
                             "runs it beside its DC and comparator runs")
    args = parser.parse_args()
    rundir = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    cmp_div = int(float(os.environ.get("SIGNOFF_CMP_DIV", CMP_DIV)))
    if args.transient is not None:
        transient_seeds(rundir, args.transient.split(","), cmp_div, vdd)
        return
    count = int(float(os.environ["SIGNOFF_SEEDS"])) if "SIGNOFF_SEEDS" in os.environ else None
    loops = int(float(os.environ.get("SIGNOFF_LOOP_SEEDS", LOOP_SEEDS)))
    rundir_setup.prepare(rundir)
    rundir_setup.write_levels(rundir, LEVELS, ROOT)
    start = cpu_seconds()
    try:
        figures = run(rundir, vdd, cmp_div, seeds(count), loops, start)
    except BaseException:
        print(f"cpu_s = {cpu_seconds() - start:.6g}", flush=True)
        raise
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run(rundir, vdd, cmp_div, runs, loops, start):
    if not 1 <= loops <= len(runs):
        raise SystemExit(f"loop_seeds = {loops}: between 1 and the {len(runs)} seeds of the run")
    figures = {"cmp_div": cmp_div, "seeds": len(runs), "loop_seeds": loops}

    # CALIBRATION ON TRANSISTORS, beside the runs below
    write_transient(rundir, cmp_div)
    names = [name for name, _, _ in runs[:loops]]
    process = start_transient(rundir, names)
    try:
        after_start = cpu_seconds()

        # REPLICA IMPEDANCE FOR THE MODEL
        measured = driver_dc.measure(rundir, vdd, list(TABLE_CODES), [0])
        table_up = model_params.impedance_table(measured["z_up"])
        table_down = model_params.impedance_table(measured["z_down"])
        after_table = cpu_seconds()

        # OFFSET-FREE SEARCHES, ON THE MODEL AND ON THE TRANSISTOR BRIDGE
        free_model = model_loop(rundir, vdd, cmp_div, table_up, table_down, [(FREE_RUN, 0, 0.0)],
                                {(FREE_RUN, leg): 0.0 for leg in zcal_measure.LEGS})[FREE_RUN]
        if free_model["rail"] is not None:
            raise SystemExit(f"the offset-free search on the model ended on a rail: {describe(free_model)}")
        guess = free_model["c0"]
        first = bridge(rundir, vdd, rail_points() + balance_points({leg: window(guess[leg]) for leg in guess}),
                       "zcal_bridge")
        free_ends = free_searches(rundir, vdd, first, guess)
        free = {"transistors": {leg: zcal_measure.kept_code(end, end) for leg, end in free_ends.items()},
                "model": dict(free_model["kept"])}
        common = {leg: (first[f"{LABELS[leg]}_at_{guess[leg]}"]["inp"] + first[f"{LABELS[leg]}_at_{guess[leg]}"]["inn"])
                  / 2 for leg in zcal_measure.LEGS}

        # OFFSETS OF THE SEEDED STRONGARMS
        trip = offsets(rundir, vdd, common, runs)
        after_comparator = cpu_seconds()

        # CALIBRATION ON THE MODEL
        on_model = model_loop(rundir, vdd, cmp_div, table_up, table_down, runs, trip)

        # LEG IMPEDANCE AT THE CODES EXPECTED
        # The model's codes, and one either side of them for the seeds on transistors, are measured while
        # the loop runs, with the offset-free codes; a final code outside these is measured once the loop
        # has ended.
        expected = driver_codes([zcal_measure.final_codes(on_model[name]) for name, _, _ in runs]
                                + [{leg: code + step for leg, code in zcal_measure.final_codes(on_model[name]).items()}
                                   for name in names for step in (-1, 1)]
                                + list(free.values()))
        expected = [code for code in expected if 0 <= code <= UNITS]
        legs = legs_at(rundir, vdd, expected, measured)
        before_wait = cpu_seconds()
        on_transistors, transient_cpu = finish_transient(rundir, process, names)
    finally:
        stop_transient(process)
    after_wait = cpu_seconds()

    found, disagreement = {}, []
    for name, _, _ in runs:
        found[name] = on_transistors.get(name, on_model[name])
        source_name = "transistors" if name in on_transistors else "model"
        print(f"seed {name} ({source_name}): {describe(found[name])}", flush=True)
        if name in on_transistors:
            print(f"seed {name} (model): {describe(on_model[name])}", flush=True)
            ours, theirs = zcal_measure.final_codes(found[name]), zcal_measure.final_codes(on_model[name])
            disagreement += [abs(ours[leg] - theirs[leg]) for leg in ours if leg in theirs]
    figures["model_kept_error_codes"] = zcal_measure.greatest(disagreement)
    figures["calibration_errors"] = sum(found[name]["rail"] is not None for name, _, _ in runs)
    codes_by_seed = [zcal_measure.final_codes(found[name]) for name, _, _ in runs]
    kept_ups = sorted({found[name]["kept"][0] for name, _, _ in runs if 0 in found[name]["kept"]})

    # LEG IMPEDANCE AT THE FINAL CODES
    # A leg whose search ended on a rail counts at that rail code, and a leg never searched is left out.
    # The trim reach is taken from kept codes only.
    codes = driver_codes(codes_by_seed)
    missing = [code for code in codes if code not in expected]
    if missing:
        print(f"final codes {' '.join(map(str, missing))} were not expected from the model, measured now", flush=True)
        more = legs_at(rundir, vdd, missing, legs)
        for key in ("z_up", "z_down"):
            legs[key].update(more[key])
    tables = (legs["z_up"], legs["z_down"])
    figures["z_min_ohm"], figures["z_max_ohm"] = zcal_measure.impedance_extremes(codes_by_seed, *tables)
    steps, downs, reaches = [], [], []
    for leg, table in enumerate(tables):
        steps.append(driver_measure.max_step_pct([table[0], table[1]]))
        for name, _, _ in runs:
            if leg in found[name]["kept"]:
                reach_up, reach_down = driver_measure.trim_reach_pct(
                    [table[0], table[found[name]["kept"][leg]], table[UNITS]], 1)
                reaches.append(reach_up)
                downs.append(reach_down)
    figures["trim_step_max_pct"] = zcal_measure.greatest(steps)
    figures["trim_down_pct"] = zcal_measure.least(downs)
    figures["trim_up_pct"] = zcal_measure.least(reaches)
    for code in codes:
        print(f"code {code}: pull-up {tables[0][code]:.3f} ohm, pull-down {tables[1][code]:.3f} ohm", flush=True)

    # KEPT LEGS AGAINST THE OFFSET-FREE LEGS
    # A seed on transistors is held against the code that a comparator without offset keeps on the
    # transistor bridge, and a seed on the model against the same on the model.
    for leg in zcal_measure.LEGS:
        label = LABELS[leg]
        figures[f"free_{label}"] = free["transistors"][leg]
        figures[f"free_{label}_ohm"] = tables[leg][free["transistors"][leg]]
        figures[f"free_{label}_model"] = free["model"][leg]
        figures[f"free_{label}_model_ohm"] = tables[leg][free["model"][leg]]
        print(f"{label}: offset-free search end {free_ends[leg]} and kept code {free['transistors'][leg]} "
              f"({tables[leg][free['transistors'][leg]]:.3f} ohm) on transistors, kept code {free['model'][leg]} "
              f"({tables[leg][free['model'][leg]]:.3f} ohm) on the model", flush=True)
    figures["free_model_error_codes"] = zcal_measure.largest_magnitude(
        [free["model"][leg] - free["transistors"][leg] for leg in zcal_measure.LEGS])
    errors_pct, errors_codes = [], []
    for name, _, _ in runs:
        results = [("transistors" if name in on_transistors else "model", found[name], "")]
        if name in on_transistors:
            results.append(("model", on_model[name], "_model"))
        for bridge_name, result, suffix in results:
            for leg in sorted(result["kept"]):
                kept, reference = result["kept"][leg], free[bridge_name][leg]
                error = zcal_measure.impedance_error_pct(tables[leg][kept], tables[leg][reference])
                key = f"{name}_{LABELS[leg]}{suffix}"
                figures[f"{key}_kept_ohm"] = tables[leg][kept]
                figures[f"{key}_free"] = reference
                figures[f"{key}_error_pct"] = error
                figures[f"{key}_error_codes"] = kept - reference
                if not suffix:
                    errors_pct.append(error)
                    errors_codes.append(kept - reference)
                print(f"seed {name} {LABELS[leg]} ({bridge_name}): kept {kept} ({tables[leg][kept]:.3f} ohm), "
                      f"offset-free {reference} ({tables[leg][reference]:.3f} ohm), error {error:+.2f}% "
                      f"({kept - reference:+d} codes)", flush=True)
    figures["kept_error_pct"] = zcal_measure.largest_magnitude(errors_pct)
    figures["kept_error_codes"] = zcal_measure.largest_magnitude(errors_codes)

    # BRIDGE SIGNAL AND ROOM AT CODE 1 AND THE TOP CODE
    # The plan asks for more than four sigma of the pair in use at both ends. A room below zero shows as a
    # search on a rail and so in the impedance rows.
    signals, sigma_rooms, rooms = [], [], []
    for leg in zcal_measure.LEGS:
        label = LABELS[leg]
        low, high = bridge_signal(first[f"{label}_1"]), bridge_signal(first[f"{label}_top"])
        four_sigma = 4 * PAIR_SIGMA_V[leg]
        signals += zcal_measure.rail_signals(low, high)
        sigma_rooms += zcal_measure.room_to_rails(low, high, four_sigma)
        figures[f"{label}_signal1_mv"] = low * 1e3
        figures[f"{label}_signal_top_mv"] = high * 1e3
        figures[f"{label}_four_sigma_mv"] = four_sigma * 1e3
        print(f"{label}: signal at code 1 {low * 1e3:.2f} mV, at code {UNITS} {high * 1e3:.2f} mV, "
              f"four sigma of the {'pmos' if leg else 'nmos'} pair {four_sigma * 1e3:.1f} mV", flush=True)
        for name, _, _ in runs:
            room = zcal_measure.room_to_rails(low, high, trip[name, leg])
            rooms += room
            figures[f"{name}_{label}_offset_mv"] = trip[name, leg] * 1e3
            figures[f"{name}_{label}_room1_mv"] = room[0] * 1e3
            figures[f"{name}_{label}_room_top_mv"] = room[1] * 1e3
            print(f"seed {name} {label}: offset {trip[name, leg] * 1e3:.2f} mV, room {room[0] * 1e3:.2f} / "
                  f"{room[1] * 1e3:.2f} mV", flush=True)
    for name, _, _ in runs:
        codes = zcal_measure.final_codes(found[name])
        for leg in zcal_measure.LEGS:
            label = LABELS[leg]
            for key in ("c0", "c1", "kept"):
                if leg in found[name][key]:
                    figures[f"{name}_{label}_{key}"] = found[name][key][leg]
                if name in on_transistors and leg in on_model[name][key]:
                    figures[f"{name}_{label}_model_{key}"] = on_model[name][key][leg]
            if leg in codes:
                figures[f"{name}_{label}_final"] = codes[leg]
    figures["signal_min_mv"] = zcal_measure.least(signals) * 1e3
    figures["room_four_sigma_mv"] = zcal_measure.least(sigma_rooms) * 1e3
    figures["room_min_mv"] = zcal_measure.least(rooms) * 1e3
    figures["common_mode_up_v"] = common[0]
    figures["common_mode_down_v"] = common[1]

    # PULL-UP IN CAL_UP AGAINST VDD/4
    if kept_ups:
        calup = pull_up_in_calup(rundir, vdd, kept_ups)
        errors = []
        for name, _, _ in runs:
            if 0 not in found[name]["kept"]:
                continue
            up = found[name]["kept"][0]
            drop, calibrated = calup[up]
            error = zcal_measure.impedance_error_pct(calibrated, tables[0][up])
            errors.append(error)
            print(f"seed {name} up: kept code {up}, drop in CAL_UP {drop * 1e3:.1f} mV ({drop / vdd:.3f} vdd) "
                  f"with the pull-down at the same code, {calibrated:.3f} ohm there and {tables[0][up]:.3f} ohm "
                  f"at vdd/4, {error:+.2f}%", flush=True)
            figures[f"{name}_up_calup_drop_v"] = drop
            figures[f"{name}_up_calup_drop_vdd"] = drop / vdd
            figures[f"{name}_up_calup_ohm"] = calibrated
            figures[f"{name}_up_quarter_ohm"] = tables[0][up]
            figures[f"{name}_up_calup_error_pct"] = error
        figures["calup_error_pct"] = zcal_measure.largest_magnitude(errors)
    else:
        print("no seed kept a pull-up code, so the pull-up in CAL_UP is not measured", flush=True)
    figures["driver_failed_runs"] = len(driver_dc.FAILED_RUNS)
    figures["rerun_after_stop"] = len(FAILED_RUNS)

    figures["cpu_transient_s"] = after_start - start + transient_cpu
    figures["cpu_table_s"] = after_table - after_start
    figures["cpu_comparator_s"] = after_comparator - after_table
    figures["cpu_driver_s"] = before_wait - after_comparator + cpu_seconds() - after_wait
    figures["cpu_s"] = cpu_seconds() - start
    return figures


if __name__ == "__main__":
    main()
