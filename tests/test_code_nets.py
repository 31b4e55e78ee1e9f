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
    assert len(pins) == 16 + 150 + 150 + 2
    post, pull_up, pull_down = pins[:16], pins[16:166], pins[166:316]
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
    sets = [dict(deemph=c % 8, w0=(c // 8) % 8, w1=c % 4, w2=(c // 4) % 4, zp=c, zn=150 - c) for c in range(151)]
    for values, lines in zip(sets, code_nets.decode(sets)):
        assert lines["pu"] == codes.trim_enables(values["zp"])
        assert lines["pd"] == codes.trim_enables(values["zn"])
        assert lines["ps"] == codes.post_segments(values["deemph"])
        assert (lines["w0e"], lines["w1e"], lines["w2e"]) == codes.weight_enables(values["w0"], values["w1"],
                                                                                   values["w2"])


def test_no_node_is_named_after_a_parameter():
    text = code_nets.wrappers(deemph=7, w0=7, w1=3, w2=3, zp=150, zn=150)
    assert not {"vdd", "rfac", "cfac", "cwire"} & set(text.replace("\n", " ").split())


@pytest.mark.parametrize("values", [dict(deemph=8, w0=0, w1=0, w2=0, zp=0, zn=0),
                                    dict(deemph=0, w0=0, w1=4, w2=0, zp=0, zn=0),
                                    dict(deemph=0, w0=0, w1=0, w2=0, zp=151, zn=0),
                                    dict(deemph=0, w0=0, w1=0, w2=0, zp=0, zn=151),
                                    dict(deemph=0, w0=-1, w1=0, w2=0, zp=0, zn=0)])
def test_code_out_of_range(values):
    with pytest.raises(ValueError):
        code_nets.wrappers(**values)


SET = dict(deemph=1, w0=2, w1=1, w2=0, zp=3, zn=4)
GOOD = ("codes 1 2 1 0 3 4 ps=0000000000000010 pu=" + "0" * 147 + "111 pd=" + "0" * 146 + "1111"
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
    GOOD.replace("pu=00", "pu=0"),                             # pull-up of 149 lines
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


def cells_file(tmp_path, names=("inv", "drv_tap", "drv_trim")):
    path = tmp_path / "cells.spice"
    path.write_text("".join(f'.include "{code_nets.ROOT}/build/cells/{name}.sp"\n' for name in names))
    return str(path)


def merged_weights(text):
    """Cell to list of (nodes, m) of the merged driver's instances."""
    body = text[text.index(".subckt sst_driver_coded"):].splitlines()[1:-1]
    weights = {}
    for line in body:
        words = line.split()
        if words[0][0] == "X":
            cell = next(word for word in words[1:] if word.startswith(("inv", "drv_")))
            cell, m = (cell.split("_m")[0], int(cell.split("_m")[1])) if "_m" in cell else (cell, 1)
        else:
            cell, m = words[0][0], next((int(word[2:]) for word in words if word.startswith("m=")), 1)
        weights.setdefault(cell, []).append((words[1:], m))
    return weights


@pytest.mark.parametrize("values", [dict(deemph=5, w0=0, w1=0, w2=0, zp=42, zn=44),
                                    dict(deemph=0, w0=0, w1=0, w2=0, zp=0, zn=0),
                                    dict(deemph=7, w0=0, w1=0, w2=0, zp=150, zn=3),
                                    dict(deemph=3, w0=0, w1=0, w2=0, zp=149, zn=150)])
def test_merged_driver_keeps_every_unit_and_code(tmp_path, values):
    weights = merged_weights(code_nets.wrappers(**values, cells=cells_file(tmp_path)))
    taps, units = weights["drv_tap"], weights["drv_trim"]
    assert sum(m for _, m in taps) == 16 and sum(m for _, m in units) == 150
    assert sum(m for nodes, m in taps if nodes[4] == "rail_hi") == sum(codes.post_segments(values["deemph"]))
    assert sum(m for nodes, m in units if nodes[2] == "rail_hi") == values["zp"]
    assert sum(m for nodes, m in units if nodes[3] == "rail_hi") == values["zn"]
    assert sum(m for _, m in weights["inv"]) == 4
    assert sum(m for _, m in weights["C"]) == 4 + 32


def test_merged_driver_is_smaller_and_names_no_parameter(tmp_path):
    text = code_nets.wrappers(deemph=5, w0=0, w1=0, w2=0, zp=42, zn=44, cells=cells_file(tmp_path))
    body = text[text.index(".subckt sst_driver_coded"):]
    assert sum(line.startswith("X") for line in body.splitlines()) < 40
    assert not {"vdd", "rfac", "cfac", "cwire"} & set(" ".join(body.splitlines()[1:]).split())


def test_scaled_cell_multiplies_every_device(tmp_path):
    cell = tmp_path / "leaf.sp"
    cell.write_text(".subckt leaf a b vdd\nN1 a b vdd vdd pmos_lvt l=20n nfin=2\nR1 a b 100 m=2\n"
                    "C1 a vdd 1f\n.ends\n")
    lines = code_nets.scaled_cell(str(cell), "leaf", 3)
    assert lines[0].startswith(".subckt leaf_m3 a b vdd")
    assert lines[1].endswith("nfin=2 m=3") and lines[2].endswith("100 m=6") and lines[3].endswith("1f m=3")


@pytest.mark.parametrize("body", ["X1 a b inner\n", "N1 a b vdd vdd pmos_lvt l=20n nfin=2\n"])
def test_scaled_cell_refuses_a_hierarchy_or_a_missing_end(tmp_path, body):
    cell = tmp_path / "leaf.sp"
    cell.write_text(".subckt leaf a b vdd\n" + body)
    with pytest.raises(RuntimeError):
        code_nets.scaled_cell(str(cell), "leaf", 2)


def test_merged_driver_without_a_cell_netlist_fails(tmp_path):
    with pytest.raises(RuntimeError, match="drv_trim|Xunit"):
        code_nets.wrappers(**SET, cells=cells_file(tmp_path, names=("inv", "drv_tap")))


def test_merged_driver_has_one_copy_per_class_with_m_on_every_device(tmp_path):
    # the decoder's lines for deemph 5 and codes 46 and 49, from the reference so that no RTL run is needed
    lines = {"ps": codes.post_segments(5), "pu": codes.trim_enables(46), "pd": codes.trim_enables(49)}
    text = "\n".join(code_nets.merged_driver(lines, cells_file(tmp_path)))
    body = text[text.index(".subckt sst_driver_coded"):].splitlines()[1:-1]
    units = [line.split() for line in body if line.split()[-1].startswith("drv_trim")]
    nodes = [tuple(words[1:-1]) for words in units]
    assert len(nodes) == len(set(nodes))
    total = 0
    for words in units:
        cell = words[-1]
        m = int(cell.split("_m")[1]) if "_m" in cell else 1
        total += m
        if m > 1:
            copy = text[text.index(f".subckt {cell} "):]
            devices = copy[:copy.index(".ends")].splitlines()[1:]
            assert devices and all(line.split()[-1] == f"m={m}" for line in devices)
    assert total == 150
    assert sum(1 for words in units if words[3] == "rail_hi") < sum(1 for words in units)
