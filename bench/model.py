#!/usr/bin/env python3
import argparse
import os
import resource
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [ROOT, os.path.join(ROOT, "tools")]

import codes  # noqa: E402
from dhape import channel as channel_check  # noqa: E402
from dhape import model_params  # noqa: E402

UI = 62.5e-12
STEP_LENGTH = 40e-9         # step response record, long enough for the channel tail to settle
PASSIVE_MAX_STEP = 2e-12
RX_PAD = 150e-15            # bench receiver, nominal at every corner
RX_OHMS = 100.0
PAD = 150e-15               # driver pad before cfac
MODEL_SOURCES = os.path.join(ROOT, "model", "lane_model.f")

# NOMINAL FIGURES
# Typed in from the schematic benches at tt: 2:1 stage delays and weight spans from the 2:1 stage
# bench (design notes), 50 ohm legs at the plan's code 42, ideal de-emphasis levels, and a
# driver delay and output edge that only set where the step starts.
NOMINAL = {
    "vdd": 0.7,
    "clkbuf_delay": 20e-12,
    "ser8to2_delay": 25e-12,
    "pe_latency_rise": 66.97e-12,
    "pe_latency_fall": 67.03e-12,
    "weight_span": (6.08e-12, 2.48e-12, 2.41e-12),
    "code_50_ohm": 42,
    "driver_delay": 30e-12,
    "driver_edge": 20e-12,
}


def base_units():
    return codes.SEGMENTS * codes.BASE_UNITS


# PASSIVE CHANNEL RUN


def _pwl(points):
    return " ".join(f"{t * 1e12:.4f}p {v:.9e}" for t, v in points)


def passive_run(rundir, name, source_p, source_n, ohms_p, ohms_n, stop, cfac=1.0, cwire=0.15e-15):
    """Far-end differential voltage of pads, channel and bench receiver driven from two Thevenin
    sources (lists of time, volts) behind ohms_p and ohms_n, starting at rest."""
    deck = os.path.join(rundir, f"{name}.sp")
    table = os.path.join(rundir, f"{name}.txt")
    lines = [f"passive {name}: Thevenin sources into pads, channel and bench receiver",
             f".param cfac={cfac} cwire={cwire}",
             f".include {os.path.join(ROOT, 'channel', 'channel.sp')}",
             f"Vp srcp 0 pwl({_pwl(source_p)})",
             f"Vn srcn 0 pwl({_pwl(source_n)})",
             f"Rp srcp padp {ohms_p:.6g}",
             f"Rn srcn padn {ohms_n:.6g}",
             f"Cpadp padp 0 {PAD * cfac:.6g}",
             f"Cpadn padn 0 {PAD * cfac:.6g}",
             "Cw_padp padp 0 {cwire*cfac}",
             "Cw_padn padn 0 {cwire*cfac}",
             "Xch padp padn rxp rxn channel",
             f"Rterm rxp rxn {RX_OHMS:g}",
             f"Crxp rxp 0 {RX_PAD:g}",
             f"Crxn rxn 0 {RX_PAD:g}",
             f".tran 1p {stop * 1e12:.1f}p 0 {PASSIVE_MAX_STEP * 1e12:g}p uic",
             ".control", "set wr_vecnames", "set wr_singlescale", "run",
             "let vfar = v(rxp) - v(rxn)", f"wrdata {name}.txt vfar", ".endc", ".end"]
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    if os.path.exists(table):
        os.remove(table)
    log = ngspice(rundir, f"{name}.sp")
    time, (far,) = channel_check.read_table(table, ["vfar"])
    if time[-1] < 0.999 * stop:
        raise SystemExit(f"{name}: ngspice stopped at {time[-1]:.4g} s, see {log}")
    return time, far


def ngspice(rundir, deck):
    log = os.path.join(rundir, os.path.splitext(deck)[0] + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=rundir, stdout=handle, stderr=subprocess.STDOUT)
    problems = channel_check.log_problems(open(log).read())
    if result.returncode != 0 or problems:
        raise SystemExit(f"ngspice failed on {deck} ({'; '.join(problems[:3]) or result.returncode}), see {log}")
    return log


# NOMINAL MODE


def nominal_values():
    k = base_units()
    anchor = NOMINAL["code_50_ohm"]
    z = [50.0 * (k + anchor) / (k + c) for c in range(model_params.CODES)]
    transition = [NOMINAL["vdd"] * RX_OHMS / (RX_OHMS + 2 * ohms) for ohms in z]
    levels = {d: (transition, [v * (16 - 2 * d) / 16 for v in transition]) for d in range(8)}
    weights = [[span * c / (count - 1) for c in range(count)]
               for span, count in zip(NOMINAL["weight_span"], model_params.WEIGHT_CODES)]
    values = {name: NOMINAL[name] for name in model_params.SCALARS}
    values.update(weights=weights, z_up=z, z_down=z, levels=levels, step_file="step.txt")
    return values


def nominal(folder):
    """Parameter and step-response files from the nominal figures and a passive channel run."""
    os.makedirs(folder, exist_ok=True)
    edge, delay = NOMINAL["driver_edge"], NOMINAL["driver_delay"]
    start = 100e-12
    origin = start + edge / 2 - delay
    ramp = [(0.0, 0.0), (start, 0.0), (start + edge, 0.5)]
    time, far = passive_run(folder, "nominal_step", ramp, [(t, -v) for t, v in ramp], 50.0, 50.0,
                            origin + STEP_LENGTH + 50e-12)
    # a 1 V differential source step behind 2 x 50 ohm is a 0.5 V level step into 100 ohm
    grid, step = model_params.normalise_step(time, far, origin, 0.5, STEP_LENGTH)
    lines = ["generated by bench/model.py --nominal: passive channel run, nominal figures typed in, no transistors"]
    model_params.write_step(os.path.join(folder, "step.txt"), grid, step, step, lines)
    model_params.write_params(os.path.join(folder, "params.txt"), nominal_values(), lines)
    return os.path.join(folder, "params.txt")


# ICARUS


def compile_model(rundir, top, extra=()):
    binary = os.path.join(rundir, os.path.splitext(os.path.basename(top))[0] + ".vvp")
    command = ["iverilog", "-g2012", "-o", binary, "-c", MODEL_SOURCES, *extra, top]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return binary


def simulate(rundir, binary, plusargs, name):
    log = os.path.join(rundir, f"{name}.log")
    with open(log, "w") as handle:
        result = subprocess.run(["vvp", "-n", binary, *plusargs], cwd=rundir, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = open(log).read()
    if result.returncode != 0 or "FATAL" in text or "ERROR" in text.upper().split("\n")[0]:
        raise SystemExit(f"model simulation {name} failed, see {log}")
    return figures_of(text, log)


def figures_of(text, source):
    figures = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            try:
                figures[words[0]] = float(words[2])
            except ValueError:
                raise SystemExit(f"{source}: unreadable figure line {line!r}") from None
    return figures


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser(description="Real-number model of the lane, with its parameters from block benches")
    parser.add_argument("--nominal", metavar="DIR", help="write nominal parameter and step files into DIR and stop")
    args = parser.parse_args()
    if args.nominal:
        before = cpu_seconds()
        path = nominal(os.path.abspath(args.nominal))
        print(f"params = {path}")
        print(f"cpu_s = {cpu_seconds() - before:.1f}")
        return
    raise SystemExit("the corner bench is not built yet")


if __name__ == "__main__":
    main()
