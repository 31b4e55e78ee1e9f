#!/usr/bin/env python3
import os
import re
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from dhape import rundir as rundir_setup  # noqa: E402

DECK = os.path.join(ROOT, "bench", "clkbuf_ser8to2.sp")
LEVELS = ["spice/clkbuf.sp", "spice/ser8to2.sp", "spice/ser2to1_pe.sp"]
BITS = 88                   # eleven checked words of eight bits

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
ABORTED = re.compile(r"ended early|aborted|timestep too small|simulation interrupted|^error", re.IGNORECASE)

# The deck presets each crossing search to 1 s, past the stop time, so a search that finds no
# crossing reads as no edge in the slot. Only those two searches may fail.
MAY_FAIL = re.compile(r"^Error: measure\s+edge[12]\s+when\(WHEN\) : out of interval$")
MISS = re.compile(r"^(wrong bit|window miss|glitch|input window miss)")
FIGURES = ["ck4_ck8_skew_ps", "ck4_fall_ck8_skew_ps", "ck8_pair_skew_ps", "data_delay_min_ps", "data_delay_max_ps",
           "out_delay_min_ps", "out_delay_max_ps", "clkbuf_fj_per_bit", "ser8to2_fj_per_bit", "bufx2_fj_per_bit",
           "bits_checked", "bit_errors", "window_misses"]


def judge(log, returncode):
    figures, failures = {}, []
    for line in log.splitlines():
        line = line.strip()
        found = FIGURE.match(line)
        if found and found.group(1) in FIGURES:
            try:
                figures[found.group(1)] = float(found.group(2))
            except ValueError:
                failures.append(f"garbled figure: {line}")
        elif (ABORTED.search(line) and not MAY_FAIL.match(line)) or MISS.match(line):
            failures.append(line)
    if returncode != 0:
        failures.append(f"ngspice exited with {returncode}")
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        failures.append(f"no figure {', '.join(missing)}")

    # bit and window check
    if figures.get("bits_checked", BITS) != BITS:
        failures.append(f"{figures['bits_checked']:g} bits checked, not {BITS}")
    for name in ("bit_errors", "window_misses"):
        if figures.get(name, 0) != 0:
            failures.append(f"{name} = {figures[name]:g}")
    return figures, failures


def prepare(rundir):
    rundir_setup.prepare(rundir)
    with open(os.path.join(rundir, "levels.spice"), "w") as handle:
        handle.writelines(f'.include "{os.path.join(ROOT, level)}"\n' for level in LEVELS)


def main():
    rundir = os.environ["SIGNOFF_DIR"]
    prepare(rundir)
    log_path = os.path.join(rundir, "ser8to2.log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", DECK], cwd=rundir, stdout=log, stderr=subprocess.STDOUT)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures, failures = judge(open(log_path).read(), result.returncode)
    return report(figures, failures, usage.ru_utime + usage.ru_stime, "ser8to2", log_path)


def report(figures, failures, cpu, what, log_path):
    """Prints the figures and the CPU, and the failures to stderr; returns the exit code."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu:.1f}")
    if failures:
        for failure in failures:
            print(failure, file=sys.stderr)
        print(f"{what} check failed at {os.environ['SIGNOFF_CORNER']}, see {log_path}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
