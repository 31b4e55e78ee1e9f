#!/usr/bin/env python3
"""Driver DC bench: leg impedance against trim code and the de-emphasis level check."""
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [os.path.join(ROOT, "tools"), os.path.join(ROOT, "bench")]
import codes  # noqa: E402
import corner  # noqa: E402
import driver_measure as measure  # noqa: E402

NETLIST = os.path.abspath(os.environ.get("DRIVER_NETLIST", os.path.join(ROOT, "spice", "sst_driver.sp")))

LOAD = 100.0  # bench receiver, nominal
LEVEL_CODES = (0, 8, 56, 104, 127)
RAMP_STEPS = 3
INPUTS = ("main", "mainb", "post", "postb")


def ports():
    return (["main", "mainb", "post", "postb", "padp", "padn"] + [f"ps{s}" for s in range(16)]
            + [f"pu{u}" for u in range(128)] + [f"pd{u}" for u in range(128)] + ["vdrv", "vss"])


def deck(vdd):
    lines = ["* driver dc sweep", ".include header.spice", ".include cells.spice", ".options klu",
             f".include {NETLIST}", "",
             "* ngspice turns a node on a long instance line into {vdd} when it shares the name of a parameter,",
             "* so the driver supply is called vdrv here.",
             "Vdrv vdrv 0 {vdd}", "Vss vss 0 0", "Vin vddin 0 {vdd}", ""]
    for name in INPUTS:
        source = f"Bspostb spostb 0 V = {vdd} - v(spost)" if name == "postb" else f"Vs{name} s{name} 0 0"
        lines += [source, f"Rs{name} s{name} i{name} 50", f"Xd{name} i{name} {name} vddin 0 inv np=4 nn=3"]

    # The trim code is a swept voltage. Each enable line is tied to vdrv or vss by its unit index,
    # so one dc sweep walks the codes and starts every point from the last one.
    lines += ["", "Vcode code 0 0", "Bindex index 0 V = pwl(v(code), 0,0, 127,127, 200,0, 201,8, 202,56, 203,104, 204,127)"]
    lines += [f"Bpu{u} pu{u} vss V = v(index) > {u + 0.5} ? v(vdrv, vss) : 0" for u in range(128)]
    lines += [f"Bpd{u} pd{u} vss V = v(index) > {u + 0.5} ? v(vdrv, vss) : 0" for u in range(128)]
    lines += [f"Vps{s} ps{s} vss 0" for s in range(16)]
    lines += ["X1 " + " ".join(ports()) + " sst_driver", f"Rload padp padn {LOAD:g}", "", ".control"]

    # inputs come through inverters, so a source at 0 V puts the input high
    lines += ["alter vsmain dc 0", f"alter vsmainb dc {vdd}", f"alter vspost dc {vdd}"]
    lines += ["dc vcode 0 127 1", "wrdata sweep.txt v(padp) v(padn)"]

    # The post inputs ramp from transition bits to steady bits at each level code, so every point
    # starts next to the last one. Transition bits look the same for every deemph.
    for deemph in range(1, 8):
        post = codes.post_segments(deemph)
        lines += [f"alter vps{s} dc {vdd if post[s] else 0}" for s in range(16)]
        lines += [f"dc vspost {vdd} -0.001 {-vdd / RAMP_STEPS:.6f} vcode 200 204 1",
                  f"wrdata steady{deemph}.txt v(padp) v(padn)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_table(path, rows):
    """Columns x, v(padp), x, v(padn) of a wrdata file."""
    table = []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words:
                table.append((float(words[1]), float(words[3])))
    if rows is not None and len(table) != rows:
        raise ValueError(f"{path}: {len(table)} rows, expected {rows}")
    return table


def run(corner_name, rundir):
    corner.setup(corner_name, rundir)
    vdd = corner.corner(corner_name)["vdd"]
    with open(os.path.join(rundir, "driver_dc.sp"), "w") as handle:
        handle.write(deck(vdd))
    for name in ["sweep"] + [f"steady{d}" for d in range(1, 8)]:
        path = os.path.join(rundir, name + ".txt")
        if os.path.exists(path):
            os.remove(path)
    before = os.times()
    result = subprocess.run(["ngspice", "-b", "driver_dc.sp"], cwd=rundir, capture_output=True, text=True)
    after = os.times()
    cpu = after.children_user + after.children_system - before.children_user - before.children_system
    log = result.stdout + result.stderr
    with open(os.path.join(rundir, "driver_dc.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise SystemExit(f"ngspice failed, see {rundir}/driver_dc.log")
    tables = {"sweep": read_table(os.path.join(rundir, "sweep.txt"), 128)}
    rows = (RAMP_STEPS + 1) * len(LEVEL_CODES)
    for deemph in range(1, 8):
        path = os.path.join(rundir, f"steady{deemph}.txt")
        if not os.path.exists(path):
            continue
        ramp = read_table(path, None)
        if len(ramp) != rows:
            continue
        tables[deemph] = [ramp[(RAMP_STEPS + 1) * index + RAMP_STEPS] for index in range(len(LEVEL_CODES))]
        tables["transition", deemph] = [ramp[(RAMP_STEPS + 1) * index] for index in range(len(LEVEL_CODES))]
    return vdd, tables, cpu


def impedance_figures(vdd, sweep):
    up, down = [], []
    for v_high, v_low in sweep:
        z_up, z_down = measure.leg_impedance(vdd, v_high, v_low, LOAD)
        up.append(z_up)
        down.append(z_down)
    result = {}
    for name, values in (("up", up), ("down", down)):
        for code in (0, 64, 127):
            result[f"z_{name}_code{code}_ohm"] = values[code]
        result[f"step_{name}_max_pct"] = measure.max_step_pct(values)
        result[f"code50_{name}"] = measure.nearest_code(values, 50.0)
    return result, up, down


def level_figures(tables):
    # deemph 0 has no post segments, so its steady bits are its transition bits
    missing = [deemph for deemph in range(1, 8) if deemph not in tables]
    if missing:
        raise ValueError(f"level sweep incomplete for deemph {missing}")
    errors = {}
    for deemph in range(8):
        for index, code in enumerate(LEVEL_CODES):
            if deemph:
                high, low = tables["transition", deemph][index]
                steady = tables[deemph][index][0] - tables[deemph][index][1]
            else:
                high, low = tables["sweep"][code]
                steady = high - low
            errors[deemph, code] = measure.level_error_db(steady, high - low, deemph)
    result = {}
    for deemph in range(8):
        result[f"level_error_d{deemph}_db"] = measure.worst([errors[deemph, code] for code in LEVEL_CODES])
    result["level_error_worst_db"] = measure.worst(list(errors.values()))
    return result, errors


def main():
    corner_name = sys.argv[1] if len(sys.argv) > 1 else "tt"
    default = os.path.join(ROOT, "build", "run", f"driver_dc_{corner_name}")
    rundir = os.path.abspath(sys.argv[2] if len(sys.argv) > 2 else default)
    vdd, tables, cpu = run(corner_name, rundir)
    result, up, down = impedance_figures(vdd, tables["sweep"])
    with open(os.path.join(rundir, "impedance.txt"), "w") as handle:
        handle.write("code z_up_ohm z_down_ohm\n")
        handle.writelines(f"{code} {up[code]:.3f} {down[code]:.3f}\n" for code in range(128))
    print(f"corner = {corner_name}")
    for key, value in result.items():
        print(f"{key} = {value:.4g}")
    print(f"cpu_s = {cpu:.1f}")
    try:
        levels, errors = level_figures(tables)
    except ValueError as error:
        raise SystemExit(f"level check failed: {error}, see {rundir}/driver_dc.log")
    with open(os.path.join(rundir, "levels.txt"), "w") as handle:
        handle.write("deemph code error_db\n")
        handle.writelines(f"{d} {c} {e:.4f}\n" for (d, c), e in sorted(errors.items()))
    for key, value in levels.items():
        print(f"{key} = {value:.4g}")


if __name__ == "__main__":
    main()
