#!/usr/bin/env python3
import math
import resource
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [ROOT, os.path.join(ROOT, "tools"), os.path.join(ROOT, "bench"), os.path.join(ROOT, "model")]

import code_nets  # noqa: E402
import link_budget  # noqa: E402
import model  # noqa: E402
import search  # noqa: E402
from dhape import measure, prbs  # noqa: E402
from dhape import rundir as rundir_setup  # noqa: E402

UI = 62.5e-12
FIRST_EDGE = 100e-12        # first rising edge of the bench clocks
SAMPLE_FROM = 1.0e-9        # decisions start once the reset is released
RESET_BITS = 200            # reset zeros ahead of the PRBS, at least the lane's latency in UI
SETTLE_MIN_UI = 16          # eye window opens this many UI after the first far-end transition at the earliest
SETTLE_TAIL_UI = 127        # last PRBS7 period, whose crossing range is the settled reference
SETTLE_SLACK = 0.5e-12      # a settled crossing lies within that range widened by this

LEVELS = ["spice/clkbuf.sp", "spice/ser8to2.sp", "spice/ser2to1_pe.sp", "spice/sst_driver.sp"]
SUPPLIES = ["i(vclk)", "i(vbuf)", "i(vser)", "i(vpe)", "i(vdrv)"]


def lane_levels(channel=link_budget.DEFAULT_CHANNEL):
    """Levels of the lane deck, below the root, with the channel's netlist last."""
    return LEVELS + [os.path.relpath(link_budget.channel_file(channel), ROOT)]


def prepare(rundir, codes, channel=link_budget.DEFAULT_CHANNEL):
    rundir_setup.write_levels(rundir, lane_levels(channel), ROOT)
    with open(os.path.join(rundir, "codes.spice"), "w") as handle:
        handle.write(code_nets.wrappers(**codes, cells=os.path.join(rundir, "cells.spice")))
    sources = [os.path.join(ROOT, "rtl", name) for name in ("prbs7_gen.sv", "ser16to8.sv", "lane_source.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", os.path.join(rundir, "lane_source.vvp"), *sources], check=True)


def simulate(rundir):
    log = os.path.join(rundir, "lane.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", os.path.join(ROOT, "bench", "lane.sp")], cwd=rundir,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = open(log).read()
    for marker in ("Error", "error:", "simulation interrupted", "Simulation interrupted", "Timestep too small",
                   "doAnalyses: TRAN"):
        if marker in text:
            raise SystemExit(f"lane simulation failed ({marker!r} in {log})")
    if result.returncode != 0:
        raise SystemExit(f"ngspice exited with {result.returncode}, see {log}")


def measure_lane(rundir, vdd):
    wave = measure.read_wrdata(os.path.join(rundir, "lane.txt"), ["vdiff", *SUPPLIES])
    time, vdiff = wave["time"], wave["vdiff"]
    if time[-1] < 17.5e-9:
        raise SystemExit(f"lane simulation stopped at {time[-1]:.3e} s")
    stop = time[-1] - UI

    # sampling phase from the tail, where the PRBS has surely arrived
    centre = measure.eye(time, vdiff, UI, stop - 100 * UI, stop).centre

    # decisions from the reset on, aligned with the reset zeros and the PRBS behind them
    count = int((stop - SAMPLE_FROM) / UI)
    received = measure.sample(time, vdiff, UI, centre, SAMPLE_FROM, count)
    sent = [0] * RESET_BITS + prbs.bits(count)
    lag = measure.align(received, sent, range(-RESET_BITS, 1)).lag
    arrival = lag + RESET_BITS
    checked = received[arrival:]
    errors = int(sum(int(a) != b for a, b in zip(checked, prbs.bits(len(checked)))))
    first_sample = math.ceil((SAMPLE_FROM - centre) / UI - 1e-6)

    # EYE WINDOW ON SETTLED BITS
    # The far end carries the start-up for some ns after the idle line, so the eye, DDJ and energy
    # window opens once every crossing stays within the last period's range; the error check keeps its own.
    last_zero = centre + (first_sample + arrival - 1) * UI
    times, _ = measure.crossings(time, vdiff)
    later = times[times > last_zero]
    if later.size == 0:
        raise SystemExit("no data transition at the far end")
    window_start, outside = measure.settled_start(time, vdiff, UI, float(later[0]), stop, SETTLE_TAIL_UI,
                                                  SETTLE_MIN_UI, SETTLE_SLACK)
    opening = measure.eye(time, vdiff, UI, window_start, stop)
    tail = measure.eye(time, vdiff, UI, stop - SETTLE_TAIL_UI * UI, stop)
    supply = sum(-wave[name] for name in SUPPLIES)
    energy = measure.energy_per_bit(time, supply, vdd, UI, window_start, stop)
    figures = {
        "errors": errors,
        "bits_checked": len(checked),
        "first_checked_bit": first_sample + arrival,
        "eye_window_bits": opening.ones + opening.zeros,
        "settle_ui": (window_start - later[0]) / UI,
        "settle_crossings_out": outside,
        "eye_width_ui": opening.width_ui,
        "eye_height_mv": opening.height * 1e3,
        "ddj_pp_ps": opening.pp * 1e12,
        "eye_width_last_period_ui": tail.width_ui,
        "ddj_pp_last_period_ps": tail.pp * 1e12,
        "energy_pj_per_bit": energy * 1e12,
    }
    return figures, (time, vdiff, opening.centre, window_start, stop)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    rundir = os.environ["SIGNOFF_DIR"]
    rundir_setup.prepare(rundir)
    vdd = float(os.environ["SIGNOFF_VDD"])
    start = cpu_seconds()
    try:
        figures = run_lane(rundir, vdd, start)
    except BaseException:
        # a run that stops still reports what it cost, so the CPU table has every run
        print(f"cpu_s = {cpu_seconds() - start:.6g}", flush=True)
        raise
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run_lane(rundir, vdd, start):
    # MODEL PART
    # The logic calibrates and trains on the model at this corner, and the transistors run its codes.
    # With the parameter search at 1 it searches deemph and the weights instead, on the channel whose
    # nominal loss the parameter channel_db gives (ours unless set).
    channel = search.channel_name()
    cfac, cwire = float(os.environ["SIGNOFF_CFAC"]), float(os.environ["SIGNOFF_CWIRE"])
    searched = {}
    if float(os.environ.get("SIGNOFF_SEARCH", "0")):
        searched, found = searched_codes(rundir, vdd, cfac, cwire, channel)
        codes = found["codes"]
    elif channel != link_budget.DEFAULT_CHANNEL:
        raise SystemExit(f"the lane trains on our channel only, and runs channel {channel} with search=1")
    else:
        found = model.part(rundir, vdd, cfac, cwire)
        codes = found["codes"]
    model_width = found["figures"]["eye_width_ui"]
    middle = cpu_seconds()

    # TRANSISTOR LANE
    prepare(rundir, codes, channel)
    simulate(rundir)
    figures, _ = measure_lane(rundir, vdd)

    figures.update(codes)
    figures["model_eye_width_ui"] = model_width
    figures["model_eye_height_mv"] = found["figures"]["eye_height_mv"]
    figures["model_eye_width_error_pct"] = measure.relative_error_pct(model_width, figures["eye_width_ui"])
    figures.update(model.part_checks(found["figures"]))
    figures.update(searched)
    figures["cpu_model_s"] = middle - start
    figures["cpu_transistor_s"] = cpu_seconds() - middle
    figures["cpu_s"] = cpu_seconds() - start
    return figures


def searched_codes(rundir, vdd, cfac, cwire, channel):
    """SEARCH on the model part on the channel, and the model's eye at the codes it kept. Returns the
    search's figures and the part with the kept codes and that eye among its figures."""
    figures, found, searched = search.search(rundir, vdd, cfac, cwire, channel)
    if searched["state"] != search.STATE_RUN or not searched["found_valid"]:
        raise SystemExit(f"SEARCH on channel {channel} ended in state {searched['state']:.0f} without a kept pair")
    codes = {"zp": found["codes"]["zp"], "zn": found["codes"]["zn"], "deemph": int(searched["found_deemph"]),
             **{name: int(searched[name]) for name in ("w0", "w1", "w2")}}
    eye, _ = model.codes_run(os.path.join(found["folder"], "searched_codes"), found["search_params"], codes,
                             model.FIGURE_WORDS)
    found["codes"] = codes
    found["figures"].update(eye_width_ui=eye["eye_width_ui"], eye_height_mv=eye["eye_height_mv"])
    return {f"search_{name}" if not name.startswith("search_") else name: value for name, value in figures.items()
            if not name.startswith("cpu_") and name not in ("zp", "zn") and name not in model.PART_CHECKS}, found


if __name__ == "__main__":
    main()
