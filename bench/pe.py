#!/usr/bin/env python3
import os
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [ROOT, os.path.join(ROOT, "tools"), os.path.join(ROOT, "bench")]

import code_nets  # noqa: E402
import model  # noqa: E402
import pe_measure  # noqa: E402
from dhape import cpu_time, measure, prbs  # noqa: E402
from dhape import rundir as rundir_setup  # noqa: E402
from model_blocks import log_problems  # noqa: E402
from pe2to1 import LATENCY, PERIOD, T_SOURCE, pwl  # noqa: E402

UI = pe_measure.UI

# The line starts idle and the channel's tail is long. At zero weights the far-end crossings ahead of
# bits 6 to 31 differed from the same bits one period later by up to 2.5 ps (1 ps at bit 28), and 32
# settling bits still left about 0.3 ps of wander on the first crossings.
SETTLE_BITS = 64
# Even and odd cross mid-rail about 26 ps after ck8 leaves the clock buffer, inside the 22 to 29 ps
# after ck8 at which the 8:2 serialiser changes them at tt.
DATA_AFTER_CLOCK = 42e-12   # data change after its ck8 source edge
SENT_BITS = SETTLE_BITS + prbs.PERIOD + 1
FIRST_SAMPLE = 1.5e-9       # before the first bit can reach the far end
FLIGHT = 2.1e-9             # stage, driver and channel delay, with room for the last decision
LEVELS = ["spice/clkbuf.sp", "spice/ser8to2.sp", "spice/ser2to1_pe.sp", "spice/sst_driver.sp", "channel/channel.sp"]
R2_PATTERNS = ("000010", "111010", "111101", "000101")
ZERO_WEIGHTS = {"zero": (0, 0, 0)}
# make pe-single runs these beside the zero and trained runs (single_weights = 1)
SINGLE_WEIGHTS = {"w100": (1, 0, 0), "w010": (0, 1, 0), "w001": (0, 0, 1)}


def prepare(folder, codes, bits):
    os.makedirs(folder, exist_ok=True)
    rundir_setup.prepare(folder)
    rundir_setup.write_levels(folder, LEVELS, ROOT)
    with open(os.path.join(folder, "codes.spice"), "w") as handle:
        handle.write(code_nets.wrappers(**codes, cells=os.path.join(folder, "cells.spice")))
    with open(os.path.join(folder, "pattern.spice"), "w") as handle:
        handle.write(f"Veven even_src 0 pwl({pwl(bits[0::2], DATA_AFTER_CLOCK)})\n")
        handle.write(f"Vodd odd_src 0 pwl({pwl(bits[1::2], DATA_AFTER_CLOCK)})\n")
    stop = T_SOURCE + (len(bits) // 2 + LATENCY) * PERIOD + FLIGHT
    with open(os.path.join(folder, "stop.spice"), "w") as handle:
        # A 2 ps cap on the step, as in the lane, where longer steps moved its DDJ by 1 to 2%.
        handle.write(f".tran 0.5p {stop * 1e12:.1f}p 0 2p\n")
    return stop


def ngspice(folder, log):
    """Runs the deck in folder and returns its exit code and CPU seconds, taken from this child alone
    because the runs overlap each other and the model part."""
    return cpu_time.run_aside(["ngspice", "-b", os.path.join(ROOT, "bench", "pe.sp")], folder, log)


def simulate(folder, stop):
    log = os.path.join(folder, "pe.log")
    code, cpu = ngspice(folder, log)
    problems = log_problems(open(log).read())
    if code != 0 or problems:
        raise SystemExit(f"ngspice failed in {folder} ({'; '.join(problems[:3]) or code})")
    wave = measure.read_wrdata(os.path.join(folder, "pe.txt"), ["vdiff", "v(main)", "v(post)", "v(ck8)", "v(ck8b)",
                                                                "v(even)", "v(odd)"])
    if wave["time"][-1] < 0.999 * stop:
        raise SystemExit(f"ngspice stopped at {wave['time'][-1]:.4g} s of {stop:.4g} s in {folder}")
    return wave, cpu


def transient(rundir, name, codes, bits, vdd):
    folder = os.path.join(rundir, name)
    stop = prepare(folder, codes, bits)
    wave, cpu = simulate(folder, stop)
    try:
        far = pe_measure.far_end(wave["time"], wave["vdiff"], bits, FIRST_SAMPLE, SETTLE_BITS, range(prbs.PERIOD))
        delays, wrong = pe_measure.launch_delays(wave["time"], wave["v(main)"], bits, T_SOURCE + LATENCY * PERIOD,
                                                 vdd / 2, SETTLE_BITS)
        edges = {pattern: pe_measure.pattern_delays(delays, bits, pattern) for pattern in R2_PATTERNS}
    except ValueError as error:
        raise SystemExit(f"{name} run: {error}") from None
    return far, wrong, edges, cpu


def model_ddj(rundir, name, params, codes):
    """DDJ of the model's far end at the codes, over one PRBS7 period of crossings, in ps."""
    figures, (time, value) = model.codes_run(os.path.join(rundir, "model_codes", name), params, codes)
    try:
        return pe_measure.period_ddj(time, value, figures["window_start_s"])
    except ValueError as error:
        raise SystemExit(f"model at the {name} codes: {error}") from None


def main():
    rundir = os.environ["SIGNOFF_DIR"]
    rundir_setup.prepare(rundir)
    start = cpu_time.total()
    try:
        figures = run(rundir, start)
    except BaseException:
        # a run that stops still reports what it cost, so the CPU table has every run
        print(f"cpu_s = {cpu_time.total() - start:.6g}", flush=True)
        raise
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    failed = [name for name, value in figures.items() if name.startswith(("errors_", "main_wrong_")) and value]
    if failed:
        raise SystemExit(f"wrong bits: {', '.join(failed)}")


def fixed_weights():
    """Codes run at fixed weights: zero, and the single-weight codes where SIGNOFF_SINGLE_WEIGHTS is 1."""
    single = os.environ.get("SIGNOFF_SINGLE_WEIGHTS", "0")
    if single not in ("0", "1", "0.0", "1.0"):
        raise SystemExit(f"single_weights is {single!r}, not 0 or 1")
    return {**ZERO_WEIGHTS, **(SINGLE_WEIGHTS if float(single) else {})}


def run(rundir, start):
    figures = {}
    vdd = float(os.environ["SIGNOFF_VDD"])
    bits = prbs.bits(SENT_BITS)
    fixed = fixed_weights()

    # The transistor runs share nothing, so each has its own folder and worker. The runs at fixed weights
    # need only the calibrated codes, so they start as soon as the model part has found them, and the
    # trained run once the logic has trained. Edge delays of main are from the ck8 source edge, so they
    # hold the clock buffer's delay.
    with ThreadPoolExecutor(max_workers=len(fixed) + 1) as pool:
        futures = {}

        def start_fixed(zp, zn):
            for name, (w0, w1, w2) in fixed.items():
                codes = {"zp": zp, "zn": zn, "w0": w0, "w1": w1, "w2": w2, "deemph": model.DEEMPH}
                futures[name] = (codes, pool.submit(transient, rundir, name, codes, bits, vdd))

        # MODEL PART
        mark = cpu_time.own()
        found = model.part(rundir, vdd, float(os.environ["SIGNOFF_CFAC"]), float(os.environ["SIGNOFF_CWIRE"]),
                           on_codes=start_fixed)
        trained = found["codes"]
        figures.update(trained)
        figures["model_ddj_pp_ps"] = found["figures"]["ddj_pp_ps"]
        figures.update(model.part_checks(found["figures"]))
        figures["cpu_model_s"] = cpu_time.own() - mark + found["figures"]["cpu_real_stage_s"]

        # TRANSISTOR RUNS
        for name, (w0, w1, w2) in fixed.items():
            if name not in futures or futures[name][0] != dict(trained, w0=w0, w1=w1, w2=w2):
                raise SystemExit(f"the {name} run at fixed weights started on {futures.get(name, ({},))[0]}, "
                                 f"but the model part ended on {trained}")
        futures["trained"] = (trained, pool.submit(transient, rundir, "trained", trained, bits, vdd))

        # MODEL AT EACH RUN'S CODES
        mark = cpu_time.own()
        for name, (codes, _) in futures.items():
            figures[f"model_ddj_pp_{name}_ps"] = model_ddj(rundir, name, found["params"], codes)
        figures["cpu_model_codes_s"] = cpu_time.own() - mark
        outcomes = {name: future.result() for name, (_, future) in futures.items()}
    results = {}
    for name, (result, wrong, edges, cpu) in outcomes.items():
        results[name] = result
        figures[f"ddj_pp_{name}_ps"] = result.ddj_pp_ps
        figures[f"even_odd_offset_{name}_ps"] = result.even_odd_offset_ps
        figures[f"bits_{name}"] = result.bits
        figures[f"errors_{name}"] = result.errors
        figures[f"main_wrong_{name}"] = wrong
        for pattern, delays in edges.items():
            for direction, delay in delays.items():
                figures[f"r2_{pattern}_{direction}_{name}_ps"] = delay * 1e12
        figures[f"cpu_{name}_s"] = cpu

    figures["ddj_cut_pct"] = measure.ddj_cut_pct(results["zero"].ddj_pp_ps, results["trained"].ddj_pp_ps)
    figures["cpu_s"] = cpu_time.total() - start
    return figures


if __name__ == "__main__":
    main()
