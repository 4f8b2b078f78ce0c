import numpy as np
import pytest

from measure.prbs import PERIOD, pam4_symbols, pattern, prbs7_bits

# x^7 + x^6 + 1 from the all-ones state, worked by hand from the recurrence
FIRST_BITS = "0000001000001100001010001111"
FIRST_SYMBOLS = [-3, -3, -3, 3, -3, -3, 1, -3, -3, 3, 3, -3, 1, 1]  # Gray pairs of FIRST_BITS


def test_prbs7_known_answer():
    bits = "".join(str(int(bit)) for bit in prbs7_bits(len(FIRST_BITS), 0x7F))
    assert bits == FIRST_BITS


def test_pam4_known_answer():
    assert list(pam4_symbols(len(FIRST_SYMBOLS), 0x7F)) == FIRST_SYMBOLS


def test_period_and_balance():
    bits = prbs7_bits(3 * PERIOD)
    assert np.array_equal(bits[:PERIOD], bits[PERIOD:2 * PERIOD])
    assert int(bits[:PERIOD].sum()) == 64
    symbols = pattern()
    assert len(symbols) == PERIOD
    assert np.count_nonzero(symbols > 0) == 64


def test_zero_seed_raises():
    with pytest.raises(ValueError):
        prbs7_bits(10, 0)
