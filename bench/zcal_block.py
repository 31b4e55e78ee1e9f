#!/usr/bin/env python3
import argparse
import os
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [ROOT, os.path.join(ROOT, "tools"), os.path.join(ROOT, "bench")]
import driver_measure  # noqa: E402
import zcal  # noqa: E402
import zcal_measure  # noqa: E402
from dhape import rundir as rundir_setup  # noqa: E402

LEVELS = ["spice/sst_driver.sp", "spice/zcal.sp"]
DECK = os.path.join(ROOT, "bench", "zcal_block.sp")

# CODES EITHER SIDE OF BALANCE
# Both replicas take the searched code, as the logic drives them. At tt the bridge balances the pull-up
# between codes 46 and 47 (-0.19 and +0.95 mV) and the pull-down between 49 and 50 (-0.17 and +0.95 mV).
# Five or six codes away the comparator sees 3.7 to 8 mV, several times any offset of the nominal
# comparator, which decided 1 mV right at every corner. The balance moves by tens of codes with the
# corner, so the bench runs at tt only.
CORNER = "tt"
UP_BALANCE = 46               # highest pull-up code below balance
DOWN_BALANCE = 49             # highest pull-down code below balance
AWAY = 6
UNITS = zcal_measure.TRIM_UNITS

# TIMING
# The codes and cal_swap change as cmp_clk falls, as the logic changes them, and the legs settle for
# 0.6 ns before cmp_clk rises, or 0.3 ns where only cal_swap changed. cmp_out is read just before
# cmp_clk falls again, 0.3 ns later, which is three times the comparator's decision time at tt.
START_NS = 0.2                # cal_en rises with the first codes, after the supply ramp
SETTLE_NS = 0.6
SWAP_SETTLE_NS = 0.3
HIGH_NS = 0.3
EDGE_PS = 15                  # as the zcal bench's logic outputs
READ_BEFORE_PS = 20
LINE_OHM = zcal.LINE_OHM

# TRANSIENT STEPS
# A breakpoint every 10 ps through 80 ps after each step starts, since steps of 20 to 30 ps after
# cal_en rose and after cmp_clk fell lost Newton. Through the comparator's evaluation the breakpoints
# come every 5 ps, and since ngspice restarts at a tenth of the gap after each one and at most doubles
# from there, no step is longer than about half the gap. The latch regenerates in a few picoseconds,
# and at a 10 ps limit five of the eight decisions came out wrong. With the swap pair crossed, the paced
# run stopped on a time step too small as the latch regenerated in the first CAL_DOWN decision, so a run
# that stops runs again at a 4 ps limit throughout.
PACE_PS = 10
PACE_SPAN_PS = 80
REGEN_PACE_PS = 5
REGEN_SPAN_PS = (40, 105)     # after the rising edge of cmp_clk at its source
RAMP_PACE_PS = 10
RAMP_SPAN_PS = 100
STEP_LIMITS = ("50p", "4p")


def steps():
    """(leg, pull-up code, pull-down code, cal_swap, too strong) of each decision in order, with both
    replicas at the searched code."""
    out = []
    for leg in zcal_measure.LEGS:
        balance = DOWN_BALANCE if leg else UP_BALANCE
        for code, strong in ((balance - AWAY + 1, False), (balance + AWAY, True)):
            for swap in (0, 1):
                out.append((leg, code, code, swap, strong))
    return out


def levels(step):
    """Logic level of every control line of the zcal block during one step."""
    leg, up, down, swap, _ = step
    level = {"cal_en": 1, "cal_leg": leg, "cal_swap": swap}
    level.update({f"cal_pu{u}": int(u < up) for u in range(UNITS)})
    level.update({f"cal_pd{u}": int(u < down) for u in range(UNITS)})
    return level


def pwl(changes, vdd):
    """pwl text of a line that is low from zero and moves to each (time ns, level) with EDGE_PS edges."""
    points, now = ["0 0"], 0
    for at, level in changes:
        if level != now:
            points += [f"{at * 1000:g}p {now * vdd:g}", f"{at * 1000 + EDGE_PS:g}p {level * vdd:g}"]
            now = level
    return "pwl(" + " ".join(points) + ")"


def timeline(schedule):
    """Start of each step (ns), when its lines change and cmp_clk falls, and the time of the next start."""
    starts, now, before = [], START_NS, None
    for step in schedule:
        starts.append(now)
        only_swap = before is not None and before[:3] == step[:3] and before[3] != step[3]
        now += (SWAP_SETTLE_NS if only_swap else SETTLE_NS) + HIGH_NS
        before = step
    return starts + [now]


def clock_rises(schedule):
    return [end - HIGH_NS for end in timeline(schedule)[1:]]


def lines_deck(vdd, schedule):
    """Sources of the control lines, each through LINE_OHM and a wire load, and the zcal block."""
    starts, rises = timeline(schedule), clock_rises(schedule)
    changes = {}
    for index, step in enumerate(schedule):
        for net, level in levels(step).items():
            changes.setdefault(net, []).append((starts[index], level))
    changes["cmp_clk"] = [edge for index in range(len(schedule)) for edge in ((rises[index], 1), (starts[index + 1], 0))]
    sources, lines = {}, ["* control lines of the zcal block, written by bench/zcal_block.py"]
    for net, change in changes.items():
        shape = pwl(change, vdd)
        if shape not in sources:
            sources[shape] = f"w{len(sources)}"
            lines.append(f"Vline_{sources[shape]} s_{sources[shape]} 0 {shape}")
        lines += [f"Rline_{net} s_{sources[shape]} {net} {LINE_OHM}", f"Cw_{net} {net} 0 {{cwire*cfac}}"]
    lines.append(zcal.zcal_instance("Xzcal", "cal_", "cmp_clk"))
    return "\n".join(lines) + "\n"


def pace_source(schedule):
    """A source whose corners put a breakpoint every RAMP_PACE_PS while the supplies ramp, every PACE_PS
    through PACE_SPAN_PS after each step starts, and every REGEN_PACE_PS through REGEN_SPAN_PS after each
    rising edge of cmp_clk."""
    times = set(range(RAMP_PACE_PS, RAMP_SPAN_PS + 1, RAMP_PACE_PS))
    for start, rise in zip(timeline(schedule), clock_rises(schedule)):
        change, rise = round(start * 1000), round(rise * 1000)
        times.update(range(change, change + PACE_SPAN_PS + 1, PACE_PS))
        times.update(range(rise + REGEN_SPAN_PS[0], rise + REGEN_SPAN_PS[1] + 1, REGEN_PACE_PS))
    points = " ".join(f"{at}p {index % 2}m" for index, at in enumerate(sorted(times)))
    return ["* breakpoints through the supply ramp, each step and each evaluation, no load on the design",
            f"Vpace pace 0 pwl(0 0 {points})", "Rpace pace 0 1k"]


def run_deck(schedule, limit=STEP_LIMITS[0]):
    """Transient and the reads of each step: cmp_out and outn just before cmp_clk falls, the bridge's
    sense and ref just before it rises."""
    starts, rises = timeline(schedule), clock_rises(schedule)
    lines = ["* run, written by bench/zcal_block.py",
             ".save v(cmp_out) v(xzcal.outn) v(xzcal.xbridge.sense) v(xzcal.xbridge.ref)",
             *pace_source(schedule), ".control", f"tran 1p {starts[-1] + 0.05:g}n 0 {limit}"]
    for index in range(len(schedule)):
        rise = rises[index] * 1000 - READ_BEFORE_PS
        fall = starts[index + 1] * 1000 - READ_BEFORE_PS
        lines += [f"meas tran sense{index} find v(xzcal.xbridge.sense) at={rise:g}p",
                  f"meas tran ref{index} find v(xzcal.xbridge.ref) at={rise:g}p",
                  f"meas tran outp{index} find v(cmp_out) at={fall:g}p",
                  f"meas tran outn{index} find v(xzcal.outn) at={fall:g}p"]
    lines += ["rusage all", ".endc"]
    return "\n".join(lines) + "\n"


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser(description="zcal block bench: the transistor zcal block's comparator "
                                     "decisions a few codes either side of balance, both legs, cal_swap 0 and 1.")
    parser.parse_args()
    rundir = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    if os.environ.get("SIGNOFF_CORNER") != CORNER:
        raise SystemExit(f"the codes either side of balance are set for corner {CORNER}, "
                         f"not {os.environ.get('SIGNOFF_CORNER')}")
    rundir_setup.prepare(rundir)
    rundir_setup.write_levels(rundir, LEVELS, ROOT)
    start = cpu_seconds()
    try:
        figures = run(rundir, vdd)
    except BaseException:
        print(f"cpu_s = {cpu_seconds() - start:.6g}", flush=True)
        raise
    figures["cpu_s"] = cpu_seconds() - start
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run(rundir, vdd):
    schedule = steps()
    with open(os.path.join(rundir, "zcal_block_lines.spice"), "w") as handle:
        handle.write(lines_deck(vdd, schedule))
    text, reruns = transient(rundir, schedule)
    try:
        reads = zcal_measure.parse_reads(text, len(schedule))
    except ValueError as error:
        raise SystemExit(f"zcal_block.log: {error}")

    outputs = list(zip(reads["outp"], reads["outn"]))
    signals = [sense - ref for sense, ref in zip(reads["sense"], reads["ref"])]
    expected = [zcal_measure.expected_output(strong, swap) for _, _, _, swap, strong in schedule]
    for index, ((leg, up, down, swap, strong), (outp, outn), signal) in enumerate(zip(schedule, outputs, signals)):
        print(f"step {index}: {'CAL_DOWN' if leg else 'CAL_UP'}, pull-up {up}, pull-down {down}, cal_swap {swap}, "
              f"bridge {signal * 1e3:+.2f} mV, cmp_out {outp:.3f} V, outn {outn:.3f} V, "
              f"expected cmp_out {int(expected[index])}", flush=True)
    return {"decisions": len(schedule),
            "wrong_decisions": zcal_measure.wrong_decisions(outputs, expected, vdd),
            "signal_min_mv": zcal_measure.least_signal(signals, [step[4] for step in schedule]) * 1e3,
            "rerun_after_stop": reruns}


def transient(rundir, schedule):
    """Log of the first run that completes, and the number of runs that stopped before it."""
    failures = []
    log = os.path.join(rundir, "zcal_block.log")
    for attempt, limit in enumerate(STEP_LIMITS):
        with open(os.path.join(rundir, "zcal_block_run.spice"), "w") as handle:
            handle.write(run_deck(schedule, limit))
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", DECK], cwd=rundir, stdout=handle, stderr=subprocess.STDOUT)
        text = open(log).read()
        try:
            driver_measure.check_log(text, result.returncode, log)
        except RuntimeError as error:
            failures.append(str(error))
            os.replace(log, os.path.join(rundir, f"zcal_block.failed{attempt}.log"))
            continue
        return text, attempt
    raise SystemExit("every step limit failed: " + "; ".join(failures))


if __name__ == "__main__":
    main()
