#!/usr/bin/env python3
import argparse
import concurrent.futures
import os
import re
import resource
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW = os.path.join(ROOT, "flow")
CONFIG = os.path.join(FLOW, "config.mk")
SDC = os.path.join(FLOW, "dhape_ctrl.sdc")
TIMING = os.path.join(FLOW, "timing.tcl")
DESIGN = "dhape_ctrl"
DERATE_PCT = 5
# The placer and router split their work by thread, so the routed block moves with the count. It is fixed,
# not taken from the machine, to keep the figures repeatable.
THREADS = 3
CORNERS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}
SDC_VARS = ["DHAPE_CMP_DIV"]
OUTPUTS = ("results", "logs", "reports", "objects")

UNITS = re.compile(r"^\s*time\s+1(\w*)s\s*$")
WORST = re.compile(r"^worst slack (max|min) (\S+)$")
DERATE = re.compile(r"^derate (early|late) (\S+) from \S+ to \S+$")
VIOLATION = re.compile(r"^\s*violation type:")
ROUTE_COUNT = re.compile(r"Number of violations = (\d+)\.?\s*$")


class FlowError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"unreadable {what}: {text!r}") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise FlowError(f"{what} is not finite: {text!r}")
    return value


def parse_make_vars(text, names):
    """Values of 'make print-NAME' lines, each a list of words; a name printed empty or not at all fails."""
    found = {}
    for line in text.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            found[name] = value.split()
    for name in names:
        if not found.get(name):
            raise FlowError(f"make printed no value for {name}")
    return found


def derate_pct(early, late):
    """The smaller of the early and late derates read back, in percent to 0.01%."""
    if early <= 0 or late <= 0:
        raise FlowError(f"derate factors must be positive: early {early}, late {late}")
    # The timer keeps delays in single precision, so a ratio of sums is exact only to about 1e-6.
    return round(min(100 * (1 - early), 100 * (late - 1)), 2)


def parse_timing(text):
    """Setup and hold slack in ps and the derate read back from one corner's timing log."""
    unit, factors, slack = None, {}, {}
    for line in text.splitlines():
        if match := UNITS.match(line):
            unit = match.group(1)
        elif match := WORST.match(line.strip()):
            side = "setup" if match.group(1) == "max" else "hold"
            if side in slack:
                raise FlowError(f"{side} slack printed twice")
            slack[side] = number(match.group(2), f"{side} slack")
        elif line.startswith("derate "):
            match = DERATE.match(line.strip())
            if not match:
                raise FlowError(f"unreadable derate line: {line!r}")
            name = match.group(1)
            if name in factors:
                raise FlowError(f"{name} derate printed twice")
            factors[name] = number(match.group(2), f"{name} derate")
    if unit != "p":
        raise FlowError(f"time unit is not 1ps (read {unit!r})")
    for side in ("setup", "hold"):
        if side not in slack:
            raise FlowError(f"no {side} slack in the timing log")
    for name in ("early", "late"):
        if name not in factors:
            raise FlowError(f"no {name} derate read back in the timing log")
    return {"setup": slack["setup"], "hold": slack["hold"], "derate_pct": derate_pct(factors["early"], factors["late"])}


def route_violations(report, log):
    """Violations left by the detailed router: its report's entries, which must equal its log's last count."""
    counts = [int(match.group(1)) for line in log.splitlines() if (match := ROUTE_COUNT.search(line))]
    if not counts:
        raise FlowError("the detailed-route log gives no violation count")
    listed = sum(1 for line in report.splitlines() if VIOLATION.match(line))
    if listed != counts[-1]:
        raise FlowError(f"the route report lists {listed} violations and the log's last count is {counts[-1]}")
    return listed


def figures_of(timings, violations):
    """The bench's figures from each corner's timing; the derate is the smaller of the corners'."""
    figures = {}
    for corner in CORNERS:
        if corner not in timings:
            raise FlowError(f"no timing at the {corner} corner")
        figures[f"setup_slack_{corner}_ps"] = timings[corner]["setup"]
        figures[f"hold_slack_{corner}_ps"] = timings[corner]["hold"]
    figures["derate_pct"] = min(timings[corner]["derate_pct"] for corner in CORNERS)
    figures["route_violations"] = violations
    return figures


def read(path):
    if not os.path.isfile(path):
        raise FlowError(f"missing {path}")
    with open(path) as handle:
        return handle.read()


def run_flow(work, cores):
    for name in OUTPUTS:
        shutil.rmtree(os.path.join(work, name), ignore_errors=True)
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    make = ["make", "-f", os.path.join(os.environ["FLOW_HOME"], "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"NUM_CORES={cores}", f"WORK_HOME={work}"]
    log = os.path.join(work, "flow.log")
    with open(log, "w") as handle:
        result = subprocess.run(make, stdout=handle, stderr=subprocess.STDOUT, cwd=work)
    if result.returncode != 0:
        raise FlowError(f"the flow exited with {result.returncode}, see {log}")
    names = list(CORNERS.values()) + SDC_VARS
    printed = subprocess.run(make + [f"print-{name}" for name in names], capture_output=True, text=True, cwd=work)
    if printed.returncode != 0:
        raise FlowError(f"make could not print the corner libraries:\n{printed.stderr}")
    return parse_make_vars(printed.stdout, names)


def time_corner(work, corner, settings):
    results = os.path.join(work, "results", "asap7", DESIGN, "base")
    env = dict(os.environ, FLOW_ODB=os.path.join(results, "6_final.odb"), FLOW_SPEF=os.path.join(results, "6_final.spef"),
               FLOW_LIBS=" ".join(settings[CORNERS[corner]]), FLOW_SDC=SDC, FLOW_DERATE_PCT=str(DERATE_PCT))
    env.update({name: " ".join(settings[name]) for name in SDC_VARS})
    for name in ("FLOW_ODB", "FLOW_SPEF"):
        if not os.path.isfile(env[name]):
            raise FlowError(f"missing {env[name]}")
    log = os.path.join(work, f"timing_{corner}.log")
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", TIMING],
                            capture_output=True, text=True, cwd=work, env=env)
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"openroad exited with {result.returncode} timing the {corner} corner, see {log}")
    return parse_timing(result.stdout)


def main():
    parser = argparse.ArgumentParser(description="dhape_ctrl through the stock OpenROAD flow on asap7, then timed.")
    parser.add_argument("--rundir", help="work folder outside sign-off")
    args = parser.parse_args()
    work = args.rundir or os.environ.get("SIGNOFF_DIR")
    if not work:
        sys.exit("no work folder: set SIGNOFF_DIR or give --rundir")
    work = os.path.abspath(work)
    os.makedirs(work, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        settings = run_flow(work, THREADS)
        # The two corners are timed side by side, one thread each, once the flow's own threads are done.
        with concurrent.futures.ThreadPoolExecutor(len(CORNERS)) as pool:
            runs = {corner: pool.submit(time_corner, work, corner, settings) for corner in CORNERS}
        timings = {corner: run.result() for corner, run in runs.items()}
        reports = os.path.join(work, "reports", "asap7", DESIGN, "base")
        logs = os.path.join(work, "logs", "asap7", DESIGN, "base")
        violations = route_violations(read(os.path.join(reports, "5_route_drc.rpt")),
                                      read(os.path.join(logs, "5_2_route.log")))
        figures = figures_of(timings, violations)
    except FlowError as error:
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_s = {(after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime):.6g}", flush=True)
        sys.exit(f"flow failed: {error}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {(after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime):.6g}")


if __name__ == "__main__":
    main()
