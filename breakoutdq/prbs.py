"""PRBS7 patterns and their PAM-4 symbols."""

import numpy as np

PERIOD = 127


def prbs7(count, seed=0x7F):
    """count bits of PRBS7 (x^7 + x^6 + 1, Fibonacci form).

    The output is the last stage, so the first seven bits are the seed read MSB first,
    and every later bit is b[n] = b[n - 6] XOR b[n - 7].
    """
    if int(count) != count or count < 1:
        raise ValueError(f"prbs7: count must be a positive integer, got {count!r}")
    if int(seed) != seed or not 0 < seed <= 0x7F:
        raise ValueError(f"prbs7: seed must be 1 to 0x7F, got {seed!r}")

    bits = [(int(seed) >> shift) & 1 for shift in range(6, -1, -1)]
    while len(bits) < PERIOD:
        bits.append(bits[-6] ^ bits[-7])

    return np.resize(np.array(bits, dtype=np.uint8), int(count))


def _integers(name, values, largest):
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name}: expected a non-empty 1-D array, got shape {array.shape}")
    if array.dtype.kind not in "biuf":
        raise ValueError(f"{name}: expected numbers, got {array.dtype}")
    if not np.all(np.isin(array, np.arange(largest + 1))):
        bad = array[~np.isin(array, np.arange(largest + 1))][0]
        raise ValueError(f"{name}: every value must be an integer 0 to {largest}, found {bad!r}")
    return array.astype(np.uint8)


def to_symbols(bits):
    """PAM-4 symbols from bit pairs, MSB first: symbol k = 2*bits[2k] + bits[2k+1]."""
    bits = _integers("to_symbols", bits, 1)
    if bits.size % 2:
        raise ValueError(f"to_symbols: need an even number of bits, got {bits.size}")
    return (2 * bits[0::2] + bits[1::2]).astype(np.uint8)


def to_bits(symbols):
    symbols = _integers("to_bits", symbols, 3)
    bits = np.empty(2 * symbols.size, dtype=np.uint8)
    bits[0::2] = symbols >> 1
    bits[1::2] = symbols & 1
    return bits
