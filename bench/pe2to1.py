#!/usr/bin/env python3
import argparse
import os
import resource
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [ROOT, os.path.join(ROOT, "tools"), os.path.join(ROOT, "bench")]
import codes  # noqa: E402
from dhape import rundir as rundir_setup  # noqa: E402
from pe2to1_measure import (UI, best_offset, bit_errors, crossings, edge_delays, step_extremes, tck,  # noqa: E402
                            tck0_split)

PERIOD = 2 * UI
T_SOURCE = 100e-12          # mid-rail of the first ck8 source edge
LATENCY = 2                 # ck8 periods from data to the launching ck8 edge
WARM = "01011100"
R1 = ["000100", "000101", "111011", "111010"]
R2 = ["000010", "111010", "111101", "000101"]
PRBS = "1000001000011000"
STEP_BLOCK = "111010001000011110"  # TCK 111 rise and fall, then TCK 000 rise and fall
FULL = (7, 3, 3)
ZERO = (0, 0, 0)


def main_sequence():
    bits, marks = WARM, []
    for pattern in dict.fromkeys(R1 + R2):
        for pad in (2, 3):
            bits += pattern[0] * pad
            marks.append((pattern, len(bits)))
            bits += pattern
    return bits + PRBS + "0000000", marks


def step_sequence():
    return WARM + STEP_BLOCK + "000000"


def pwl(values, shift, rise=20e-12):
    points = [(0.0, values[0])]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            t = T_SOURCE + k * PERIOD + shift
            points += [(t - rise / 2, values[k - 1]), (t + rise / 2, values[k])]
    return " ".join(f"{t * 1e12:.3f}p {{{v}*vdd}}" for t, v in points)


def write_run(rundir, bits, weights, tdata):
    even = [int(b) for b in bits[0::2]]
    odd = [int(b) for b in bits[1::2]]
    with open(os.path.join(rundir, "pattern.spice"), "w") as handle:
        handle.write(f"Veven even_src 0 pwl({pwl(even, tdata)})\n")
        handle.write(f"Vodd odd_src 0 pwl({pwl(odd, tdata)})\n")
    enables = codes.weight_enables(*weights)
    nets = ["vddd" if on else "vss" for group in enables for on in group]
    with open(os.path.join(rundir, "dut.spice"), "w") as handle:
        handle.write("* own supply, so the energy excludes the bench parts\n")
        handle.write("Vddd vddd 0 {vdd}\n")
        handle.write("xdut even odd ck8 ck8b " + " ".join(nets) + " main mainb post postb vddd vss ser2to1_pe\n")
    stop = T_SOURCE + (len(even) + LATENCY + 1) * PERIOD
    with open(os.path.join(rundir, "stop.spice"), "w") as handle:
        handle.write(f".option klu\n.tran 1p {stop * 1e12:.1f}p uic\n")
    return stop


def prepare(rundir):
    rundir_setup.prepare(rundir)
    with open(os.path.join(rundir, "levels.spice"), "w") as handle:
        handle.write(f'.include "{os.path.join(ROOT, "spice", "ser2to1_pe.sp")}"\n')
    with open(os.path.join(ROOT, "bench", "pe2to1.sp")) as source:
        open(os.path.join(rundir, "pe2to1.sp"), "w").write(source.read())


def simulate(rundir, bits, weights, tdata):
    stop = write_run(rundir, bits, weights, tdata)
    result = subprocess.run(["ngspice", "-b", "pe2to1.sp"], cwd=rundir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    tag = "_".join(map(str, weights))
    open(os.path.join(rundir, f"ngspice_{tag}.log"), "w").write(log)
    for word in ("Error", "error:", "aborted", "too small", "singular"):
        if word in log:
            raise SystemExit(f"ngspice failed ({word}) at weights {weights}, see {rundir}/ngspice_{tag}.log")
    data = np.loadtxt(os.path.join(rundir, "waves.txt"))
    if result.returncode != 0 or data[-1, 0] < 0.999 * stop:
        raise SystemExit(f"ngspice stopped early at weights {weights}, see {rundir}/ngspice_{tag}.log")
    names = ["ck8", "even", "odd", "main", "mainb", "post", "postb", "idd"]
    waves = {name: data[:, 2 * k + 1] for k, name in enumerate(names)}
    waves["time"] = data[:, 0]
    return waves


def analyse(waves, bits, vdd):
    t = waves["time"]
    level = vdd / 2
    rises = crossings(t, waves["ck8"], level)
    first_rise = rises[0][(rises[1] == 1) & (rises[0] > T_SOURCE - UI / 2)][0]
    n = len(bits)
    nominal = np.array([first_rise + (j // 2 + LATENCY) * PERIOD + (j % 2) * UI for j in range(n)])
    stream = [int(b) for b in bits]
    first = len(WARM)
    offset, errors = best_offset(t, waves["main"], stream, nominal, level, first)
    delays, faults = edge_delays(t, waves["main"], stream, nominal, offset, level, first)
    complement = [1 - b for b in stream]
    errors_b = bit_errors(t, waves["mainb"], complement, nominal, offset, level, first)
    post_errors = bit_errors(t, waves["post"], [0] + stream[:-1], nominal, offset, level, first)
    post_errors += bit_errors(t, waves["postb"], [1] + complement[:-1], nominal, offset, level, first)
    post_delays, post_faults = edge_delays(t, waves["post"], [0] + stream[:-1], nominal, offset, level, first)
    skew = [abs(post_delays[j] - delays[j]) for j in post_delays if j in delays]

    # data timing at the block input against the ck8 rising edge before it
    after = []
    for name in ("even", "odd"):
        times, _ = crossings(t, waves[name], level)
        for change in times:
            k = np.floor((change - first_rise) / PERIOD)
            after.append(change - (first_rise + k * PERIOD))
    return dict(delays=delays, errors=errors + errors_b, faults=faults, post_errors=post_errors + post_faults,
                post_skew=max(skew) if skew else float("nan"), after=after, offset=offset)


def energy(waves, vdd, bits):
    t = waves["time"]
    window = t > T_SOURCE + (len(WARM) // 2) * PERIOD
    charge = -np.trapezoid(waves["idd"][window], t[window])
    duration = t[window][-1] - t[window][0]
    return charge * vdd / (duration / UI)


def edge_table(delays, bits, start, positions):
    table = {}
    for position in positions:
        j = start + position
        if j in delays:
            table[position] = ("rise" if bits[j] == "1" else "fall", delays[j], j % 2)
    return table


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser(description="2:1 stage bench, run by signoff sim")
    parser.add_argument("--tdata", type=float, default=25.0, help="data change after the ck8 source edge, ps")
    parser.add_argument("--quick", action="store_true", help="zero and full weights only")
    args = parser.parse_args()
    rundir = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    prepare(rundir)
    tdata = args.tdata * 1e-12
    figures = {}

    # REVIEW PATTERNS
    bits, marks = main_sequence()
    results = {}
    for label, weights in (("w0", ZERO), ("wfull", FULL)):
        before = children_cpu()
        waves = simulate(rundir, bits, weights, tdata)
        figures[f"cpu_{label}_s"] = children_cpu() - before
        result = analyse(waves, bits, vdd)
        results[label] = result
        figures[f"errors_{label}"] = result["errors"] + result["faults"]
        figures[f"post_errors_{label}"] = result["post_errors"]
        figures[f"post_skew_{label}_ps"] = result["post_skew"] * 1e12
        figures[f"data_after_ck8_min_{label}_ps"] = min(result["after"]) * 1e12
        figures[f"data_after_ck8_max_{label}_ps"] = max(result["after"]) * 1e12
        figures[f"energy_{label}_fj_per_bit"] = energy(waves, vdd, bits) * 1e15
        for group, positions, patterns in (("r1", (3, 4), R1), ("r2", (4, 5), R2)):
            for pattern in patterns:
                for position in positions:
                    values, kind = [], None
                    for name, start in marks:
                        if name != pattern:
                            continue
                        j = start + position
                        kind = "rise" if bits[j] == "1" else "fall"
                        values.append(result["delays"].get(j, float("nan")))
                    figures[f"{group}_{pattern}_{label}_{kind}_ps"] = float(np.mean(values)) * 1e12
                    figures[f"{group}_{pattern}_{label}_{kind}_parity_ps"] = abs(values[0] - values[1]) * 1e12

    # the D[1] edge (position 4) of 000100 against 000101, and of the complements
    worst = 0.0
    for label in ("w0", "wfull"):
        delays = results[label]["delays"]
        for a, b in (("000100", "000101"), ("111011", "111010")):
            for pad in range(2):
                ja = [s for name, s in marks if name == a][pad] + 4
                jb = [s for name, s in marks if name == b][pad] + 4
                worst = max(worst, abs(delays.get(ja, np.inf) - delays.get(jb, -np.inf)))
    figures["r1_delta_ps"] = worst * 1e12

    # LAUNCH BY TCK[0] AT ZERO WEIGHTS
    # the output mux's charge sharing makes TCK[0] edges leave early with no weight set
    try:
        split = tck0_split(results["w0"]["delays"], bits, len(WARM))
    except ValueError as error:
        raise SystemExit(f"zero-weight launch by TCK[0]: {error}") from None
    for direction, value in split.items():
        figures[f"tck0_split_{direction}_w0_ps"] = value * 1e12

    # every edge at full weights against zero weights plus its own TCK weighting
    stream = [int(b) for b in bits]
    shifts = {j: results["wfull"]["delays"][j] - results["w0"]["delays"][j]
              for j in results["wfull"]["delays"] if j in results["w0"]["delays"] and j >= 4}

    # WEIGHT STEPS
    # a shift is the delay of TCK 111 edges less that of TCK 000 edges of the same direction in the same run
    if not args.quick:
        sbits = step_sequence()
        sstream = [int(b) for b in sbits]
        kinds = {}
        for j in range(len(WARM), len(sbits)):
            if sstream[j] != sstream[j - 1] and tck(sstream, j) in ((1, 1, 1), (0, 0, 0)):
                kinds.setdefault((tck(sstream, j)[0], sstream[j]), []).append(j)
        runs = [(c, 0, 0) for c in range(8)] + [(0, c, 0) for c in range(1, 4)] + [(0, 0, c) for c in range(1, 4)]
        runs.append(FULL)
        shift, latency = {}, {}
        for weights in runs:
            waves = simulate(rundir, sbits, weights, tdata)
            result = analyse(waves, sbits, vdd)
            if result["errors"] or result["faults"]:
                figures[f"errors_step_{'_'.join(map(str, weights))}"] = result["errors"] + result["faults"]
            mean = {key: np.mean([result["delays"].get(j, np.nan) for j in js]) for key, js in kinds.items()}
            shift[weights] = np.array([mean[(1, 1)] - mean[(0, 1)], mean[(1, 0)] - mean[(0, 0)]])
            latency[weights] = (mean[(0, 1)] + mean[(0, 0)]) / 2
        all_steps, unit = [], {}
        for n, (name, top) in enumerate((("w0", 7), ("w1", 3), ("w2", 3))):
            rows = np.array([shift[tuple(c if m == n else 0 for m in range(3))] for c in range(top + 1)])
            all_steps.append(rows)
            for c in range(1, top + 1):
                figures[f"{name}_shift_c{c}_ps"] = float(np.mean(rows[c] - rows[0])) * 1e12
            high, low = step_extremes(rows)
            figures[f"{name}_step_max_ps"] = high * 1e12
            figures[f"{name}_step_min_ps"] = low * 1e12
            unit[n] = float(np.mean(rows[top] - rows[0])) / top
        extremes = [step_extremes(rows) for rows in all_steps]
        figures["step_max_ps"] = max(high for high, _ in extremes) * 1e12
        figures["step_min_ps"] = min(low for _, low in extremes) * 1e12
        figures["span_ps"] = float(np.min(shift[FULL] - shift[ZERO])) * 1e12
        figures["span_rise_ps"] = float((shift[FULL] - shift[ZERO])[0]) * 1e12
        figures["span_fall_ps"] = float((shift[FULL] - shift[ZERO])[1]) * 1e12
        figures["code_latency_ps"] = float(latency[FULL] - latency[ZERO]) * 1e12
        model = [abs(s - sum(FULL[n] * unit[n] * tck(stream, j)[n] for n in range(3))) for j, s in shifts.items()]
        figures["tck_model_err_ps"] = max(model) * 1e12
    figures["cpu_s"] = children_cpu()

    with open(os.path.join(rundir, "edges.txt"), "w") as handle:
        handle.write("index bit tck delay_w0_ps delay_wfull_ps\n")
        for j in sorted(results["w0"]["delays"]):
            full = results["wfull"]["delays"].get(j, float("nan"))
            handle.write(f"{j} {bits[j]} {''.join(map(str, tck(stream, j)))} "
                         f"{results['w0']['delays'][j] * 1e12:.2f} {full * 1e12:.2f}\n")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")

    # BIT AND POST CHECKS
    failed = [name for name, value in figures.items() if name.startswith(("errors_", "post_errors_")) and value != 0]
    if failed:
        raise SystemExit(f"2:1 stage check failed: {', '.join(failed)}")


if __name__ == "__main__":
    main()
