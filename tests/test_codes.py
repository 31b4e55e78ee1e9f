import pytest

import code_nets
import codes


def test_bitrev4():
    assert [codes.bitrev4(v) for v in (0, 1, 2, 3, 8, 15)] == [0, 8, 4, 12, 1, 15]


def test_unit_place_fills_segments_in_bit_reversed_order():
    assert codes.unit_place(0) == (0, 0)
    assert codes.unit_place(1) == (8, 0)
    assert codes.unit_place(2) == (4, 0)
    assert codes.unit_place(16) == (0, 1)
    assert codes.unit_place(127) == (15, 7)
    assert codes.unit_place(144) == (0, 9)
    assert codes.unit_place(149) == (10, 9)
    places = {codes.unit_place(u) for u in range(codes.TRIM_UNITS)}
    assert places == {(s, k) for s in range(16) for k in range(9)} | {(s, 9) for s in (0, 8, 4, 12, 2, 10)}
    with pytest.raises(ValueError):
        codes.unit_place(150)


def test_fixed_trim_numbers():
    assert codes.TRIM_UNITS == 150 and codes.TRIM_BASE == 56
    assert codes.BASE_UNITS == 3.5


def test_trim_enables():
    assert sum(codes.trim_enables(0)) == 0
    assert codes.trim_enables(3)[:4] == [1, 1, 1, 0]
    assert sum(codes.trim_enables(127)) == 127
    assert codes.trim_enables(149)[149] == 0
    assert codes.trim_enables(150) == [1] * 150


@pytest.mark.parametrize("code", [-1, 151, 255, 4.5, True])
def test_trim_code_out_of_range(code):
    with pytest.raises(ValueError):
        codes.trim_enables(code)


def test_segment_units():
    assert [codes.segment_units(s, 8) for s in range(16)] == [1, 0] * 8
    assert codes.segment_units(8, 2) == 1 and codes.segment_units(4, 2) == 0
    assert sum(codes.segment_units(s, 100) for s in range(16)) == 100
    assert [codes.segment_units(s, 150) for s in range(16)] == [10 if s in (0, 8, 4, 12, 2, 10) else 9
                                                              for s in range(16)]
    with pytest.raises(ValueError):
        codes.segment_units(16, 5)


def test_weight_enables():
    assert codes.weight_enables(7, 0, 3) == ([1] * 7, [0] * 3, [1] * 3)
    with pytest.raises(ValueError):
        codes.weight_enables(8, 0, 0)
    with pytest.raises(ValueError):
        codes.weight_enables(0, 4, 0)


@pytest.mark.parametrize("deemph", range(8))
def test_post_segment_count(deemph):
    post = codes.post_segments(deemph)
    assert len(post) == 16 and sum(post) == deemph


ROWS = {0: "0000000000000000", 1: "0100000000000000", 2: "0011000000000000", 3: "0100100000010000",
        4: "0000111100000000", 5: "0010000110000110", 6: "0011001111000000", 7: "0101010110101000"}


@pytest.mark.parametrize("deemph", range(8))
def test_post_segments_are_the_rtl_rows(deemph):
    assert codes.post_segments(deemph) == [int(bit) for bit in ROWS[deemph]]


@pytest.mark.parametrize("deemph", range(8))
def test_post_conductance_within_half_a_unit_at_every_code(deemph):
    errors = [codes.post_units_error(deemph, code) for code in range(codes.TRIM_UNITS + 1)]
    assert max(abs(error) for error in errors) <= 0.5
    if deemph:
        assert max(abs(error) for error in errors) == 0.5


def test_post_units_error_known_answer():
    # deemph 1 puts segment 1 (rank 8) on the post tap: it gains its first unit, unit 8, at code 9
    assert codes.post_units_error(1, 8) == pytest.approx(-0.5)
    assert codes.post_units_error(1, 9) == pytest.approx(4.5 - 65 / 16)
    assert codes.post_units_error(1, 0) == 0.0


def test_post_units_error_catches_a_heavy_row():
    # segment 0 first (rank 0) gains units a code ahead of its share
    heavy = [1, 1, 1] + [0] * 13
    worst = max(abs(sum(codes.BASE_UNITS + codes.segment_units(s, c) for s in range(16) if heavy[s])
                    - 3 * (codes.TRIM_BASE + c) / 16) for c in range(151))
    assert worst > 0.5


def test_post_segments_beat_a_contiguous_choice():
    # the first three segments hold ranks 0, 8 and 4, so they gain units early and sag the level
    contiguous = [1, 1, 1] + [0] * 13
    chosen = codes.post_segments(3)
    contiguous_worst = max(abs(codes.level_error_db(contiguous, c)) for c in range(151))
    chosen_worst = max(abs(codes.level_error_db(chosen, c)) for c in range(151))
    assert contiguous_worst > 0.4
    assert chosen_worst < contiguous_worst / 2


def test_level_error_sign():
    # a post segment with an extra unit takes more than its share, so the level drops
    heavy = [1] + [0] * 15
    light = [0] * 15 + [1]
    assert codes.level_error_db(heavy, 1) < 0 < codes.level_error_db(light, 1)


@pytest.mark.parametrize("deemph", [-1, 8])
def test_post_segments_out_of_range(deemph):
    with pytest.raises(ValueError):
        codes.post_segments(deemph)


def test_level_error_garbled_select():
    with pytest.raises(ValueError):
        codes.level_error_db([1, 0, 2] + [0] * 13, 5)
    with pytest.raises(ValueError):
        codes.level_error_db([1] * 15, 5)


# RTL DECODERS AGAINST THE REFERENCE
@pytest.fixture(scope="module")
def rtl():
    sets = [dict(deemph=c % 8, w0=c % 8, w1=c % 4, w2=(c // 4) % 4, zp=c, zn=(c + 75) % 151) for c in range(151)]
    return list(zip(sets, code_nets.decode(sets)))


def test_rtl_trim_decode_over_every_code(rtl):
    assert sorted(values["zp"] for values, _ in rtl) == list(range(151))
    assert sorted(values["zn"] for values, _ in rtl) == list(range(151))
    for values, lines in rtl:
        assert lines["pu"] == codes.trim_enables(values["zp"])
        assert lines["pd"] == codes.trim_enables(values["zn"])


def test_rtl_post_select_over_every_code(rtl):
    for values, lines in rtl:
        assert lines["ps"] == codes.post_segments(values["deemph"])


def test_rtl_weight_decode_over_every_code(rtl):
    for name, top in (("w0", 7), ("w1", 3), ("w2", 3)):
        assert {values[name] for values, _ in rtl} == set(range(top + 1))
    for values, lines in rtl:
        assert (lines["w0e"], lines["w1e"], lines["w2e"]) == codes.weight_enables(values["w0"], values["w1"],
                                                                                   values["w2"])


def test_register_row_rounds_a_half_unit_toward_more_post():
    assert [codes.post_units_error(5, code) for code in (8, 24, 56, 104)] == [0.5] * 4
    assert codes.post_units_error(5, 11) == pytest.approx(-0.4375)

