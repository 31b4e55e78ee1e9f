import math

import pytest

from bench import rl

FREQUENCY = 8e9
OMEGA = 2 * math.pi * FREQUENCY


def balanced(resistance, capacitance):
    """Zdd of two equal sides, each a resistance and a capacitance to ground."""
    return 2 / (1 / resistance + 1j * OMEGA * capacitance)


# RETURN LOSS

def test_return_loss_known_answers():
    # Zdd of 300 and 33.3 ohm reflect 0.5 with opposite signs; a 50 ohm reference would give 2.9 dB
    assert rl.sdd11(300.0) == pytest.approx(0.5)
    assert rl.sdd11(100.0 / 3) == pytest.approx(-0.5)
    assert rl.return_loss_db(300.0) == pytest.approx(6.0206, abs=1e-4)
    assert rl.return_loss_db(100.0 / 3) == pytest.approx(6.0206, abs=1e-4)
    assert rl.return_loss_db(150.0) == pytest.approx(13.979, abs=1e-3)
    assert rl.return_loss_db(100.0) == math.inf


def test_return_loss_of_the_pad_budget():
    # 53.7 ohm a side with 111 fF of driver and 180 fF of pad gives 9.0 dB, and 50 ohm with 240 fF 10.8 dB
    assert rl.return_loss_db(balanced(53.7, 291e-15)) == pytest.approx(8.98, abs=0.02)
    assert rl.return_loss_db(balanced(50.0, 240e-15)) == pytest.approx(10.79, abs=0.02)


def test_return_loss_refuses_an_active_port():
    with pytest.raises(ValueError):
        rl.return_loss_db(-40.0 + 5j)


# RECEIVER TAKEN OUT

def test_receiver_comes_out_in_parallel():
    assert rl.driver_zdd(50.0) == pytest.approx(100.0)
    driver = balanced(60.0, 150e-15)
    total = 1 / (1 / driver + 1 / 100.0)
    assert rl.driver_zdd(total) == pytest.approx(driver)


def test_receiver_alone_or_no_load_fails():
    with pytest.raises(ValueError):
        rl.driver_zdd(100.0)
    with pytest.raises(ValueError):
        rl.driver_zdd(50.0, load=0.0)


# SOURCE RESISTANCE AND CAPACITANCE

def test_source_resistance_and_capacitance_of_each_side():
    zdd = balanced(76.0, 291e-15)
    assert rl.source_resistance(zdd) == pytest.approx(76.0)
    assert rl.side_capacitance(zdd, FREQUENCY) == pytest.approx(291e-15)
    assert rl.side_capacitance(zdd, FREQUENCY, pad=180e-15) == pytest.approx(111e-15)


def test_inductive_port_gives_negative_capacitance():
    zdd = 2 / (1 / 50.0 + 1 / (1j * OMEGA * 1e-9))
    assert rl.side_capacitance(zdd, FREQUENCY) < 0


def test_source_resistance_refuses_no_conductance():
    with pytest.raises(ValueError):
        rl.source_resistance(-100.0 + 0j)
    with pytest.raises(ValueError):
        rl.side_capacitance(100.0, 0.0)


# WORST STATE

@pytest.mark.parametrize("order", [1, -1])
def test_worst_state_in_both_orders(order):
    losses = {(1, 0): 8.98, (1, 1): 7.14, (0, 1): 8.97, (0, 0): 7.15}
    items = list(losses.items())[::order]
    assert rl.worst(dict(items)) == ((1, 1), 7.14)


def test_worst_needs_states():
    with pytest.raises(ValueError):
        rl.worst({})


# TRIM CODES

def legs(codes, unit=5100.0, base=56):
    return {code: unit / (base + code) for code in codes}


def test_predicted_code_on_a_conductance_line():
    table = legs([20, 120], unit=6550.0)
    assert rl.predicted(table, 50.0) == 75
    assert rl.predicted(table, 45.0) == 90
    assert rl.predicted(table, 55.0) == 63


def test_predicted_code_stops_at_the_trim_ends():
    table = legs([20, 120], unit=6550.0)
    assert rl.predicted(table, 20.0) == 150
    assert rl.predicted(table, 200.0) == 0
    assert rl.unmeasured_neighbours(legs([150], unit=6550.0), 20.0) == {149}


def test_predicted_code_refuses_falling_conductance():
    with pytest.raises(ValueError):
        rl.predicted({24: 40.0, 104: 60.0}, 50.0)
    with pytest.raises(ValueError):
        rl.predicted({24: 40.0}, 50.0)


def test_nearest_and_its_unmeasured_neighbours():
    table = legs([74, 75, 76], unit=6550.0)
    assert rl.nearest(table, 50.0) == 75
    assert rl.unmeasured_neighbours(table, 50.0) == set()
    edge = legs([75, 76], unit=6550.0)
    assert rl.unmeasured_neighbours(edge, 50.0) == {74}
    with pytest.raises(ValueError):
        rl.nearest({}, 50.0)


# LOG READING

def log(points, drop=None, garble=None):
    lines = []
    for index, (zdd, pad) in enumerate(points):
        if index == drop:
            continue
        lines.append(f"@ point={index}")
        real = "abc" if index == garble else f"{zdd.real:.10e}"
        lines += [f"real(v(padp)-v(padn)) = {real}", f"imag(v(padp)-v(padn)) = {zdd.imag:.10e}",
                  f"real(v(padref)) = {pad.real:.10e}", f"imag(v(padref)) = {pad.imag:.10e}"]
    return "\n".join(lines) + "\n"


CHOSEN = {"cal": (71, 71, 50.1, 50.0), "45": (86, 86, 45.1, 45.0), "55": (59, 59, 55.0, 54.9)}


def fake_points(transition, steady):
    pad = 1 / (1j * OMEGA * 180e-15)
    points = []
    for _, state in rl.schedule(CHOSEN):
        driver = transition if state[0] != state[1] else steady
        points.append((1 / (1 / driver + 1 / 100.0), pad))
    return points


def test_figures_from_a_log():
    text = log(fake_points(balanced(53.7, 291e-15), balanced(76.0, 291e-15)))
    found = rl.figures(rl.read_points(text, CHOSEN), CHOSEN)
    assert found["sdd11_db"] == pytest.approx(rl.return_loss_db(balanced(76.0, 291e-15)))
    assert found["sdd11_d10_db"] == pytest.approx(8.98, abs=0.02)
    assert (found["worst_d0"], found["worst_d1"]) in ((1, 1), (0, 0))
    assert found["r_source_d10_ohm"] == pytest.approx(53.7)
    assert found["r_source_d11_ohm"] == pytest.approx(76.0)
    assert found["pad_cap_ff"] == pytest.approx(111.0)
    assert found["pad_cell_ff"] == pytest.approx(180.0)
    assert found["code_up_45"] == 86


@pytest.mark.parametrize("change", [{"drop": 5}, {"garble": 2}])
def test_missing_or_garbled_point_fails(change):
    text = log(fake_points(balanced(53.7, 291e-15), balanced(76.0, 291e-15)), **change)
    with pytest.raises(ValueError):
        rl.read_points(text, CHOSEN)


def test_empty_log_fails():
    with pytest.raises(ValueError):
        rl.read_points("ngspice done\n", CHOSEN)


# DECK

def test_deck_visits_every_point_once_with_the_register_code():
    text = rl.deck(0.665, CHOSEN, rl.driver_dc.RECIPES[0])
    assert text.count("ac lin 1 8e+09 8e+09") == 12
    assert [f"@ point={i}" in text for i in range(12)] == [True] * 12
    assert "Iacn padn 0 dc 0 ac 1" in text and "Iacp 0 padp dc 0 ac 1" in text
    post = rl.codes.post_segments(5)
    for segment in range(16):
        assert f"Vps{segment} ps{segment} 0 {0.665 if post[segment] else 0:g}" in text
