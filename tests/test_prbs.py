import numpy as np
import pytest

from dhape import prbs


def test_first_bits_from_all_ones():
    # stepped by hand from 7'h7f: six zeros, then the 1 that the two top state bits release
    expected = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0]
    assert prbs.bits(16) == expected


def test_recurrence_and_period():
    stream = np.array(prbs.bits(3 * prbs.PERIOD))
    assert np.array_equal(stream[7:], stream[1:-6] ^ stream[:-7])
    assert np.array_equal(stream[:prbs.PERIOD], stream[prbs.PERIOD:2 * prbs.PERIOD])
    for shift in range(1, prbs.PERIOD):
        assert not np.array_equal(stream[:prbs.PERIOD], stream[shift:shift + prbs.PERIOD])
    assert stream[:prbs.PERIOD].sum() == 64


def test_state_argument():
    assert prbs.bits(5, state=0x01) == [0, 0, 0, 0, 0]
    assert prbs.bits(7, state=0x40) == [1, 0, 0, 0, 0, 0, 1]
    assert prbs.bits(40) == prbs.bits(40, state=0x7F)


def test_words_first_bit_in_bit_zero():
    words = prbs.words16(3)
    assert words[0] == 0x3040
    stream = prbs.bits(48)
    for index, word in enumerate(words):
        assert 0 <= word < 1 << 16
        assert [(word >> k) & 1 for k in range(16)] == stream[16 * index:16 * index + 16]


@pytest.mark.parametrize("state", [0, 0x80, -1])
def test_bad_state(state):
    with pytest.raises(ValueError):
        prbs.bits(8, state=state)


def test_negative_count():
    with pytest.raises(ValueError):
        prbs.bits(-1)


def test_prbs7_period_and_balance():
    bits = prbs.bits(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    runs = "".join(map(str, bits[:127] * 2))
    assert "1" * 7 in runs and "1" * 8 not in runs
    assert "0" * 6 in runs and "0" * 7 not in runs
