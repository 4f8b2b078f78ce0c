import numpy as np
import pytest

from measure import MeasureError
from measure.errors import (bank_errors, bank_symbols, count_errors, interleave, logic_bits,
                            words_at_rising)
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


def clocked_words(values, period=6.4e-9, vdd=1.8, change_after_fall=0.0, edge=60e-12):
    """clk_sym with rising edges at k * period, and words that change around each falling edge."""
    t = np.arange(0, (len(values) + 1) * period, 5e-12)
    clock = np.where((t % period) < period / 2, vdd, 0.0)
    bits = []
    for bit in range(7, -1, -1):
        level = np.zeros_like(t)
        for k, value in enumerate(values):
            change = k * period + period / 2 + change_after_fall
            step = np.clip((t - change) / edge + 0.5, 0.0, 1.0)
            old = (values[k - 1] >> bit) & 1 if k else 0
            new = (value >> bit) & 1
            inside = (t >= change - edge) & (t < change + period)
            level[inside] = vdd * (old + (new - old) * step[inside])
        bits.append((t, level))
    return (t, clock), bits


def test_words_read_at_the_rising_edge():
    # each word is loaded around the falling edge and held over the next rising edge
    values = [0x5A, 0xC3, 0x0F, 0xF0, 0x99]
    clock, bits = clocked_words(values, change_after_fall=10e-12)
    words = words_at_rising(clock, bits, 1.8, 1e-9, 40e-9)
    read = [int("".join(str(b) for b in row), 2) for row in words]
    assert read == values[:len(read)]
    assert len(read) == 5


def test_words_at_rising_cannot_measure_raises():
    values = [0x5A, 0xC3, 0x0F]
    clock, bits = clocked_words(values)
    with pytest.raises(MeasureError):
        words_at_rising(clock, bits[:7], 1.8, 1e-9, 40e-9)
    with pytest.raises(MeasureError):
        words_at_rising(clock, bits, 1.8, 50e-9, 60e-9)
    t, level = bits[0]
    with pytest.raises(MeasureError):
        words_at_rising(clock, [(t, np.full_like(t, 0.9))] + bits[1:], 1.8, 1e-9, 18e-9)


def test_logic_bits():
    assert list(logic_bits([0.02, 1.75, 0.3, 1.5], 1.8)) == [0, 1, 0, 1]
    with pytest.raises(MeasureError):
        logic_bits([0.02, 0.9], 1.8)
    with pytest.raises(MeasureError):
        logic_bits([], 1.8)
