import code_nets
import codes


def wrapper_lines(**values):
    text = code_nets.wrappers(**values)
    joined = text.replace("\n+ ", " ")
    return {line.split()[-1]: line.split() for line in joined.splitlines() if line.startswith("X1 ")}


def test_driver_pins_follow_the_codes():
    words = wrapper_lines(deemph=5, w0=0, w1=0, w2=0, zp=39, zn=70)["sst_driver"]
    pins = words[7:-1]
    assert len(pins) == 16 + 128 + 128 + 2
    post, pull_up, pull_down = pins[:16], pins[16:144], pins[144:272]
    assert [pin == "rail_hi" for pin in post] == [bool(bit) for bit in codes.post_segments(5)]
    assert pull_up.count("rail_hi") == 39 and pull_up[38] == "rail_hi" and pull_up[39] == "rail_lo"
    assert pull_down.count("rail_hi") == 70
    assert pins[-2:] == ["rail_hi", "rail_lo"]


def test_weights_are_thermometer_units():
    words = wrapper_lines(deemph=0, w0=3, w1=0, w2=2, zp=0, zn=0)["ser2to1_pe"]
    units = words[5:18]
    assert units[:7] == ["rail_hi"] * 3 + ["rail_lo"] * 4
    assert units[7:10] == ["rail_lo"] * 3
    assert units[10:13] == ["rail_hi"] * 2 + ["rail_lo"]


def test_no_node_is_named_after_a_parameter():
    text = code_nets.wrappers(deemph=7, w0=7, w1=3, w2=3, zp=127, zn=127)
    assert not {"vdd", "rfac", "cfac", "cwire"} & set(text.replace("\n", " ").split())
