#!/usr/bin/env python3
import argparse
import os
import re
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = ["rtl/thermometer.sv", "rtl/post_select.sv", "rtl/cal_mean.sv", "rtl/prbs7_check.sv", "rtl/prbs7_gen.sv",
       "rtl/bc_rx.sv", "rtl/dhape_ctrl.sv"]

MODEL = ["-c", "model/lane_model.f"]

# BUILDS
# Each build is (sources, top, parameters). The scripted builds close the loops on a scripted comparator,
# receiver and word loop; the model build closes them on the real-number lane model.
BUILDS = {
    "script": (["bench/logic_script_tb.sv"], "logic_script_tb", {}),
    "script_k67": (["bench/logic_script_tb.sv"], "logic_script_tb", {"K": 67}),
    "script_div2": (["bench/logic_script_tb.sv"], "logic_script_tb", {"CMP_DIV": 2}),
    "script_short_cal": (["bench/logic_script_tb.sv"], "logic_script_tb", {"CAL_TIMEOUT": 40}),
    "search": (["model/bc_tx.sv", "bench/logic_search_tb.sv"], "logic_search_tb", {}),
    "model": (MODEL + ["bench/logic_tb.sv"], "logic_tb", {}),
}

# SEARCH CASES
# SEARCH against a scripted far end, each case a run of the search build, with the far end's framer's own faults.
SEARCH_CASES = {
    "search_register": ["+case=register"],
    "search_other": ["+case=other"],
    "search_none": ["+case=none"],
    "search_retune_ties": ["+case=retune_ties"],
    "search_top": ["+case=top"],
    "search_no_valid": ["+case=no_valid"],
    "search_glitch": ["+case=glitch", "+bc_glitch=1"],
    "search_drop_start": ["+case=drop_start", "+bc_drop_start=3"],
    "search_flip": ["+case=flip", "+bc_flip=3"],
    "search_held_high": ["+case=held_high", "+bc_hold_high=90"],
    "search_held_low": ["+case=held_low", "+bc_hold_low=90"],
    "search_settling": ["+case=settling"],
    "search_writes": ["+case=writes"],
}

# MODEL SETTINGS
TOP_CODE = 150
OFFSET_V = 0.008     # comparator offset that moves each search by a few codes
UNREACHABLE = 0.8    # reference half as a fraction of the strongest leg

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

    unknown = max(figure(run, "reset_unknown_outputs") for run in results if run.startswith("script") or
                  "reset_unknown_outputs" in results[run][1])
    return {
        "failures": failures,
        "cal_failure_flagged": figure("model_rref_low", "cal_failure_flagged"),
        "reset_unknown_outputs": unknown,
        "wake_cycles": figure("model_normal", "wake_cycles"),
        "search_clocks_register": figure("search_register", "search_clocks_register"),
        "search_clocks_retrained": figure("search_other", "search_clocks_retrained"),
    }


def read_impedances(path):
    """Replica leg impedances by code from a model parameter file, as (pull-up, pull-down) lists."""
    up, down = {}, {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words or words[0] != "z":
                continue
            try:
                code, ohm_up, ohm_down = int(words[1]), float(words[2]), float(words[3])
            except (IndexError, ValueError):
                raise BenchError(f"{path}: unreadable impedance line {line.strip()!r}") from None
            if len(words) != 4 or not 0 <= code <= TOP_CODE or ohm_up <= 0 or ohm_down <= 0 or code in up:
                raise BenchError(f"{path}: bad impedance line {line.strip()!r}")
            up[code], down[code] = ohm_up, ohm_down
    if sorted(up) != list(range(TOP_CODE + 1)):
        raise BenchError(f"{path}: impedance lines missing for {TOP_CODE + 1 - len(up)} codes")
    return [up[c] for c in range(TOP_CODE + 1)], [down[c] for c in range(TOP_CODE + 1)]


def references(up, down):
    """Reference resistors that the strongest legs can't reach, and that put the pull-up search on code 112."""
    for table in (up, down):
        if any(later >= earlier for earlier, later in zip(table, table[1:])):
            raise BenchError("replica impedance does not fall with code")
    unreachable = 2 * UNREACHABLE * min(up[TOP_CODE], down[TOP_CODE])
    # A search keeps the largest code whose leg is at least half the reference.
    code_112 = up[112] + up[113]
    return unreachable, code_112


def compile_build(rundir, name):
    sources, top, parameters = BUILDS[name]
    binary = os.path.join(rundir, f"{name}.vvp")
    command = ["iverilog", "-g2012", "-s", top, "-o", binary]
    command += [f"-P{top}.{key}={value}" for key, value in parameters.items()]
    command += [path if path.startswith("-") else os.path.join(ROOT, path) for path in RTL]
    command += [path for path in sources]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on {name}:\n{result.stderr}")
    return binary


def run(rundir, binary, name, plusargs=()):
    log = os.path.join(rundir, f"{name}.log")
    result = subprocess.run(["vvp", "-n", binary, *plusargs], capture_output=True, text=True, cwd=rundir)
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
        results = {name: run(rundir, binaries[name], name) for name in BUILDS if name.startswith("script")}
        for name, plusargs in SEARCH_CASES.items():
            results[name] = run(rundir, binaries["search"], name, plusargs)

        # model on nominal figures
        nominal = os.path.join(rundir, "nominal")
        os.makedirs(nominal, exist_ok=True)
        with open(os.path.join(nominal, ".spiceinit"), "w") as handle:
            handle.write("set num_threads=1\n")
        made = subprocess.run([sys.executable, os.path.join(ROOT, "bench", "model.py"), "--nominal", nominal],
                              capture_output=True, text=True, cwd=ROOT)
        if made.returncode != 0:
            raise BenchError(f"bench/model.py --nominal failed:\n{made.stdout}{made.stderr}")
        params = os.path.join(nominal, "params.txt")
        unreachable, code_112 = references(*read_impedances(params))
        cases = {
            "model_normal": ["+case=normal"],
            "model_rref_low": ["+case=rref_low", f"+rref_ohm={unreachable:.4f}"],
            "model_stuck_high": ["+case=stuck", "+cmp_stuck=1"],
            "model_stuck_low": ["+case=stuck", "+cmp_stuck=0"],
            "model_code_112": ["+case=code_112", f"+rref_ohm={code_112:.4f}"],
            "model_silent": ["+case=silent"],
        }
        for name, plusargs in cases.items():
            results[name] = run(rundir, binaries["model"], name, [f"+params={params}", *plusargs])
        right = results["model_normal"][1]
        if "zp" not in right or "zn" not in right:
            raise BenchError("the normal model run printed no kept codes")
        results["model_offset"] = run(rundir, binaries["model"], "model_offset",
                                      [f"+params={params}", "+case=offset", f"+cmp_offset_v={OFFSET_V}",
                                       f"+right_zp={right['zp']:.0f}", f"+right_zn={right['zn']:.0f}"])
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
