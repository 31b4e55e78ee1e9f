import re

import pytest

from bench import zcal

STRONGARM = """* made-up comparator for the tests
.subckt helper a y vdd vss
Nh y a vss vss nmos_lvt l=20n nfin=1
.ends
.subckt strongarm inp inn clk leg outp outn vdd vss
Ntail sn clk vss vss nmos_slvt l=20n nfin=8
Nn0 da inp sn vss nmos_slvt l=20n nfin=4
Nn1 da inp sn vss nmos_slvt l=20n
+ nfin=4
Nm0 db inn sn vss nmos_slvt l=20n nfin=4
Np0 ua inp sp vdd pmos_slvt l=20n nfin=4
Nq0 ub inn sp vdd pmos_slvt l=20n nfin=4
Cw_0 da vss 1f
.ends
"""


def delvtrand(text):
    return {line.split()[0]: float(re.search(r"delvtrand=(\S+)", line).group(1))
            for line in text.splitlines() if "delvtrand=" in line}


def test_seeded_strongarm_every_device_and_only_the_strongarm():
    text = zcal.seeded_strongarm(STRONGARM, 3)
    values = delvtrand(text)
    assert sorted(values) == ["Nm0", "Nn0", "Nn1", "Np0", "Nq0", "Ntail"]
    assert ".subckt helper" not in text
    assert "Cw_0 da vss 1f" in text
    assert all(abs(value) < 0.06 for value in values.values())
    assert len(set(values.values())) == 6


def test_seeded_strongarm_repeats_and_seeds_differ():
    assert zcal.seeded_strongarm(STRONGARM, 3) == zcal.seeded_strongarm(STRONGARM, 3)
    assert delvtrand(zcal.seeded_strongarm(STRONGARM, 3)) != delvtrand(zcal.seeded_strongarm(STRONGARM, 4))


def test_seeded_strongarm_shift_on_the_inp_side_only():
    plain = delvtrand(zcal.seeded_strongarm(STRONGARM, 5))
    shifted = delvtrand(zcal.seeded_strongarm(STRONGARM, 5, 0.030, "strongarm_offset"))
    for name in plain:
        expected = 30.0 if name in ("Nn0", "Nn1", "Np0") else 0.0
        assert (shifted[name] - plain[name]) * 1e3 == pytest.approx(expected, abs=1e-3)
    assert ".subckt strongarm_offset inp inn" in zcal.seeded_strongarm(STRONGARM, 5, 0.030, "strongarm_offset")


def test_seeded_strongarm_needs_both_pairs():
    with pytest.raises(SystemExit):
        zcal.seeded_strongarm(STRONGARM.replace("Np0 ua inp", "Np0 ua inn"), 1)
    with pytest.raises(SystemExit):
        zcal.seeded_strongarm(".subckt other a b\n.ends\n", 1)


def test_control_lines_follow_the_logic_ports():
    order = zcal.control_lines()
    assert len(order) == 9 * 32
    assert order[28:32] == ["cmp_clk", "cal_en", "cal_leg", "cal_swap"]
    assert order[32] == "cal_pu31" and order[63] == "cal_pu0"
    assert order[64] == "cal_pu63" and order[159] == "cal_pu96"
    assert order[160] == "cal_pd31" and order[-1] == "cal_pd96"
    named = [net for net in order if net]
    assert len(named) == len(set(named)) == 260


def test_cells_with_replaces_the_strongarm(tmp_path):
    (tmp_path / "cells.spice").write_text('* cells\n.include "/x/pad.sp"\n.include "/x/strongarm.sp"\n')
    text = zcal.cells_with(str(tmp_path), "/run/strongarm_s1.sp")
    assert '.include "/run/strongarm_s1.sp"' in text
    assert "/x/strongarm.sp" not in text and '.include "/x/pad.sp"' in text
    (tmp_path / "cells.spice").write_text('* cells\n.include "/x/pad.sp"\n')
    with pytest.raises(SystemExit):
        zcal.cells_with(str(tmp_path), "/run/strongarm_s1.sp")


def test_stop_time_covers_both_legs():
    assert zcal.stop_ns(2) == pytest.approx(6 + 2 * (28 + 24) + 8)
    assert zcal.stop_ns(8) > 2 * 2 * 7 * 8
