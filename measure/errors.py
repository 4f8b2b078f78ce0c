import numpy as np

from measure import MeasureError
from measure.prbs import GRAY_LEVEL

LEVELS = (-3, -1, 1, 3)


def _symbols(values, what):
    try:
        symbols = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{what} is not numeric") from None
    if symbols.ndim != 1 or symbols.size == 0:
        raise MeasureError(f"{what} must be a non-empty 1-D sequence")
    if not np.all(np.isin(symbols, LEVELS)):
        bad = symbols[~np.isin(symbols, LEVELS)][0]
        raise MeasureError(f"{what} holds {bad!r}, not a PAM4 symbol")
    return symbols.astype(int)


def count_errors(received, pattern):
    """(errors, symbols, rotation) against the best rotation of one pattern period.

    received[i] is compared with pattern[(i + rotation) % len(pattern)].
    """
    received = _symbols(received, "received stream")
    pattern = _symbols(pattern, "pattern")
    period = len(pattern)
    if len(received) < period:
        raise MeasureError(f"{len(received)} symbols received, fewer than one period of {period}")

    index = np.arange(len(received))
    errors = [int(np.count_nonzero(received != pattern[(index + rotation) % period]))
              for rotation in range(period)]
    rotation = int(np.argmin(errors))
    return errors[rotation], len(received), rotation


def logic_bits(volts, vdd):
    """0/1 from sampled CMOS levels; a level between 20% and 80% of vdd is not a bit."""
    volts = np.asarray(volts, dtype=float)
    if volts.size == 0:
        raise MeasureError("no logic samples")
    unclear = ~((volts < 0.2 * vdd) | (volts > 0.8 * vdd))
    if np.any(unclear):
        raise MeasureError(f"{np.count_nonzero(unclear)} samples between logic levels "
                           f"(first {volts[unclear][0]:.3f} V at vdd {vdd:.3f} V)")
    return (volts > 0.5 * vdd).astype(int)


def bank_symbols(words):
    """Symbols of one demux bank, oldest first; each word is a row of bits d7 ... d0."""
    bits = np.asarray(words)
    if bits.ndim != 2 or bits.shape[0] == 0 or bits.shape[1] != 8:
        raise MeasureError(f"bank words must be rows of 8 bits (d7 ... d0), not shape {bits.shape}")
    if not np.all(np.isin(bits, (0, 1))):
        raise MeasureError("bank words hold a value that is not 0 or 1")

    # d1:d0 oldest, d7:d6 newest
    symbols = []
    for row in bits.astype(int):
        d = row[::-1]
        for pair in range(4):
            symbols.append(GRAY_LEVEL[(d[2 * pair + 1], d[2 * pair])])
    return np.array(symbols, dtype=int)


def interleave(first, second, lag_words):
    """first[0] second[0] first[1] ...; lag_words > 0 drops words of first, < 0 of second."""
    first = np.asarray(first)[4 * max(lag_words, 0):]
    second = np.asarray(second)[4 * max(-lag_words, 0):]
    count = min(len(first), len(second))
    return np.column_stack((first[:count], second[:count])).ravel()


def bank_errors(even_words, odd_words, pattern, first=None):
    """Errors of the lane's two banks against the pattern, at the best arrangement.

    With first ('even' or 'odd') given, that bank's symbol leads each pair and both banks' words
    are read at the same clock edge, as deser12 reads them with its pair-order bit. Without it,
    both orders and lags of -1, 0 and +1 word are tried. Returns a dict with errors, symbols,
    rotation, first and lag_words.
    """
    banks = {"even": bank_symbols(even_words), "odd": bank_symbols(odd_words)}
    if first is None:
        arrangements = [(order, lag) for order in ("even", "odd") for lag in (-1, 0, 1)]
    elif first in banks:
        arrangements = [(first, 0)]
    else:
        raise MeasureError(f"the leading bank must be 'even' or 'odd', not {first!r}")
    best = None
    for order, lag in arrangements:
        second = "odd" if order == "even" else "even"
        stream = interleave(banks[order], banks[second], lag)
        if len(stream) < len(pattern):
            continue
        errors, symbols, rotation = count_errors(stream, pattern)
        result = {"errors": errors, "symbols": symbols, "rotation": rotation,
                  "first": order, "lag_words": lag}
        if best is None or (errors / symbols, -symbols) < (best["errors"] / best["symbols"],
                                                           -best["symbols"]):
            best = result
    if best is None:
        raise MeasureError("the banks hold fewer symbols than one pattern period")
    return best


def words_at_rising(clock, bits, vdd, first, last):
    """Rows of bits (d7 ... d0) sampled at each rising clock crossing in [first, last].

    clock and each entry of bits are (t, v) records. The demux holds its word around the rising
    edge of clk_sym, where the logic reads it, and loads the next one near the falling edge.
    """
    from measure import wave

    if len(bits) != 8:
        raise MeasureError(f"a word has 8 bits, not {len(bits)}")
    edges = wave.crossings(*clock, vdd / 2, "rise")
    edges = edges[(edges >= first) & (edges <= last)]
    if len(edges) == 0:
        raise MeasureError(f"no rising clock edge between {first:.4g} and {last:.4g} s")
    columns = [logic_bits(wave.sample(t, v, edges), vdd) for t, v in bits]
    return np.column_stack(columns)
