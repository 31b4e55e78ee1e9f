import pytest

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
    assert pull_down.count("rail_hi") == 70 and pull_down[69] == "rail_hi" and pull_down[70] == "rail_lo"
    assert pins[-2:] == ["rail_hi", "rail_lo"]


def test_weights_are_thermometer_units():
    words = wrapper_lines(deemph=0, w0=3, w1=0, w2=2, zp=0, zn=0)["ser2to1_pe"]
    units = words[5:18]
    assert units[:7] == ["rail_hi"] * 3 + ["rail_lo"] * 4
    assert units[7:10] == ["rail_lo"] * 3
    assert units[10:13] == ["rail_hi"] * 2 + ["rail_lo"]


def test_every_code_through_the_wrappers_matches_the_reference():
    sets = [dict(deemph=c % 8, w0=(c // 8) % 8, w1=c % 4, w2=(c // 4) % 4, zp=c, zn=127 - c) for c in range(128)]
    for values, lines in zip(sets, code_nets.decode(sets)):
        assert lines["pu"] == codes.trim_enables(values["zp"])
        assert lines["pd"] == codes.trim_enables(values["zn"])
        assert lines["ps"] == codes.post_segments(values["deemph"])
        assert (lines["w0e"], lines["w1e"], lines["w2e"]) == codes.weight_enables(values["w0"], values["w1"],
                                                                                   values["w2"])


def test_no_node_is_named_after_a_parameter():
    text = code_nets.wrappers(deemph=7, w0=7, w1=3, w2=3, zp=127, zn=127)
    assert not {"vdd", "rfac", "cfac", "cwire"} & set(text.replace("\n", " ").split())


@pytest.mark.parametrize("values", [dict(deemph=8, w0=0, w1=0, w2=0, zp=0, zn=0),
                                    dict(deemph=0, w0=0, w1=4, w2=0, zp=0, zn=0),
                                    dict(deemph=0, w0=0, w1=0, w2=0, zp=128, zn=0),
                                    dict(deemph=0, w0=-1, w1=0, w2=0, zp=0, zn=0)])
def test_code_out_of_range(values):
    with pytest.raises(ValueError):
        code_nets.wrappers(**values)


SET = dict(deemph=1, w0=2, w1=1, w2=0, zp=3, zn=4)
GOOD = ("codes 1 2 1 0 3 4 ps=0000000000000010 pu=" + "0" * 125 + "111 pd=" + "0" * 124 + "1111"
        " w0e=0000011 w1e=001 w2e=000\nend of codes\n")


def test_parse_reads_index_zero_last_on_the_line():
    lines = code_nets.parse(GOOD, [SET])[0]
    assert lines["ps"][1] == 1 and sum(lines["ps"]) == 1
    assert lines["pu"][:4] == [1, 1, 1, 0] and sum(lines["pd"]) == 4
    assert lines["w0e"] == [1, 1, 0, 0, 0, 0, 0]


@pytest.mark.parametrize("text", [
    GOOD.replace("end of codes\n", ""),                        # run cut short
    GOOD.replace("w1e=001", "w1e=0x1"),                        # unknown line
    GOOD.replace("ps=0000000000000010", "ps=000000000000010"),  # short field
    GOOD.replace("w2e=000", "w2e=000 extra"),                  # trailing garbage
    GOOD.replace("codes 1 2 1 0 3 4", "codes 1 2 1 0 3 5"),    # another code set
    "end of codes\n",                                          # no line at all
])
def test_parse_garbled_output_fails(text):
    with pytest.raises(RuntimeError):
        code_nets.parse(text, [SET])


def test_failed_compile_fails(monkeypatch):
    monkeypatch.setattr(code_nets, "SOURCES", code_nets.SOURCES + ["rtl/nothing_here.sv"])
    with pytest.raises(RuntimeError, match="iverilog"):
        code_nets.wrappers(**SET)


def test_missing_simulator_fails(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(FileNotFoundError):
        code_nets.wrappers(**SET)
