import numpy as np
import pytest

from breakoutdq.prbs import prbs7, to_bits, to_symbols


def shift_register(count, seed):
    """Stage by stage: stage 7 is the output, stages 6 and 7 feed stage 1."""
    stages = [(seed >> number) & 1 for number in range(7)]
    out = []
    for _ in range(count):
        out.append(stages[6])
        stages = [stages[5] ^ stages[6]] + stages[:6]
    return out


def test_prbs7_period_and_balance():
    bits = prbs7(3 * 127)
    assert bits.dtype == np.uint8
    assert len(bits) == 381
    assert int(bits[:127].sum()) == 64
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.array_equal(bits[:127], bits[254:])
    assert not any(np.array_equal(bits[:127], np.roll(bits[:127], shift)) for shift in range(1, 127))


def test_prbs7_every_state_once():
    bits = prbs7(127 + 6)
    words = {int("".join(map(str, bits[n:n + 7])), 2) for n in range(127)}
    assert words == set(range(1, 128))


def test_prbs7_start_and_recurrence():
    bits = prbs7(20)
    assert bits[:14].tolist() == [1] * 7 + [0] * 6 + [1]
    long = prbs7(300)
    assert all(long[n] == long[n - 6] ^ long[n - 7] for n in range(7, 300))


@pytest.mark.parametrize("seed", [0x7F, 0x01, 0x40, 0x55])
def test_prbs7_matches_shift_register(seed):
    assert prbs7(200, seed=seed).tolist() == shift_register(200, seed)


def test_prbs7_seed_rotates_the_sequence():
    reference = prbs7(127)
    shifted = prbs7(127, seed=0x01)
    assert any(np.array_equal(shifted, np.roll(reference, -shift)) for shift in range(127))
    assert prbs7(7, seed=0x4A).tolist() == [1, 0, 0, 1, 0, 1, 0]


@pytest.mark.parametrize("count, seed", [(10, 0), (10, 0x80), (10, -1), (0, 0x7F), (-5, 0x7F), (2.5, 0x7F)])
def test_prbs7_refuses_bad_arguments(count, seed):
    with pytest.raises(ValueError):
        prbs7(count, seed=seed)


def test_symbols_msb_first():
    assert to_symbols([1, 0, 0, 1, 1, 1, 0, 0]).tolist() == [2, 1, 3, 0]
    assert to_bits([2, 1, 3, 0]).tolist() == [1, 0, 0, 1, 1, 1, 0, 0]


def test_symbols_round_trip():
    bits = prbs7(2 * 127)
    symbols = to_symbols(bits)
    assert len(symbols) == 127
    assert np.bincount(symbols, minlength=4).tolist() == [31, 32, 32, 32]
    assert np.array_equal(to_bits(symbols), bits)


@pytest.mark.parametrize("bits", [[1, 0, 1], [], [0, 2], [0, np.nan], [[0, 1], [1, 0]], ["a", "b"]])
def test_to_symbols_refuses_garbled_bits(bits):
    with pytest.raises(ValueError):
        to_symbols(bits)


@pytest.mark.parametrize("symbols", [[], [0, 4], [-1, 2], [1.5], [np.nan, 0]])
def test_to_bits_refuses_garbled_symbols(symbols):
    with pytest.raises(ValueError):
        to_bits(symbols)
