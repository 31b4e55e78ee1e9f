#!/usr/bin/env python3
import os
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
os.environ.update(OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1")
from dhape import channel  # noqa: E402
from dhape import rundir as rundir_setup  # noqa: E402

CHANNELS = {name: loss for name, (_, loss) in channel.OURS.items()}  # loss target at 8 GHz, dB
DECKS = ["ac", "pulse", "cost"]
MAX_ERROR_PCT = 2.0
MAX_TIME_ERROR_PS = 1.0


def suffix(name):
    """Ours keeps the plain deck, file and figure names, and the others add _short or _long."""
    return "" if name == "ours" else f"_{name}"


def prepare(rundir):
    rundir_setup.prepare(rundir)
    for name in CHANNELS:
        for table in ("dc", "ac", "pulse"):
            path = os.path.join(rundir, f"channel{suffix(name)}_{table}.txt")
            if os.path.exists(path):
                os.remove(path)


def check(rundir, name):
    """Run the decks of one channel and check its pulse against the FFT of its S21; 0 when it passes."""
    end = suffix(name)

    # DECKS
    for deck in DECKS:
        with open(os.path.join(rundir, f"{deck}{end}.log"), "w") as log:
            result = subprocess.run(["ngspice", "-b", os.path.join(ROOT, "channel", f"{deck}{end}.sp")],
                                    cwd=rundir, stdout=log, stderr=subprocess.STDOUT)
        if result.returncode != 0:
            print(f"ngspice exited with {result.returncode} on channel/{deck}{end}.sp, see {rundir}/{deck}{end}.log",
                  file=sys.stderr)
            return 1

    # CHECK AGAINST THE FFT OF S21
    try:
        return channel.main(["--dc", f"channel{end}_dc.txt", "--ac", f"channel{end}_ac.txt",
                             "--pulse", f"channel{end}_pulse.txt", "--log", f"ac{end}.log", "--log", f"pulse{end}.log",
                             "--cost-log", f"cost{end}.log", "--loss-db", str(CHANNELS[name]), "--suffix", end,
                             "--max-error-pct", str(MAX_ERROR_PCT), "--max-time-error-ps", str(MAX_TIME_ERROR_PS)])
    except (OSError, ValueError) as error:
        print(f"channel{end} check could not be made: {error}", file=sys.stderr)
        return 1


def main():
    rundir = os.environ["SIGNOFF_DIR"]
    prepare(rundir)
    os.chdir(rundir)

    # A channel that fails does not stop the others, so one run reports all three.
    failed = [name for name in CHANNELS if check(rundir, name) != 0]
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    if failed:
        print(f"channel bench failed on {', '.join(failed)}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
