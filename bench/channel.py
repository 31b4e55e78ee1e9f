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

DECKS = ["ac", "pulse", "cost"]
MAX_ERROR_PCT = 2.0
MAX_TIME_ERROR_PS = 1.0


def prepare(rundir):
    rundir_setup.prepare(rundir)
    for name in ("channel_dc.txt", "channel_ac.txt", "channel_pulse.txt"):
        if os.path.exists(os.path.join(rundir, name)):
            os.remove(os.path.join(rundir, name))


def main():
    rundir = os.environ["SIGNOFF_DIR"]
    prepare(rundir)

    # DECKS
    for deck in DECKS:
        with open(os.path.join(rundir, f"{deck}.log"), "w") as log:
            result = subprocess.run(["ngspice", "-b", os.path.join(ROOT, "channel", f"{deck}.sp")], cwd=rundir,
                                    stdout=log, stderr=subprocess.STDOUT)
        if result.returncode != 0:
            print(f"ngspice exited with {result.returncode} on channel/{deck}.sp, see {rundir}/{deck}.log",
                  file=sys.stderr)
            return 1

    # CHECK AGAINST THE FFT OF S21
    os.chdir(rundir)
    status = channel.main(["--dc", "channel_dc.txt", "--ac", "channel_ac.txt", "--pulse", "channel_pulse.txt",
                           "--log", "ac.log", "--log", "pulse.log", "--cost-log", "cost.log",
                           "--max-error-pct", str(MAX_ERROR_PCT), "--max-time-error-ps", str(MAX_TIME_ERROR_PS)])
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
