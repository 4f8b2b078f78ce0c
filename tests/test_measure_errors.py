import numpy as np
import pytest

from measure import MeasureError
from measure.errors import bank_errors, bank_symbols, count_errors, interleave, logic_bits
from measure.prbs import PERIOD, pattern

GRAY_BITS = {-3: (0, 0), -1: (0, 1), 1: (1, 1), 3: (1, 0)}


def stream(start, count):
    sent = pattern()
    return sent[(np.arange(count) + start) % PERIOD]


def words(symbols):
    """Rows d7 ... d0 with the oldest symbol in d1:d0 and the msb of each pair higher."""
    rows = []
    for group in np.reshape(symbols, (-1, 4)):
        bits = []
        for symbol in group[::-1]:
            bits += GRAY_BITS[int(symbol)]
        rows.append(bits)
    return np.array(rows)


def test_clean_stream_any_rotation():
    assert count_errors(stream(37, 2 * PERIOD), pattern()) == (0, 2 * PERIOD, 37)
    assert count_errors(stream(0, PERIOD), pattern()) == (0, PERIOD, 0)


def test_errors_counted_once_each():
    received = stream(90, 160).astype(int)
    received[[3, 77, 159]] = -received[[3, 77, 159]]
    assert count_errors(received, pattern()) == (3, 160, 90)


def test_bad_stream_raises():
    with pytest.raises(MeasureError):
        count_errors(stream(0, PERIOD - 1), pattern())
    with pytest.raises(MeasureError):
        count_errors([], pattern())
    received = stream(0, 160).astype(float)
    received[10] = 2
    with pytest.raises(MeasureError):
        count_errors(received, pattern())
    received[10] = np.nan
    with pytest.raises(MeasureError):
        count_errors(received, pattern())


def test_bank_word_order_and_gray():
    assert list(bank_symbols([[1, 0, 1, 1, 0, 1, 0, 0]])) == [-3, -1, 1, 3]
    assert list(bank_symbols([[0, 0, 0, 1, 1, 1, 1, 0]])) == [3, 1, -1, -3]


def test_interleave_lags():
    even, odd = np.arange(0, 16, 2), np.arange(1, 17, 2)
    assert list(interleave(even, odd, 0)[:4]) == [0, 1, 2, 3]
    assert list(interleave(even, odd, 1)[:4]) == [8, 1, 10, 3]
    assert list(interleave(even, odd, -1)[:4]) == [0, 9, 2, 11]


@pytest.mark.parametrize("even_first", [True, False])
@pytest.mark.parametrize("lag", [-1, 0, 1])
def test_banks_rebuild_error_free(even_first, lag):
    sent = stream(11, 8 * 24)
    earlier, later = words(sent[0::2]), words(sent[1::2])
    if lag > 0:
        later = later[1:]
    if lag < 0:
        earlier = earlier[1:]
    even, odd = (earlier, later) if even_first else (later, earlier)
    result = bank_errors(even, odd, pattern())
    assert result["errors"] == 0
    assert result["symbols"] == 8 * 24 - 8 * abs(lag)
    assert result["first"] == ("even" if even_first else "odd")


def test_banks_count_a_flipped_bit():
    sent = stream(50, 8 * 20)
    even, odd = words(sent[0::2]), words(sent[1::2])
    odd[5, 3] ^= 1
    result = bank_errors(even, odd, pattern())
    assert (result["errors"], result["symbols"]) == (1, 160)


def test_bad_banks_raise():
    sent = stream(0, 8 * 20)
    even, odd = words(sent[0::2]), words(sent[1::2])
    with pytest.raises(MeasureError):
        bank_errors(even[:, 1:], odd, pattern())
    with pytest.raises(MeasureError):
        bank_errors(np.where(even == 1, 2, 0), odd, pattern())
    with pytest.raises(MeasureError):
        bank_errors(even[:15], odd[:15], pattern())
    with pytest.raises(MeasureError):
        bank_errors(np.zeros((0, 8)), odd, pattern())


def test_logic_bits():
    assert list(logic_bits([0.02, 1.75, 0.3, 1.5], 1.8)) == [0, 1, 0, 1]
    with pytest.raises(MeasureError):
        logic_bits([0.02, 0.9], 1.8)
    with pytest.raises(MeasureError):
        logic_bits([], 1.8)
