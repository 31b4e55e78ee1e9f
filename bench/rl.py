#!/usr/bin/env python3
import argparse
import math
import os
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [ROOT, os.path.join(ROOT, "tools"), os.path.join(ROOT, "bench")]
import codes  # noqa: E402
import driver_dc  # noqa: E402
import driver_measure  # noqa: E402
from dhape import rundir as rundir_setup  # noqa: E402

NETLIST = os.path.join(ROOT, "spice", "sst_driver.sp")
FREQUENCY = 8e9
DEEMPH = 5  # register code
LOAD = 100.0  # bench receiver, nominal, as in the driver DC bench
REFERENCE = 100.0  # differential port
STATES = ((1, 0), (1, 1), (0, 1), (0, 0))  # (D[0], D[-1]), one input changes at a time
TARGETS = {"cal": 50.0, "45": 45.0, "55": 55.0}
COARSE_CODES = (20, 120)
WINDOW = 1


# SMALL-SIGNAL ARITHMETIC

def driver_zdd(zdd_total, load=LOAD):
    """Zdd of driver and pads with the receiver taken out. Equal and opposite test currents keep the
    driver's common-mode current at zero, so the receiver is simply in parallel."""
    if not load > 0:
        raise ValueError(f"load {load} ohm")
    admittance = 1 / zdd_total - 1 / load
    if admittance == 0:
        raise ValueError(f"Zdd {zdd_total} is the load alone")
    return 1 / admittance


def sdd11(zdd, reference=REFERENCE):
    return (zdd - reference) / (zdd + reference)


def return_loss_db(zdd, reference=REFERENCE):
    reflection = abs(sdd11(zdd, reference))
    if not reflection < 1:
        raise ValueError(f"|Sdd11| = {reflection} from Zdd = {zdd}: not a passive port")
    return -20 * math.log10(reflection) if reflection > 0 else math.inf


def source_resistance(zdd):
    """Resistance of each side, from the real part of the differential admittance."""
    conductance = (1 / zdd).real
    if conductance <= 0:
        raise ValueError(f"Zdd = {zdd} has no positive conductance")
    return 1 / (2 * conductance)


def side_capacitance(zdd, frequency, pad=0.0):
    """Capacitance of each side to ground in odd mode, less a pad of the given value."""
    if not frequency > 0:
        raise ValueError(f"frequency {frequency}")
    return 2 * (1 / zdd).imag / (2 * math.pi * frequency) - pad


def worst(return_losses):
    """State of the lowest return loss, and that return loss."""
    if not return_losses:
        raise ValueError("no states")
    state = min(return_losses, key=lambda key: (return_losses[key], key))
    return state, return_losses[state]


# CALIBRATED AND FORCED CODES

def nearest(table, target):
    """Measured trim code whose impedance is nearest target."""
    if not table:
        raise ValueError(f"no measured code near {target} ohm")
    return min(table, key=lambda code: (abs(table[code] - target), code))


def predicted(table, target):
    """Code of target impedance on a straight line through the conductances of two measured codes."""
    low, high = min(table), max(table)
    if low == high:
        raise ValueError("a line needs two codes")
    slope = (1 / table[high] - 1 / table[low]) / (high - low)
    if slope <= 0:
        raise ValueError("conductance does not rise with the trim code")
    return min(max(round(low + (1 / target - 1 / table[low]) / slope), 0), codes.TRIM_UNITS)


def unmeasured_neighbours(table, target):
    """Neighbours of the nearest code that have not been measured, so that nearest is a true minimum."""
    code = nearest(table, target)
    return {c for c in (code - 1, code + 1) if 0 <= c <= codes.TRIM_UNITS and c not in table}


def trim_codes(rundir, vdd):
    """Pull-up and pull-down codes nearest 50, 45 and 55 ohm, by the driver DC bench's own solve."""
    coarse = driver_dc.measure(rundir, vdd, COARSE_CODES, [])
    wanted = set()
    for leg in ("z_up", "z_down"):
        for target in TARGETS.values():
            centre = predicted(coarse[leg], target)
            wanted.update(c for c in range(centre - WINDOW, centre + WINDOW + 1) if 0 <= c <= codes.TRIM_UNITS)

    # WIDEN UNTIL EACH PICK IS INSIDE
    tables = {"z_up": {}, "z_down": {}}
    for _ in range(4):
        fine = driver_dc.measure(rundir, vdd, sorted(wanted), [])
        for leg in tables:
            tables[leg].update(fine[leg])
        wanted = set()
        for leg in tables:
            for target in TARGETS.values():
                wanted |= unmeasured_neighbours(tables[leg], target)
        if not wanted:
            break
    else:
        raise RuntimeError("trim search did not settle on a code")

    chosen = {}
    for name, target in TARGETS.items():
        up, down = nearest(tables["z_up"], target), nearest(tables["z_down"], target)
        chosen[name] = (up, down, tables["z_up"][up], tables["z_down"][down])
    return chosen


# SMALL-SIGNAL DECK

def lines_at(vdd, up, down, state, inverted=False):
    main, previous = state
    if inverted:
        main, previous = 1 - main, 1 - previous
    enables_up, enables_down = codes.trim_enables(up), codes.trim_enables(down)
    post = codes.post_segments(DEEMPH)
    volts = {f"vpu{unit}": vdd if enables_up[unit] else 0.0 for unit in range(codes.TRIM_UNITS)}
    volts.update({f"vpd{unit}": vdd if enables_down[unit] else 0.0 for unit in range(codes.TRIM_UNITS)})
    volts.update({f"vps{segment}": vdd if post[segment] else 0.0 for segment in range(codes.SEGMENTS)})
    volts.update({"vsmain": vdd * main, "vsmainb": vdd * (1 - main),
                  "vspost": vdd * previous, "vspostb": vdd * (1 - previous)})
    return volts


def schedule(chosen):
    """Points (set name, state) in an order that changes either the codes or one input at a time."""
    points, order = [], list(STATES)
    for name in chosen:
        points += [(name, state) for state in order]
        order = order[::-1]
    return points


def deck(vdd, chosen, recipe):
    points = schedule(chosen)
    lines = ["* driver return loss", ".include header.spice", ".include cells.spice", f".options {recipe['options']}",
             f'.include "{NETLIST}"', "",
             "* the driver supply is vdrv, since ngspice renames a node called like a parameter on a long line",
             "Vdrv vdrv 0 {vdd}", "Vss vss 0 0", ""]

    # DRIVER INPUTS AND CODE LINES
    name, state = points[0]
    inverted = recipe["inputs"] == "inverter"
    now = lines_at(vdd, *chosen[name][:2], state, inverted)
    for line in driver_dc.INPUTS:
        lines.append(f"Vs{line} s{line} 0 {now['vs' + line]:g}")
        if inverted:
            lines.append(f"Rs{line} s{line} i{line} 50")
            lines.append(f"Xd{line} i{line} {line} vddin 0 inv np=4 nn=3")
        else:
            lines.append(f"Rs{line} s{line} {line} 50")
    if inverted:
        lines.append("Vin vddin 0 {vdd}")
    lines += [f"V{key[1:]} {key[1:]} 0 {volts:g}" for key, volts in now.items() if not key.startswith("vs")]
    lines += ["X1 " + " ".join(driver_dc.ports()) + " sst_driver", ""]

    # PADS, RECEIVER AND TEST CURRENTS
    # A lone pad cell on its own node gives the pad's value at this corner, so it can be taken off again.
    lines += ["Xpadp padp vss pad", "Xpadn padn vss pad", f"Rload padp padn {LOAD:g}",
              "Iacp 0 padp dc 0 ac 1", "Iacn padn 0 dc 0 ac 1", "",
              "Xpadref padref vss pad", "Rpadref padref vss 1e12", "Iacref 0 padref dc 0 ac 1", ""]

    # OPERATING POINTS AND AC
    # Each .ac solves its operating point again from cold (about 9 s at ss), so a state gets a single
    # .ac with equal and opposite test currents and no op of its own.
    lines.append(".control")
    for index, (name, state) in enumerate(points):
        target = lines_at(vdd, *chosen[name][:2], state, inverted)
        lines += [f"alter {key} dc {volts:g}" for key, volts in target.items() if now[key] != volts]
        now = target
        lines += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", f"echo @ point={index}",
                  "print real(v(padp)-v(padn)) imag(v(padp)-v(padn)) real(v(padref)) imag(v(padref))"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_points(text, chosen):
    """Zdd of driver, pads and receiver, and the pad cell's capacitance, at every point of the log."""
    points = schedule(chosen)
    found = driver_measure.parse_points(text)
    marks = [int(point.get("point", -1)) for point in found]
    if marks != list(range(len(points))):
        raise ValueError(f"{len(marks)} marked points out of order or missing, expected {len(points)}")
    result = {}
    for point, key in zip(found, points):
        try:
            zdd = complex(point["real(v(padp)-v(padn))"], point["imag(v(padp)-v(padn))"])
            pad = complex(point["real(v(padref))"], point["imag(v(padref))"])
        except KeyError as missing:
            raise ValueError(f"point {key} lacks {missing}") from None
        result[key] = {"zdd": zdd, "pad_f": (1 / pad).imag / (2 * math.pi * FREQUENCY)}
    return result


def run(rundir, vdd, chosen):
    failures = []
    for attempt, recipe in enumerate(driver_dc.RECIPES):
        path = os.path.join(rundir, "rl.sp")
        with open(path, "w") as handle:
            handle.write(deck(vdd, chosen, recipe))
        log = os.path.join(rundir, "rl.log")
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", "rl.sp"], cwd=rundir, stdout=handle, stderr=subprocess.STDOUT)
        text = open(log).read()
        try:
            driver_measure.check_log(text, result.returncode, log)
        except RuntimeError as error:
            os.replace(log, os.path.join(rundir, f"rl.failed{attempt}.log"))
            failures.append(str(error))
            continue
        return read_points(text, chosen), failures
    raise RuntimeError("every recipe failed: " + "; ".join(failures))


# FIGURES

def figures(points, chosen):
    result = {}
    for name in chosen:
        up, down, z_up, z_down = chosen[name]
        losses = {}
        for state in STATES:
            zdd = driver_zdd(points[name, state]["zdd"])
            losses[state] = return_loss_db(zdd)
            label = f"{state[0]}{state[1]}"
            if name == "cal":
                result[f"sdd11_d{label}_db"] = losses[state]
                result[f"r_source_d{label}_ohm"] = source_resistance(zdd)
        state, loss = worst(losses)
        suffix = "" if name == "cal" else f"_{name}"
        result[f"sdd11{suffix}_db"] = loss
        result[f"worst{suffix}_d0"], result[f"worst{suffix}_d1"] = state
        result[f"code_up{suffix}"], result[f"code_down{suffix}"] = up, down
        result[f"z_up{suffix}_ohm"], result[f"z_down{suffix}_ohm"] = z_up, z_down

    capacitances = [side_capacitance(driver_zdd(points["cal", state]["zdd"]), FREQUENCY,
                                     points["cal", state]["pad_f"]) for state in STATES]
    result["pad_cap_ff"] = max(capacitances) * 1e15
    result["pad_cell_ff"] = points["cal", STATES[0]]["pad_f"] * 1e15
    return result


def main():
    parser = argparse.ArgumentParser(description="Differential return loss of the driver and pads at 8 GHz.")
    parser.parse_args()
    rundir = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    rundir_setup.prepare(rundir)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result, status = {}, 0
    try:
        chosen = trim_codes(rundir, vdd)
        points, failures = run(rundir, vdd, chosen)
        result.update(figures(points, chosen))
        result["failed_runs"] = len(failures) + len(driver_dc.FAILED_RUNS)
    except (RuntimeError, ValueError) as error:
        print(f"rl bench failed: {error}", file=sys.stderr)
        status = 1
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    result["cpu_s"] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    for key, value in result.items():
        print(f"{key} = {value:.6g}")
    sys.exit(status)


if __name__ == "__main__":
    main()
