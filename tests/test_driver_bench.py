import pytest

from bench import driver_tran


def test_pwl_edges_follow_the_levels():
    text = driver_tran.pwl([0, 1, 1, 0], 0.7)
    assert text == "pwl(0.000p 0 62.500p 0 82.500p 0.7 187.500p 0.7 207.500p 0)"


def test_instance_ties_codes():
    post = [0] * 16
    post[4] = 1
    line = driver_tran.instance(2, post, driver_tran.INPUTS).split()
    assert line[1:5] == ["main", "mainb", "post", "postb"]
    ties = line[7:7 + 16 + 256]
    assert ties[4] == "vdrv" and ties.count("vdrv") == 1 + 2 + 2
    assert ties[16:18] == ["vdrv", "vdrv"] and ties[18] == "vss"
    assert ties[16 + 128:16 + 130] == ["vdrv", "vdrv"]
    with pytest.raises(ValueError):
        driver_tran.instance(128, post, driver_tran.INPUTS)
