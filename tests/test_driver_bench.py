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
    ties = line[7:7 + 16 + 300]
    assert line[7 + 16 + 300:] == ["vdrv", "vss", "sst_driver"]
    assert ties[4] == "vdrv" and ties.count("vdrv") == 1 + 2 + 2
    assert ties[16:18] == ["vdrv", "vdrv"] and ties[18] == "vss"
    assert ties[16 + 150:16 + 152] == ["vdrv", "vdrv"] and ties[16 + 152] == "vss"
    top = driver_tran.instance(150, post, driver_tran.INPUTS).split()[7:7 + 16 + 300]
    assert top[16:].count("vdrv") == 300
    with pytest.raises(ValueError):
        driver_tran.instance(151, post, driver_tran.INPUTS)


def ac_log(one, zero, inputs=4):
    """ngspice output of the pad and input capacitance deck: (padp, padn) in farad for each data state."""
    text = []
    for state, (p, n) in (("one", one), ("zero", zero)):
        text += [f"@ state={state} kind=pad", f"imag(1/v(padp))/5.026548e+10 = {p}",
                 f"imag(1/v(padn))/5.026548e+10 = {n}", "Doing analysis at TEMP = 125.000000"]
        for name in driver_tran.INPUTS[:inputs]:
            text += [f"@ state={state} kind=input name={name}", f"-imag(i(v{name}))/5.026548e+10 = 1.0e-15"]
    return "\n".join(text) + "\n"


def test_capacitances_per_pad_in_both_orders():
    for one, zero in (((1.089e-13, 1.021e-13), (1.050e-13, 1.100e-13)),
                      ((1.050e-13, 1.100e-13), (1.089e-13, 1.021e-13))):
        found = driver_tran.capacitances(ac_log(one, zero))
        assert found["pad_cap_padp_ff"] == pytest.approx(108.9)
        assert found["pad_cap_padn_ff"] == pytest.approx(110.0)
        assert found["pad_cap_max_ff"] == pytest.approx(110.0)
        assert found["input_cap_max_ff"] == pytest.approx(1.0)


def test_capacitances_missing_points_fail():
    with pytest.raises(ValueError):
        driver_tran.capacitances(ac_log((1.0e-13, 1.0e-13), (1.0e-13, 1.0e-13), inputs=3))
    with pytest.raises(ValueError):
        driver_tran.capacitances("no marks\n")
