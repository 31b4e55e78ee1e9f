#!/usr/bin/env python3
import argparse
import math
import os
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [ROOT, os.path.join(ROOT, "tools"), os.path.join(ROOT, "bench")]
import code_nets  # noqa: E402
import codes  # noqa: E402
import driver_dc  # noqa: E402
import driver_measure as measure  # noqa: E402
from dhape import prbs  # noqa: E402
from dhape import rundir as rundir_setup  # noqa: E402

NETLIST = os.path.join(ROOT, "spice", "sst_driver.sp")

UI = 62.5e-12
RAMP = 20e-12  # 0 to 100 %, so 12 ps from 20 to 80 %
BITS = 72
SETTLE = 8  # bits left out of every figure
DEEMPH = 3
CODE = {"tt": 47, "ss": 74, "ff": 25}  # level codes of the driver DC bench
INPUTS = ("main", "mainb", "post", "postb")
FREQUENCY = 8e9


def pwl(levels, high):
    """Source waveform with one level per UI and linear edges of RAMP at the UI boundaries."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            edge = index * UI
            points += [(edge, levels[index - 1]), (edge + RAMP, levels[index])]
    text = " ".join(f"{t * 1e12:.3f}p {high if level else 0}" for t, level in points)
    return f"pwl({text})"


def instance(code, post, main_port):
    enables = codes.trim_enables(code)
    ties = ["vdrv" if post[s] else "vss" for s in range(16)]
    ties += ["vdrv" if bit else "vss" for bit in enables] * 2
    return "X1 " + " ".join(list(main_port) + ["padp", "padn"] + ties + ["vdrv", "vss"]) + " sst_driver"


def header(title):
    return [f"* {title}", ".include header.spice", ".include cells.spice", ".options klu",
            f'.include "{NETLIST}"', "",
            "* ngspice turns a node on a long instance line into {vdd} when it shares the name of a parameter,",
            "* so the driver supply is called vdrv here.",
            "Vdrv vdrv 0 {vdd}", "Vss vss 0 0", ""]


def tran_deck(vdd, code, bits):
    post = codes.post_segments(DEEMPH)
    data = {"main": bits, "post": [bits[0]] + bits[:-1]}
    data["mainb"] = [1 - b for b in data["main"]]
    data["postb"] = [1 - b for b in data["post"]]
    lines = header("driver transient") + ["Vin vddin 0 {vdd}"]

    # inputs from inverters fed through 50 ohm, so the sources carry the complement
    for name in INPUTS:
        lines += [f"Vs{name} s{name} 0 " + pwl([1 - b for b in data[name]], vdd), f"Rs{name} s{name} i{name} 50",
                  f"Xd{name} i{name} {name} vddin 0 inv np=4 nn=3"]
    lines += [instance(code, post, INPUTS), "",
              "Xpadp padp vss pad", "Xpadn padn vss pad",
              "Cfarp padp 0 150f", "Cfarn padn 0 150f", "Rload padp padn 100", "",
              ".control", f"tran 0.5p {len(bits) * UI * 1e12:.1f}p 0 1p",
              "wrdata tran.txt v(padp) v(padn) i(vdrv)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ac_deck(vdd, code):
    post = codes.post_segments(DEEMPH)
    lines = header("driver pad and input capacitance")
    for name in INPUTS:
        lines.append(f"V{name} {name} 0 dc 0 ac 0")
    lines += [instance(code, post, INPUTS), "",
              "* odd-mode load to the common mode, so each pad is seen alone",
              "Vcm cm 0 {vdd/2}", "Rtp padp cm 50", "Rtn padn cm 50",
              "Iacp 0 padp dc 0 ac 0", "Iacn 0 padn dc 0 ac 0", "", ".control"]
    for state, main in (("one", 1), ("zero", 0)):
        levels = {"main": main, "mainb": 1 - main, "post": main, "postb": 1 - main}
        lines += [f"alter v{name} dc {vdd if levels[name] else 0}" for name in INPUTS]
        lines += ["alter @iacp[acmag] = 1", "alter @iacn[acmag] = 1",
                  f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                  f"echo \"@ state={state} kind=pad\"",
                  f"print imag(1/v(padp))/{2 * math.pi * FREQUENCY:.6e} imag(1/v(padn))/{2 * math.pi * FREQUENCY:.6e}",
                  "alter @iacp[acmag] = 0", "alter @iacn[acmag] = 0"]
        for name in INPUTS:
            lines += [f"alter @v{name}[acmag] = 1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                      f"echo \"@ state={state} kind=input name={name}\"",
                      f"print -imag(i(v{name}))/{2 * math.pi * FREQUENCY:.6e}", f"alter @v{name}[acmag] = 0"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(rundir, name, text):
    with open(os.path.join(rundir, name + ".sp"), "w") as handle:
        handle.write(text)
    log = os.path.join(rundir, name + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=rundir, stdout=handle, stderr=subprocess.STDOUT)
    text = open(log).read()
    measure.check_log(text, result.returncode, log)
    return text


def read_wave(path):
    times, padp, padn, current = [], [], [], []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) >= 6:
                times.append(float(words[0]))
                padp.append(float(words[1]))
                padn.append(float(words[3]))
                current.append(-float(words[5]))
    if len(times) < 100:
        raise ValueError(f"{path}: waveform too short")
    return times, padp, padn, current


def figures(vdd, bits, wave):
    times, padp, padn, current = wave
    diff = [p - n for p, n in zip(padp, padn)]
    start = SETTLE * UI
    # the driver delay can pass one UI at ss, so the whole UIs come from the pattern
    centre = measure.first_centre(times, diff, bits[SETTLE:], start, measure.latency(times, diff, UI, start), UI)
    delay = centre - start - UI / 2
    swing_transition, swing_steady = measure.bit_levels(
        times, diff, bits[SETTLE:len(bits) - 3], centre, UI)
    rise, fall = measure.edge_times(times, diff, swing_transition / 2, start)
    window = [(t, i) for t, i in zip(times, current) if start <= t <= len(bits) * UI]
    energy = measure.energy_per_bit(vdd, [t for t, _ in window], [i for _, i in window], UI)
    return {"delay_ps": delay * 1e12, "swing_transition_mvppd": swing_transition * 1e3,
            "swing_steady_mvppd": swing_steady * 1e3,
            "deemph_db": 20 * math.log10(swing_steady / swing_transition),
            "rise_20_80_ps": rise * 1e12, "fall_20_80_ps": fall * 1e12,
            "energy_pj_per_bit": energy * 1e12}


def driver_devices(rundir):
    texts = [open(NETLIST).read()]
    for path in code_nets.included(os.path.join(rundir, "cells.spice")):
        with open(path) as cell:
            texts.append(cell.read())
    return measure.device_count("\n".join(texts), "sst_driver")


def capacitances(log):
    """Pad capacitance of each pad (largest over the data states) and the largest input capacitance."""
    points = measure.parse_points(log)
    pads = {"padp": [], "padn": []}
    inputs = []
    for point in points:
        for key, value in point.items():
            if point["kind"] == "pad" and key.startswith("imag"):
                pads["padn" if "padn" in key else "padp"].append(value)
            elif point["kind"] == "input" and key.startswith("-imag"):
                inputs.append(value)
    if len(pads["padp"]) != 2 or len(pads["padn"]) != 2 or len(inputs) != 8:
        raise ValueError("capacitance points missing")
    return {"pad_cap_padp_ff": max(pads["padp"]) * 1e15, "pad_cap_padn_ff": max(pads["padn"]) * 1e15,
            "pad_cap_max_ff": max(pads["padp"] + pads["padn"]) * 1e15, "input_cap_max_ff": max(inputs) * 1e15}


def main():
    parser = argparse.ArgumentParser(description="Driver transient bench at 16 Gb/s into pads and 100 ohm, "
                                     "with the pad and input capacitance at 8 GHz.")
    parser.parse_args()
    rundir = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    code = CODE[os.environ["SIGNOFF_CORNER"]]
    rundir_setup.prepare(rundir)
    bits = prbs.bits(BITS)
    if os.path.exists(os.path.join(rundir, "tran.txt")):
        os.remove(os.path.join(rundir, "tran.txt"))

    # TRANSIENT
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    simulate(rundir, "driver_tran", tran_deck(vdd, code, bits))
    middle = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = {"code": code, "deemph": DEEMPH, "bits": BITS - SETTLE}
    result.update(figures(vdd, bits, read_wave(os.path.join(rundir, "tran.txt"))))

    # CAPACITANCE AT 8 GHZ
    result.update(capacitances(simulate(rundir, "driver_ac", ac_deck(vdd, code))))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    tran_cpu = middle.ru_utime + middle.ru_stime - before.ru_utime - before.ru_stime
    result["tran_cpu_s_per_bit"] = tran_cpu / BITS
    devices = driver_devices(rundir)
    result.update(transistors=devices["N"], resistors=devices["R"], wire_capacitors=devices["C"])
    result["cpu_s"] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    for key, value in result.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    main()
