#!/usr/bin/env python3
import os
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from dhape import clock_gate, rundir as rundir_setup  # noqa: E402
from ser8to2 import report  # noqa: E402

DECK = os.path.join(ROOT, "bench", "clkbuf_idle.sp")
LEVELS = ["spice/clkbuf.sp", "spice/ser8to2.sp", "spice/ser2to1_pe.sp"]
COLUMNS = ["time", "ck8", "ck8b", "ck4", "ck4b", "ck2", "ck2b", "ck2_word", "lane_en", "current"]
DOMAINS = [("ck8", 125e-12), ("ck4", 250e-12), ("ck2", 500e-12)]
SETTLE = 300e-12            # after the supply ramp and the first edges
ABORTED = re.compile(r"ended early|aborted|timestep too small|simulation interrupted|^error", re.IGNORECASE)


def read_waves(path):
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(COLUMNS):
        raise ValueError(f"{path}: {data.shape} is not {len(COLUMNS)} columns")
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def judge(waves):
    """Figures and failures of one idle and wake run."""
    figures, failures = {}, []
    time = waves["time"]
    late = time > SETTLE
    supply = np.percentile(waves["ck2_word"][late], 99)
    drops = clock_gate.crossings(time[late], waves["lane_en"][late], supply / 2, False)
    wakes = clock_gate.crossings(time[late], waves["lane_en"][late], supply / 2, True)
    if len(drops) != 1 or len(wakes) != 1 or wakes[0] < drops[0]:
        return figures, [f"lane_en: {len(drops)} falls and {len(wakes)} rises, one of each expected"]
    drop, wake = drops[0], wakes[0]
    stop = time[-1] - 10e-12

    # gated domains
    for name, period in DOMAINS:
        for phase, stopped_high in ((name, False), (name + "b", True)):
            for failure in clock_gate.check_phase(time, waves[phase], supply, period, SETTLE, stop, stopped_high):
                failures.append(f"{phase}: {failure}")
        rising = clock_gate.crossings(time, waves[name], supply / 2, True)
        rising = rising[rising > SETTLE]
        try:
            first, last, stray = clock_gate.gated_cycles(rising, period, rising[0], drop, wake, stop)
        except (ValueError, IndexError) as error:
            failures.append(f"{name}: {error}")
            continue
        figures[f"{name}_first_gated_cycle"] = first
        figures[f"{name}_last_gated_cycle"] = last
        if stray:
            failures.append(f"{name}: edge missing at {stray[0] * 1e9:.3f} ns outside the idle span")
        resting = (time > drop + 4 * period) & (time < wake)
        figures[f"{name}_idle_max_v"] = float(waves[name][resting].max())
        figures[f"{name}b_idle_min_v"] = float(waves[name + "b"][resting].min())

    # word clock
    word = clock_gate.crossings(time, waves["ck2_word"], supply / 2, True)
    for failure in clock_gate.check_free(word, 500e-12, SETTLE, stop):
        failures.append(f"ck2_word: {failure}")
    figures["ck2_word_edges"] = int(np.sum(word > SETTLE))

    # supply power, running and idle
    for label, begin, end in (("run", drop - 1e-9, drop), ("idle", drop + 1e-9, wake)):
        span = (time >= begin) & (time <= end)
        figures[f"clkbuf_{label}_uw"] = float(-np.trapezoid(waves["current"][span], time[span]) / (end - begin) * supply * 1e6)
    return figures, failures


def main():
    rundir = os.environ["SIGNOFF_DIR"]
    rundir_setup.prepare(rundir)
    rundir_setup.write_levels(rundir, LEVELS, ROOT)
    log_path = os.path.join(rundir, "clkbuf_idle.log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", DECK], cwd=rundir, stdout=log, stderr=subprocess.STDOUT)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    failures = [line.strip() for line in open(log_path) if ABORTED.search(line.strip())]
    if result.returncode != 0:
        failures.append(f"ngspice exited with {result.returncode}")
    figures = {}
    try:
        figures, found = judge(read_waves(os.path.join(rundir, "idle.txt")))
        failures += found
    except (OSError, ValueError) as error:
        failures.append(str(error))
    return report(figures, failures, usage.ru_utime + usage.ru_stime, "clkbuf idle", log_path)


if __name__ == "__main__":
    sys.exit(main())
