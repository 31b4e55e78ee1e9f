import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))

import lane  # noqa: E402
from dhape import prbs  # noqa: E402

UI = lane.UI
PS = 1e-12
ARRIVAL = 90            # UI index of the first PRBS bit at the far end
OFFSET = 20 * PS        # bit boundaries sit this far after each multiple of the UI
EDGE_MIDDLE = 5 * PS    # crossing of a 10 ps linear edge after its boundary
CURRENTS = {"i(vclk)": 1e-3, "i(vbuf)": 0.5e-3, "i(vser)": 0.25e-3, "i(vpe)": 2e-3, "i(vdrv)": 4e-3}


def far_end(bits, step=0.5 * PS, stop=17.6e-9, swing=0.1, edge=10 * PS):
    """NRZ at the far end: slot k holds bits[k] from OFFSET + k*UI, with linear edges."""
    time = np.arange(0.0, stop + step / 2, step)
    slots = np.clip(np.floor((time - OFFSET) / UI).astype(int), 0, len(bits) - 1)
    level = np.where(np.asarray(bits)[slots] > 0, swing, -swing)
    kernel = np.ones(int(edge / step)) / int(edge / step)
    return time, np.convolve(np.pad(level, (len(kernel), 0), mode="edge"), kernel, mode="valid")[:len(time)]


def write_run(folder, vdiff_time, vdiff):
    names = ["vdiff", *CURRENTS]
    columns = []
    for name in names:
        values = vdiff if name == "vdiff" else np.full_like(vdiff, -CURRENTS[name])
        columns += [vdiff_time, values]
    with open(folder / "lane.txt", "w") as handle:
        handle.write(" ".join(f"time {name}" for name in names) + "\n")
        np.savetxt(handle, np.column_stack(columns), fmt="%.10e")
    return str(folder)


def stream(count=300):
    return [0] * ARRIVAL + prbs.bits(count - ARRIVAL)


def test_clean_stream(tmp_path):
    figures, _ = lane.measure_lane(write_run(tmp_path, *far_end(stream())), 0.7)
    assert figures["errors"] == 0
    assert figures["first_checked_bit"] == ARRIVAL
    assert figures["bits_checked"] == pytest.approx(280 - 1 - ARRIVAL, abs=2)
    assert figures["eye_width_ui"] == pytest.approx(1.0, abs=0.01)
    assert figures["eye_height_mv"] == pytest.approx(200.0, rel=1e-3)
    energy_fj = figures["energy_pj_per_bit"] * 1e3
    assert energy_fj == pytest.approx(0.7 * sum(CURRENTS.values()) * UI * 1e15, rel=1e-3)


def test_one_flipped_bit(tmp_path):
    bits = stream()
    bits[ARRIVAL + 100] ^= 1
    figures, _ = lane.measure_lane(write_run(tmp_path, *far_end(bits)), 0.7)
    assert figures["errors"] == 1
    assert figures["first_checked_bit"] == ARRIVAL


def test_later_arrival_moves_the_first_checked_bit(tmp_path):
    bits = [0] * 7 + stream()
    figures, _ = lane.measure_lane(write_run(tmp_path, *far_end(bits)), 0.7)
    assert figures["first_checked_bit"] == ARRIVAL + 7
    assert figures["errors"] == 0


def test_inverted_stream_is_all_wrong(tmp_path):
    bits = [1 - bit for bit in stream()]
    figures, _ = lane.measure_lane(write_run(tmp_path, *far_end(bits)), 0.7)
    assert figures["errors"] == figures["bits_checked"]


def test_short_or_missing_run_fails(tmp_path):
    time, vdiff = far_end(stream(), stop=10e-9)
    with pytest.raises(SystemExit):
        lane.measure_lane(write_run(tmp_path, time, vdiff), 0.7)
    with pytest.raises(FileNotFoundError):
        lane.measure_lane(str(tmp_path / "none"), 0.7)


def test_a_lane_that_stops_still_prints_its_cpu(tmp_path, monkeypatch, capsys):
    import lane

    def stop(*args):
        raise SystemExit("2:1 stage run: 31 transitions without a clean crossing")
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_VDD", "0.665"), ("SIGNOFF_CFAC", "1.2"),
                        ("SIGNOFF_CWIRE", "3e-16"), ("SIGNOFF_HEADER", str(tmp_path / "h")),
                        ("SIGNOFF_NETLIST", str(tmp_path / "n"))):
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(lane.model, "part", stop)
    with pytest.raises(SystemExit):
        lane.main()
    printed = capsys.readouterr().out.splitlines()
    assert len(printed) == 1 and printed[0].startswith("cpu_s = ")


def far_end_shifted(bits, shifts, step=0.5 * PS, stop=17.6e-9, swing=0.1, edge=10 * PS):
    """As far_end, with the boundary before slot k moved by shifts[k]."""
    time = np.arange(0.0, stop + step / 2, step)
    boundaries = OFFSET + UI * np.arange(len(bits)) + np.asarray(shifts)
    slots = np.clip(np.searchsorted(boundaries, time, side="right") - 1, 0, len(bits) - 1)
    level = np.where(np.asarray(bits)[slots] > 0, swing, -swing)
    kernel = np.ones(int(edge / step)) / int(edge / step)
    return time, np.convolve(np.pad(level, (len(kernel), 0), mode="edge"), kernel, mode="valid")[:len(time)]


def first_transition(bits):
    return next(k for k in range(ARRIVAL, len(bits)) if bits[k] != bits[k - 1])


@pytest.mark.parametrize("shift", [6 * PS, -6 * PS])
def test_window_opens_after_the_start_up(tmp_path, shift):
    bits = stream()
    last_late = ARRIVAL + 40
    shifts = np.zeros(len(bits))
    shifts[ARRIVAL:last_late + 1] = shift
    figures, view = lane.measure_lane(write_run(tmp_path, *far_end_shifted(bits, shifts)), 0.7)
    last_out = max(k for k in range(ARRIVAL, last_late + 1) if bits[k] != bits[k - 1])
    assert view[3] == pytest.approx(OFFSET + EDGE_MIDDLE + shift + (last_out + 0.5) * UI, abs=1 * PS)
    assert figures["eye_width_ui"] == pytest.approx(1.0, abs=0.01)
    assert figures["eye_width_last_period_ui"] == pytest.approx(1.0, abs=0.01)
    assert figures["settle_crossings_out"] >= 10
    assert figures["errors"] == 0
    assert figures["eye_window_bits"] >= 127


def test_clean_stream_opens_sixteen_bits_after_the_first_transition(tmp_path):
    bits = stream()
    figures, view = lane.measure_lane(write_run(tmp_path, *far_end(bits)), 0.7)
    first = first_transition(bits)
    assert view[3] == pytest.approx(OFFSET + EDGE_MIDDLE + (first + 16.5) * UI, abs=1 * PS)
    assert figures["settle_ui"] == pytest.approx(16.5, abs=0.05)
    assert figures["settle_crossings_out"] == 0


def test_a_start_up_up_to_the_last_period_leaves_that_period(tmp_path):
    bits = stream()
    shifts = np.zeros(len(bits))
    shifts[ARRIVAL:150] = 6 * PS
    figures, _ = lane.measure_lane(write_run(tmp_path, *far_end_shifted(bits, shifts)), 0.7)
    assert 127 <= figures["eye_window_bits"] <= 135
    assert figures["eye_width_ui"] == pytest.approx(1.0, abs=0.01)
