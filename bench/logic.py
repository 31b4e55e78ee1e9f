#!/usr/bin/env python3
import argparse
import os
import re
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = ["rtl/thermometer.sv", "rtl/post_select.sv", "rtl/cal_mean.sv", "rtl/prbs7_check.sv", "rtl/prbs7_gen.sv",
       "rtl/dhape_ctrl.sv"]

# BUILDS AND RUNS
# Each build is (sources, top, parameters); each run is (build, plusargs).
BUILDS = {
    "script": (["bench/logic_script_tb.sv"], "logic_script_tb", {}),
    "script_k67": (["bench/logic_script_tb.sv"], "logic_script_tb", {"K": 67}),
    "script_div2": (["bench/logic_script_tb.sv"], "logic_script_tb", {"CMP_DIV": 2}),
    "script_short_cal": (["bench/logic_script_tb.sv"], "logic_script_tb", {"CAL_TIMEOUT": 40}),
}
RUNS = {name: (name, []) for name in BUILDS}

CHECK = re.compile(r"check (pass|fail) (\w+): (.*)$")
FIGURE = re.compile(r"figure (\w+) = (-?\d+(?:\.\d+)?)$")
END = "end of run"
SIMULATOR_ERROR = re.compile(r"(ERROR|FATAL|VVP ERROR|%\S+ error)")


class BenchError(Exception):
    pass


def parse_run(text):
    """Checks and figures of one simulation's output; a cut-short or garbled run raises."""
    checks, figures, errors = [], {}, []
    ended = False
    for line in text.splitlines():
        if line.startswith("check"):
            match = CHECK.match(line)
            if not match:
                raise BenchError(f"unreadable check line: {line}")
            checks.append((match.group(2), match.group(1) == "pass", match.group(3)))
        elif line.startswith("figure"):
            match = FIGURE.match(line)
            if not match:
                raise BenchError(f"unreadable figure line: {line}")
            if match.group(1) in figures:
                raise BenchError(f"figure {match.group(1)} printed twice")
            figures[match.group(1)] = float(match.group(2))
        elif SIMULATOR_ERROR.match(line):
            errors.append(line)
        elif line == END:
            ended = True
    if not ended:
        raise BenchError("run ended before its last line")
    if not checks:
        raise BenchError("run made no check")
    return checks, figures, errors


def summarise(results):
    """Bench figures from the parsed runs, by run name."""
    failures = 0
    for checks, _, errors in results.values():
        failures += sum(1 for _, passed, _ in checks if not passed) + len(errors)

    def figure(run, name):
        if run not in results or name not in results[run][1]:
            raise BenchError(f"run {run} printed no figure {name}")
        return results[run][1][name]

    unknown = max(figure(run, "reset_unknown_outputs") for run in results if run.startswith("script"))
    return {
        "failures": failures,
        "cal_failure_flagged": figure("model_rref_low", "cal_failure_flagged"),
        "reset_unknown_outputs": unknown,
        "wake_cycles": figure("model_normal", "wake_cycles"),
    }


def compile_build(rundir, name):
    sources, top, parameters = BUILDS[name]
    binary = os.path.join(rundir, f"{name}.vvp")
    command = ["iverilog", "-g2012", "-s", top, "-o", binary]
    command += [f"-P{top}.{key}={value}" for key, value in parameters.items()]
    command += [os.path.join(ROOT, path) for path in RTL + sources]
    result = subprocess.run(command, capture_output=True, text=True, cwd=rundir)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on {name}:\n{result.stderr}")
    return binary


def run(rundir, binaries, name):
    build, plusargs = RUNS[name]
    log = os.path.join(rundir, f"{name}.log")
    result = subprocess.run(["vvp", "-n", binaries[build], *plusargs], capture_output=True, text=True, cwd=rundir)
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp exited with {result.returncode} on {name}, see {log}")
    return parse_run(result.stdout + result.stderr)


def main():
    parser = argparse.ArgumentParser(description="Self-checking bench of dhape_ctrl around scripted parts and the model.")
    parser.add_argument("--rundir", help="run folder outside sign-off")
    args = parser.parse_args()
    rundir = args.rundir or os.environ.get("SIGNOFF_DIR")
    if not rundir:
        sys.exit("no run folder: set SIGNOFF_DIR or give --rundir")
    os.makedirs(rundir, exist_ok=True)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        binaries = {name: compile_build(rundir, name) for name in BUILDS}
        results = {name: run(rundir, binaries, name) for name in RUNS}
        figures = summarise(results)
    except BenchError as error:
        sys.exit(f"logic bench failed: {error}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    for name, (checks, _, errors) in results.items():
        for check, passed, detail in checks:
            if not passed:
                print(f"{name}: {check} failed: {detail}", file=sys.stderr)
        for line in errors:
            print(f"{name}: {line}", file=sys.stderr)
    figures["cpu_s"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
