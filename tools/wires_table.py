#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
DOUBLED = "0.30e-15"
# whole word, since figures such as failed_runs = 0 stand in the summary line of every run
FAILURE = re.compile(r"exited with|\bfailed\b")

# MARGINS
# (what, unit, bench, figure, corners)
MARGINS = [
    ("Far-end eye width", "UI", "lane", "eye_width_ui", ("tt", "ss", "ff")),
    ("Far-end eye height", "mVppd", "lane", "eye_height_mv", ("tt", "ss", "ff")),
    ("Far-end DDJ, trained weights", "ps", "lane", "ddj_pp_ps", ("tt", "ss", "ff")),
    ("Energy", "pJ/bit", "lane", "energy_pj_per_bit", ("tt", "ss", "ff")),
    ("DDJ cut by phase emphasis", "%", "pe", "ddj_cut_pct", ("tt",)),
    ("Largest weight step", "ps", "pw", "step_max_ps", ("ss",)),
    ("Smallest weight step", "ps", "pw", "step_min_ps", ("ss",)),
    ("Weight span", "ps", "pw", "span_ps", ("ss",)),
    ("Lowest calibrated leg impedance", "ohm", "zcal", "z_min_ohm", ("tt", "ss", "ff")),
    ("Highest calibrated leg impedance", "ohm", "zcal", "z_max_ohm", ("tt", "ss", "ff")),
    ("Largest trim step", "%", "zcal", "trim_step_max_pct", ("tt", "ss", "ff")),
    ("Trim reach below the kept code", "%", "zcal", "trim_down_pct", ("tt", "ss", "ff")),
    ("Trim reach above the kept code", "%", "zcal", "trim_up_pct", ("tt", "ss", "ff")),
    ("Return loss at 8 GHz", "dB", "rl", "sdd11_db", ("tt", "ss", "ff")),
    ("Driver pad-side capacitance", "fF", "rl", "pad_cap_ff", ("tt", "ss", "ff")),
]


def figures(text):
    """Figures printed by a bench as 'name = number'; a line that looks like one but holds no number raises."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise ValueError(f"garbled figure: {line.strip()}") from None
            if math.isnan(value):
                raise ValueError(f"figure is not a number: {line.strip()}")
            found[match.group(1)] = value
    return found


def read_run(log_path, out_path=None):
    """Figures of one run and its failure, if any: the line where the bench stopped, or a missing log."""
    failure = ""
    if out_path and os.path.exists(out_path):
        failed = [line.strip() for line in open(out_path) if FAILURE.search(line)]
        if failed:
            failure = "failed: " + failed[0][:160]
    if not os.path.exists(log_path):
        return {}, failure or "not run"
    text = open(log_path).read()
    found = figures(text)
    if not found and not failure:
        lines = [line.strip() for line in text.splitlines() if line.strip()]
        failure = "failed: " + (lines[-1][:160] if lines else "empty log")
    return found, failure


def cell(found, failure, figure):
    if figure in found:
        return f"{found[figure]:.4g}" + (" (run failed)" if failure else "")
    return failure or "not printed"


def table(nominal_dir, wires_dir):
    rows = ["| Margin | Unit | Corner | Nominal wire load | Doubled wire load |", "|---|---|---|---|---|"]
    for what, unit, bench, figure, corners in MARGINS:
        for corner in corners:
            nominal = read_run(os.path.join(nominal_dir, f"{bench}_{corner}.log"),
                               os.path.join(nominal_dir, f"{bench}_{corner}.out"))
            doubled = read_run(os.path.join(wires_dir, f"{bench}_{corner}.log"),
                               os.path.join(wires_dir, f"{bench}_{corner}.out"))
            rows.append(f"| {what} ({bench}.{figure}) | {unit} | {corner} | {cell(*nominal, figure)} | "
                        f"{cell(*doubled, figure)} |")
    return rows


def runs_made(folder):
    """Benches with a log or an output in the folder and their corners in table order, as 'rl at tt and ss'."""
    found = {}
    for _, _, bench, _, corners in MARGINS:
        for corner in corners:
            made = any(os.path.exists(os.path.join(folder, f"{bench}_{corner}.{kind}")) for kind in ("log", "out"))
            if made and corner not in found.get(bench, []):
                found.setdefault(bench, []).append(corner)
    parts = []
    for bench, corners in found.items():
        listed = corners[0] if len(corners) == 1 else ", ".join(corners[:-1]) + " and " + corners[-1]
        parts.append(f"{bench} at {listed}")
    return "; ".join(parts) or "no run"


def main():
    parser = argparse.ArgumentParser(description="Margins at the nominal and the doubled wire load")
    parser.add_argument("nominal", help="folder of BENCH_CORNER.log files at the corner's own wire load")
    parser.add_argument("wires", help="folder of the doubled-wire logs that make wires leaves (build/wires)")
    parser.add_argument("output")
    parser.add_argument("--nominal-run", default="signoff run signoff/dhape.toml",
                        help="the command that made the nominal logs")
    parser.add_argument("--wires-run", default=f"make wires: signoff sim signoff/dhape.toml BENCH --corner C "
                                               f"--at cwire={DOUBLED}",
                        help="the command that made the doubled-wire logs")
    args = parser.parse_args()
    for folder in (args.nominal, args.wires):
        if not os.path.isdir(folder):
            sys.exit(f"missing folder: {folder}")
    lines = [f"Generated by tools/wires_table.py from the bench logs in {args.nominal} ({args.nominal_run}, the "
             f"corner's own wire load: {runs_made(args.nominal)}) and {args.wires} ({args.wires_run}: "
             f"{runs_made(args.wires)}). Every figure is from the schematic.",
             "", *table(args.nominal, args.wires), ""]
    with open(args.output, "w") as handle:
        handle.write("\n".join(lines))


if __name__ == "__main__":
    main()
