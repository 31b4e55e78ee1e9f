import os


def prepare(rundir):
    """Link the corner's header and netlist into a bench's run folder and write its ngspice init:
    one thread, the kit's model checks off, ten digits, and the kit's BSIM-CMG OSDI model."""
    for name, variable in (("header.spice", "SIGNOFF_HEADER"), ("cells.spice", "SIGNOFF_NETLIST")):
        path = os.path.join(rundir, name)
        if not os.path.exists(path):
            os.symlink(os.environ[variable], path)
    write_init(rundir)


def write_init(folder):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n")
        handle.write(f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")


def write_levels(folder, levels, root):
    """levels.spice in folder, including each level (a path below root); a missing level stops the bench."""
    with open(os.path.join(folder, "levels.spice"), "w") as handle:
        for level in levels:
            path = os.path.join(root, level)
            if not os.path.exists(path):
                raise SystemExit(f"missing level: {level}")
            handle.write(f'.include "{path}"\n')
