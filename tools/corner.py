#!/usr/bin/env python3
"""Set up a run folder for one corner of signoff/dhape.limits.toml, as the sign-off does for its benches.

Writes RUNDIR/.spiceinit, RUNDIR/header.spice and RUNDIR/cells.spice (every built leaf cell and kit cell)
and prints the shell lines that export SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and the corner values.
"""
import glob
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}


def corner(name):
    limits = tomllib.load(open(os.path.join(ROOT, "signoff", "dhape.limits.toml"), "rb"))
    for entry in limits["corner"]:
        if entry["name"] == name:
            return entry
    raise SystemExit(f"no corner {name} in signoff/dhape.limits.toml")


def setup(name, rundir, overrides=()):
    entry = corner(name)
    params = dict(entry["params"])
    for item in overrides:
        key, value = item.split("=")
        params[key] = float(value)
    os.makedirs(rundir, exist_ok=True)
    with open(os.path.join(rundir, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n")
        handle.write(f"osdi {PDK}/asap7/models/osdi/bsimcmg.osdi\n")
    header = [f"* {name}", f".include {PDK}/asap7/models/ngspice/{MODELS[entry['process']]}",
              ".option seed=1", f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
    header += [f".param {key}={value}" for key, value in params.items()]
    with open(os.path.join(rundir, "header.spice"), "w") as handle:
        handle.write("\n".join(header) + "\n")
    cells = sorted(glob.glob(os.path.join(ROOT, "build", "cells", "*.sp")))
    cells += sorted(glob.glob(os.path.join(ROOT, "build", "kit", "*.sp")))
    with open(os.path.join(rundir, "cells.spice"), "w") as handle:
        handle.write("".join(f'.include "{path}"\n' for path in cells))
    exports = {"SIGNOFF_DIR": rundir, "SIGNOFF_HEADER": os.path.join(rundir, "header.spice"),
               "SIGNOFF_NETLIST": os.path.join(rundir, "cells.spice"), "SIGNOFF_CORNER": name,
               "SIGNOFF_PROCESS": entry["process"], "SIGNOFF_VDD": entry["vdd"], "SIGNOFF_TEMP": entry["temp"]}
    exports.update({f"SIGNOFF_{key.upper()}": value for key, value in params.items()})
    return exports


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit("usage: corner.py CORNER RUNDIR [param=value ...]")
    rundir = os.path.abspath(sys.argv[2])
    for key, value in setup(sys.argv[1], rundir, sys.argv[3:]).items():
        print(f"export {key}={value}")
