import os

import pytest

from dhape import rundir


def test_prepare_links_the_corner_and_writes_the_init(tmp_path, monkeypatch):
    header, netlist = tmp_path / "h.spice", tmp_path / "n.spice"
    header.write_text("* tt\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("PDK_ROOT", "/kit")
    run = tmp_path / "run"
    run.mkdir()
    rundir.prepare(str(run))
    assert os.readlink(run / "header.spice") == str(header)
    assert os.readlink(run / "cells.spice") == str(netlist)
    init = (run / ".spiceinit").read_text().splitlines()
    assert "set num_threads=1" in init
    assert init[-1] == "osdi /kit/asap7/models/osdi/bsimcmg.osdi"


def test_prepare_needs_the_corner(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(KeyError):
        rundir.prepare(str(tmp_path))


def test_levels_are_included_in_order(tmp_path):
    root = tmp_path / "root"
    (root / "spice").mkdir(parents=True)
    for name in ("b.sp", "a.sp"):
        (root / "spice" / name).write_text("* level\n")
    rundir.write_levels(str(tmp_path), ["spice/b.sp", "spice/a.sp"], str(root))
    lines = (tmp_path / "levels.spice").read_text().splitlines()
    assert lines == [f'.include "{root}/spice/b.sp"', f'.include "{root}/spice/a.sp"']


def test_a_missing_level_stops(tmp_path):
    with pytest.raises(SystemExit):
        rundir.write_levels(str(tmp_path), ["spice/none.sp"], str(tmp_path))
