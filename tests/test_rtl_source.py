import os
import subprocess

import pytest

from dhape import prbs

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["rtl/prbs7_gen.sv", "rtl/ser16to8.sv", "rtl/lane_source.sv", "tests/cases/tb_lane_source.sv"]


def serial_stream(tmp_path):
    binary = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *[os.path.join(ROOT, s) for s in SOURCES]],
                   check=True)
    output = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
    bits = []
    for line in output.split():
        if set(line) <= {"0", "1"} and len(line) == 8:
            bits += [int(bit) for bit in reversed(line)]  # data[0] goes out first
    return bits


def test_serial_stream_is_prbs7(tmp_path):
    stream = serial_stream(tmp_path)
    reference = prbs.bits(300)
    start = next(i for i in range(len(stream)) if stream[i:i + 40] == reference[:40])
    assert stream[start:start + 300] == reference[:len(stream) - start][:300]
    assert len(stream) - start >= 254


def test_serial_stream_not_bit_reversed(tmp_path):
    stream = serial_stream(tmp_path)
    reference = prbs.bits(200)
    reversed_bytes = []
    for i in range(0, len(stream), 8):
        reversed_bytes += stream[i:i + 8][::-1]
    assert all(reversed_bytes[i:i + 40] != reference[:40] for i in range(len(reversed_bytes) - 40))
