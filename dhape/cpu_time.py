import os
import resource
import subprocess
import threading

# A bench that runs a program on a thread of its own reaps it with run_aside, which sets its CPU apart, so
# that the marks of the bench's main thread (own) count only the main thread's programs, whenever the
# other finishes. The lock makes each reap and its sum one step for a reader.
_LOCK = threading.Lock()
_ASIDE = [0.0]


def _children():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def total():
    """CPU seconds of every program this process has run and waited for."""
    return _children()


def own():
    """CPU seconds of the programs this process has waited for, less those reaped by run_aside."""
    with _LOCK:
        return _children() - _ASIDE[0]


def run_aside(args, cwd, log):
    """Runs args in cwd with its output in log and waits for it. Returns its exit code and CPU seconds,
    which own() leaves out from then on."""
    with open(log, "w") as handle:
        process = subprocess.Popen(args, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT)
    try:
        os.waitid(os.P_PID, process.pid, os.WEXITED | os.WNOWAIT)
    except BaseException:
        process.kill()
        raise
    finally:
        with _LOCK:
            _, status, usage = os.wait4(process.pid, 0)
            seconds = usage.ru_utime + usage.ru_stime
            _ASIDE[0] += seconds
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, seconds
