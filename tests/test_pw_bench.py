import os

import pytest

from bench import pw

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_own_seed_is_read_before_the_header():
    lines = [line.split() for line in open(os.path.join(ROOT, "bench", "pw.sp"))]
    includes = [words[1] for words in lines if words[:1] == [".include"]]
    assert includes.index("seed.spice") < includes.index("header.spice")


def test_mismatch_copies_draw_on_every_stage_device(tmp_path):
    cells = []
    for name in pw.MISMATCH_CELLS:
        path = tmp_path / f"{name}.sp"
        path.write_text(f".subckt {name} a y vdd vss np=1\nNp y a vdd vdd pmos_rvt l=20n nfin={{np}}\n"
                        f"Cw_0 y vss {{cwire*cfac}}\n.ends\n")
        cells.append(f'.include "{path}"')
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join(cells) + "\n")
    text = pw.mismatch_copies(str(netlist))
    assert text.count("delvtrand={agauss(0,0.01,1)}") == len(pw.MISMATCH_CELLS)
    assert "Cw_0 y vss {cwire*cfac} delvtrand" not in text
    stage = [line for line in text.splitlines() if line.startswith(("x", ".subckt ser2to1_pe"))]
    assert stage[0].startswith(".subckt ser2to1_pe_mismatch ")
    for line in stage[1:]:
        cell = [word for word in line.split(" $ ")[0].split() if "=" not in word][-1]
        assert cell.endswith("_mismatch"), line


def test_mismatch_copies_fail_on_a_missing_cell(tmp_path):
    path = tmp_path / "inv.sp"
    path.write_text(".subckt inv a y vdd vss\n.ends\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f'.include "{path}"\n')
    with pytest.raises(SystemExit):
        pw.mismatch_copies(str(netlist))
