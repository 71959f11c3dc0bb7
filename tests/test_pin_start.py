"""Where the lane bench starts reading its waveforms: after the dividers' start-up."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import pin  # noqa: E402
from breakoutdq.lane import UI  # noqa: E402

VDD = 0.7
WORD = 8 * UI


def square(t, rises, width=4 * UI):
    v = np.zeros_like(t)
    for rise in rises:
        v[(t >= rise) & (t < rise + width)] = VDD
    return v


def clocks(bad_words, words=12, step=0.5e-12):
    """ck1p5_0 rising every word from 100 ps; ck1p5_1 a UI behind it, except for the first bad_words words,
    where it is three UI behind."""
    t = np.arange(0, (words + 1) * WORD, step)
    first = [100e-12 + n * WORD for n in range(words)]
    second = [rise + (3 * UI if n < bad_words else UI) for n, rise in enumerate(first)]
    return {"x": t, "v(ck1p5_0)": square(t, first), "v(ck1p5_1)": square(t, second)}, first


@pytest.mark.parametrize("bad", [0, 1, 3, 5])
def test_reading_starts_two_words_before_the_first_settled_read(bad):
    data, first = clocks(bad)
    # the first read that finds ck1p5_1 7 UI back is the one after the last bad word
    settled = bad + 1
    start = pin.running_from(data, VDD)
    assert start == pytest.approx(first[max(settled - 2, 0)] - UI, abs=1e-12)


def test_a_divider_that_never_settles_fails():
    data, _ = clocks(bad_words=20)
    with pytest.raises(ValueError, match="never rises a UI after"):
        pin.running_from(data, VDD)


def test_from_time_keeps_every_vector_aligned():
    data, first = clocks(0)
    kept = pin.from_time(data, first[3])
    assert kept["x"][0] >= first[3]
    assert all(values.size == kept["x"].size for values in kept.values())
