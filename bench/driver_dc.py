#!/usr/bin/env python3
import argparse
import numbers
import os
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [ROOT, os.path.join(ROOT, "tools"), os.path.join(ROOT, "bench")]
import codes  # noqa: E402
import driver_measure  # noqa: E402
from codes import TRIM_UNITS  # noqa: E402
from dhape import rundir as rundir_setup  # noqa: E402

NETLIST = os.path.join(ROOT, "spice", "sst_driver.sp")
LOAD = 100.0  # bench receiver, nominal
R6_CODES = (0, 8, 56, 104, TRIM_UNITS)
REGISTER_DEEMPH = 5
LEVEL_FROM_CODE = 9  # the half-unit post rule holds the level within 0.3 dB from here up

# NEWTON RECIPES
# Every code line, post select and input is a plain voltage source, changed with alter between
# states, and each state is solved by an op of its own (with gmin stepping where ngspice needs it).
# A dc sweep over behavioural sources (enables as v(vdrv) times a pwl of the swept source) lost Newton
# at -40 C and even at tt once each segment had its repeater, while the same states as plain sources
# converge in 4 to 14 s each. A deck that fails runs again with the next recipe, and the figures come from the first
# that completes. rshunt puts 1 Tohm from every node to ground and moves the levels at ss by under
# 1 uV. The inputs come through 50 ohm from a rail or from a source inverter, which give the same levels.
RECIPES = ({"options": "klu rshunt=1e12", "inputs": "rail"},
           {"options": "klu", "inputs": "inverter"})
FAILED_RUNS = []  # ngspice runs that failed and were run again with another recipe
INPUTS = ("main", "mainb", "post", "postb")


def ports():
    return (["main", "mainb", "post", "postb", "padp", "padn"] + [f"ps{s}" for s in range(16)]
            + [f"pu{u}" for u in range(TRIM_UNITS)] + [f"pd{u}" for u in range(TRIM_UNITS)] + ["vdrv", "vss"])


def schedule(code_list, deemph_list):
    """States of the operating points, visited once with D[-1] = 0 and once with D[-1] = 1.

    A state is (code, select): the trim code and the deemph code whose post segments are on the post
    tap (0 for none), and one thing changes from each state to the next. Returns the states and the
    keys of the pad levels in each pass: ("z", code) for the impedance and (deemph, code, steady) for
    a level, or None where a state has no figure."""
    states = [(code, 0) for code in code_list]
    order = code_list[::-1]
    for deemph in (d for d in deemph_list if d):
        states += [(code, deemph) for code in order]
        order = order[::-1]
    transition = [("z", code) if select == 0 else (select, code, False) for code, select in states]
    steady = [None if select == 0 else (select, code, True) for code, select in states]
    return states, {False: transition, True: steady}


def passes(deemph_list):
    """D[-1] of each pass: steady bits only when a deemph code selects post segments."""
    return [False, True] if any(deemph_list) else [False]


def sides(code):
    """Pull-up and pull-down trim codes of a code given as one code for both or as a pair."""
    return (code, code) if isinstance(code, numbers.Integral) else tuple(code)


def lines_at(vdd, code, select):
    """Voltage of every code line and post select in a state."""
    up, down = sides(code)
    on = codes.post_segments(select)
    volts = {f"vpu{unit}": vdd if unit < up else 0.0 for unit in range(TRIM_UNITS)}
    volts.update({f"vpd{unit}": vdd if unit < down else 0.0 for unit in range(TRIM_UNITS)})
    volts.update({f"vps{segment}": vdd if on[segment] else 0.0 for segment in range(codes.SEGMENTS)})
    return volts


def deck(vdd, code_list, deemph_list, recipe=RECIPES[0]):
    states, _ = schedule(code_list, deemph_list)
    lines = ["* driver dc levels", ".include header.spice", ".include cells.spice", f".options {recipe['options']}",
             f'.include "{NETLIST}"', "",
             "* ngspice turns a node on a long instance line into {vdd} when it shares the name of a parameter,",
             "* so the driver supply is called vdrv here.",
             "Vdrv vdrv 0 {vdd}", "Vss vss 0 0", ""]

    # DRIVER INPUTS
    # D[0] = 1 throughout. A source inverter turns its input over, so its source sits at the other rail.
    inverted = recipe["inputs"] == "inverter"
    high, low = (0.0, vdd) if inverted else (vdd, 0.0)
    lines += [f"Vsmain smain 0 {high:g}", f"Vsmainb smainb 0 {low:g}", f"Vspost spost 0 {low:g}",
              f"Vspostb spostb 0 {high:g}"]
    if inverted:
        lines.append("Vin vddin 0 {vdd}")
        for name in INPUTS:
            lines += [f"Rs{name} s{name} i{name} 50", f"Xd{name} i{name} {name} vddin 0 inv np=4 nn=3"]
    else:
        lines += [f"Rs{name} s{name} {name} 50" for name in INPUTS]

    # CODE LINES AND POST SELECTS
    now = lines_at(vdd, *states[0])
    lines.append("")
    lines += [f"V{name[1:]} {name[1:]} 0 {volts:g}" for name, volts in now.items()]
    lines += ["X1 " + " ".join(ports()) + " sst_driver", f"Rload padp padn {LOAD:g}", ""]

    # OPERATING POINTS
    # D[-1] is set before each pass and never flipped between states of one, since at -40 C every
    # flip of the post inputs that was tried sent Newton to NaN. The second pass walks the states
    # backwards from where the first ended. Each point is marked for the log reader.
    lines.append(".control")
    for number, steady in enumerate(passes(deemph_list)):
        post = vdd if steady != inverted else 0.0
        lines += [f"alter vspost dc {post:g}", f"alter vspostb dc {vdd - post:g}"]
        order = list(enumerate(states))
        for index, state in (order if number % 2 == 0 else order[::-1]):
            target = lines_at(vdd, *state)
            lines += [f"alter {name} dc {volts:g}" for name, volts in target.items() if now[name] != volts]
            now = target
            lines += ["op", f"echo @ pass={int(steady)} state={index}", "print v(padp) v(padn)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def whole_numbers(values, low, high, name):
    """Sorted distinct integers of values, each within low..high; anything else raises."""
    values = list(values)
    if any(isinstance(value, bool) or not isinstance(value, numbers.Integral) or not low <= value <= high
           for value in values):
        raise ValueError(f"{name} {values} must be integers in {low}..{high}")
    return sorted({int(value) for value in values})


def trim_codes(values):
    """Sorted distinct trim codes, each one code for both sides or a (pull-up, pull-down) pair of codes
    in 0..TRIM_UNITS; anything else raises."""
    values = list(values)
    found = set()
    for value in values:
        pair = value if isinstance(value, tuple) and len(value) == 2 else (value, value)
        whole_numbers(pair, 0, TRIM_UNITS, "trim codes")
        found.add(value)
    return sorted(found, key=sides)


def measure(rundir, vdd, codes, deemphs, recipes=RECIPES):
    """Leg impedances and differential pad levels at the trim codes and deemph codes given. A code is
    one code for both sides or a (pull-up, pull-down) pair, and keys the result as given.

    rundir must hold header.spice, cells.spice and .spiceinit. Returns {"z_up": {code: ohm},
    "z_down": {code: ohm}, "levels": {deemph: {code: (v_transition, v_steady)}}} for D[0] = 1, where the
    transition level has D[-1] = 0 and the steady level D[-1] = 1. A run that fails is run again with
    the next of the Newton recipes, and when none completes this raises."""
    code_list = trim_codes(codes)
    deemph_list = whole_numbers(deemphs, 0, 7, "deemph codes")
    if not code_list:
        raise ValueError("no trim code to measure")
    if not vdd > 0:
        raise ValueError(f"supply {vdd} V")
    for name in ("header.spice", "cells.spice", ".spiceinit"):
        if not os.path.exists(os.path.join(rundir, name)):
            raise FileNotFoundError(f"{rundir} has no {name}")
    failures = []
    for attempt, recipe in enumerate(recipes):
        try:
            at = run_deck(rundir, vdd, code_list, deemph_list, recipe)
        except RuntimeError as error:
            os.replace(os.path.join(rundir, "driver_dc.log"), os.path.join(rundir, f"driver_dc.failed{attempt}.log"))
            failures.append(str(error))
            continue
        FAILED_RUNS.extend(failures)
        return collect(vdd, code_list, deemph_list, at)
    FAILED_RUNS.extend(failures)
    raise RuntimeError("every recipe failed: " + "; ".join(failures))


def run_deck(rundir, vdd, code_list, deemph_list, recipe):
    """Pad voltages of every recorded state from one ngspice run."""
    with open(os.path.join(rundir, "driver_dc.sp"), "w") as handle:
        handle.write(deck(vdd, code_list, deemph_list, recipe))

    log = os.path.join(rundir, "driver_dc.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", "driver_dc.sp"], cwd=rundir, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = open(log).read()
    driver_measure.check_log(text, result.returncode, log)
    states, keys = schedule(code_list, deemph_list)
    points = driver_measure.parse_points(text)
    expected = [(int(steady), index) for number, steady in enumerate(passes(deemph_list))
                for index in (range(len(states)) if number % 2 == 0 else range(len(states))[::-1])]
    found = [(int(point.get("pass", -1)), int(point.get("state", -1))) for point in points]
    if found != expected:
        raise ValueError(f"{log}: {len(found)} marked points out of order or missing, expected {len(expected)}")
    at = {}
    for point, (steady, index) in zip(points, expected):
        if "v(padp)" not in point or "v(padn)" not in point:
            raise ValueError(f"{log}: no pad voltages at pass {steady}, state {index}")
        key = keys[bool(steady)][index]
        if key:
            at[key] = (point["v(padp)"], point["v(padn)"])
    return at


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


def impedance_figures(z_up, z_down):
    result = {}
    steps = []
    for name, table in (("up", z_up), ("down", z_down)):
        values = [table[code] for code in range(codes.TRIM_UNITS + 1)]
        centre = driver_measure.nearest_code(values, 50.0)
        reach_up, reach_down = driver_measure.trim_reach_pct(values, centre)
        step = driver_measure.max_step_pct(values)
        steps.append(step)
        result[f"code50_{name}"] = centre
        result[f"z_{name}_code50_ohm"] = values[centre]
        for code in (0, 1, codes.TRIM_UNITS):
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
    result = {f"level_error_d{d}_c{c}_db": errors[d, c] for d, c in sorted(errors)}
    result.update({f"r6_level_error_d{d}_db": driver_measure.worst([errors[d, c] for c in R6_CODES])
                   for d in sorted(levels)})
    result["r6_level_error_worst_db"] = driver_measure.worst(list(errors.values()))
    if REGISTER_DEEMPH in levels:
        result[f"level_error_d{REGISTER_DEEMPH}_from_c{LEVEL_FROM_CODE}_db"] = driver_measure.worst(
            [errors[REGISTER_DEEMPH, c] for c in R6_CODES if c >= LEVEL_FROM_CODE])
    return result


def main():
    parser = argparse.ArgumentParser(description="Driver DC bench: leg impedance over every trim code and "
                                     "the main and post levels at each deemph code.")
    parser.parse_args()
    rundir = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    rundir_setup.prepare(rundir)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # IMPEDANCE OVER EVERY CODE
    sweep = measure(rundir, vdd, range(codes.TRIM_UNITS + 1), [], RECIPES)
    figures = impedance_figures(sweep["z_up"], sweep["z_down"])
    mean = [(sweep["z_up"][c] + sweep["z_down"][c]) / 2 for c in range(codes.TRIM_UNITS + 1)]
    level_code = driver_measure.nearest_code(mean, 50.0)
    figures["level_code"] = level_code

    # LEVELS AT THE 50 OHM CODE AND THE R6 CODES
    found = measure(rundir, vdd, sorted({level_code, *R6_CODES}), range(8), RECIPES)
    figures.update(level_figures(found["levels"], level_code))
    figures.update(r6_figures(found["levels"]))

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["failed_runs"] = len(FAILED_RUNS)
    figures["cpu_s"] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    with open(os.path.join(rundir, "impedance.txt"), "w") as handle:
        handle.write("code z_up_ohm z_down_ohm\n")
        handle.writelines(f"{c} {sweep['z_up'][c]:.3f} {sweep['z_down'][c]:.3f}\n" for c in range(codes.TRIM_UNITS + 1))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
