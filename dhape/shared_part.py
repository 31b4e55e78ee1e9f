import fcntl
import hashlib
import json
import os
import re

PARTS = "model_parts"
DONE = "part.json"
FAILED = "failed.txt"
LOCK = "lock"


class PartFailed(RuntimeError):
    """Another process tried to make the part in this folder and failed."""


def shared_root(rundir):
    """Folder for the parts shared by the benches of one sign-off run (RUN/spec/model_parts), or None
    when rundir is not a run folder of the form RUN/spec/BENCH/CORNER."""
    rundir = os.path.abspath(rundir)
    bench = os.path.dirname(rundir)
    spec = os.path.dirname(bench)
    if os.path.basename(spec) != "spec" or os.path.basename(bench) in ("", PARTS) or not os.path.basename(rundir):
        return None
    return os.path.join(spec, PARTS)


def cell_files(netlist, names):
    """Paths of the named cells among the .include lines of a bench's cells netlist, in the order of
    names. A cell the netlist does not include, or whose file is missing, stops the bench."""
    if not os.path.isfile(netlist):
        raise SystemExit(f"no cells netlist {netlist}")
    found = {}
    for line in open(netlist):
        match = re.match(r'\s*\.include\s+"?([^"\s]+)"?', line, re.IGNORECASE)
        if match:
            path = match.group(1)
            found[os.path.splitext(os.path.basename(path))[0]] = path
    missing = [name for name in names if name not in found]
    if missing:
        raise SystemExit(f"{netlist} does not include the cells {', '.join(missing)}")
    absent = [found[name] for name in names if not os.path.isfile(found[name])]
    if absent:
        raise SystemExit(f"missing cell netlists: {', '.join(absent)}")
    return [found[name] for name in names]


def cells_netlist(paths):
    return "".join(f'.include "{path}"\n' for path in paths)


def header_lines(path):
    """The header's lines less blank and comment lines, which differ between runs of one corner."""
    lines = [line.strip() for line in open(path)]
    return [line for line in lines if line and not line.startswith("*")]


def part_key(header, cells, files, arguments):
    """Hash of what a part reads: the header, each cell netlist (name, path) by content, each other
    file (label, path) by content, and the arguments (a dict of numbers). A missing file stops."""
    digest = hashlib.sha256()

    def add(label, data):
        digest.update(f"{label}\0{len(data)}\0".encode())
        digest.update(data)

    add("header", "\n".join(header_lines(header)).encode())
    for label, path in list(cells) + list(files):
        if not os.path.isfile(path):
            raise SystemExit(f"missing input of the model part: {path}")
        with open(path, "rb") as handle:
            add(label, handle.read())
    add("arguments", json.dumps({name: float(value) for name, value in arguments.items()}, sort_keys=True).encode())
    return digest.hexdigest()[:20]


def _write(path, text):
    temporary = f"{path}.{os.getpid()}.tmp"
    with open(temporary, "w") as handle:
        handle.write(text)
    os.replace(temporary, path)


def obtain(folder, make):
    """The part in folder, as (result, made here). The first caller takes the folder's lock and runs
    make(folder), which returns the part as JSON data; later callers wait on the lock and read it.
    Every caller gets the result as read back from JSON. A part that failed is never read: its caller
    leaves failed.txt, and later callers get PartFailed."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, LOCK), "a") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            done = os.path.join(folder, DONE)
            failed = os.path.join(folder, FAILED)
            if os.path.exists(done):
                with open(done) as handle:
                    return json.load(handle), False
            if os.path.exists(failed):
                raise PartFailed(open(failed).read().strip())

            # A process killed while making the part leaves neither file, so the next caller makes it.
            try:
                text = json.dumps(make(folder), indent=1)
            except BaseException as error:
                _write(failed, f"{type(error).__name__}: {error}\n")
                raise
            _write(done, text)
            return json.loads(text), True
        finally:
            fcntl.flock(lock, fcntl.LOCK_UN)
