#!/usr/bin/env python3
import argparse
import numbers
import os
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [os.path.join(ROOT, "tools"), os.path.join(ROOT, "bench")]
import codes  # noqa: E402
import driver_measure  # noqa: E402
from codes import TRIM_UNITS  # noqa: E402

NETLIST = os.path.join(ROOT, "spice", "sst_driver.sp")
LOAD = 100.0  # bench receiver, nominal
R6_CODES = (0, 8, 56, 104, 127)
CODE_STEPS = 4  # sweep steps from one code to the next
SELECT_STEPS = 1  # from one post-segment select to the next
OUTPUTS = {False: "transition.txt", True: "steady.txt"}
INPUTS = ("main", "mainb", "post", "postb")


def ports():
    return (["main", "mainb", "post", "postb", "padp", "padn"] + [f"ps{s}" for s in range(16)]
            + [f"pu{u}" for u in range(128)] + [f"pd{u}" for u in range(128)] + ["vdrv", "vss"])


def schedule(code_list, deemph_list):
    """Sweep steps and states of the dc sweeps, one with D[-1] = 0 and one with D[-1] = 1.

    A state is (code, select): the trim code and the deemph code whose post segments are on the post
    tap (0 for none). Both sweeps visit the same states. Returns the steps, the states and the keys of
    the pad levels in each sweep: ("z", code) for the impedance and (deemph, code, steady) for a level,
    or None where a state is only passed."""
    steps, states = [0], [(code_list[0], 0)]

    def move(code, select, width):
        steps.append(steps[-1] + width)
        states.append((code, select))

    for code in code_list[1:]:
        move(code, 0, CODE_STEPS)
    order = code_list[::-1]
    for deemph in (d for d in deemph_list if d):
        move(order[0], deemph, SELECT_STEPS)
        for code in order[1:]:
            move(code, deemph, CODE_STEPS)
        order = order[::-1]

    transition = [("z", code) if select == 0 else (select, code, False) for code, select in states]
    steady = [None if select == 0 else (select, code, True) for code, select in states]
    return steps, states, {False: transition, True: steady}


def pwl(steps, values):
    """B-source expression of the sweep that takes each value at its step, linear between steps."""
    if all(value == values[0] for value in values):
        return f"{values[0]:g}"
    kept = [0]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            if kept[-1] != index - 1:
                kept.append(index - 1)
            kept.append(index)
    if kept[-1] != len(values) - 1:
        kept.append(len(values) - 1)
    return "pwl(v(sweep), " + ", ".join(f"{steps[i]},{values[i]:g}" for i in kept) + ")"


def sweeps(deemph_list):
    """D[-1] of each dc sweep: steady bits only when a deemph code selects post segments."""
    return [False, True] if any(deemph_list) else [False]


def deck(vdd, code_list, deemph_list):
    steps, states, _ = schedule(code_list, deemph_list)

    # rshunt puts 1 Tohm from every node to ground. Without it Newton reached NaN at -40 C, and with it
    # the levels at ss move by under 1 uV.
    lines = ["* driver dc levels", ".include header.spice", ".include cells.spice", ".options klu rshunt=1e12",
             f'.include "{NETLIST}"', "",
             "* ngspice turns a node on a long instance line into {vdd} when it shares the name of a parameter,",
             "* so the driver supply is called vdrv here.",
             "Vdrv vdrv 0 {vdd}", "Vss vss 0 0", ""]

    # DRIVER INPUTS
    # Each input is held at a rail through 50 ohm, D[0] = 1 throughout. A source inverter as in the
    # transient bench would set the same levels, but at -40 C Newton ran its nodes to NaN.
    lines += ["Vsmain smain 0 {vdd}", "Vsmainb smainb 0 0", "Vspost spost 0 0",
              "Bspostb spostb 0 V = v(vdrv, vss) - v(spost)"]
    lines += [f"Rs{name} s{name} {name} 50" for name in INPUTS]

    # CODE LINES
    # Every code line follows one swept voltage, so one dc sweep visits every state and starts each point
    # from the last. A trim unit ramps on over several steps, since a full-swing jump of an enable line
    # costs Newton about 150 iterations and a ramp of four steps about 20.
    lines += ["", "Vsweep sweep 0 0"]
    for unit in range(codes.TRIM_UNITS):
        enable = pwl(steps, [1 if unit < code else 0 for code, _ in states])
        lines += [f"Bpu{unit} pu{unit} vss V = v(vdrv, vss) * {enable}",
                  f"Bpd{unit} pd{unit} vss V = v(vdrv, vss) * {enable}"]
    for segment in range(codes.SEGMENTS):
        select = pwl(steps, [codes.post_segments(d)[segment] for _, d in states])
        lines.append(f"Bps{segment} ps{segment} vss V = v(vdrv, vss) * {select}")
    lines += ["X1 " + " ".join(ports()) + " sst_driver", f"Rload padp padn {LOAD:g}", ""]

    # SWEEPS
    # D[-1] is set before each sweep and never flipped within one, since at -40 C a flip of the post
    # inputs sent Newton to NaN in the inverter chains. Each sweep starts from an operating point of its own.
    lines.append(".control")
    for steady in sweeps(deemph_list):
        lines += [f"alter vspost dc {vdd if steady else 0}", f"dc vsweep 0 {steps[-1]} 1",
                  f"wrdata {OUTPUTS[steady]} v(padp) v(padn)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def whole_numbers(values, low, high, name):
    """Sorted distinct integers of values, each within low..high; anything else raises."""
    values = list(values)
    if any(isinstance(value, bool) or not isinstance(value, numbers.Integral) or not low <= value <= high
           for value in values):
        raise ValueError(f"{name} {values} must be integers in {low}..{high}")
    return sorted({int(value) for value in values})


def measure(rundir, vdd, codes, deemphs):
    """Leg impedances and differential pad levels at the trim codes and deemph codes given.

    rundir must hold header.spice, cells.spice and .spiceinit. Returns {"z_up": {code: ohm},
    "z_down": {code: ohm}, "levels": {deemph: {code: (v_transition, v_steady)}}} for D[0] = 1, where the
    transition level has D[-1] = 0 and the steady level D[-1] = 1. Raises on any failed run."""
    code_list = whole_numbers(codes, 0, TRIM_UNITS - 1, "trim codes")
    deemph_list = whole_numbers(deemphs, 0, 7, "deemph codes")
    if not code_list:
        raise ValueError("no trim code to measure")
    if not vdd > 0:
        raise ValueError(f"supply {vdd} V")
    for name in ("header.spice", "cells.spice", ".spiceinit"):
        if not os.path.exists(os.path.join(rundir, name)):
            raise FileNotFoundError(f"{rundir} has no {name}")
    outputs = [os.path.join(rundir, OUTPUTS[steady]) for steady in sweeps(deemph_list)]
    for path in outputs:
        if os.path.exists(path):
            os.remove(path)
    with open(os.path.join(rundir, "driver_dc.sp"), "w") as handle:
        handle.write(deck(vdd, code_list, deemph_list))

    log = os.path.join(rundir, "driver_dc.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", "driver_dc.sp"], cwd=rundir, stdout=handle,
                                stderr=subprocess.STDOUT)
    driver_measure.check_log(open(log).read(), result.returncode, log)
    steps, _, keys = schedule(code_list, deemph_list)
    at = {}
    for steady, path in zip(sweeps(deemph_list), outputs):
        rows = driver_measure.read_pads(path, steps[-1] + 1)
        at.update((key, rows[step]) for step, key in zip(steps, keys[steady]) if key)
    return collect(vdd, code_list, deemph_list, at)


def collect(vdd, code_list, deemph_list, at):
    """Impedances and levels from the pad voltages of each recorded state."""
    found = {"z_up": {}, "z_down": {}, "levels": {}}
    for code in code_list:
        v_high, v_low = at["z", code]
        found["z_up"][code], found["z_down"][code] = driver_measure.leg_impedance(vdd, v_high, v_low, LOAD)
    for deemph in deemph_list:
        found["levels"][deemph] = {}
        for code in code_list:
            if deemph == 0:
                transition = steady = at["z", code]
            else:
                transition, steady = at[deemph, code, False], at[deemph, code, True]
            found["levels"][deemph][code] = (transition[0] - transition[1], steady[0] - steady[1])
    return found


def prepare(rundir):
    for name, variable in (("header.spice", "SIGNOFF_HEADER"), ("cells.spice", "SIGNOFF_NETLIST")):
        path = os.path.join(rundir, name)
        if not os.path.exists(path):
            os.symlink(os.environ[variable], path)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    with open(os.path.join(rundir, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n")
        handle.write(f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")


def impedance_figures(z_up, z_down):
    result = {}
    steps = []
    for name, table in (("up", z_up), ("down", z_down)):
        values = [table[code] for code in range(codes.TRIM_UNITS)]
        centre = driver_measure.nearest_code(values, 50.0)
        reach_up, reach_down = driver_measure.trim_reach_pct(values, centre)
        step = driver_measure.max_step_pct(values)
        steps.append(step)
        result[f"code50_{name}"] = centre
        result[f"z_{name}_code50_ohm"] = values[centre]
        for code in (0, 127):
            result[f"z_{name}_code{code}_ohm"] = values[code]
        result[f"step_{name}_max_pct"] = step
        result[f"trim_{name}_reach_up_pct"] = reach_up
        result[f"trim_{name}_reach_down_pct"] = reach_down
    result["step_max_pct"] = max(steps)
    return result


def level_figures(levels, code):
    reference = levels[0][code][0]
    result = {}
    for deemph in sorted(levels):
        v_transition, v_steady = levels[deemph][code]
        main, post = driver_measure.main_post(v_transition, v_steady, reference)
        result[f"main_d{deemph}"] = main
        result[f"post_d{deemph}"] = post
        result[f"level_error_d{deemph}_db"] = driver_measure.level_error_db(v_steady, v_transition, deemph)
    return result


def r6_figures(levels):
    errors = {}
    for deemph in sorted(levels):
        for code in R6_CODES:
            v_transition, v_steady = levels[deemph][code]
            errors[deemph, code] = driver_measure.level_error_db(v_steady, v_transition, deemph)
    result = {f"r6_level_error_d{d}_db": driver_measure.worst([errors[d, c] for c in R6_CODES])
              for d in sorted(levels)}
    result["r6_level_error_worst_db"] = driver_measure.worst(list(errors.values()))
    return result


def main():
    parser = argparse.ArgumentParser(description="Driver DC bench: leg impedance over every trim code and "
                                     "the main and post levels at each deemph code.")
    parser.parse_args()
    rundir = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    prepare(rundir)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # IMPEDANCE OVER EVERY CODE
    sweep = measure(rundir, vdd, range(codes.TRIM_UNITS), [])
    figures = impedance_figures(sweep["z_up"], sweep["z_down"])
    mean = [(sweep["z_up"][c] + sweep["z_down"][c]) / 2 for c in range(codes.TRIM_UNITS)]
    level_code = driver_measure.nearest_code(mean, 50.0)
    figures["level_code"] = level_code

    # LEVELS AT THE 50 OHM CODE AND THE R6 CODES
    found = measure(rundir, vdd, sorted({level_code, *R6_CODES}), range(8))
    figures.update(level_figures(found["levels"], level_code))
    figures.update(r6_figures(found["levels"]))

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    with open(os.path.join(rundir, "impedance.txt"), "w") as handle:
        handle.write("code z_up_ohm z_down_ohm\n")
        handle.writelines(f"{c} {sweep['z_up'][c]:.3f} {sweep['z_down'][c]:.3f}\n" for c in range(codes.TRIM_UNITS))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
