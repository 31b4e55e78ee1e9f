import sys
import threading

import pytest

from dhape import cpu_time

BUSY = [sys.executable, "-c", "sum(range(2 * 10**7))"]


def test_run_aside_counts_in_total_and_not_in_own(tmp_path):
    own, total = cpu_time.own(), cpu_time.total()
    code, seconds = cpu_time.run_aside(BUSY, str(tmp_path), str(tmp_path / "busy.log"))
    assert code == 0 and seconds > 0.05
    assert cpu_time.total() - total == pytest.approx(seconds, abs=0.02)
    assert cpu_time.own() - own == pytest.approx(0.0, abs=0.02)


def test_run_aside_from_a_thread_leaves_the_main_threads_marks_alone(tmp_path):
    own = cpu_time.own()
    found = {}
    worker = threading.Thread(target=lambda: found.update(
        result=cpu_time.run_aside(BUSY, str(tmp_path), str(tmp_path / "busy.log"))))
    worker.start()
    worker.join()
    assert found["result"][1] > 0.05
    assert cpu_time.own() - own == pytest.approx(0.0, abs=0.02)


def test_run_aside_returns_the_exit_code_and_writes_the_log(tmp_path):
    code, _ = cpu_time.run_aside([sys.executable, "-c", "print('seen'); raise SystemExit(3)"], str(tmp_path),
                                 str(tmp_path / "exit.log"))
    assert code == 3
    assert (tmp_path / "exit.log").read_text().strip() == "seen"


def test_run_aside_of_a_missing_program_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        cpu_time.run_aside(["no-such-program-here"], str(tmp_path), str(tmp_path / "none.log"))
